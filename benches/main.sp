Romvik main bench: decision runs under the sequencer on the fake and live coils and the calibration resistor
* Three copies of the front end, each with its own sequencer in one co-simulation, run the same
* decision sequence side by side, because a d_cosim Icarus simulation cannot be restarted within
* one ngspice run. The third copy holds the production calibration's precision resistor, whose
* AMP sets TH and FLOOR of the other two by the datasheet's rule (in the co-simulation wrapper).
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/sequence.sp
* KLU and a 10 ns print step: three boards took about 35 minutes at tt with the sparse
* solver and a 2 ns step, and 13.5 minutes this way, amplitudes within 0.25 mV
.option num_threads=1 klu

* CPU pins
* EN rises at t = 0 from standby. START is first taken at the rising edge of CLK at 10.5 us, the
* first one that the EN lock-out accepts, so the first conversion shows whether VBG has settled.
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_src 0 pwl(0 0 0.1u 0 0.102u {vdd})
ven en_src 0 pwl(0 0 10n 0 10.3n {vdd})
vstart start_src 0 pwl(0 0 10.1u 0 10.102u {vdd} 14.1u {vdd} 14.102u 0)
vdecide decide_src 0 pwl(0 0 5.1u 0 5.102u {vdd} 16.1u {vdd} 16.102u 0)
vrest rest_src 0 0
vtest test_src 0 0

* CPU pins behind 100 Ohm
rclk clk_src clk 100
rrst rst_src rst_n 100
ren en_src en 100
rstart start_src start 100
rdecide decide_src decide 100
rrest rest_src rest 100
rtest test_src test 100
cclk clk 0 5f
crst rst_n 0 5f
cen en 0 5f
cstart start 0 5f
cdecide decide 0 5f
crest rest 0 5f

* sequencers, co-simulated in Icarus
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/romvik_seq.vvp"]
aseq [d_clk d_rst_n d_en d_start d_rest d_test d_decide d_comp_fake d_comp_live d_comp_cal] [d_osc_en_fake d_hold_rst_fake d_sw0_fake d_sw1_fake d_sw2_fake d_sw3_fake d_sw4_fake d_sw5_fake d_sw6_fake d_sw7_fake d_sw8_fake d_sw9_fake d_sw10_fake d_sw11_fake d_sw12_fake d_sw13_fake d_sw14_fake d_sw15_fake d_sw16_fake d_sw17_fake d_sw18_fake d_sw19_fake d_sw20_fake d_sw21_fake d_sw22_fake d_freeze_fake d_adc_en_fake d_dac_rst_fake d_dac0_fake d_dac1_fake d_dac2_fake d_dac3_fake d_dac4_fake d_dac5_fake d_dac6_fake d_dac7_fake d_dac8_fake d_done_fake d_live_fake d_amp0_fake d_amp1_fake d_amp2_fake d_amp3_fake d_amp4_fake d_amp5_fake d_amp6_fake d_amp7_fake d_amp8_fake d_osc_en_live d_hold_rst_live d_sw0_live d_sw1_live d_sw2_live d_sw3_live d_sw4_live d_sw5_live d_sw6_live d_sw7_live d_sw8_live d_sw9_live d_sw10_live d_sw11_live d_sw12_live d_sw13_live d_sw14_live d_sw15_live d_sw16_live d_sw17_live d_sw18_live d_sw19_live d_sw20_live d_sw21_live d_sw22_live d_freeze_live d_adc_en_live d_dac_rst_live d_dac0_live d_dac1_live d_dac2_live d_dac3_live d_dac4_live d_dac5_live d_dac6_live d_dac7_live d_dac8_live d_done_live d_live_live d_amp0_live d_amp1_live d_amp2_live d_amp3_live d_amp4_live d_amp5_live d_amp6_live d_amp7_live d_amp8_live d_osc_en_cal d_hold_rst_cal d_sw0_cal d_sw1_cal d_sw2_cal d_sw3_cal d_sw4_cal d_sw5_cal d_sw6_cal d_sw7_cal d_sw8_cal d_sw9_cal d_sw10_cal d_sw11_cal d_sw12_cal d_sw13_cal d_sw14_cal d_sw15_cal d_sw16_cal d_sw17_cal d_sw18_cal d_sw19_cal d_sw20_cal d_sw21_cal d_sw22_cal d_freeze_cal d_adc_en_cal d_dac_rst_cal d_dac0_cal d_dac1_cal d_dac2_cal d_dac3_cal d_dac4_cal d_dac5_cal d_dac6_cal d_dac7_cal d_dac8_cal d_done_cal d_live_cal d_amp0_cal d_amp1_cal d_amp2_cal d_amp3_cal d_amp4_cal d_amp5_cal d_amp6_cal d_amp7_cal d_amp8_cal] sequencer

