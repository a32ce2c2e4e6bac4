# Romvik

Romvik is an eddy-current liveness front end for a biometric smart-card microcontroller, in SKY130 at 1.8 V (1.71 to 1.89 V, -20 to 85 C). It sweeps a small sensing coil from about 19.5 MHz down to 5 MHz in 24 steps and holds the peak of the coil's impedance. A live finger draws more eddy current than a silicone-graphite or polyvinyl copy, which lowers the coil's parallel resistance Rp and so the held peak. In decision mode the part converts its own readings and raises LIVE for a live finger, so the CPU needs no ADC; without it, the CPU reads the held peak with its own ADC.

The coil sits in the feedback path of a type-II auto-balancing bridge whose virtual ground is at VDD/2. An OTA-C quadrature oscillator drives a reference resistor Rref into that virtual ground, so the bridge output is `VOUT = VMID - VOSC Z(f) / Rref`, linear in |Z|. Across the band the coil swings the loop's feedback factor by tens of dB, and the bridge amplifier is kept stable by a de-sensitive resistor Rd from its inverting input to VDD/2, which lowers the feedback factor and leaves the closed-loop gain alone. The scheme follows *RF Sensor-Based Liveness Detection Scheme With Loop Stability Compensation Circuit for a Capacitive Fingerprint System*, sections II and III.

```
 VDD --[header, EN]-- VDDA (every analog block)
 VDDA --[divider + RC]-- vmid_ref (gates only) --+--> VDD/2 buffer --> vmid (Rd return, oscillator loss)
                                                |
  bias (beta multiplier) -> tails               +--> bridge amp (+), Rref driver reference, amplitude reference
  reference (bandgap) -> IT (limiter tail), VBG
                                                          DUT_IN            coil (off chip)          DUT_OUT
  OTA-C quadrature osc --> Rref driver --/\/\ Rref --------+-----||--- L Cp Rp ---||------------+
      ^  SW[22:0]                                          |   [TG] 2.0k / 1.6k (TEST)     |
      |                                   vmid --/\/\ Rd --+                                    |
      |                                                    +--(-) bridge amp (two-stage Miller)-+--> peak holder --> VPEAK
      |                                                       (+) vmid_ref                                           |
  sequencer (EN, CLK, START, REST, TEST, DECIDE, TH, FLOOR)                                                          |
      -> SW, OSC_EN, HOLD_RST, FREEZE, DONE, AMP, LIVE        VBG -> VREF buffer -> 512-unit MIM array -(-) comparator (+)-+
      <- the comparator's decision, one bit a clock
```

The oscillator's amplitude is set by a limiter whose tail current IT comes from `romvik_ref`, a current-mode bandgap on the kit's vertical PNP, so the reading follows VDD far less than before (the drift bench moves it by 2.3 to 4.0% over 1.71 to 1.89 V, over the 3% of its row at ff). IT's temperature slope (+670 ppm/K) is set by the split of its PTAT and CTAT mirror outputs so that the held amplitude holds within 3% from -20 to 85 C at each process corner. The integrators' Rs is drawn as short strips, whose heads the kit models without a temperature coefficient, and a small share of their tail rises with temperature, so the code frequencies hold within about 1%. With EN low every analog block runs from a supply switched off by an hvt header (`romvik_power`), and the part draws about 0.13 uA at ff and 85 C.

Every analog block is a hand-written SPICE subcircuit on the kit's devices under `spice/`, the sequencer is synthesisable SystemVerilog in `rtl/`, and the benches are plain ngspice decks under `benches/`. The datasheet is `doc/datasheet.rst`.

## How it works

The sequencer runs a sweep on a rising edge of START from the CPU, so a START left high runs one sweep only. It first asserts HOLD_RST for one clock, which presets the peak holder while the oscillator starts, and then steps the capacitor code from 0 (Cref alone, about 19.5 MHz) to 23 (about 5.0 MHz), one code per 1 MHz clock. After code 23 it stops the oscillator and raises DONE. A sweep takes 25 clocks.

An amplitude is the difference between two readings of VPEAK: one after a normal sweep and one after a sweep with REST high, in which the oscillator stays off. The holder is passive. A clamp ahead of its source follower holds the troughs of the bridge output, so the follower sees twice the bridge swing and keeps about 1.5 times the bridge's fake-to-live step. The follower's drain is supplied only while a small detector sees that swing, so with the oscillator stopped the reading is the holder's preset, which sits where a crest reading's own offset would and so cancels most of it. While DONE is high the holder is frozen: the clamp is cut off, the follower's gate is pulled low and its drain is held at VDD, so both readings droop by the holder's constant bleed alone and the droop cancels. 

