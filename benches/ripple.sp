Romvik ripple bench: held peak with and without 20 mV of supply ripple at 24 MHz
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp
.option num_threads=1
.param rp_load=2k kres=9 scan=1 osc_off=16u ripple_amp=0

Xsupply vdd 0 romvik_supply vdc={vdd} ripple={ripple_amp}

* control pins behind 100 Ohm; EN is high from the start, so each run starts settled
ven en_src 0 {vdd}
vtest test_src 0 0
vosc osc_src 0 pwl(0 0 0.1u 0 0.1005u {vdd} {osc_off} {vdd} {osc_off + 0.5n} 0)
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
save v(dut_out) v(vpeak) v(vdd) v(xchip.vmid_ref)

* resonant code: scan every code with the air coil, 0.6 us a code, with a 5 ns step as in the
* detect bench's scan; the readings below keep 2 ns, since the shifts are tens of microvolts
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
  echo "ripple: the scan measured no swing"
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

* air, then live, each with ripple off and on
alterparam rp_load=2k
alterparam ripple_amp=0
reset
tran 2n 6.1u
let reading = -9
meas tran reading find v(vpeak) at=6u
set air_off = $&reading
let crest = -9
let trough = 9
let centre = -9
meas tran crest max v(dut_out) from=1u to=4u
meas tran trough min v(dut_out) from=1u to=4u
meas tran centre find v(xchip.vmid_ref) at=0.5u
set crest = $&crest
set trough = $&trough
set centre = $&centre

alterparam rp_load=2k
alterparam ripple_amp=20m
reset
tran 2n 6.1u
let reading = -9
meas tran reading find v(vpeak) at=6u
set air_on = $&reading

alterparam rp_load=1.62k
alterparam ripple_amp=0
reset
tran 2n 6.1u
let reading = -9
meas tran reading find v(vpeak) at=6u
set live_off = $&reading

alterparam rp_load=1.62k
alterparam ripple_amp=20m
reset
tran 2n 6.1u
let reading = -9
meas tran reading find v(vpeak) at=6u
set live_on = $&reading
let supply_swing = -9
meas tran supply_swing pp v(vdd) from=1u to=4u
set supply_swing = $&supply_swing

let readings = vector(8)
let readings[0] = $air_off
let readings[1] = $air_on
let readings[2] = $live_off
let readings[3] = $live_on
let readings[4] = $crest
let readings[5] = 9 - $trough
let readings[6] = $centre
let readings[7] = $supply_swing
if vecmin(readings) < -8
  echo "ripple: a measure did not run"
  quit 1
end

* held peak moves
let shift_air = 1000 * abs(readings[1] - readings[0])
let shift_live = 1000 * abs(readings[3] - readings[2])
let shift = shift_air
if shift_live > shift_air
  let shift = shift_live
end

* air-load swing against the output range: vmid +-0.55 V at 1.71 V, +-0.6 V at 1.89 V
let swing_up = readings[4] - readings[6]
let swing_down = readings[6] - (9 - readings[5])
let swing = swing_up
if swing_down > swing_up
  let swing = swing_down
end
let allowed = 0.55 + (v(vdd)[0] - 1.71) * 0.05 / 0.18
let swing_mv = 1000 * swing
let margin_mv = 1000 * (allowed - swing)
echo "resonant_code = $code_value"
echo "shift_air_mv = $&shift_air"
echo "shift_live_mv = $&shift_live"
echo "shift_mv = $&shift"
let ripple_mv = 500 * readings[7]
echo "vdd_ripple_mv = $&ripple_mv"
echo "air_swing_mv = $&swing_mv"
echo "swing_margin_mv = $&margin_mv"
.endc
.end