aseq_in [clk rst_n en start rest test decide comp_fake comp_live comp_cal] [d_clk d_rst_n d_en d_start d_rest d_test d_decide d_comp_fake d_comp_live d_comp_cal] to_logic
aout_fake [d_osc_en_fake d_hold_rst_fake d_sw0_fake d_sw1_fake d_sw2_fake d_sw3_fake d_sw4_fake d_sw5_fake d_sw6_fake d_sw7_fake d_sw8_fake d_sw9_fake d_sw10_fake d_sw11_fake d_sw12_fake d_sw13_fake d_sw14_fake d_sw15_fake d_sw16_fake d_sw17_fake d_sw18_fake d_sw19_fake d_sw20_fake d_sw21_fake d_sw22_fake d_freeze_fake d_adc_en_fake d_dac_rst_fake d_dac0_fake d_dac1_fake d_dac2_fake d_dac3_fake d_dac4_fake d_dac5_fake d_dac6_fake d_dac7_fake d_dac8_fake d_done_fake d_live_fake d_amp0_fake d_amp1_fake d_amp2_fake d_amp3_fake d_amp4_fake d_amp5_fake d_amp6_fake d_amp7_fake d_amp8_fake] [osc_en_fake hold_rst_fake sw0_fake sw1_fake sw2_fake sw3_fake sw4_fake sw5_fake sw6_fake sw7_fake sw8_fake sw9_fake sw10_fake sw11_fake sw12_fake sw13_fake sw14_fake sw15_fake sw16_fake sw17_fake sw18_fake sw19_fake sw20_fake sw21_fake sw22_fake freeze_fake adc_en_fake dac_rst_fake dac0_fake dac1_fake dac2_fake dac3_fake dac4_fake dac5_fake dac6_fake dac7_fake dac8_fake done_fake live_fake amp0_fake amp1_fake amp2_fake amp3_fake amp4_fake amp5_fake amp6_fake amp7_fake amp8_fake] to_pin
aout_live [d_osc_en_live d_hold_rst_live d_sw0_live d_sw1_live d_sw2_live d_sw3_live d_sw4_live d_sw5_live d_sw6_live d_sw7_live d_sw8_live d_sw9_live d_sw10_live d_sw11_live d_sw12_live d_sw13_live d_sw14_live d_sw15_live d_sw16_live d_sw17_live d_sw18_live d_sw19_live d_sw20_live d_sw21_live d_sw22_live d_freeze_live d_adc_en_live d_dac_rst_live d_dac0_live d_dac1_live d_dac2_live d_dac3_live d_dac4_live d_dac5_live d_dac6_live d_dac7_live d_dac8_live d_done_live d_live_live d_amp0_live d_amp1_live d_amp2_live d_amp3_live d_amp4_live d_amp5_live d_amp6_live d_amp7_live d_amp8_live] [osc_en_live hold_rst_live sw0_live sw1_live sw2_live sw3_live sw4_live sw5_live sw6_live sw7_live sw8_live sw9_live sw10_live sw11_live sw12_live sw13_live sw14_live sw15_live sw16_live sw17_live sw18_live sw19_live sw20_live sw21_live sw22_live freeze_live adc_en_live dac_rst_live dac0_live dac1_live dac2_live dac3_live dac4_live dac5_live dac6_live dac7_live dac8_live done_live live_live amp0_live amp1_live amp2_live amp3_live amp4_live amp5_live amp6_live amp7_live amp8_live] to_pin
aout_cal [d_osc_en_cal d_hold_rst_cal d_sw0_cal d_sw1_cal d_sw2_cal d_sw3_cal d_sw4_cal d_sw5_cal d_sw6_cal d_sw7_cal d_sw8_cal d_sw9_cal d_sw10_cal d_sw11_cal d_sw12_cal d_sw13_cal d_sw14_cal d_sw15_cal d_sw16_cal d_sw17_cal d_sw18_cal d_sw19_cal d_sw20_cal d_sw21_cal d_sw22_cal d_freeze_cal d_adc_en_cal d_dac_rst_cal d_dac0_cal d_dac1_cal d_dac2_cal d_dac3_cal d_dac4_cal d_dac5_cal d_dac6_cal d_dac7_cal d_dac8_cal d_done_cal d_live_cal d_amp0_cal d_amp1_cal d_amp2_cal d_amp3_cal d_amp4_cal d_amp5_cal d_amp6_cal d_amp7_cal d_amp8_cal] [osc_en_cal hold_rst_cal sw0_cal sw1_cal sw2_cal sw3_cal sw4_cal sw5_cal sw6_cal sw7_cal sw8_cal sw9_cal sw10_cal sw11_cal sw12_cal sw13_cal sw14_cal sw15_cal sw16_cal sw17_cal sw18_cal sw19_cal sw20_cal sw21_cal sw22_cal freeze_cal adc_en_cal dac_rst_cal dac0_cal dac1_cal dac2_cal dac3_cal dac4_cal dac5_cal dac6_cal dac7_cal dac8_cal done_cal live_cal amp0_cal amp1_cal amp2_cal amp3_cal amp4_cal amp5_cal amp6_cal amp7_cal amp8_cal] to_pin

