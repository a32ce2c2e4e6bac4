Romvik detect bench with the coil's resonance midway between two codes
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp
.option num_threads=1
.param rp_load=1.8k lcoil=6.37u kres=9 scan=1 osc_off=16u osc_on=1

Xsupply vdd 0 romvik_supply vdc={vdd}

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
Xcoil dut_in dut_out 0 romvik_coil rp={rp_load} lcoil={lcoil}
cadc vpeak 0 2p

.include $ROOT/benches/fixture/guess_chip.sp
* Operating-point guesses for nodes that only leakage or a small sink holds, from the
* operating point at ss_cold: the holder's replica and output, and the deselected
* test-load strings and their select gates' middle nodes.
.nodeset v(vpeak)=0.27 v(xchip.xcore.xpeak.rep)=0.27 v(xchip.xcore.xtest.hi_mid)=0.69 v(xchip.xcore.xtest.lo_mid)=0.39
.nodeset v(xchip.xcore.xtest.hi_a)=0.5 v(xchip.xcore.xtest.hi_b)=0.5 v(xchip.xcore.xtest.lo_a)=0.46 v(xchip.xcore.xtest.lo_b)=0.46

.control
save v(dut_out) v(vpeak) v(xchip.osci) v(xchip.vmid)

* scan every code with the fake coil, 0.6 us a code
tran 2n 15.4u
* Frequencies are taken only down to 8 MHz, because two periods of the slowest
* codes at a slow corner do not fit in what is left of their window.
let vd = v(xchip.osci) - v(xchip.vmid)
let freq = vector(24)
let swing = vector(24)
let code = 0
let slow = 0
while code < 24
  let window_start = 1u + code * 0.6u + 0.25u
  let window_end = 1u + (code + 1) * 0.6u
  let pp = -1
  meas tran pp pp v(dut_out) from=$&window_start to=$&window_end
  let swing[code] = pp
  if slow = 0
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&window_start
    meas tran tb when vd=0 rise=2 td=$&window_start
    if ta > 0 and tb > ta
      let freq[code] = 1 / (tb - ta)
    end
    if freq[code] < 8e6
      let slow = 1
    end
  end
  let code = code + 1
end

* the two codes around 10 MHz
let k_low = -1
let code = 0
while code < 23
  if freq[code] >= 10e6 and freq[code + 1] < 10e6 and freq[code + 1] > 0
    let k_low = code
  end
  let code = code + 1
end
if k_low < 1
  echo "detect_midway: no pair of codes straddles 10 MHz"
  quit 1
end

* Finite loop gain pulls the bridge's peak below the coil's own resonance. The
* pull is taken from the scan: 1/swing^2 is near a parabola in ln(f) about the
* peak, so its vertex over the three codes around the largest swing gives the
* seen peak, and the coil is retuned by the ratio of the seen peak to its own.
let k_max = 1
let code = 1
while code < 23
  if swing[code] > swing[k_max]
    let k_max = code
  end
  let code = code + 1
end
if freq[k_max - 1] <= 0 or freq[k_max] <= 0 or freq[k_max + 1] <= 0
  echo "detect_midway: a frequency around the resonant code was not measured"
  quit 1
end
let x0 = ln(freq[k_max - 1])
let x1 = ln(freq[k_max])
let x2 = ln(freq[k_max + 1])
let y0 = 1 / swing[k_max - 1]^2
let y1 = 1 / swing[k_max]^2
let y2 = 1 / swing[k_max + 1]^2
let slope01 = (y1 - y0) / (x1 - x0)
let slope12 = (y2 - y1) / (x2 - x1)
let curve = (slope12 - slope01) / (x2 - x0)
if curve <= 0
  echo "detect_midway: the swing has no peak around code $&k_max"
  quit 1
end
let x_peak = (x0 + x1) / 2 - slope01 / (2 * curve)
let f_seen = exp(x_peak)
let f_coil = 1 / (2 * pi * sqrt(6.37u * 39.8p))
let f_mid = sqrt(freq[k_low] * freq[k_low + 1])
let f_target = f_mid * f_coil / f_seen
let l_new = 1 / ((2 * pi * f_target)^2 * 39.8p)
set l_value = $&l_new
set code_value = $&k_low
set f_mid_value = $&f_mid
set f_seen_value = $&f_seen

* three codes around the pair: REST, then fake, then live, with a 5 ns step as in the detect
* bench; the scan above keeps 2 ns, since it times the codes' periods.
* Each tran opens a new plot, so readings are carried in shell variables.
alterparam scan=0
alterparam osc_off=4u
alterparam kres=$code_value
alterparam lcoil=$l_value
alterparam osc_on=0
reset
tran 5n 6.1u
let rest = -9
meas tran rest find v(vpeak) at=6u
set rest = $&rest

alterparam osc_on=1
reset
tran 5n 6.1u
let held = -9
let bridge = -9
meas tran held find v(vpeak) at=6u
meas tran bridge max v(dut_out) from=1u to=4u
set held_fake = $&held
set bridge_fake = $&bridge

alterparam rp_load=1.62k
reset
tran 5n 6.1u
let held = -9
let bridge = -9
meas tran held find v(vpeak) at=6u
meas tran bridge max v(dut_out) from=1u to=4u
set held_live = $&held
set bridge_live = $&bridge

let readings = vector(5)
let readings[0] = $rest
let readings[1] = $held_fake
let readings[2] = $bridge_fake
let readings[3] = $held_live
let readings[4] = $bridge_live
if vecmin(readings) < -8
  echo "detect_midway: a measure did not run"
  quit 1
end

let amp_fake = 1000 * (readings[1] - readings[0])
let amp_live = 1000 * (readings[3] - readings[0])
let delta = amp_fake - amp_live
let bridge_step = 1000 * (readings[2] - readings[4])
let f_mid_mhz = $f_mid_value / 1e6
let f_seen_mhz = $f_seen_value / 1e6
let l_uh = $l_value * 1e6
echo "code_above = $code_value"
echo "f_mid_mhz = $&f_mid_mhz"
echo "f_seen_mhz = $&f_seen_mhz"
echo "lcoil_uh = $&l_uh"
echo "amp_fake_mv = $&amp_fake"
echo "amp_live_mv = $&amp_live"
echo "bridge_step_mv = $&bridge_step"
echo "delta_mv = $&delta"
.endc
.end