In decision mode (DECIDE high with START) the sequencer runs a REST sweep and converts its reading, runs a normal sweep and converts its reading, and raises DONE with AMP, the normal code less the REST code, and LIVE for `FLOOR <= AMP < TH`. Each conversion is nine bits of successive approximation, one bit a clock, against `romvik_cdac`, a binary array of 512 MIM units whose top plate is reset from VREF, a 1.40 V reference buffered from VBG. The comparator `romvik_comp` compares the top plate with the hold node through complementary source followers, so its gates are all the conversion puts on the hold node. The run takes 72 clocks. TH and FLOOR come from one decision run at production test, at 27 C and 1.8 V, with a precision resistor of 1.70 kOhm in place of the coil: `TH = (AMP_cal x 53 + 32) / 64` and `FLOOR = (AMP_cal x 32 + 32) / 64`, rounded down (`doc/datasheet.rst`, "Production calibration"). That one calibration does not hold the decision over temperature and supply: with it, the fake coil reads LIVE at 1.71 V, at 85 C on slow and fast parts and at -20 C on slow parts, because the held amplitude drifts by up to 3.77% over supply and 3.06% over temperature while the fake coil sits 3.2% above 53/64 of AMP_cal at tt (CI run of commit 3c29854, transistors, extracted core leaves, the rest schematic). DECIDE is refused while REST or TEST is high, and any START, abort or reset clears LIVE, so a run that holds no amplitude never reads live.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| EN | in | enables the bias, the VDD/2 buffer and the analog blocks; the sequencer also sees it |
| CLK | in | step clock, 1 MHz |
| RST_N | in | logic reset, active low |
| START | in | a rising edge starts a sweep, or a decision run with DECIDE; synchronised to CLK |
| REST | in | when high, the sweep runs with the oscillator stopped, so VPEAK gives the rest level |
| TEST | in | test mode: a test load is switched across DUT_IN and DUT_OUT in place of the coil |
| TSEL | in | test load: low selects 2.0 kOhm, high selects 1.6 kOhm |
| DUT_IN | analog | coil terminal at the bridge's inverting input |
| DUT_OUT | analog | coil terminal at the bridge output |
| VPEAK | analog out | held peak, read by the ADC, whose 2 pF sampler tracks it from START |
| DONE | out | high from the end of a sweep or decision run to the next START |
| DECIDE | in | taken with START: REST sweep and conversion, normal sweep and conversion, decision; refused while REST or TEST is high |
| TH[8:0] | in | upper threshold code, set by the CPU from the production calibration |
| FLOOR[8:0] | in | lower threshold code: an AMP under it is no finger at all |
| AMP[8:0] | out | normal code less REST code, valid with DONE after a decision run |
| LIVE | out | `FLOOR <= AMP < TH` after a decision run; cleared by any START, abort or reset |

START is ignored until EN has been high for ten clocks and while a run is going on. EN or RST_N going low ends a run without DONE. Without DECIDE, VPEAK must be read between 2 and 10 us after DONE. EN switches the analog supply on over about 100 ns, so the wake-up draws under 3 mA from VDD.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit per block: `romvik_power` (the analog supply switch), `romvik_bias`, `romvik_ref` (IT and VBG), `romvik_vmid`, `romvik_osc`, `romvik_drive`, `romvik_amp`, `romvik_resistors` (Rref and Rd), `romvik_peak`, `romvik_testload`, `romvik_comp` (the comparator), `romvik_cdac` (the array and its reference buffer), `romvik_dbuf`, and the wiring in `romvik_core` and `romvik` |
| `layout/core.tcl` | Magic script that draws the four leaves of the core (`romvik_amp`, `romvik_resistors`, `romvik_peak`, `romvik_testload`) from the kit's device generators into `build/layout` |
| `rtl/romvik_seq.sv` | the sequencer |
| `model/` | the real-number SystemVerilog model (`romvik_model.sv`), its testbenches, the block decks and script of the `model` bench (`characterise.py`), and the parameter file at tt that the script generated |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script of the `flow` bench |
| `benches/` | ngspice decks, one per bench, the fixtures they share (coil, supply, board and calibration resistor, code source), the array's linearity script `linearity.tcl` (run after each `cdac` run), the co-simulation wrapper of three sequencers under `benches/cosim/`, and under `benches/seq/` the sequencer's self-checking bench and reset test |
| `signoff/` | the sign-off configurations (`romvik.toml` for the channel, one of kind analog for each drawn leaf), the copy of the locked limits and the list of open items |
| `doc/` | datasheet, design review table, design notes, the crossing record, the plot and layout-picture generators, and `results.tcl`, which makes the results table below from a run's `values.csv` |
| `tests/` | planted faults under `faults/`, applied to a copy by the sign-off run, and the tests of the linearity script (`test_linearity.tcl`) with their inputs under `cases/linearity/` |