* front ends
Xfake en test clk osc_en_fake hold_rst_fake freeze_fake adc_en_fake dac_rst_fake sw0_fake sw1_fake sw2_fake sw3_fake sw4_fake sw5_fake sw6_fake sw7_fake sw8_fake sw9_fake sw10_fake sw11_fake sw12_fake sw13_fake sw14_fake sw15_fake sw16_fake sw17_fake sw18_fake sw19_fake sw20_fake sw21_fake sw22_fake dac0_fake dac1_fake dac2_fake dac3_fake dac4_fake dac5_fake dac6_fake dac7_fake dac8_fake dut_in_fake dut_out_fake vpeak_fake comp_fake 0 romvik_board
Xcoil_fake dut_in_fake dut_out_fake 0 romvik_coil rp=1.8k
Xlive en test clk osc_en_live hold_rst_live freeze_live adc_en_live dac_rst_live sw0_live sw1_live sw2_live sw3_live sw4_live sw5_live sw6_live sw7_live sw8_live sw9_live sw10_live sw11_live sw12_live sw13_live sw14_live sw15_live sw16_live sw17_live sw18_live sw19_live sw20_live sw21_live sw22_live dac0_live dac1_live dac2_live dac3_live dac4_live dac5_live dac6_live dac7_live dac8_live dut_in_live dut_out_live vpeak_live comp_live 0 romvik_board
Xcoil_live dut_in_live dut_out_live 0 romvik_coil rp=1.62k
Xcal en test clk osc_en_cal hold_rst_cal freeze_cal adc_en_cal dac_rst_cal sw0_cal sw1_cal sw2_cal sw3_cal sw4_cal sw5_cal sw6_cal sw7_cal sw8_cal sw9_cal sw10_cal sw11_cal sw12_cal sw13_cal sw14_cal sw15_cal sw16_cal sw17_cal sw18_cal sw19_cal sw20_cal sw21_cal sw22_cal dac0_cal dac1_cal dac2_cal dac3_cal dac4_cal dac5_cal dac6_cal dac7_cal dac8_cal dut_in_cal dut_out_cal vpeak_cal comp_cal 0 romvik_board
Xprecision dut_in_cal dut_out_cal 0 romvik_precision rcal=1.7k
.control
save v(vpeak_fake) v(xfake.xchip.dac_top) v(vpeak_live) v(xlive.xchip.dac_top) v(vpeak_cal) v(xcal.xchip.dac_top) v(freeze_fake) v(dac_rst_fake) v(done_fake) v(done_live) v(done_cal) v(live_fake) v(live_live) i(v.xfake.xsupply.vsource)
save v(amp0_fake) v(amp1_fake) v(amp2_fake) v(amp3_fake) v(amp4_fake) v(amp5_fake) v(amp6_fake) v(amp7_fake) v(amp8_fake) v(amp0_live) v(amp1_live) v(amp2_live) v(amp3_live) v(amp4_live) v(amp5_live) v(amp6_live) v(amp7_live) v(amp8_live) v(amp0_cal) v(amp1_cal) v(amp2_cal) v(amp3_cal) v(amp4_cal) v(amp5_cal) v(amp6_cal) v(amp7_cal) v(amp8_cal)
tran 10n 88u

