# Romvik

Romvik is an eddy-current liveness front end for a biometric smart-card microcontroller, in SKY130 at 1.8 V (1.71 to 1.89 V, -20 to 85 C). It sweeps a small sensing coil from about 19.5 MHz down to 5 MHz in 24 steps and holds the peak of the coil's impedance. A live finger draws more eddy current than a silicone-graphite or polyvinyl copy, which lowers the coil's parallel resistance Rp and so the held peak. The CPU reads the held peak with its ADC and tells the two apart.

The coil sits in the feedback path of a type-II auto-balancing bridge whose virtual ground is at VDD/2. An OTA-C quadrature oscillator drives a reference resistor Rref into that virtual ground, so the bridge output is `VOUT = VMID - VOSC Z(f) / Rref`, linear in |Z|. Across the band the coil swings the loop's feedback factor by tens of dB, and the bridge amplifier is kept stable by a de-sensitive resistor Rd from its inverting input to VDD/2, which lowers the feedback factor and leaves the closed-loop gain alone. The scheme follows *RF Sensor-Based Liveness Detection Scheme With Loop Stability Compensation Circuit for a Capacitive Fingerprint System*, sections II and III.

```
 VDD --[divider + RC]-- vmid_ref (gates only) --+--> VDD/2 buffer --> vmid (Rd return, oscillator loss)
                                               |
  bias (beta multiplier) -> tails              +--> bridge amp (+), Rref driver reference, amplitude reference
                                                          DUT_IN            coil (off chip)          DUT_OUT
  OTA-C quadrature osc --> Rref driver --/\/\ Rref --------+-----||--- L Cp Rp ---||------------+
      ^  SW[22:0]                                          |   [TG] 2.0k / [TG] 1.6k (TEST)     |
      |                                   vmid --/\/\ Rd --+                                    |
  sequencer (EN, CLK, START, REST)                         +--(-) bridge amp (two-stage Miller)-+--> peak holder --> VPEAK
      -> SW, OSC_EN, HOLD_RST, DONE                           (+) vmid_ref
```

The oscillator's amplitude is set by a limiter whose tail current IT comes from `romvik_ref`, a current-mode bandgap on the kit's vertical PNP, so the reading follows VDD far less than before (the drift bench moves it by 2.3 to 4.0% over 1.71 to 1.89 V, over the 3% of its row at ff). IT's temperature slope (+670 ppm/K) is set by the split of its PTAT and CTAT mirror outputs so that the held amplitude holds within 3% from -20 to 85 C at each process corner. The integrators' Rs is drawn as short strips, whose heads the kit models without a temperature coefficient, and a small share of their tail rises with temperature, so the code frequencies hold within about 1%. With EN low every analog block runs from a supply switched off by an hvt header (`romvik_power`), and the part draws about 0.13 uA at ff and 85 C.

Every analog block is a hand-written SPICE subcircuit on the kit's devices under `spice/`, the sequencer is synthesisable SystemVerilog in `rtl/`, and the benches are plain ngspice decks under `benches/`. The datasheet is `doc/datasheet.rst`.

## How it works

The sequencer runs a sweep on a rising edge of START from the CPU, so a START left high runs one sweep only. It first asserts HOLD_RST for one clock, which presets the peak holder while the oscillator starts, and then steps the capacitor code from 0 (Cref alone, about 19.5 MHz) to 23 (about 5.0 MHz), one code per 1 MHz clock. After code 23 it stops the oscillator and raises DONE. A sweep takes 25 clocks.

An amplitude is the difference between two readings of VPEAK: one after a normal sweep and one after a sweep with REST high, in which the oscillator stays off. The holder is passive. A clamp ahead of its source follower holds the troughs of the bridge output, so the follower sees twice the bridge swing and keeps about 1.5 times the bridge's fake-to-live step. The follower's drain is supplied only while a small detector sees that swing, so with the oscillator stopped the reading is the holder's preset, which sits where a crest reading's own offset would and so cancels most of it. While DONE is high the holder is frozen: the clamp is cut off, the follower's gate is pulled low and its drain is held at VDD, so both readings droop by the holder's constant bleed alone and the droop cancels. 

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| EN | in | enables the bias, the VDD/2 buffer and the analog blocks; the sequencer also sees it |
| CLK | in | step clock, 1 MHz |
| RST_N | in | logic reset, active low |
| START | in | a rising edge starts a sweep |
| REST | in | when high, the sweep runs with the oscillator stopped, so VPEAK gives the rest level |
| TEST | in | test mode: a test load is switched across DUT_IN and DUT_OUT in place of the coil |
| TSEL | in | test load: low selects 2.0 kOhm, high selects 1.6 kOhm |
| DUT_IN | analog | coil terminal at the bridge's inverting input |
| DUT_OUT | analog | coil terminal at the bridge output |
| VPEAK | analog out | held peak, read by the ADC, whose 2 pF sampler tracks it from START |
| DONE | out | high from the end of a sweep to the next START |

