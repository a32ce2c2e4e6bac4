Romvik main bench: REST and normal sweeps under the sequencer, fake and live coils
* Two copies of the front end, one on each coil, run the same sequence side by side,
* because a d_cosim Icarus simulation cannot be restarted within one ngspice run.
.include $ROOT/spice/romvik_core.spice
.include $ROOT/spice/romvik.spice
.include $ROOT/benches/fixture/coil.sp
.include $ROOT/benches/fixture/supply.sp
.include $ROOT/benches/fixture/sequence.sp
.option num_threads=1

* sequencer, co-simulated in Icarus
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/romvik_seq.vvp"]
aseq [d_clk d_rst_n d_en d_start d_rest] [d_osc_en d_hold_rst d_sw0 d_sw1 d_sw2 d_sw3 d_sw4 d_sw5 d_sw6 d_sw7 d_sw8 d_sw9 d_sw10 d_sw11 d_sw12 d_sw13 d_sw14 d_sw15 d_sw16 d_sw17 d_sw18 d_sw19 d_sw20 d_sw21 d_sw22 d_done] sequencer

* front ends
Xfake en test osc_en hold_rst done sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vpeak_fake 0 romvik_board rp=1.8k
Xlive en test osc_en hold_rst done sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 vpeak_live 0 romvik_board rp=1.62k

.control
save v(vpeak_fake) v(vpeak_live) v(done_pin) v(osc_en) i(v.xfake.xsupply.vsource)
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
meas tran idd_avg avg i(v.xfake.xsupply.vsource) from=$at_sweep to=$at_done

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
let amp_fake_read = 1000 * (peak_fake - rest_fake)
let amp_live_read = 1000 * (peak_live - rest_live)
let window_drift = 1000 * abs(rest_fake_end - rest_fake)
if 1000 * abs(rest_live_end - rest_live) > window_drift
  let window_drift = 1000 * abs(rest_live_end - rest_live)
end
let droop = 1000 * (peak_fake - peak_fake_end)
if 1000 * (peak_live - peak_live_end) > droop
  let droop = 1000 * (peak_live - peak_live_end)
end
let idd = -1000 * idd_avg
echo "amp_fake_mv = $&amp_fake"
echo "amp_live_mv = $&amp_live"
echo "amp_fake_at_2us_mv = $&amp_fake_read"
echo "amp_live_at_2us_mv = $&amp_live_read"
echo "delta_mv = $&delta"
echo "delta_at_2us_mv = $&delta_read"
echo "rest_window_drift_mv = $&window_drift"
echo "rest_drift_mv = $&drift"
echo "window_droop_mv = $&droop"
echo "rest_level_v = $&rest_fake"
echo "idd_ma = $&idd"

* held peaks over the run, for the datasheet's plot
wrdata sweep.txt v(vpeak_fake) v(vpeak_live) v(done_pin)
.endc
.end
