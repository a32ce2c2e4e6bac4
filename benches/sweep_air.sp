Romvik air sweep: REST and normal sweeps under the sequencer, air coil
* The co-simulation wrapper holds three sequencers; the air board takes the first, and the
* other two run unloaded beside it.
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/sequence.sp
.option num_threads=1

* CPU pins: EN from 1 us, a REST sweep taken at 13.5 us, a normal sweep taken at 53.5 us
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vdd})
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
vstart start_src 0 pwl(0 0 13.1u 0 13.102u {vdd} 14.1u {vdd} 14.102u 0 53.1u 0 53.102u {vdd} 54.1u {vdd} 54.102u 0)
vrest rest_src 0 pwl(0 0 13u 0 13.002u {vdd} 17u {vdd} 17.002u 0)
vlow low_src 0 0

* CPU pins behind 100 Ohm
rclk clk_src clk 100
rrst rst_src rst_n 100
ren en_src en 100
rstart start_src start 100
rrest rest_src rest 100
rtest low_src test 100
rdecide low_src decide 100
rnone low_src comp_none 100
cclk clk 0 5f
crst rst_n 0 5f
cen en 0 5f
cstart start 0 5f
crest rest 0 5f

* sequencers, co-simulated in Icarus
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/romvik_seq.vvp"]
aseq [d_clk d_rst_n d_en d_start d_rest d_test d_decide d_comp_air d_comp_live d_comp_cal] [d_osc_en_air d_hold_rst_air d_sw0_air d_sw1_air d_sw2_air d_sw3_air d_sw4_air d_sw5_air d_sw6_air d_sw7_air d_sw8_air d_sw9_air d_sw10_air d_sw11_air d_sw12_air d_sw13_air d_sw14_air d_sw15_air d_sw16_air d_sw17_air d_sw18_air d_sw19_air d_sw20_air d_sw21_air d_sw22_air d_freeze_air d_adc_en_air d_dac_rst_air d_dac0_air d_dac1_air d_dac2_air d_dac3_air d_dac4_air d_dac5_air d_dac6_air d_dac7_air d_dac8_air d_done_air d_live_air d_amp0_air d_amp1_air d_amp2_air d_amp3_air d_amp4_air d_amp5_air d_amp6_air d_amp7_air d_amp8_air d_osc_en_live d_hold_rst_live d_sw0_live d_sw1_live d_sw2_live d_sw3_live d_sw4_live d_sw5_live d_sw6_live d_sw7_live d_sw8_live d_sw9_live d_sw10_live d_sw11_live d_sw12_live d_sw13_live d_sw14_live d_sw15_live d_sw16_live d_sw17_live d_sw18_live d_sw19_live d_sw20_live d_sw21_live d_sw22_live d_freeze_live d_adc_en_live d_dac_rst_live d_dac0_live d_dac1_live d_dac2_live d_dac3_live d_dac4_live d_dac5_live d_dac6_live d_dac7_live d_dac8_live d_done_live d_live_live d_amp0_live d_amp1_live d_amp2_live d_amp3_live d_amp4_live d_amp5_live d_amp6_live d_amp7_live d_amp8_live d_osc_en_cal d_hold_rst_cal d_sw0_cal d_sw1_cal d_sw2_cal d_sw3_cal d_sw4_cal d_sw5_cal d_sw6_cal d_sw7_cal d_sw8_cal d_sw9_cal d_sw10_cal d_sw11_cal d_sw12_cal d_sw13_cal d_sw14_cal d_sw15_cal d_sw16_cal d_sw17_cal d_sw18_cal d_sw19_cal d_sw20_cal d_sw21_cal d_sw22_cal d_freeze_cal d_adc_en_cal d_dac_rst_cal d_dac0_cal d_dac1_cal d_dac2_cal d_dac3_cal d_dac4_cal d_dac5_cal d_dac6_cal d_dac7_cal d_dac8_cal d_done_cal d_live_cal d_amp0_cal d_amp1_cal d_amp2_cal d_amp3_cal d_amp4_cal d_amp5_cal d_amp6_cal d_amp7_cal d_amp8_cal] sequencer