START is ignored until EN has been high for ten clocks and while a sweep runs. EN or RST_N going low ends a sweep without DONE. VPEAK must be read between 2 and 10 us after DONE.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit per block: `romvik_power` (the analog supply switch), `romvik_bias`, `romvik_ref` (IT and VBG), `romvik_vmid`, `romvik_osc`, `romvik_drive`, `romvik_amp`, `romvik_resistors` (Rref and Rd), `romvik_peak`, `romvik_testload`, `romvik_dbuf`, and the wiring in `romvik_core` and `romvik` |
| `layout/core.tcl` | Magic script that draws the four leaves of the core (`romvik_amp`, `romvik_resistors`, `romvik_peak`, `romvik_testload`) from the kit's device generators into `build/layout` |
| `rtl/romvik_seq.sv` | the sequencer |
| `model/` | the real-number SystemVerilog model (`romvik_model.sv`), its testbenches, the block decks and script of the `model` bench (`characterise.py`), and the parameter file at tt that the script generated |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script of the `flow` bench |
| `benches/` | ngspice decks, one per bench, the fixtures they share (coil, supply, board and sequence, code source), and under `benches/seq/` the sequencer's self-checking bench and reset test |
| `signoff/` | the sign-off configurations (`romvik.toml` for the channel, one of kind analog for each drawn leaf), the copy of the locked limits and the list of open items |
| `doc/` | datasheet, design review table, design notes, the crossing record, the plot and layout-picture generators, and `results.tcl`, which makes the results table below from a run's `values.csv` |
| `tests/faults/` | planted faults, applied to a copy by the sign-off run |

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
make test          # the tests: signoff run on every configuration in signoff/, whole
```

`make sweep` prints `amp_air_mv` from the `sweep_air` bench and `amp_fake_mv`, `amp_live_mv` and `delta_mv` from the `main` bench. It runs the two benches side by side, one core each; the main bench takes about 15 minutes a corner on one thread. `make test` runs each drawn leaf's own configuration (DRC, LVS, extraction and its row), then every bench of the channel at the five corners (tt, ss_cold, ff_hot, ss_hot, ff_cold) with the model bench among them, the sequencer's bench and reset test and its flow once, the mismatch samples and the planted faults. A whole `.ci/run` in a fresh clone took about 24 minutes on 8 cores. CI runs `.ci/run`, which builds the sequencer for co-simulation, draws the leaves and then runs `make test`.

## Results

Every figure below comes from one whole run of `.ci/run` in a fresh clone of commit ed7a5fe, on 8 cores, which took 24 minutes and ended in `SIGNOFF PASS` for every configuration. A bench that holds the core simulates the bridge amplifier, Rref and Rd, the peak holder and the test loads from their extracted layouts (Magic, capacitance only; wire resistance is not extracted), and the bias, the VDD/2 buffer, the oscillator, the Rref driver and the logic buffers from the schematic with estimated wire loads. The sign-off tool labels a bench with any undrawn cell "schematic"; the source column says which leaves were extracted, read from each bench's netlist. The `model` rows are the real-number model, whose parameters come from block simulations at the same corner; the `seq` rows are logic simulation, and the `flow` rows the routed layout. The table is written by `tclsh doc/results.tcl build/signoff/romvik/spec/values.csv md`. The limits of `air_swing_margin`, `midway_delta`, `fake_live_delta_samples`, `bias_en_high`, `bias_dip`, `holder_efficiency`, `rest_window_drift` and `model_delta` are the project's own; all others are the specification's. Supply current and `sweep_delta_typical` are bounded at tt only, the logic and flow rows are judged once, and the mismatch rows are judged over ten fixed-seed samples at tt.

| row | figure | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | status | source |
|---|---|---|---|---|---|---|---|---|---|
| sweep_low_end | osc.f_low_mhz | at most 7.0 MHz | 5.07 | 4.01 | 6.52 | 3.87 | 6.79 | met | extracted amp, resistors, peak, testload; rest schematic |
| sweep_high_end | osc.f_high_mhz | at least 14.0 MHz | 19.94 | 16.22 | 24.62 | 15.57 | 26.00 | met | extracted amp, resistors, peak, testload; rest schematic |
| bridge_pm_air | loop.pm_air_deg | at least 50.0 deg | 74.14 | 78.32 | 72.11 | 75.11 | 73.35 | met | extracted amp, resistors, peak, testload; rest schematic |
| bridge_pm_fake | loop.pm_fake_deg | at least 50.0 deg | 74.14 | 78.32 | 72.11 | 75.11 | 73.35 | met | extracted amp, resistors, peak, testload; rest schematic |
| bridge_pm_live | loop.pm_live_deg | at least 50.0 deg | 74.14 | 78.31 | 72.11 | 75.11 | 73.35 | met | extracted amp, resistors, peak, testload; rest schematic |
| fake_live_delta | detect.delta_mv | at least 25.0 mV | 61.23 | 57.19 | 59.27 | 48.25 | 73.79 | met | extracted amp, resistors, peak, testload; rest schematic |
| ripple_shift | ripple.shift_mv | at most 10.0 mV | 0.075 | 0.244 | 0.090 | 0.032 | 0.150 | met | extracted amp, resistors, peak, testload; rest schematic |
| bias_settle | bias.settle_error_pct | at most 1.0 % | 3e-05 | 0.004 | 7e-05 | 2.1e-05 | 0.00046 | met | schematic |
| bias_startup | bias.iref_ua | 5.0 to 200.0 uA | 9.84 | 7.24 | 14.19 | 9.39 | 10.78 | met | schematic |
| vmid_pm | vmid.pm_deg | at least 50.0 deg | 74.07 | 85.45 | 67.56 | 80.90 | 71.91 | met | extracted amp, resistors, peak, testload; rest schematic |
| drive_pm | drive.pm_deg | at least 50.0 deg | 75.73 | 78.30 | 73.61 | 77.46 | 73.64 | met | extracted amp, resistors, peak, testload; rest schematic |
| supply_current | main.idd_ma | at most 3.0 mA | 1.65 |  |  |  |  | met | extracted amp, resistors, peak, testload; rest schematic |
| test_ratio | testmode.ratio | 1.125 to 1.375 | 1.30 | 1.29 | 1.31 | 1.33 | 1.29 | met | extracted amp, resistors, peak, testload; rest schematic |
| sweep_delta_typical | main.delta_mv | at least 25.0 mV | 61.14 |  |  |  |  | met | extracted amp, resistors, peak, testload; rest schematic |
| sweep_delta | main.delta_mv | at least 25.0 mV | 61.14 | 57.74 | 57.70 | 44.84 | 73.30 | met | extracted amp, resistors, peak, testload; rest schematic |
| model_match | model.amp_error_pct | at most 3.0 % | 1.21 | 1.19 | 1.53 | 2.09 | 1.80 | met | model; its parameters and the transistors' detect from extracted amp, resistors, peak, testload; rest schematic |
| live_amp_sigma (sigma/mean, 10 samples) | detect.amp_live_mv | at most 0.01 | 0.036 |  |  |  |  | missed (stretch) | extracted amp, resistors, peak, testload; rest schematic |
| sequencer_bench | seq.failures | at most 0 | 0 |  |  |  |  | met | logic simulation (Icarus), model at tt |
| sequencer_reset | seq.unknown_outputs | at most 0 | 0 |  |  |  |  | met | logic simulation (Icarus), model at tt |
| flow_setup_slack | flow.setup_slack_ns | at least 0.0 ns | 797.9 |  |  |  |  | met | routed layout of the stock OpenROAD flow |
| flow_hold_slack | flow.hold_slack_ns | at least 0.0 ns | 0.196 |  |  |  |  | met | routed layout of the stock OpenROAD flow |
| flow_route_violations | flow.route_violations | at most 0 | 0 |  |  |  |  | met | routed layout of the stock OpenROAD flow |
| air_swing_margin | ripple.swing_margin_mv | at least 0.0 mV | 98.33 | 130.4 | 100.4 | 181.2 | 24.27 | met | extracted amp, resistors, peak, testload; rest schematic |
| midway_delta | detect_midway.delta_mv | at least 25.0 mV | 60.94 | 55.07 | 59.06 | 46.08 | 73.92 | met | extracted amp, resistors, peak, testload; rest schematic |
| fake_live_delta_samples (worst, 10 samples) | detect.delta_mv | at least 25.0 mV | 56.91 |  |  |  |  | met | extracted amp, resistors, peak, testload; rest schematic |
| bias_en_high | bias.iref_en_high_ua | 5.0 to 200.0 uA | 9.84 | 7.24 | 14.19 | 9.39 | 10.78 | met | schematic |
| bias_dip | bias.iref_dip_ua | 5.0 to 200.0 uA | 9.84 | 7.24 | 14.19 | 9.39 | 10.78 | met | schematic |
| holder_efficiency | detect.holder_efficiency | at least 0.9 | 1.47 | 1.51 | 1.45 | 1.59 | 1.50 | met | extracted amp, resistors, peak, testload; rest schematic |
| rest_window_drift | main.rest_window_drift_mv | at most 1.0 mV | 0.346 | 0.255 | 0.506 | 0.189 | 0.625 | met | extracted amp, resistors, peak, testload; rest schematic |
| model_delta | model.delta_mv | at least 25.0 mV | 59.47 | 55.14 | 56.68 | 42.17 | 73.04 | met | model; its parameters and the transistors' detect from extracted amp, resistors, peak, testload; rest schematic |

Each drawn leaf also has a configuration of its own (`signoff/romvik_*.toml`), run in the same CI run on its extracted netlist alone; each passed DRC and LVS:

| leaf | row | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | area (um2) |
|---|---|---|---|---|---|---|---|---|
| romvik_amp | amp_gbw, open-loop unity-gain frequency into the bridge load (MHz) | at least 80 | 131.0 | 94.4 | 171.2 | 106.6 | 176.7 | 2100 |
| romvik_resistors | rref_rd_ratio | 1.96 to 2.04 | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 | 157 |
| romvik_testload | load_ratio, 2.0 over 1.6 kOhm | 1.225 to 1.275 | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 | 3237 |
| romvik_peak | holder_efficiency, held step over a 30 mV step at the input | at least 0.9 | 2.03 | 1.96 | 2.09 | 2.20 | 1.86 | 13697 |

Held amplitudes of the main bench in the same run (mV, read 10 us after DONE): fake 454.0, 410.5, 450.8, 279.2 and 629.7, live 392.8, 352.7, 393.1, 234.4 and 556.4 at tt, ss_cold, ff_hot, ss_hot and ff_cold. The model's full sweeps give a step of 59.5, 55.1, 56.7, 42.2 and 73.0 mV at the same corners, against 61.1, 57.7, 57.7, 44.8 and 73.3 mV on transistors. The air load holds 522.4 mV over a full sweep at tt (`sweep_air` record, `signoff sim benches/records.toml sweep_air --corner tt` outside CI on commit 5c989c0, extracted core leaves). The supply current over a sweep is 1.20, 2.38, 1.54 and 1.86 mA at the four corners that the specification does not bound. The live amplitudes of the ten mismatch samples at tt run from 390.0 to 435.6 mV, a sigma of 3.6% of their mean against the stretch goal of 1%; the clamp ahead of the follower doubles every crest difference, so this spread is about three times the 1.2% measured before it (`doc/design_notes.rst`, "Spread of the live amplitude"). The sequencer's flow left 797.87 ns of setup slack and 0.65 ns of hold slack at the slow corner, and 799.25 and 0.20 ns at the fast one.

The four planted faults were caught in the same run: the small Miller capacitor (`bridge_pm_air` 16.8 degrees at ss_hot), the oscillator's loss resistors at half length (the model's `model_delta` 5.5 mV at ss_hot, under 25 mV at four corners), the EN wait counting to one (`sequencer_bench`, 4 failures), and the Rd strip drawn at the wrong length in `romvik_resistors` (`rref_rd_ratio` 1.920).

Open items, printed by CI from `signoff/pending`: the VDD/2 buffer's crossing run at ss transistors, -20 C, 1.89 V and high passives, which gave no figure (`doc/crossings.rst`). The stretch row `live_amp_sigma` is missed, as above, and gates nothing. In that CI run only the loop bench at ss_cold took ngspice's transient fallback for an operating point, in its two records with a 250 Ohm Rd, which no row reads. On the model (`make model-records`, written into `doc/model_records.rst`), one coil of the 48 in the grid of 7 to 14 MHz and Q of 3 to 8 keeps a step under 25 mV (7 MHz, Q of 3: 21.0 mV), and no mismatch draw does; the model follows mismatch samples only to within 9.3%. The datasheet lists these and the other known limits.