## Commands

The project needs `signoff`, the project's sign-off tool, together with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows are open, a run ends in `SIGNOFF OPEN` and the open rows are listed in `signoff/pending`.

```
make layout        # draw the core's leaves into build/layout
make layout-image  # doc/core_layout.png from the drawn leaves
make sweep         # full sweeps at tt: held amplitudes of the air, fake and live loads
make drift-records # code frequencies over temperature and supply, oscillator standby, the holder's offset (tt, ss_cold, ff_hot)
make flow          # the sequencer through the stock OpenROAD flow: slack and routing figures
make model-params  # model/params_tt.txt from the model bench's block simulations at tt
make model-records # records on the model (Rp, coils, mismatch spread) into doc/model_records.rst
make plots         # datasheet plots, in a virtual environment under build/ that it sets up
make test          # the tests: the linearity script's tests, then signoff run on every configuration in signoff/, whole
```

`make sweep` prints `amp_air_mv` from the `sweep_air` bench and `amp_fake_mv`, `amp_live_mv` and `delta_mv` from the `main` bench. It runs the two benches side by side, one core each; the main bench, with three boards in decision mode, takes about 16 minutes a corner on one thread with a core to itself on the machine of the run of commit 3c29854, and 32 minutes on the slower 8-core machine that CI now runs on (an AMD EPYC of family 23 at 2 GHz), where it took 48 minutes a corner in a whole run. `make test` runs each drawn leaf's own configuration (DRC, LVS, extraction and its row), then every bench of the channel at the five corners (tt, ss_cold, ff_hot, ss_hot, ff_cold) with the model bench among them, the sequencer's bench and reset test and its flow once, the mismatch samples and the planted faults. A whole `.ci/run` in a fresh clone of commit 3c29854 took 67 minutes on 8 cores, whose figures are those of the table below; the main bench's five corners, 28 to 32 minutes each while they share the cores, are its longest part, and the spec check took 51 minutes and the faults 16. On the slower machine the same run of commit 2bc900a ran the main, drift and model benches past their time-outs and failed after 154 minutes. After shorter scans, a 2 ns step in the array's bench and time-outs set from that machine, a whole run of commit ba21cb3 there ended in `SIGNOFF OPEN` after 137 minutes (spec check 94, faults 43), still over CI's 120; commit e8586f7 then shortened the model bench's corners in the fault check and the detect, detect_midway and testmode benches, and its whole run had not finished when this was written, so its time is not known (`doc/design_notes.rst`, "Time-outs of the whole run on a slower machine"). CI runs `.ci/run`, which builds the sequencer for co-simulation, draws the leaves and then runs `make test`.

## Results