aseq_in [clk rst_n en start rest test decide comp_air comp_none comp_none] [d_clk d_rst_n d_en d_start d_rest d_test d_decide d_comp_air d_comp_live d_comp_cal] to_logic
aout_air [d_osc_en_air d_hold_rst_air d_sw0_air d_sw1_air d_sw2_air d_sw3_air d_sw4_air d_sw5_air d_sw6_air d_sw7_air d_sw8_air d_sw9_air d_sw10_air d_sw11_air d_sw12_air d_sw13_air d_sw14_air d_sw15_air d_sw16_air d_sw17_air d_sw18_air d_sw19_air d_sw20_air d_sw21_air d_sw22_air d_freeze_air d_adc_en_air d_dac_rst_air d_dac0_air d_dac1_air d_dac2_air d_dac3_air d_dac4_air d_dac5_air d_dac6_air d_dac7_air d_dac8_air d_done_air d_live_air d_amp0_air d_amp1_air d_amp2_air d_amp3_air d_amp4_air d_amp5_air d_amp6_air d_amp7_air d_amp8_air] [osc_en_air hold_rst_air sw0_air sw1_air sw2_air sw3_air sw4_air sw5_air sw6_air sw7_air sw8_air sw9_air sw10_air sw11_air sw12_air sw13_air sw14_air sw15_air sw16_air sw17_air sw18_air sw19_air sw20_air sw21_air sw22_air freeze_air adc_en_air dac_rst_air dac0_air dac1_air dac2_air dac3_air dac4_air dac5_air dac6_air dac7_air dac8_air done_air live_air amp0_air amp1_air amp2_air amp3_air amp4_air amp5_air amp6_air amp7_air amp8_air] to_pin
aout_live [d_osc_en_live d_hold_rst_live d_sw0_live d_sw1_live d_sw2_live d_sw3_live d_sw4_live d_sw5_live d_sw6_live d_sw7_live d_sw8_live d_sw9_live d_sw10_live d_sw11_live d_sw12_live d_sw13_live d_sw14_live d_sw15_live d_sw16_live d_sw17_live d_sw18_live d_sw19_live d_sw20_live d_sw21_live d_sw22_live d_freeze_live d_adc_en_live d_dac_rst_live d_dac0_live d_dac1_live d_dac2_live d_dac3_live d_dac4_live d_dac5_live d_dac6_live d_dac7_live d_dac8_live d_done_live d_live_live d_amp0_live d_amp1_live d_amp2_live d_amp3_live d_amp4_live d_amp5_live d_amp6_live d_amp7_live d_amp8_live] [osc_en_live hold_rst_live sw0_live sw1_live sw2_live sw3_live sw4_live sw5_live sw6_live sw7_live sw8_live sw9_live sw10_live sw11_live sw12_live sw13_live sw14_live sw15_live sw16_live sw17_live sw18_live sw19_live sw20_live sw21_live sw22_live freeze_live adc_en_live dac_rst_live dac0_live dac1_live dac2_live dac3_live dac4_live dac5_live dac6_live dac7_live dac8_live done_live live_live amp0_live amp1_live amp2_live amp3_live amp4_live amp5_live amp6_live amp7_live amp8_live] to_pin
aout_cal [d_osc_en_cal d_hold_rst_cal d_sw0_cal d_sw1_cal d_sw2_cal d_sw3_cal d_sw4_cal d_sw5_cal d_sw6_cal d_sw7_cal d_sw8_cal d_sw9_cal d_sw10_cal d_sw11_cal d_sw12_cal d_sw13_cal d_sw14_cal d_sw15_cal d_sw16_cal d_sw17_cal d_sw18_cal d_sw19_cal d_sw20_cal d_sw21_cal d_sw22_cal d_freeze_cal d_adc_en_cal d_dac_rst_cal d_dac0_cal d_dac1_cal d_dac2_cal d_dac3_cal d_dac4_cal d_dac5_cal d_dac6_cal d_dac7_cal d_dac8_cal d_done_cal d_live_cal d_amp0_cal d_amp1_cal d_amp2_cal d_amp3_cal d_amp4_cal d_amp5_cal d_amp6_cal d_amp7_cal d_amp8_cal] [osc_en_cal hold_rst_cal sw0_cal sw1_cal sw2_cal sw3_cal sw4_cal sw5_cal sw6_cal sw7_cal sw8_cal sw9_cal sw10_cal sw11_cal sw12_cal sw13_cal sw14_cal sw15_cal sw16_cal sw17_cal sw18_cal sw19_cal sw20_cal sw21_cal sw22_cal freeze_cal adc_en_cal dac_rst_cal dac0_cal dac1_cal dac2_cal dac3_cal dac4_cal dac5_cal dac6_cal dac7_cal dac8_cal done_cal live_cal amp0_cal amp1_cal amp2_cal amp3_cal amp4_cal amp5_cal amp6_cal amp7_cal amp8_cal] to_pin


Xair en test clk osc_en_air hold_rst_air freeze_air adc_en_air dac_rst_air sw0_air sw1_air sw2_air sw3_air sw4_air sw5_air sw6_air sw7_air sw8_air sw9_air sw10_air sw11_air sw12_air sw13_air sw14_air sw15_air sw16_air sw17_air sw18_air sw19_air sw20_air sw21_air sw22_air dac0_air dac1_air dac2_air dac3_air dac4_air dac5_air dac6_air dac7_air dac8_air dut_in dut_out vpeak_air comp_air 0 romvik_board
Xcoil dut_in dut_out 0 romvik_coil rp=2k

.control
save v(vpeak_air) v(done_air)
tran 2n 92u

let t_rest_done = -1
let t_done = -1
meas tran t_rest_done when v(done_air)=0.9 rise=1
meas tran t_done when v(done_air)=0.9 rise=2
if t_rest_done < 0 or t_done < 0
  echo "sweep_air: DONE was not seen twice"
  quit 1
end

* both read at the end of the read window, 10 us after DONE
let t_rest_end = t_rest_done + 10u
let t_end = t_done + 10u
set at_rest_end = $&t_rest_end
set at_end = $&t_end
let rest = -9
let peak = -9
meas tran rest find v(vpeak_air) at=$at_rest_end
meas tran peak find v(vpeak_air) at=$at_end
if rest < -8 or peak < -8
  echo "sweep_air: a reading did not run"
  quit 1
end
let amp_air = 1000 * (peak - rest)
echo "amp_air_mv = $&amp_air"
.endc
.end
