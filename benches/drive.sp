Rref driver: loop gain by Tian's method and closed-loop gain at 10 MHz
.option num_threads=1

.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik_drive.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp

.param code=8

xsupply vdd 0 romvik_supply vdc={vdd}

* logic pins behind 100 Ohm
* OSC_EN is low for the operating point of the AC runs and rises at 50 ns in
* the transient
ven en_src 0 dc {vdd}
ren en_src en 100
vosc osc_src 0 dc 0 pulse(0 {vdd} 50n 0.5n 0.5n 1 2)
rosc osc_src osc_en 100
vhold hold_src 0 dc 0
rhold hold_src hold_rst 100
vfreeze freeze_src 0 dc 0
rfreeze freeze_src freeze 100
vtest test_src 0 dc 0
rtest test_src test 100
vtsel tsel_src 0 dc 0
rtsel tsel_src tsel 100
* codes code-1, code and code+1, one a microsecond
xcodes sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 0 romvik_codes vhigh={vdd} kres={code} tstart=0

* references and oscillator
xbias vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias
xvmid vdd 0 en ib_vmid vmid_ref vmid romvik_vmid
* tail current for the limiters
xref vdd 0 en it vbg romvik_ref
xosc vdd 0 ib_osc it osc_en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vmid vmid_ref osci oscq romvik_osc
cwire_vmid_ref vmid_ref 0 30f

* Rref driver built from its own amplifier and network, with Tian's break
* between the amplifier output x and the feedback network y. The sources are
* zero in the transient, so there it is the closed cell.
xamp vdd 0 ib_drv sum vmid_ref x romvik_drive_amp
vinj y x dc 0 ac 0
iinj 0 x dc 0 ac 0
xnet osci sum y 0 romvik_drive_net

* Rref into the bridge, on the amplifier side of the break
cwire_drv x 0 50f
xcore vdd 0 ib_amp ib_peak vmid vmid_ref x dut_in dut_out hold_rst freeze test tsel vpeak romvik_core
xcoil dut_in dut_out 0 romvik_coil rp=2k
cadc vpeak 0 2p

* EN is high from the start, so the bias must start in the operating point
.nodeset v(xbias.vgn)=0.75

.include $ROOT/benches/fixture/guess_osc.sp

.control
save v(y) i(vinj) v(x) v(osci)

alter @vinj[acmag] = 1
ac dec 40 10k 10g
set plot_v = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g

* Tian: T = (1 - vy1 - ixy2) / (vy1 + ixy2), ixy = current from x to y
let vy1 = {$plot_v}.v(y)
let ixy2 = -i(vinj)
let tloop = (1 - vy1 - ixy2) / (vy1 + ixy2)
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let freq = real(frequency)
let n = length(tmag)
let pmworst = 1000
let fcross = 0
let crossings = 0
let k = 0
while k < n - 1
  if (tmag[k] - 1) * (tmag[k+1] - 1) <= 0
    let w = (1 - tmag[k]) / (tmag[k+1] - tmag[k])
    let ph = tph[k] + w * (tph[k+1] - tph[k])
    let pm = 180 + ph
    let crossings = crossings + 1
    if pm < pmworst
      let pmworst = pm
      let fcross = freq[k] + w * (freq[k+1] - freq[k])
    end
  end
  let k = k + 1
end
if crossings > 0
  echo "pm_deg = $&pmworst"
  let ugf = fcross / 1e6
  echo "ugf_mhz = $&ugf"
end

* Closed-loop gain, ideal -1, driven by the running oscillator. Each code
* holds for 1 us, and the fundamentals of OSCI and DRV are taken over whole
* periods in its last 0.6 us. The two codes that bracket 10 MHz give the gain
* there by interpolation; if none do, the centre code moves once.
set found = 0
set code_value = 8
set attempt = 0
repeat 2
  if $found = 0
    if $attempt = 1
      alterparam code=$code_value
      reset
    end
    tran 1n 3u 0.4u 1n
    linearize v(osci) v(x)
    let t = time
    let swing = v(osci) - mean(v(osci))
    let fs = vector(3)*0 - 1
    let mags = vector(3)*0
    let phs = vector(3)*0
    foreach slot 0 1 2
      let t1 = 0.4e-6 + $slot*1e-6
      let t2 = t1 + 0.6e-6
      set t1_value = "$&t1"
      let ta = -1
      let tb = -1
      meas tran ta when swing=0 rise=1 td=$t1_value
      meas tran tb when swing=0 rise=3 td=$t1_value
      if (ta > 0) and (tb > ta) and (tb < t2)
        let fx = 2/(tb - ta)
        let tend = ta + floor((t2 - ta)*fx)/fx
        let window = (t ge ta)*(t lt tend)
        let angle = 2*pi*fx*t
        let in_fund = mean(window*v(osci)*cos(angle)) - j(mean(window*v(osci)*sin(angle)))
        let out_fund = mean(window*v(x)*cos(angle)) - j(mean(window*v(x)*sin(angle)))
        let ratio = out_fund/in_fund
        let fs[$slot] = fx
        let mags[$slot] = mag(ratio)
        let phs[$slot] = 180/pi*cph(ratio)
        if phs[$slot] > 0
          let phs[$slot] = phs[$slot] - 360
        end
      end
    end

    * pair of codes around 10 MHz
    let pair = -1
    if (fs[0] >= 10e6) and (fs[1] > 0) and (fs[1] < 10e6)
      let pair = 0
    end
    if (fs[1] >= 10e6) and (fs[2] > 0) and (fs[2] < 10e6)
      let pair = 1
    end
    if pair >= 0
      let w = (fs[pair] - 10e6)/(fs[pair] - fs[pair + 1])
      let gmag = mags[pair] + w*(mags[pair + 1] - mags[pair])
      let gph = phs[pair] + w*(phs[pair + 1] - phs[pair])
      let gain_error_pct = (gmag - 1)*100
      let phase_error_deg = gph + 180
      echo "gmag = $&gmag"
      echo "gph = $&gph"
      echo "gain_error_pct = $&gain_error_pct"
      echo "phase_error_deg = $&phase_error_deg"
      set found = 1
    end

    * one code adds a nearly constant step to the period
    if (pair < 0) and (fs[0] > 0) and (fs[2] > 0)
      let step = (1/fs[2] - 1/fs[0])/2
      let centre = floor($code_value - 1 + (1e-7 - 1/fs[0])/step + 0.5)
      if centre < 1
        let centre = 1
      end
      if centre > 21
        let centre = 21
      end
      set code_value = "$&centre"
    end
  end
  set attempt = 1
end
.endc
.end
