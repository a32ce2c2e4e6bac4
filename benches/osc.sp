Oscillator with its driver and the bridge as load
.option num_threads=1

.include $ROOT/spice/romvik_core.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp

xsupply vdd 0 romvik_supply vdc={vdd}
vmeter_osc vdd vdd_osc 0
vmeter_drv vdd vdd_drv 0
vlevel level 0 {vdd}

* controls behind 1 kOhm, enable edge of 0.5 ns at 50 ns
ven chip_src 0 dc {vdd}
ren chip_src en 1k
vosc en_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 10u 20u)
ren_osc en_src osc_en 1k
vhold hold_src 0 dc 0
rhold hold_src hold_rst 1k
vfreeze freeze_src 0 dc 0
rfreeze freeze_src freeze 1k
vtest test_src 0 dc 0
rtest test_src test 1k
vtsel tsel_src 0 dc 0
rtsel tsel_src tsel 1k
vsw0 sw0_src 0 dc 0
rsw0 sw0_src sw0 1k
vsw1 sw1_src 0 dc 0
rsw1 sw1_src sw1 1k
vsw2 sw2_src 0 dc 0
rsw2 sw2_src sw2 1k
vsw3 sw3_src 0 dc 0
rsw3 sw3_src sw3 1k
vsw4 sw4_src 0 dc 0
rsw4 sw4_src sw4 1k
vsw5 sw5_src 0 dc 0
rsw5 sw5_src sw5 1k
vsw6 sw6_src 0 dc 0
rsw6 sw6_src sw6 1k
vsw7 sw7_src 0 dc 0
rsw7 sw7_src sw7 1k
vsw8 sw8_src 0 dc 0
rsw8 sw8_src sw8 1k
vsw9 sw9_src 0 dc 0
rsw9 sw9_src sw9 1k
vsw10 sw10_src 0 dc 0
rsw10 sw10_src sw10 1k
vsw11 sw11_src 0 dc 0
rsw11 sw11_src sw11 1k
vsw12 sw12_src 0 dc 0
rsw12 sw12_src sw12 1k
vsw13 sw13_src 0 dc 0
rsw13 sw13_src sw13 1k
vsw14 sw14_src 0 dc 0
rsw14 sw14_src sw14 1k
vsw15 sw15_src 0 dc 0
rsw15 sw15_src sw15 1k
vsw16 sw16_src 0 dc 0
rsw16 sw16_src sw16 1k
vsw17 sw17_src 0 dc 0
rsw17 sw17_src sw17 1k
vsw18 sw18_src 0 dc 0
rsw18 sw18_src sw18 1k
vsw19 sw19_src 0 dc 0
rsw19 sw19_src sw19 1k
vsw20 sw20_src 0 dc 0
rsw20 sw20_src sw20 1k
vsw21 sw21_src 0 dc 0
rsw21 sw21_src sw21 1k
vsw22 sw22_src 0 dc 0
rsw22 sw22_src sw22 1k

* references
xbias vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias
xvmid vdd 0 en ib_vmid vmid_ref vmid romvik_vmid

* oscillator and Rref driver
* tail current for the limiters
xref vdd 0 en it vbg romvik_ref
xosc vdd_osc 0 ib_osc it osc_en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vmid vmid_ref outi outq romvik_osc
xdrv vdd_drv 0 ib_drv outi vmid vmid_ref drv romvik_drive
cwire_drv drv 0 50f
cwire_vmid_ref vmid_ref 0 30f

* bridge with the air coil and the ADC's sampler
xcore vdd 0 ib_amp ib_peak vmid vmid_ref drv dut_in dut_out hold_rst freeze test tsel vpeak romvik_core
xcoil dut_in dut_out 0 romvik_coil rp=2k
cadc vpeak 0 2p

* EN is high from the start, so the bias must start in the operating point
.nodeset v(xbias.vgn)=0.75

.save v(outi) v(outq) v(vmid) v(level) i(vmeter_osc) i(vmeter_drv)
.control
* results are kept in shell variables, since every tran opens a new plot
op
let vhigh = v(level)
set vhigh = $&vhigh
set fhigh = -1
set flow = -1
set fmid = -1
set amphigh = -1
set ampmid = -1
set amplow = -1
set start0 = -1
set start9 = -1
set start23 = -1
set iosc = -1
set idrv = -1
set vcm = 1000

