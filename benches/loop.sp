Romvik bridge loop gain with each coil load
.option num_threads=1

.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp

.param code=8

xsupply vdd 0 romvik_supply vdc={vdd}
vlevel vdd_level 0 dc {vdd}

* logic pins behind 100 Ohm
* OSC_EN is low for the operating point of the AC runs and rises at 50 ns in
* the swing runs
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
* capacitor code, set 10 ns into a swing run
xcodes sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 0 romvik_codes vhigh={vdd} kres={code+1} tstart=1

* references, oscillator and Rref driver
xbias vdd 0 en ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias
xvmid vdd 0 en ib_vmid vmid_ref vmid romvik_vmid
* tail current for the limiters
xref vdd 0 en it vbg romvik_ref
xosc vdd 0 ib_osc it osc_en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vmid vmid_ref osci oscq romvik_osc
xdrive vdd 0 ib_drv osci vmid vmid_ref drv romvik_drive
cwire_drv drv 0 50f
cwire_vmid_ref vmid_ref 0 30f

* Core built here with Tian's break between DUT_IN and the amplifier's INN gate
xamp vdd 0 ib_amp vmid_ref amp_inn dut_out romvik_amp
vbreak amp_inn dut_in dc 0 ac 0
iinject 0 dut_in dc 0 ac 0
* Rref current, for the linear bridge gain of the swing check
vmeter drv rref_top dc 0
xres rref_top dut_in rd_return 0 romvik_resistors
* Bench links: Rd, or the 250 Ohm and 1 kOhm variants, or none. The variants
* sit beside Rd so that a case needs no reset.
rlink rd_return vmid 1m
xrd250 rd250_top vmid 0 sky130_fd_pr__res_high_po w=2.85 l=0.94
rlink250 dut_in rd250_top 1t
xrd1000 rd1000_top vmid 0 sky130_fd_pr__res_high_po w=2.85 l=7.52
rlink1000 dut_in rd1000_top 1t
xpeak vdd 0 ib_peak hold_rst freeze dut_out vmid vpeak romvik_peak
xtest vdd 0 test tsel dut_in dut_out romvik_testload
cwire_in dut_in 0 40f
cwire_out dut_out 0 60f

* coil and the ADC's sampler
xcoil dut_in dut_out 0 romvik_coil rp=2k
cadc vpeak 0 2p

* EN is high from the start, so the bias must start in the operating point
.nodeset v(xbias.vgn)=0.75

.include $ROOT/benches/fixture/guess_osc.sp
* Operating-point guesses for the loop's main nets, from the operating point at ss_cold.
* Without them Newton, gmin and source stepping failed in most of the AC runs there.
.nodeset v(osci)={vdd/2 + 0.012} v(oscq)={vdd/2 + 0.014} v(drv)={vdd/2 - 0.015}
.nodeset v(vmid)={vdd/2 + 0.0095} v(vmid_ref)={vdd/2 - 0.0014} v(dut_in)={vdd/2 - 0.0014} v(dut_out)={vdd/2 - 0.0014}

.control
set units=degrees
save v(dut_in) v(amp_inn) v(dut_out) v(drv) i(vbreak) i(vmeter) v(vdd_level)