* run's events on the fake board; the three boards run in step
let t_rest_end = -1
let t_end = -1
let t_trial_rest = -1
let t_trial = -1
let t_done = -1
let t_done_live = -1
let t_done_cal = -1
meas tran t_rest_end when v(freeze_fake)=0.9 rise=1
meas tran t_end when v(freeze_fake)=0.9 rise=2
meas tran t_trial_rest when v(dac_rst_fake)=0.9 fall=1
meas tran t_trial when v(dac_rst_fake)=0.9 fall=2
meas tran t_done when v(done_fake)=0.9 rise=1
meas tran t_done_live when v(done_live)=0.9 rise=1
meas tran t_done_cal when v(done_cal)=0.9 rise=1
if t_rest_end < 0 or t_end < 0 or t_trial_rest < 0 or t_trial < 0 or t_done < 0
  echo "main: the decision run did not reach DONE"
  quit 1
end
if abs(t_done_live - t_done) > 0.1u or abs(t_done_cal - t_done) > 0.1u
  echo "main: the boards did not finish together"
  quit 1
end

* read points: each reading 2 us after its sweep ends and at the end of its conversion, 10 us
* after; the array's reset level just before the MSB trial and the MSB trial just before it is decided
let at_rest_read = t_rest_end + 2u
let at_rest_end = t_rest_end + 10u
let at_read = t_end + 2u
let at_end = t_end + 10u
let at_reset_rest = t_trial_rest - 0.1u
let at_msb_rest = t_trial_rest + 0.45u
let at_reset = t_trial - 0.1u
let at_codes = t_done + 0.5u
let at_sweep = t_end - 24u
let at_sweep_end = t_end
set at_rest_read = $&at_rest_read
set at_rest_end = $&at_rest_end
set at_read = $&at_read
set at_end = $&at_end
set at_reset_rest = $&at_reset_rest
set at_msb_rest = $&at_msb_rest
set at_reset = $&at_reset
set at_codes = $&at_codes
set at_sweep = $&at_sweep
set at_sweep_end = $&at_sweep_end

* fake board
let rest_fake = -9
let rest_end_fake = -9
let peak_fake = -9
let peak_end_fake = -9
let vreset_fake = -9
let vmsb_fake = -9
let vreset2_fake = -9
let amp0_fake_v = -9
let amp1_fake_v = -9
let amp2_fake_v = -9
let amp3_fake_v = -9
let amp4_fake_v = -9
let amp5_fake_v = -9
let amp6_fake_v = -9
let amp7_fake_v = -9
let amp8_fake_v = -9
meas tran rest_fake find v(vpeak_fake) at=$at_rest_read
meas tran rest_end_fake find v(vpeak_fake) at=$at_rest_end
meas tran peak_fake find v(vpeak_fake) at=$at_read
meas tran peak_end_fake find v(vpeak_fake) at=$at_end
meas tran vreset_fake find v(xfake.xchip.dac_top) at=$at_reset_rest
meas tran vmsb_fake find v(xfake.xchip.dac_top) at=$at_msb_rest
meas tran vreset2_fake find v(xfake.xchip.dac_top) at=$at_reset
meas tran amp0_fake_v find v(amp0_fake) at=$at_codes
meas tran amp1_fake_v find v(amp1_fake) at=$at_codes
meas tran amp2_fake_v find v(amp2_fake) at=$at_codes
meas tran amp3_fake_v find v(amp3_fake) at=$at_codes
meas tran amp4_fake_v find v(amp4_fake) at=$at_codes
meas tran amp5_fake_v find v(amp5_fake) at=$at_codes
meas tran amp6_fake_v find v(amp6_fake) at=$at_codes
meas tran amp7_fake_v find v(amp7_fake) at=$at_codes
meas tran amp8_fake_v find v(amp8_fake) at=$at_codes

