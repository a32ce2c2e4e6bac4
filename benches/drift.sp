Romvik drift bench: three-code detect of one part at -20 and 85 C, and at 1.71 and 1.89 V
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp
.option num_threads=1
.param rp_load=1.8k kres=9 scan=1 osc_off=16u osc_on=1

Xsupply vdd 0 romvik_supply vdc={vdd}
vlevel level 0 {vdd}

* control pins behind 100 Ohm; EN is high from the start, so each run starts settled
ven en_src 0 {vdd}
vtest test_src 0 0
vosc osc_src 0 pwl(0 0 0.1u 0 0.1005u {vdd*osc_on} {osc_off} {vdd*osc_on} {osc_off + 0.5n} 0)
vhold hold_src 0 pwl(0 0 0.1u 0 0.1005u {vdd} 1u {vdd} 1.0005u 0)
ren en_src en 100
rtest test_src test 100
rosc osc_src osc_en 100
rhold hold_src hold_rst 100
vfreeze freeze_src 0 0
rfreeze freeze_src freeze 100
Xcodes sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 0 romvik_codes vhigh={vdd} kres={kres} scan={scan}

Xchip vdd 0 en test test osc_en hold_rst freeze sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 dut_in dut_out vpeak 0 0 0 0 0 0 0 0 0 0 0 0 comp romvik
Xcoil dut_in dut_out 0 romvik_coil rp={rp_load}
cadc vpeak 0 2p

.include $ROOT/benches/fixture/guess_chip.sp
.nodeset v(vpeak)=0.27 v(xchip.xcore.xpeak.rep)=0.27 v(xchip.xcore.xtest.hi_mid)=0.69 v(xchip.xcore.xtest.lo_mid)=0.39
.nodeset v(xchip.xcore.xtest.hi_a)=0.5 v(xchip.xcore.xtest.hi_b)=0.5 v(xchip.xcore.xtest.lo_a)=0.46 v(xchip.xcore.xtest.lo_b)=0.46

.control
save v(dut_out) v(vpeak) v(level)

* resonant code, found once at the corner's own temperature and supply
tran 2n 15.4u
let vcorner = v(level)[0]
set vcorner = $&vcorner
let best = -1
let code_best = -1
let code = 0
while code < 24
  let window_start = 1u + code * 0.6u + 0.3u
  let window_end = 1u + (code + 1) * 0.6u
  set from = $&window_start
  set to = $&window_end
  let swing = -1
  meas tran swing pp v(dut_out) from=$from to=$to
  if swing > best
    let best = swing
    let code_best = code
  end
  let code = code + 1
end
if best < 0
  echo "drift: the scan measured no swing"
  quit 1
end
if code_best < 1
  let code_best = 1
end
if code_best > 22
  let code_best = 22
end
set code_value = $&code_best
alterparam scan=0
alterparam osc_off=4u
alterparam kres=$code_value