* loads, then Rd open, 250 Ohm and 1 kOhm with air
foreach case 1 2 3 4 5 6
  set load = air
  if $case = 2
    set load = fake
    alter @r.xcoil.rcoil[resistance] = 1.8k
  end
  if $case = 3
    set load = live
    alter @r.xcoil.rcoil[resistance] = 1.62k
  end
  if $case = 4
    set load = air_rd_open
    alter @r.xcoil.rcoil[resistance] = 2k
    alter @rlink[resistance] = 1t
  end
  if $case = 5
    set load = air_rd250
    alter @rlink250[resistance] = 1m
  end
  if $case = 6
    set load = air_rd1000
    alter @rlink250[resistance] = 1t
    alter @rlink1000[resistance] = 1m
  end

  * voltage injection, then current injection
  alter @vbreak[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 100 10k 5g
  set plot_v = $curplot
  alter @vbreak[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 100 10k 5g

  let tv = -{$plot_v}.v(dut_in)/{$plot_v}.v(amp_inn)
  let ti = 1 + 1/i(vbreak)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loop)
  let margin = 180 - abs(ph(loop))
  let freq = real(frequency)
  let n = length(mag)
  wrdata loop_{$load}.txt mag ph(loop)

  * every unity-gain crossing
  let k = 1
  let count = 0
  let worst = 1000
  let notch = 1e9
  while k < n
    if (freq[k] > 3e6) and (freq[k] < 30e6) and (mag[k] < notch)
      let notch = mag[k]
    end
    let above = mag[k-1]
    let below = mag[k]
    if ((above > 0) and (below <= 0)) or ((above <= 0) and (below > 0))
      let fraction = above/(above - below)
      let fx = freq[k-1]*(freq[k]/freq[k-1])^fraction/1e6
      let pmx = margin[k-1] + fraction*(margin[k] - margin[k-1])
      let count = count + 1
      set tag = {$load}_x$&count
      echo "pm_{$tag}_deg = $&pmx"
      echo "f_{$tag}_mhz = $&fx"
      if pmx < worst
        let worst = pmx
      end
    end
    let k = k + 1
  end
  if count > 0
    echo "pm_{$load}_deg = $&worst"
  end

  * notch and amplifier unity-gain frequency, air and 500 Ohm only
  if $case = 1
    if notch < 1e9
      let notch_gain = 10^(notch/20)
      echo "notch_gain_air = $&notch_gain"
    end
    let gain = db({$plot_v}.v(dut_out)/{$plot_v}.v(amp_inn))
    let k = n - 1
    let unity = 0
    while k > 0
      if (unity = 0) and (gain[k-1] > 0) and (gain[k] <= 0)
        let fraction = gain[k-1]/(gain[k-1] - gain[k])
        let unity = freq[k-1]*(freq[k]/freq[k-1])^fraction/1e6
      end
      let k = k - 1
    end
    if unity > 0
      echo "gbw_mhz = $&unity"
    end
  end
end

* Swing with air at 10 MHz. The oscillator sets the drive level, so the coil's
* Rp is the knob that brings the output crest to the one the supply must
* allow. A short run at code 8 finds the code nearest 10 MHz (one code adds
* about 0.128 of the code-0 period).
alter @rlink1000[resistance] = 1t
alter @rlink[resistance] = 1m
tran 1n 1u 0.3u 1n
let level = mean(v(drv))
let swing = v(drv) - level
let ta = -1
let tb = -1
meas tran ta when swing=0 rise=1 td=0.5u
meas tran tb when swing=0 rise=4 td=0.5u
set swing_done = 0
if (ta > 0) and (tb > ta)
  let fosc = 3/(tb - ta)
  let target = floor(15.8*fosc/10e6 - 7.8 + 0.5)
  if target < 0
    let target = 0
  end
  if target > 22
    let target = 22
  end
  set code_value = "$&target"
  set swing_done = 1
end

* run with Rp 2 kOhm, then the last run at the Rp that reaches the crest
set rp_value = 2000
set run_value = 0
repeat 2
  if $swing_done = 1
    if $run_value = 0
      if $code_value <> 8
        alterparam code=$code_value
        reset
      end
    else
      alter @r.xcoil.rcoil[resistance] = $rp_value
    end
    tran 1n 2u 1u 1n
    let out = v(dut_out)
    let supply = mean(v(vdd_level))
    let crest = 0.55 + (supply - 1.71)*0.05/0.18
    let level = mean(v(drv))
    let swing = v(drv) - level
    let ta = -1
    let tb = -1
    meas tran ta when swing=0 rise=1 td=1.1u
    meas tran tb when swing=0 rise=6 td=1.1u
    set swing_done = 0
    if (ta > 0) and (tb > ta) and (length(out) > 100)
      let fosc = 5/(tb - ta)
      let reached = (vecmax(out) - vecmin(out))/2
      let swing_up_mv = 1000*(vecmax(out) - supply/2)
      let swing_down_mv = 1000*(supply/2 - vecmin(out))
      let periods = floor((2e-6 - ta)*fosc)
      let tend = ta + periods/fosc
      set f_value = "$&fosc"
      set crest_value = "$&crest"
      set reached_value = "$&reached"
      set up_value = "$&swing_up_mv"
      set down_value = "$&swing_down_mv"
      set ta_value = "$&ta"
      set tend_value = "$&tend"
      set swing_done = 1
    end
  end

  * fundamentals over whole periods
  if $swing_done = 1
    linearize v(dut_out) v(drv)
    let t = time
    let window = (t ge $ta_value)*(t lt $tend_value)
    * angles in degrees, as units=degrees is set
    let angle = 360*$f_value*t
    let out_fund = mean(window*v(dut_out)*cos(angle)) - j(mean(window*v(dut_out)*sin(angle)))
    let drv_fund = mean(window*v(drv)*cos(angle)) - j(mean(window*v(drv)*sin(angle)))
    let ratio = mag(out_fund)/mag(drv_fund)
    set ratio_value = "$&ratio"
  end

  * Linear bridge gain from DRV at this load and frequency, oscillator
  * stopped. Current injected at DUT_IN stands for the Rref branch, corrected
  * for the driver's own response at DRV.
  if $swing_done = 1
    alter @vbreak[acmag] = 0
    alter @iinject[acmag] = 1
    ac lin 1 $f_value $f_value
    let rref = (v(drv) - v(dut_in))/i(vmeter)
    let linear = mag(v(dut_out)/(1 + v(drv)/rref)/rref)
    set linear_value = "$&linear"
  end

  * Rp for the last run: the crest scales with the linear gain, which is
  * taken again at the first guess
  if ($swing_done = 1) and ($run_value = 0)
    let guess = 2000*$crest_value/$reached_value
    set guess_value = "$&guess"
    alter @r.xcoil.rcoil[resistance] = $guess_value
    ac lin 1 $f_value $f_value
    let rref = (v(drv) - v(dut_in))/i(vmeter)
    let linear_guess = mag(v(dut_out)/(1 + v(drv)/rref)/rref)
    let slope = ($reached_value*linear_guess/$linear_value - $reached_value)/($guess_value - 2000)
    let rp_next = $guess_value
    if slope > 0
      let rp_next = 2000 + ($crest_value - $reached_value)/slope
    end
    if rp_next > 20000
      let rp_next = 20000
    end
    set rp_value = "$&rp_next"
  end
  set run_value = 1
end

if $swing_done = 1
  let required = 1000*$crest_value
  let swing_up_mv = $up_value
  let swing_down_mv = $down_value
  let compression_pct = 100*(1 - $ratio_value/$linear_value)
  echo "swing_required_mv = $&required"
  echo "swing_up_mv = $&swing_up_mv"
  echo "swing_down_mv = $&swing_down_mv"
  echo "swing_compression_pct = $&compression_pct"
end
.endc
.end