foreach code 0 9 23

  * thermometer code: SW0 .. SW(code-1) high
  let k = 0
  while k < 23
    if k < $code
      alter vsw$&k dc = $vhigh
    else
      alter vsw$&k dc = 0
    end
    let k = k + 1
  end
  * five periods of the slowest code need up to 3 us at a slow, hot corner
  let stop_time = 2.4u
  if $code > 20
    let stop_time = 3.4u
  end
  tran 0.2n $&stop_time 0 0.5n

  let vd = v(outi) - v(vmid)

  * frequency over five periods after 1 us
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=1.0u
  meas tran tb when vd=0 rise=6 td=1.0u
  let fosc = -1
  if ta > 0 and tb > ta
    let fosc = 5 / (tb - ta) / 1e6
  end

  * zero-to-peak amplitude over the last microsecond
  let vmax = -1
  let vmin = -1
  meas tran vmax max v(outi) from=1.4u to=2.4u
  meas tran vmin min v(outi) from=1.4u to=2.4u
  let amp = -1
  if vmax > 0 and vmin > 0
    let amp = (vmax - vmin) / 2 * 1000
  end

  * start-up: end of the last one-period window after the enable edge at
  * 50 ns whose amplitude is more than 5% off the settled value
  let tstart = -1
  if fosc > 0 and amp > 0
    let period = 1e-6 / fosc
    let tstart = 0
    let j = 0
    while j < 40
      let w1 = 50e-9 + j * period
      let w2 = w1 + period
      if w2 < 1.4e-6
        let wmax = -1
        let wmin = -1
        meas tran wmax max v(outi) from=$&w1 to=$&w2
        meas tran wmin min v(outi) from=$&w1 to=$&w2
        if wmax > 0 and wmin > 0
          let wamp = (wmax - wmin) / 2 * 1000
          if abs(wamp - amp) > 0.05 * amp
            let tstart = (w2 - 50e-9) * 1e6
          end
        else
          let tstart = 100
        end
      end
      let j = j + 1
    end
  end

  echo "code $code: f $&fosc MHz, amplitude $&amp mV, start $&tstart us"
  if $code = 0
    set fhigh = $&fosc
    set amphigh = $&amp
    set start0 = $&tstart
  end
  if $code = 9
    set fmid = $&fosc
    let vcm = 1
    if fosc > 0
      meas tran vcm avg vd from=$&ta to=$&tb
      let vcm = vcm * 1000
      set vcm = $&vcm
    end
    set ampmid = $&amp
    set start9 = $&tstart
    let iosc = -1
    let idrv = -1
    meas tran iosc avg i(vmeter_osc) from=1.4u to=2.4u
    meas tran idrv avg i(vmeter_drv) from=1.4u to=2.4u
    if iosc > 0 and idrv > 0
      let iosc = iosc * 1e6
      let idrv = idrv * 1e6
      set iosc = $&iosc
      set idrv = $&idrv
    end
  end
  if $code = 23
    set flow = $&fosc
    set amplow = $&amp
    set start23 = $&tstart
  end
end

let fhigh = $fhigh
let flow = $flow
let fmid = $fmid
let amphigh = $amphigh
let ampmid = $ampmid
let amplow = $amplow
let start0 = $start0
let start9 = $start9
let start23 = $start23
let iosc = $iosc
let idrv = $idrv
let vcm = $vcm
if fhigh > 0
  echo "f_high_mhz = $&fhigh"
end
if flow > 0
  echo "f_low_mhz = $&flow"
end
if fmid > 0
  echo "f_mid_mhz = $&fmid"
end
if ampmid > 0
  echo "vosc_mv = $&ampmid"
end
if amphigh > 0
  echo "vosc_high_mv = $&amphigh"
end
if amplow > 0
  echo "vosc_low_mv = $&amplow"
end
if start0 >= 0 and start9 >= 0 and start23 >= 0
  let startworst = max(max(start0, start9), start23)
  echo "startup_us = $&startworst"
end
if abs(vcm) < 1000
  echo "vcm_offset_mv = $&vcm"
end
if iosc > 0
  echo "idd_osc_ua = $&iosc"
end
if idrv > 0
  echo "idd_drive_ua = $&idrv"
end
.endc
.end