Every figure below comes from one whole run of `.ci/run` in a fresh clone of commit 3c29854, on 8 cores, which took 67 minutes and ended in `SIGNOFF PASS` for the four leaf configurations and `SIGNOFF OPEN` for `romvik`, whose failing rows all stand in `signoff/pending`. A whole run of commit ba21cb3 gave the same figures but for the array, whose bench then took a 2 ns step (`cdac_dnl` 0.281, 0.316, 0.051, 0.229 and 0.412 LSB, its samples 0.322, `cdac_inl` 0.142, 0.159, 0.067, 0.123 and 0.207, its samples 0.164, `cdac_floor` 26.44 mV at ff_hot), and `live_amp_sigma` (0.031); the detect, detect_midway, testmode and model benches changed after it, and `signoff sim` of commit e8586f7 at tt reads a detect step of 43.685 mV, a test ratio of 1.2352, a midway step of 43.642 mV, `model_match` 1.567% and `model_delta` 41.39 mV, and at ss_hot a detect step of 38.794 mV. `conversion_error` misses at ss_cold as well as at ss_hot in this run (1.007 LSB, a reading just above a code edge; `doc/design_notes.rst`, "Conversion error at ss_cold"). A bench that holds the core simulates the bridge amplifier, Rref and Rd, the peak holder and the test loads from their extracted layouts (Magic, capacitance only; wire resistance is not extracted), and the supply switch, the bias, the reference, the VDD/2 buffer, the oscillator, the Rref driver, the comparator, the array and the logic buffers from the schematic with estimated wire loads. The sign-off tool labels a bench with any undrawn cell "schematic"; the source column says which leaves were extracted, read from each bench's netlist. The `model` rows are the real-number model, whose parameters come from block simulations at the same corner; the `seq` rows are logic simulation, and the `flow` rows the routed layout. The table is written by `tclsh doc/results.tcl build/signoff/romvik/spec/values.csv md`. The limits of `air_swing_margin`, `midway_delta`, `fake_live_delta_samples`, `bias_en_high`, `bias_dip`, `holder_efficiency`, `rest_window_drift`, `model_delta`, `standby_current`, `enable_peak_current`, the `ref`, `comp` and `cdac` rows, `conversion_error`, `decision_fake`, `decision_live`, `rest_level`, `reenable_settle`, `reenable_swing`, `temp_drift` and `supply_drift` are the project's own; all others are the specification's. Supply current and `sweep_delta_typical` are bounded at tt only, the logic and flow rows are judged once, the mismatch rows are judged over ten fixed-seed samples at tt, and the drift rows at tt, ss_cold and ff_hot, because the drift bench sets its own temperatures and supplies.

