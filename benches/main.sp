Romvik main bench: REST and normal sweeps under the sequencer, fake and live coils
* Two copies of the front end, one on each coil, run the same sequence side by side,
* because a d_cosim Icarus simulation cannot be restarted within one ngspice run.
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.option num_threads=1

* supplies
Xsupply_fake vdd_fake 0 romvik_supply vdc={vdd}
Xsupply_live vdd_live 0 romvik_supply vdc={vdd}

* CPU side: 1 MHz clock and control pins behind 100 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vdd})
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
vstart start_src 0 pwl(0 0 13.1u 0 13.102u {vdd} 14.1u {vdd} 14.102u 0 49.1u 0 49.102u {vdd} 50.1u {vdd} 50.102u 0)
vrest rest_src 0 pwl(0 0 13u 0 13.002u {vdd} 15u {vdd} 15.002u 0)
vtest test_src 0 0
rclk clk_src clk 100
rrst rst_src rst_n 100
ren en_src en 100
rstart start_src start 100
rrest rest_src rest 100
rtest test_src test 100
cclk clk 0 5f
crst rst_n 0 5f
cen en 0 5f
cstart start 0 5f
crest rest 0 5f

* sequencer, co-simulated in Icarus
* one threshold: an unknown state between two would give Icarus two rising clock edges
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
.model to_pin dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/romvik_seq.vvp"]
aseq_in [clk rst_n en start rest] [d_clk d_rst_n d_en d_start d_rest] to_logic
aseq [d_clk d_rst_n d_en d_start d_rest] [d_osc_en d_hold_rst d_sw0 d_sw1 d_sw2 d_sw3 d_sw4 d_sw5 d_sw6 d_sw7 d_sw8 d_sw9 d_sw10 d_sw11 d_sw12 d_sw13 d_sw14 d_sw15 d_sw16 d_sw17 d_sw18 d_sw19 d_sw20 d_sw21 d_sw22 d_done] sequencer
aseq_out [d_osc_en d_hold_rst d_sw0 d_sw1 d_sw2 d_sw3 d_sw4 d_sw5 d_sw6 d_sw7 d_sw8 d_sw9 d_sw10 d_sw11 d_sw12 d_sw13 d_sw14 d_sw15 d_sw16 d_sw17 d_sw18 d_sw19 d_sw20 d_sw21 d_sw22 d_done] [osc_en hold_rst sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 done] to_pin

* sequencer outputs into both front ends, through the output resistance of a logic driver
rosc_fake osc_en fake_osc_en 100
rosc_live osc_en live_osc_en 100
rhold_fake hold_rst fake_hold_rst 100
rhold_live hold_rst live_hold_rst 100
rsw0_fake sw0 fake_sw0 100
rsw0_live sw0 live_sw0 100
rsw1_fake sw1 fake_sw1 100
rsw1_live sw1 live_sw1 100
rsw2_fake sw2 fake_sw2 100
rsw2_live sw2 live_sw2 100
rsw3_fake sw3 fake_sw3 100
rsw3_live sw3 live_sw3 100
rsw4_fake sw4 fake_sw4 100
rsw4_live sw4 live_sw4 100
rsw5_fake sw5 fake_sw5 100
rsw5_live sw5 live_sw5 100
rsw6_fake sw6 fake_sw6 100
rsw6_live sw6 live_sw6 100
rsw7_fake sw7 fake_sw7 100
rsw7_live sw7 live_sw7 100
rsw8_fake sw8 fake_sw8 100
rsw8_live sw8 live_sw8 100
rsw9_fake sw9 fake_sw9 100
rsw9_live sw9 live_sw9 100
rsw10_fake sw10 fake_sw10 100
rsw10_live sw10 live_sw10 100
rsw11_fake sw11 fake_sw11 100
rsw11_live sw11 live_sw11 100
rsw12_fake sw12 fake_sw12 100
rsw12_live sw12 live_sw12 100
rsw13_fake sw13 fake_sw13 100
rsw13_live sw13 live_sw13 100
rsw14_fake sw14 fake_sw14 100
rsw14_live sw14 live_sw14 100
rsw15_fake sw15 fake_sw15 100
rsw15_live sw15 live_sw15 100
rsw16_fake sw16 fake_sw16 100
rsw16_live sw16 live_sw16 100
rsw17_fake sw17 fake_sw17 100
rsw17_live sw17 live_sw17 100
rsw18_fake sw18 fake_sw18 100
rsw18_live sw18 live_sw18 100
rsw19_fake sw19 fake_sw19 100
rsw19_live sw19 live_sw19 100
rsw20_fake sw20 fake_sw20 100
rsw20_live sw20 live_sw20 100
rsw21_fake sw21 fake_sw21 100
rsw21_live sw21 live_sw21 100
rsw22_fake sw22 fake_sw22 100
rsw22_live sw22 live_sw22 100
rdone done done_pin 1k
cdone done_pin 0 50f