* live board
let rest_live = -9
let rest_end_live = -9
let peak_live = -9
let peak_end_live = -9
let vreset_live = -9
let vmsb_live = -9
let vreset2_live = -9
let amp0_live_v = -9
let amp1_live_v = -9
let amp2_live_v = -9
let amp3_live_v = -9
let amp4_live_v = -9
let amp5_live_v = -9
let amp6_live_v = -9
let amp7_live_v = -9
let amp8_live_v = -9
meas tran rest_live find v(vpeak_live) at=$at_rest_read
meas tran rest_end_live find v(vpeak_live) at=$at_rest_end
meas tran peak_live find v(vpeak_live) at=$at_read
meas tran peak_end_live find v(vpeak_live) at=$at_end
meas tran vreset_live find v(xlive.xchip.dac_top) at=$at_reset_rest
meas tran vmsb_live find v(xlive.xchip.dac_top) at=$at_msb_rest
meas tran vreset2_live find v(xlive.xchip.dac_top) at=$at_reset
meas tran amp0_live_v find v(amp0_live) at=$at_codes
meas tran amp1_live_v find v(amp1_live) at=$at_codes
meas tran amp2_live_v find v(amp2_live) at=$at_codes
meas tran amp3_live_v find v(amp3_live) at=$at_codes
meas tran amp4_live_v find v(amp4_live) at=$at_codes
meas tran amp5_live_v find v(amp5_live) at=$at_codes
meas tran amp6_live_v find v(amp6_live) at=$at_codes
meas tran amp7_live_v find v(amp7_live) at=$at_codes
meas tran amp8_live_v find v(amp8_live) at=$at_codes

* cal board
let rest_cal = -9
let rest_end_cal = -9
let peak_cal = -9
let peak_end_cal = -9
let vreset_cal = -9
let vmsb_cal = -9
let vreset2_cal = -9
let amp0_cal_v = -9
let amp1_cal_v = -9
let amp2_cal_v = -9
let amp3_cal_v = -9
let amp4_cal_v = -9
let amp5_cal_v = -9
let amp6_cal_v = -9
let amp7_cal_v = -9
let amp8_cal_v = -9
meas tran rest_cal find v(vpeak_cal) at=$at_rest_read
meas tran rest_end_cal find v(vpeak_cal) at=$at_rest_end
meas tran peak_cal find v(vpeak_cal) at=$at_read
meas tran peak_end_cal find v(vpeak_cal) at=$at_end
meas tran vreset_cal find v(xcal.xchip.dac_top) at=$at_reset_rest
meas tran vmsb_cal find v(xcal.xchip.dac_top) at=$at_msb_rest
meas tran vreset2_cal find v(xcal.xchip.dac_top) at=$at_reset
meas tran amp0_cal_v find v(amp0_cal) at=$at_codes
meas tran amp1_cal_v find v(amp1_cal) at=$at_codes
meas tran amp2_cal_v find v(amp2_cal) at=$at_codes
meas tran amp3_cal_v find v(amp3_cal) at=$at_codes
meas tran amp4_cal_v find v(amp4_cal) at=$at_codes
meas tran amp5_cal_v find v(amp5_cal) at=$at_codes
meas tran amp6_cal_v find v(amp6_cal) at=$at_codes
meas tran amp7_cal_v find v(amp7_cal) at=$at_codes
meas tran amp8_cal_v find v(amp8_cal) at=$at_codes

