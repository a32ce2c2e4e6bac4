Romvik air sweep: REST and normal sweeps under the sequencer, air coil
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/sequence.sp
.option num_threads=1

* sequencer, co-simulated in Icarus
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/romvik_seq.vvp"]
aseq [d_clk d_rst_n d_en d_start d_rest] [d_osc_en d_hold_rst d_sw0 d_sw1 d_sw2 d_sw3 d_sw4 d_sw5 d_sw6 d_sw7 d_sw8 d_sw9 d_sw10 d_sw11 d_sw12 d_sw13 d_sw14 d_sw15 d_sw16 d_sw17 d_sw18 d_sw19 d_sw20 d_sw21 d_sw22 d_done] sequencer

Xair en test osc_en hold_rst done sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vpeak_air 0 romvik_board rp=2k

.control
save v(vpeak_air) v(done_pin)
tran 2n 85u

let t_rest_done = -1
let t_done = -1
meas tran t_rest_done when v(done_pin)=0.9 rise=1
meas tran t_done when v(done_pin)=0.9 rise=2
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