| row | figure | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | status | source |
|---|---|---|---|---|---|---|---|---|---|
| sweep_low_end | osc.f_low_mhz | at most 7.0 MHz | 5.11 | 3.98 | 6.65 | 4.01 | 6.65 | met | extracted amp, resistors, peak, testload; rest schematic |
| sweep_high_end | osc.f_high_mhz | at least 14.0 MHz | 19.86 | 16.08 | 24.92 | 16.03 | 24.98 | met | extracted amp, resistors, peak, testload; rest schematic |
| bridge_pm_air | loop.pm_air_deg | at least 50.0 deg | 73.83 | 78.09 | 71.88 | 74.81 | 73.04 | met | extracted amp, resistors, peak, testload; rest schematic |
| bridge_pm_fake | loop.pm_fake_deg | at least 50.0 deg | 73.83 | 78.09 | 71.88 | 74.81 | 73.19 | met | extracted amp, resistors, peak, testload; rest schematic |
| bridge_pm_live | loop.pm_live_deg | at least 50.0 deg | 73.83 | 78.09 | 71.87 | 74.81 | 73.04 | met | extracted amp, resistors, peak, testload; rest schematic |
| fake_live_delta | detect.delta_mv | at least 25.0 mV | 43.71 | 41.11 | 44.45 | 38.77 | 47.56 | met | extracted amp, resistors, peak, testload; rest schematic |
| ripple_shift | ripple.shift_mv | at most 10.0 mV | 0.423 | 0.125 | 0.060 | 0.348 | 1.52 | met | extracted amp, resistors, peak, testload; rest schematic |
| bias_settle | bias.settle_error_pct | at most 1.0 % | 0 | 0 | 0 | 0 | 0 | met | schematic |
| bias_startup | bias.iref_ua | 5.0 to 200.0 uA | 9.84 | 7.23 | 14.19 | 9.39 | 10.78 | met | schematic |
| vmid_pm | vmid.pm_deg | at least 50.0 deg | 74.51 | 85.64 | 68.69 | 81.17 | 72.61 | met | extracted amp, resistors, peak, testload; rest schematic |
| drive_pm | drive.pm_deg | at least 50.0 deg | 75.71 | 78.28 | 73.32 | 77.45 | 73.63 | met | extracted amp, resistors, peak, testload; rest schematic |
| supply_current | main.idd_ma | at most 3.0 mA | 1.74 |  |  |  |  | met | extracted amp, resistors, peak, testload; rest schematic |
| test_ratio | testmode.ratio | 1.125 to 1.375 | 1.24 | 1.25 | 1.23 | 1.24 | 1.23 | met | extracted amp, resistors, peak, testload; rest schematic |
| sweep_delta_typical | main.delta_mv | at least 25.0 mV | 42.68 |  |  |  |  | met | extracted amp, resistors, peak, testload; rest schematic |
| sweep_delta | main.delta_mv | at least 25.0 mV | 42.68 | 41.17 | 40.24 | 37.82 | 45.63 | met | extracted amp, resistors, peak, testload; rest schematic |
| model_match | model.amp_error_pct | at most 3.0 % | 1.59 | 0.419 | 1.91 | 0.283 | 2.18 | met | model; its parameters and the transistors' detect from extracted amp, resistors, peak, testload; rest schematic |
| live_amp_sigma (sigma/mean, 10 samples) | detect.amp_live_mv | at most 0.01 | 0.032 |  |  |  |  | missed (stretch) | extracted amp, resistors, peak, testload; rest schematic |
| sequencer_bench | seq.failures | at most 0 | 0 |  |  |  |  | met | logic simulation (Icarus), model at tt |
| sequencer_reset | seq.unknown_outputs | at most 0 | 0 |  |  |  |  | met | logic simulation (Icarus), model at tt |
| flow_setup_slack | flow.setup_slack_ns | at least 0.0 ns | 293.7 |  |  |  |  | met | routed layout of the stock OpenROAD flow |
| flow_hold_slack | flow.hold_slack_ns | at least 0.0 ns | 0.207 |  |  |  |  | met | routed layout of the stock OpenROAD flow |
| flow_route_violations | flow.route_violations | at most 0 | 0 |  |  |  |  | met | routed layout of the stock OpenROAD flow |
| air_swing_margin | ripple.swing_margin_mv | at least 0.0 mV | 201.8 | 214.0 | 201.0 | 203.7 | 197.9 | met | extracted amp, resistors, peak, testload; rest schematic |
| midway_delta | detect_midway.delta_mv | at least 25.0 mV | 43.65 | 42.14 | 43.02 | 38.64 | 46.84 | met | extracted amp, resistors, peak, testload; rest schematic |
| fake_live_delta_samples (worst, 10 samples) | detect.delta_mv | at least 25.0 mV | 40.60 |  |  |  |  | met | extracted amp, resistors, peak, testload; rest schematic |
| bias_en_high | bias.iref_en_high_ua | 5.0 to 200.0 uA | 9.84 | 7.23 | 14.19 | 9.39 | 10.78 | met | schematic |
| bias_dip | bias.iref_dip_ua | 5.0 to 200.0 uA | 9.84 | 7.23 | 14.19 | 9.39 | 10.78 | met | schematic |
| holder_efficiency | detect.holder_efficiency | at least 0.9 | 1.33 | 1.40 | 1.34 | 1.30 | 1.40 | met | extracted amp, resistors, peak, testload; rest schematic |
| rest_window_drift | main.rest_window_drift_mv | at most 1.0 mV | 0.308 | 0.215 | 0.399 | 0.155 | 0.561 | met | extracted amp, resistors, peak, testload; rest schematic |
| model_delta | model.delta_mv | at least 25.0 mV | 41.45 | 39.75 | 39.37 | 36.67 | 45.67 | met | model; its parameters and the transistors' detect from extracted amp, resistors, peak, testload; rest schematic |
| standby_current | standby.standby_ua | at most 1.0 uA | 0.00068 | 8.4e-05 | 0.127 | 0.0014 | 0.00077 | met | extracted amp, resistors, peak, testload; rest schematic |
| enable_peak_current | standby.enable_peak_ma | at most 5.0 mA | 1.93 | 1.53 | 2.67 | 1.60 | 2.35 | met | extracted amp, resistors, peak, testload; rest schematic |
| ref_it_en_high | ref.it_ua | 5.0 to 20.0 uA | 10.00 | 8.61 | 11.95 | 9.22 | 11.11 | met | schematic |
| ref_it_dip | ref.it_dip_ua | 5.0 to 20.0 uA | 10.00 | 8.61 | 11.95 | 9.22 | 11.11 | met | schematic |
| ref_vbg_en_high | ref.vbg_mv | 800.0 to 910.0 mV | 855.3 | 853.7 | 855.4 | 853.1 | 854.0 | met | schematic |
| ref_vbg_dip | ref.vbg_dip_mv | 800.0 to 910.0 mV | 855.3 | 853.7 | 855.4 | 853.1 | 854.0 | met | schematic |
| ref_settle | ref.settle_error_pct | at most 1.0 % | 0.020 | 0.0012 | 0.0033 | 0.0058 | 0.0052 | met | schematic |
| ref_vbg_tc | ref.vbg_tc_ppm | at most 50.0 ppm/K | 17.83 | 20.91 | 24.21 | 20.91 | 24.21 | met | schematic |
| ref_vbg_supply | ref.vbg_supply_move_pct | at most 0.3 % | 0.011 | 0.0049 | 0.020 | 0.017 | 0.0062 | met | schematic |
| ref_it_supply | ref.it_supply_move_pct | at most 0.3 % | 0.008 | 0.013 | 0.0025 | 0.0037 | 0.012 | met | schematic |
| temp_drift | drift.temp_drift_pct | at most 3.0 % | 1.25 | 2.80 | 3.06 |  |  | missed | extracted amp, resistors, peak, testload; rest schematic |
| supply_drift | drift.supply_drift_pct | at most 3.0 % | 2.58 | 2.33 | 3.77 |  |  | missed | extracted amp, resistors, peak, testload; rest schematic |
| comp_offset | comp.offset_mv | at most 2.5 mV | 0.041 | 0.041 | 0.041 | 0.041 | 0.041 | met | schematic |
| comp_offset_samples (worst, 10 samples) | comp.offset_mv | at most 2.5 mV | 2.44 |  |  |  |  | met | schematic |
| comp_decision | comp.decision_ns | at most 200.0 ns | 0.610 | 0.800 | 0.490 | 0.800 | 0.460 | met | schematic |
| comp_kick | comp.kick_mv | at most 1.3 mV | 0.213 | 0.061 | 0.288 | 0.293 | 0.104 | met | schematic |
| cdac_dnl | cdac.dnl_lsb | at most 0.5 LSB | 0.280 | 0.311 | 0.093 | 0.231 | 0.413 | met | schematic |
| cdac_dnl_samples (worst, 10 samples) | cdac.dnl_lsb | at most 0.5 LSB | 0.323 |  |  |  |  | met | schematic |
| cdac_inl | cdac.inl_lsb | at most 1.0 LSB | 0.141 | 0.157 | 0.057 | 0.123 | 0.208 | met | schematic |
| cdac_inl_samples (worst, 10 samples) | cdac.inl_lsb | at most 1.0 LSB | 0.163 |  |  |  |  | met | schematic |
| cdac_floor | cdac.floor_mv | at most 50.0 mV | 22.22 | 18.83 | 26.43 | 19.47 | 25.46 | met | schematic |
| cdac_top | cdac.top_v | at least 1.35 V | 1.40 | 1.39 | 1.40 | 1.39 | 1.39 | met | schematic |
| cdac_lsb | cdac.lsb_mv | at most 3.0 mV | 2.69 | 2.68 | 2.69 | 2.68 | 2.68 | met | schematic |
| conversion_error | main.conversion_error_lsb | at most 1.0 LSB | 0.853 | 1.01 | 0.472 | 20.02 | 0.589 | missed | extracted amp, resistors, peak, testload; rest schematic |
| decision_fake | main.live_fake | at most 0 | 0 | 0 | 0 | 1.00 | 0 | missed | extracted amp, resistors, peak, testload; rest schematic |
| decision_live | main.live_live | at least 1 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | met | extracted amp, resistors, peak, testload; rest schematic |
| rest_level | main.rest_margin_lsb | at least 10.0 LSB | 126.3 | 28.10 | 251.4 | 125.4 | 158.9 | met | extracted amp, resistors, peak, testload; rest schematic |
| reenable_settle | reenable.settle_error_pct | at most 1.0 % | 0.0033 | 0.0031 | 0.0042 | 0.0025 | 0.0051 | met | extracted amp, resistors, peak, testload; rest schematic |
| reenable_swing | reenable.swing_error_pct | at most 1.0 % | 0.036 | 0.091 | 0.298 | 0.173 | 0.065 | met | extracted amp, resistors, peak, testload; rest schematic |