let live_fake_v = -9
let live_live_v = -9
meas tran live_fake_v find v(live_fake) at=$at_codes
meas tran live_live_v find v(live_live) at=$at_codes
let idd_avg = 1
meas tran idd_avg avg i(v.xfake.xsupply.vsource) from=$at_sweep to=$at_sweep_end

let unmeasured = 0
foreach name rest_fake rest_end_fake peak_fake peak_end_fake vreset_fake vmsb_fake vreset2_fake amp0_fake_v
  if $name < -8
    echo "main: the measure $name did not run"
    let unmeasured = unmeasured + 1
  end
end
foreach name amp1_fake_v amp2_fake_v amp3_fake_v amp4_fake_v amp5_fake_v amp6_fake_v amp7_fake_v amp8_fake_v
  if $name < -8
    echo "main: the measure $name did not run"
    let unmeasured = unmeasured + 1
  end
end
foreach name rest_live rest_end_live peak_live peak_end_live vreset_live vmsb_live vreset2_live amp0_live_v
  if $name < -8
    echo "main: the measure $name did not run"
    let unmeasured = unmeasured + 1
  end
end
foreach name amp1_live_v amp2_live_v amp3_live_v amp4_live_v amp5_live_v amp6_live_v amp7_live_v amp8_live_v
  if $name < -8
    echo "main: the measure $name did not run"
    let unmeasured = unmeasured + 1
  end
end
foreach name rest_cal rest_end_cal peak_cal peak_end_cal vreset_cal vmsb_cal vreset2_cal amp0_cal_v
  if $name < -8
    echo "main: the measure $name did not run"
    let unmeasured = unmeasured + 1
  end
end
foreach name amp1_cal_v amp2_cal_v amp3_cal_v amp4_cal_v amp5_cal_v amp6_cal_v amp7_cal_v amp8_cal_v
  if $name < -8
    echo "main: the measure $name did not run"
    let unmeasured = unmeasured + 1
  end
end
foreach name live_fake_v live_live_v
  if $name < -8
    echo "main: the measure $name did not run"
    let unmeasured = unmeasured + 1
  end
end
if idd_avg > 0
  echo "main: the supply current was not measured"
  let unmeasured = unmeasured + 1
end
if unmeasured > 0
  quit 1
end

* codes from the sequencers' AMP outputs
let code_fake = 1 * (amp0_fake_v gt 0.9) + 2 * (amp1_fake_v gt 0.9) + 4 * (amp2_fake_v gt 0.9) + 8 * (amp3_fake_v gt 0.9) + 16 * (amp4_fake_v gt 0.9) + 32 * (amp5_fake_v gt 0.9) + 64 * (amp6_fake_v gt 0.9) + 128 * (amp7_fake_v gt 0.9) + 256 * (amp8_fake_v gt 0.9)
let code_live = 1 * (amp0_live_v gt 0.9) + 2 * (amp1_live_v gt 0.9) + 4 * (amp2_live_v gt 0.9) + 8 * (amp3_live_v gt 0.9) + 16 * (amp4_live_v gt 0.9) + 32 * (amp5_live_v gt 0.9) + 64 * (amp6_live_v gt 0.9) + 128 * (amp7_live_v gt 0.9) + 256 * (amp8_live_v gt 0.9)
let code_cal = 1 * (amp0_cal_v gt 0.9) + 2 * (amp1_cal_v gt 0.9) + 4 * (amp2_cal_v gt 0.9) + 8 * (amp3_cal_v gt 0.9) + 16 * (amp4_cal_v gt 0.9) + 32 * (amp5_cal_v gt 0.9) + 64 * (amp6_cal_v gt 0.9) + 128 * (amp7_cal_v gt 0.9) + 256 * (amp8_cal_v gt 0.9)

