Romvik detect bench: REST, fake and live over three codes around the resonant code
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp
.option num_threads=1
.param rp_load=1.8k kres=9 scan=1 osc_off=16u osc_on=1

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
Xcoil dut_in dut_out 0 romvik_coil rp={rp_load}
cadc vpeak 0 2p

.include $ROOT/benches/fixture/guess_chip.sp
* Operating-point guesses for nodes that only leakage or a small sink holds, from the
* operating point at ss_cold: the holder's replica and output, and the deselected
* test-load strings and their select gates' middle nodes.
.nodeset v(vpeak)=0.27 v(xchip.xcore.xpeak.rep)=0.27 v(xchip.xcore.xtest.hi_mid)=0.69 v(xchip.xcore.xtest.lo_mid)=0.39
.nodeset v(xchip.xcore.xtest.hi_a)=0.5 v(xchip.xcore.xtest.hi_b)=0.5 v(xchip.xcore.xtest.lo_a)=0.46 v(xchip.xcore.xtest.lo_b)=0.46

.control
save v(dut_out) v(vpeak) v(xchip.vmid_ref)

* resonant code: scan every code with the fake coil, 0.6 us a code. The scan only picks the
* code of the largest swing, so it takes a 5 ns step: at tt the swings moved by 1.6% or less
* against a 2 ns step.
tran 5n 15.4u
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
  echo "detect: the scan measured no swing"
  quit 1
end
if code_best < 1
  let code_best = 1
end
if code_best > 22
  let code_best = 22
end
set code_value = $&code_best

* three codes around it: REST, then fake, then live. A 5 ns step moved the amplitudes at tt by
* 0.4 mV against 2 ns (0.09%) and the step by 0.02 mV, in 60% of the time.
* Each tran opens a new plot, so readings are carried in shell variables.
alterparam scan=0
alterparam osc_off=4u
alterparam kres=$code_value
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
let vmid_ref_swing = -9
meas tran held find v(vpeak) at=6u
meas tran bridge max v(dut_out) from=1u to=4u
meas tran vmid_ref_swing pp v(xchip.vmid_ref) from=2.5u to=3u
set held_fake = $&held
set bridge_fake = $&bridge
set vmid_ref_swing = $&vmid_ref_swing

alterparam rp_load=1.62k
reset
tran 5n 6.1u
let held = -9
let bridge = -9
meas tran held find v(vpeak) at=6u
meas tran bridge max v(dut_out) from=1u to=4u
set held_live = $&held
set bridge_live = $&bridge

let readings = vector(6)
let readings[0] = $rest
let readings[1] = $held_fake
let readings[2] = $bridge_fake
let readings[3] = $held_live
let readings[4] = $bridge_live
let readings[5] = $vmid_ref_swing
if vecmin(readings) < -8
  echo "detect: a measure did not run"
  quit 1
end

let amp_fake = 1000 * (readings[1] - readings[0])
let amp_live = 1000 * (readings[3] - readings[0])
let delta = amp_fake - amp_live
let efficiency = (readings[1] - readings[3]) / (readings[2] - readings[4])
let swing_mv = 500 * readings[5]
echo "resonant_code = $code_value"
echo "amp_fake_mv = $&amp_fake"
echo "amp_live_mv = $&amp_live"
echo "delta_mv = $&delta"
echo "holder_efficiency = $&efficiency"
echo "vmid_ref_swing_mv = $&swing_mv"
.endc
.end