Each drawn leaf also has a configuration of its own (`signoff/romvik_*.toml`), run in the same CI run on its extracted netlist alone; each passed DRC and LVS:

| leaf | row | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | area (um2) |
|---|---|---|---|---|---|---|---|---|
| romvik_amp | amp_gbw, open-loop unity-gain frequency into the bridge load (MHz) | at least 80 | 131.0 | 94.4 | 171.2 | 106.6 | 176.7 | 2100 |
| romvik_resistors | rref_rd_ratio | 1.96 to 2.04 | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 | 157 |
| romvik_testload | load_ratio, 2.0 over 1.6 kOhm | 1.225 to 1.275 | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 | 3237 |
| romvik_peak | holder_efficiency, held step over a 30 mV step at the input | at least 0.9 | 1.96 | 1.89 | 2.03 | 2.14 | 1.79 | 15210 |

In decision mode the main bench holds (mV, at the end of each conversion, 10 us after its sweep) 443.9, 387.4, 479.2, 394.5 and 491.3 with the fake coil, 401.2, 346.2, 438.9, 356.7 and 445.7 with the live coil and 521.0, 452.1, 565.4, 494.5 and 549.4 with the 1.70 kOhm calibration resistor at tt, ss_cold, ff_hot, ss_hot and ff_cold. AMP reads 165, 144, 178, 127 and 184 on the fake coil, 149, 128, 163, 127 and 167 on the live coil and 193, 169, 210, 181 and 205 on the resistor, so TH is 160, 140, 174, 150 and 170. The code size from the array's own MSB step is 2.68 to 2.69 mV, and the array's reset level moves by 0.00015% or less between the two conversions at every corner, so VBG has settled by the first conversion, about 39.5 us after EN. The supply current over the normal sweep, with the comparator and the array's buffer on, is 1.26, 2.52, 1.64 and 1.93 mA at the four corners that the specification does not bound. The model's full sweeps give a step of 41.5, 39.8, 39.4, 36.7 and 45.7 mV, against 42.7, 41.2, 40.2, 37.8 and 45.6 mV on transistors. The drift bench's amplitudes move by +1.00 and +1.25% (fake, live) from -20 to 85 C at tt, +2.03 and +2.79% at ss_cold and -3.06 and -2.66% at ff_hot, and by +2.58 and +2.52%, +2.33 and +2.25%, and +3.72 and +3.77% from 1.71 to 1.89 V. The live amplitudes of the ten detect mismatch samples at tt run from 390.9 to 436.5 mV, a sigma of 3.2% of their mean against the stretch goal of 1%, and every sample keeps a step of 40.6 mV or more. The sequencer's flow left 293.74 ns of setup slack (the comparator's decision, taken at the falling edge, is its critical input) and 0.21 ns of hold slack at its worse corner, with no routing violation. The air load's full sweep (`sweep_air` record, `make sweep`) was last run on commit 5c989c0, before the reference, and is not in this run.

The six planted faults were caught in the same run: the small Miller capacitor (`bridge_pm_air`), the oscillator's loss resistors at half length (the model's `model_delta`), the EN wait counting to one and the stuck SAR bit (`sequencer_bench`), one unit of the array's bit 1 at twice its size (`cdac_dnl`), and the Rd strip drawn at the wrong length in `romvik_resistors` (`rref_rd_ratio`).