* code size from the array's own MSB step: the reset level is code 512 and the trial code 256
let lsb_fake = (vreset_fake - vmsb_fake) / 256
let lsb_live = (vreset_live - vmsb_live) / 256
let lsb_cal = (vreset_cal - vmsb_cal) / 256
if lsb_fake <= 0 or lsb_live <= 0 or lsb_cal <= 0
  echo "main: the array did not step at its MSB trial"
  quit 1
end

* AMP against the held readings, both taken 2 us after their sweeps
let error_fake = abs(code_fake - (peak_fake - rest_fake) / lsb_fake)
let error_live = abs(code_live - (peak_live - rest_live) / lsb_live)
let error_cal = abs(code_cal - (peak_cal - rest_cal) / lsb_cal)
let conversion_error = error_fake
if error_live > conversion_error
  let conversion_error = error_live
end
if error_cal > conversion_error
  let conversion_error = error_cal
end

* REST readings above the range's floor, code 0 = reset level less 512 codes
let margin_fake = (rest_fake - (vreset_fake - 512 * lsb_fake)) / lsb_fake
let margin_live = (rest_live - (vreset_live - 512 * lsb_live)) / lsb_live
let margin_cal = (rest_cal - (vreset_cal - 512 * lsb_cal)) / lsb_cal
let rest_margin = margin_fake
if margin_live < rest_margin
  let rest_margin = margin_live
end
if margin_cal < rest_margin
  let rest_margin = margin_cal
end

* the reference's move between the two conversions
let vref_move = 100 * abs(vreset2_fake - vreset_fake) / vreset_fake

* amplitudes in mV, read at the end of each conversion
let amp_fake = 1000 * (peak_end_fake - rest_end_fake)
let amp_read_fake = 1000 * (peak_fake - rest_fake)
let amp_live = 1000 * (peak_end_live - rest_end_live)
let amp_read_live = 1000 * (peak_live - rest_live)
let amp_cal = 1000 * (peak_end_cal - rest_end_cal)
let amp_read_cal = 1000 * (peak_cal - rest_cal)
let delta = amp_fake - amp_live
let delta_read = amp_read_fake - amp_read_live
let window_drift = 1000 * abs(rest_end_fake - rest_fake)
if 1000 * abs(rest_end_live - rest_live) > window_drift
  let window_drift = 1000 * abs(rest_end_live - rest_live)
end
let droop = 1000 * (peak_fake - peak_end_fake)
if 1000 * (peak_live - peak_end_live) > droop
  let droop = 1000 * (peak_live - peak_end_live)
end
let live_on_fake = live_fake_v gt 0.9
let live_on_live = live_live_v gt 0.9
let th = floor((code_cal * 53 + 32) / 64)
let floor_code = floor((code_cal * 32 + 32) / 64)
let lsb_mv = 1000 * lsb_fake
let idd = -1000 * idd_avg
echo "amp_fake_mv = $&amp_fake"
echo "amp_live_mv = $&amp_live"
echo "amp_cal_mv = $&amp_cal"
echo "amp_fake_at_2us_mv = $&amp_read_fake"
echo "amp_live_at_2us_mv = $&amp_read_live"
echo "delta_mv = $&delta"
echo "delta_at_2us_mv = $&delta_read"
echo "rest_window_drift_mv = $&window_drift"
echo "window_droop_mv = $&droop"
echo "rest_level_v = $&rest_fake"
echo "rest_margin_lsb = $&rest_margin"
echo "code_fake = $&code_fake"
echo "code_live = $&code_live"
echo "code_cal = $&code_cal"
echo "th_code = $&th"
echo "floor_code = $&floor_code"
echo "error_fake_lsb = $&error_fake"
echo "error_live_lsb = $&error_live"
echo "error_cal_lsb = $&error_cal"
echo "conversion_error_lsb = $&conversion_error"
echo "lsb_mv = $&lsb_mv"
echo "vref_v = $&vreset_fake"
echo "vref_move_pct = $&vref_move"
echo "live_fake = $&live_on_fake"
echo "live_live = $&live_on_live"
echo "idd_ma = $&idd"

* held peaks over the run, for the datasheet's plot
wrdata sweep.txt v(vpeak_fake) v(vpeak_live) v(done_fake)
.endc
.end