* Four conditions, each with a REST, a fake and a live run of the three codes:
* -20 and 85 C at the corner's supply, then 1.71 and 1.89 V at 27 C. Every tran opens
* a new plot, so readings are carried in lists of shell variables. A reset restores the
* deck's own temperature, so each run sets its own after it.
set fakes = ( )
set freqs = ( )
set lives = ( )
foreach condition 1 2 3 4
  set temp_run = 27
  set vdd_run = $vcorner
  if $condition = 1
    set temp_run = -20
  end
  if $condition = 2
    set temp_run = 85
  end
  if $condition = 3
    set vdd_run = 1.71
  end
  if $condition = 4
    set vdd_run = 1.89
  end
  alterparam vdd=$vdd_run

  alterparam osc_on=0
  alterparam rp_load=1.8k
  reset
  option temp=$temp_run
  tran 2n 6.1u
  let held = -9
  meas tran held find v(vpeak) at=6u
  set rest = $&held

  alterparam osc_on=1
  reset
  option temp=$temp_run
  tran 2n 6.1u
  let held = -9
  meas tran held find v(vpeak) at=6u
  set fake = $&held
  * oscillator frequency at the resonant code, from five periods of the fake run's
  * bridge output in the code's second half (the code runs from 2 to 3 us)
  let centre = -9
  let periods = -9
  meas tran centre avg v(dut_out) from=2.4u to=2.9u
  set centre_level = $&centre
  meas tran periods trig v(dut_out) val=$centre_level td=2.4u rise=1 targ v(dut_out) val=$centre_level td=2.4u rise=6
  if periods <= 0
    echo "drift: no frequency at the resonant code at $temp_run C and $vdd_run V"
    quit 1
  end
  let freq = 5 / periods / 1e6
  set freqs = ( $freqs $&freq )

  alterparam rp_load=1.62k
  reset
  option temp=$temp_run
  tran 2n 6.1u
  let held = -9
  meas tran held find v(vpeak) at=6u
  set live = $&held

  let readings = vector(3)
  let readings[0] = $rest
  let readings[1] = $fake
  let readings[2] = $live
  if vecmin(readings) < -8
    echo "drift: a measure did not run at $temp_run C and $vdd_run V"
    quit 1
  end
  let amp_fake = 1000 * (readings[1] - readings[0])
  let amp_live = 1000 * (readings[2] - readings[0])
  if amp_fake <= 0 or amp_live <= 0
    echo "drift: no amplitude at $temp_run C and $vdd_run V"
    quit 1
  end
  echo "drift: $temp_run C, $vdd_run V: fake $&amp_fake mV, live $&amp_live mV"
  set fakes = ( $fakes $&amp_fake )
  set lives = ( $lives $&amp_live )
end

* moves against the mean of the two ends, in %
let amp_fake_cold = $fakes[1]
let amp_fake_hot = $fakes[2]
let amp_fake_low = $fakes[3]
let amp_fake_high = $fakes[4]
let amp_live_cold = $lives[1]
let amp_live_hot = $lives[2]
let amp_live_low = $lives[3]
let amp_live_high = $lives[4]
let temp_fake = 200 * (amp_fake_hot - amp_fake_cold) / (amp_fake_hot + amp_fake_cold)
let temp_live = 200 * (amp_live_hot - amp_live_cold) / (amp_live_hot + amp_live_cold)
let supply_fake = 200 * (amp_fake_high - amp_fake_low) / (amp_fake_high + amp_fake_low)
let supply_live = 200 * (amp_live_high - amp_live_low) / (amp_live_high + amp_live_low)
let temp_worst = max(abs(temp_fake), abs(temp_live))
let supply_worst = max(abs(supply_fake), abs(supply_live))
let freq_cold = $freqs[1]
let freq_hot = $freqs[2]
let freq_low = $freqs[3]
let freq_high = $freqs[4]
let freq_temp = 200 * (freq_hot - freq_cold) / (freq_hot + freq_cold)
let freq_supply = 200 * (freq_high - freq_low) / (freq_high + freq_low)
echo "resonant_code = $code_value"
echo "code_freq_cold_mhz = $&freq_cold"
echo "code_freq_hot_mhz = $&freq_hot"
echo "code_freq_low_vdd_mhz = $&freq_low"
echo "code_freq_high_vdd_mhz = $&freq_high"
echo "code_freq_temp_move_pct = $&freq_temp"
echo "code_freq_supply_move_pct = $&freq_supply"
echo "amp_fake_cold_mv = $&amp_fake_cold"
echo "amp_fake_hot_mv = $&amp_fake_hot"
echo "amp_live_cold_mv = $&amp_live_cold"
echo "amp_live_hot_mv = $&amp_live_hot"
echo "amp_fake_low_vdd_mv = $&amp_fake_low"
echo "amp_fake_high_vdd_mv = $&amp_fake_high"
echo "amp_live_low_vdd_mv = $&amp_live_low"
echo "amp_live_high_vdd_mv = $&amp_live_high"
echo "temp_move_fake_pct = $&temp_fake"
echo "temp_move_live_pct = $&temp_live"
echo "supply_move_fake_pct = $&supply_fake"
echo "supply_move_live_pct = $&supply_live"
echo "temp_drift_pct = $&temp_worst"
echo "supply_drift_pct = $&supply_worst"
.endc
.end