Open items, printed by CI from `signoff/pending`: `conversion_error` at ss_cold (1.007 LSB, a reading just above a code edge), and `conversion_error` and `decision_fake` at ss_hot, where the comparator decides wrongly near the crossover of its two input paths and AMP reads 127 on both coils (`doc/design_notes.rst`, "Wrong decisions at ss_hot near the crossover"); beyond that, the calibration resistor's ratio to the coils moves between corners (fake 0.80 to 0.90, live 0.76 to 0.82 of AMP_cal), so one fraction cannot separate them everywhere ("Calibration ratio across the corners"); `temp_drift` at ff_hot (3.06% against 3%), since the comparator's gates joined the hold node; and `supply_drift` at ff_hot (3.77% against 3%), after four recorded attempts (`doc/design_notes.rst`, "Drift of the held amplitude"). The stretch row `live_amp_sigma` is missed, as above, and gates nothing. In that CI run ngspice's transient fallback gave an operating point in the osc, loop, detect, ripple, testmode, detect_midway and drift benches; the sign-off run notes each of them (`doc/design_notes.rst`, "Known weaknesses"). On the model (`make model-records`, written into `doc/model_records.rst`, before the reference), one coil of the 48 in the grid of 7 to 14 MHz and Q of 3 to 8 keeps a step under 25 mV (7 MHz, Q of 3: 21.0 mV), and no mismatch draw does; the model follows mismatch samples only to within 9.3%. The datasheet lists these and the other known limits.
