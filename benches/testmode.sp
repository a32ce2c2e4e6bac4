Romvik test-mode bench: held amplitude with each on-chip load, no coil
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/codes.sp
.option num_threads=1
.param tsel_on=0 osc_on=1

Xsupply vdd 0 romvik_supply vdc={vdd}

* control pins behind 100 Ohm; EN is high from the start, so each run starts settled
ven en_src 0 {vdd}
vtest test_src 0 {vdd}
vtsel tsel_src 0 {vdd*tsel_on}
vosc osc_src 0 pwl(0 0 0.1u 0 0.1005u {vdd*osc_on} 4u {vdd*osc_on} 4.0005u 0)
vhold hold_src 0 pwl(0 0 0.1u 0 0.1005u {vdd} 1u {vdd} 1.0005u 0)
ren en_src en 100
rtest test_src test 100
rtsel tsel_src tsel 100
rosc osc_src osc_en 100
rhold hold_src hold_rst 100
vfreeze freeze_src 0 0
rfreeze freeze_src freeze 100
Xcodes sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 0 romvik_codes vhigh={vdd} kres=9 scan=0

* no coil: the pins keep their pads
Xchip vdd 0 en test tsel osc_en hold_rst freeze sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 dut_in dut_out vpeak 0 0 0 0 0 0 0 0 0 0 0 0 comp romvik
cpad_in dut_in 0 2p
cpad_out dut_out 0 2p
cadc vpeak 0 2p

.include $ROOT/benches/fixture/guess_chip.sp
* Operating-point guesses for the chip's main nets, from the operating point at ss_cold
.nodeset v(xchip.osci)={vdd/2 + 0.012} v(xchip.oscq)={vdd/2 + 0.014} v(xchip.drv)={vdd/2 - 0.015}
.nodeset v(xchip.vmid)={vdd/2 + 0.0095} v(xchip.vmid_ref)={vdd/2 - 0.0014} v(dut_in)={vdd/2 - 0.0014} v(dut_out)={vdd/2 - 0.0014}
* Operating-point guesses for nodes that only leakage or a small sink holds, from the
* operating point at ss_cold: the holder's replica and output, and the test-load strings,
* near the pins when selected and lower when not.
.nodeset v(vpeak)=0.27 v(xchip.xcore.xpeak.rep)=0.27 v(xchip.xcore.xtest.hi_mid)={vdd} v(xchip.xcore.xtest.lo_mid)={vdd}
.nodeset v(xchip.xcore.xtest.lo_a)={0.85 - 0.39*tsel_on} v(xchip.xcore.xtest.lo_b)={0.85 - 0.39*tsel_on}
.nodeset v(xchip.xcore.xtest.hi_a)={0.5 + 0.35*tsel_on} v(xchip.xcore.xtest.hi_b)={0.5 + 0.35*tsel_on}

.control
save v(vpeak)

* REST level and held peak with each load: 2.0 kOhm, then 1.6 kOhm. A 5 ns step moved the
* amplitudes at tt by 0.6% against 2 ns and the ratio by 0.2%, in 70% of the time.
alterparam tsel_on=0
alterparam osc_on=0
reset
tran 5n 6.1u
let reading = -9
meas tran reading find v(vpeak) at=6u
set rest_high = $&reading

alterparam tsel_on=0
alterparam osc_on=1
reset
tran 5n 6.1u
let reading = -9
meas tran reading find v(vpeak) at=6u
set held_high = $&reading

alterparam tsel_on=1
alterparam osc_on=0
reset
tran 5n 6.1u
let reading = -9
meas tran reading find v(vpeak) at=6u
set rest_low = $&reading

alterparam tsel_on=1
alterparam osc_on=1
reset
tran 5n 6.1u
let reading = -9
meas tran reading find v(vpeak) at=6u
set held_low = $&reading

let readings = vector(4)
let readings[0] = $rest_high
let readings[1] = $held_high
let readings[2] = $rest_low
let readings[3] = $held_low
if vecmin(readings) < -8
  echo "testmode: a held peak was not measured"
  quit 1
end

let amp_high = 1000 * (readings[1] - readings[0])
let amp_low = 1000 * (readings[3] - readings[2])
if amp_low < 1
  echo "testmode: no amplitude with the 1.6 kOhm load"
  quit 1
end
let ratio = amp_high / amp_low
echo "amp_2k0_mv = $&amp_high"
echo "amp_1k6_mv = $&amp_low"
echo "ratio = $&ratio"
.endc
.end