* front ends
Xfake vdd_fake 0 en test test fake_osc_en fake_hold_rst fake_sw0 fake_sw1 fake_sw2 fake_sw3 fake_sw4 fake_sw5 fake_sw6 fake_sw7 fake_sw8 fake_sw9 fake_sw10 fake_sw11 fake_sw12 fake_sw13 fake_sw14 fake_sw15 fake_sw16 fake_sw17 fake_sw18 fake_sw19 fake_sw20 fake_sw21 fake_sw22 dut_in_fake dut_out_fake vpeak_fake romvik
Xlive vdd_live 0 en test test live_osc_en live_hold_rst live_sw0 live_sw1 live_sw2 live_sw3 live_sw4 live_sw5 live_sw6 live_sw7 live_sw8 live_sw9 live_sw10 live_sw11 live_sw12 live_sw13 live_sw14 live_sw15 live_sw16 live_sw17 live_sw18 live_sw19 live_sw20 live_sw21 live_sw22 dut_in_live dut_out_live vpeak_live romvik

* coils and the ADC's sampler, which tracks VPEAK from START
Xcoil_fake dut_in_fake dut_out_fake 0 romvik_coil rp=1.8k
Xcoil_live dut_in_live dut_out_live 0 romvik_coil rp=1.62k
cadc_fake vpeak_fake 0 2p
cadc_live vpeak_live 0 2p

.control
save v(vpeak_fake) v(vpeak_live) v(done_pin) v(osc_en) i(v.xsupply_fake.vsource)
tran 2n 85u

* sweep ends
let t_rest_done = -1
let t_done = -1
meas tran t_rest_done when v(done_pin)=0.9 rise=1
meas tran t_done when v(done_pin)=0.9 rise=2
if t_rest_done < 0 or t_done < 0
  echo "main: DONE was not seen twice"
  quit 1
end

* read points: 2 us after DONE and at the end of the read window, 10 us after DONE
let t_rest_read = t_rest_done + 2u
let t_rest_end = t_rest_done + 10u
let t_rest_before = t_rest_done - 2u
let t_read = t_done + 2u
let t_end = t_done + 10u
let t_sweep = t_done - 24u
set at_rest_read = $&t_rest_read
set at_rest_end = $&t_rest_end
set at_rest_before = $&t_rest_before
set at_rest_done = $&t_rest_done
set at_read = $&t_read
set at_end = $&t_end
set at_sweep = $&t_sweep
set at_done = $&t_done

let rest_fake = -9
let rest_live = -9
let rest_fake_end = -9
let rest_live_end = -9
let rest_fake_before = -9
let rest_fake_done = -9
let rest_live_before = -9
let rest_live_done = -9
let peak_fake = -9
let peak_live = -9
let peak_fake_end = -9
let peak_live_end = -9
let idd_avg = 1
meas tran rest_fake find v(vpeak_fake) at=$at_rest_read
meas tran rest_live find v(vpeak_live) at=$at_rest_read
meas tran rest_fake_end find v(vpeak_fake) at=$at_rest_end
meas tran rest_live_end find v(vpeak_live) at=$at_rest_end
meas tran rest_fake_before find v(vpeak_fake) at=$at_rest_before
meas tran rest_fake_done find v(vpeak_fake) at=$at_rest_done
meas tran rest_live_before find v(vpeak_live) at=$at_rest_before
meas tran rest_live_done find v(vpeak_live) at=$at_rest_done
meas tran peak_fake find v(vpeak_fake) at=$at_read
meas tran peak_live find v(vpeak_live) at=$at_read
meas tran peak_fake_end find v(vpeak_fake) at=$at_end
meas tran peak_live_end find v(vpeak_live) at=$at_end
meas tran idd_avg avg i(v.xsupply_fake.vsource) from=$at_sweep to=$at_done

let unmeasured = 0
foreach name rest_fake rest_live rest_fake_end rest_live_end rest_fake_before rest_fake_done rest_live_before rest_live_done peak_fake peak_live peak_fake_end peak_live_end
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

* amplitudes in mV
let amp_fake = 1000 * (peak_fake_end - rest_fake_end)
let amp_live = 1000 * (peak_live_end - rest_live_end)
let delta = amp_fake - amp_live
let delta_read = 1000 * ((peak_fake - rest_fake) - (peak_live - rest_live))
let drift_fake = 1000 * abs(rest_fake_done - rest_fake_before)
let drift_live = 1000 * abs(rest_live_done - rest_live_before)
let drift = drift_fake
if drift_live > drift_fake
  let drift = drift_live
end
let droop = 1000 * (peak_fake - peak_fake_end)
if 1000 * (peak_live - peak_live_end) > droop
  let droop = 1000 * (peak_live - peak_live_end)
end
let idd = -1000 * idd_avg
echo "amp_fake_mv = $&amp_fake"
echo "amp_live_mv = $&amp_live"
echo "delta_mv = $&delta"
echo "delta_at_2us_mv = $&delta_read"
echo "rest_drift_mv = $&drift"
echo "window_droop_mv = $&droop"
echo "rest_level_v = $&rest_fake"
echo "idd_ma = $&idd"
.endc
.end
