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

Every analog block is a hand-written SPICE subcircuit on the kit's devices under `spice/`, the sequencer is synthesisable SystemVerilog in `rtl/`, and the benches are plain ngspice decks under `benches/`. The datasheet is `doc/datasheet.rst`.

## How it works

The sequencer runs a sweep on a START pulse from the CPU. It first asserts HOLD_RST for one clock, which presets the peak holder while the oscillator starts, and then steps the capacitor code from 0 (Cref alone, about 19.5 MHz) to 23 (about 5.0 MHz), one code per 1 MHz clock. After code 23 it stops the oscillator and raises DONE. A sweep takes 25 clocks.

An amplitude is the difference between two readings of VPEAK: one after a normal sweep and one after a sweep with REST high, in which the oscillator stays off. The holder is passive. A clamp ahead of its source follower holds the troughs of the bridge output, so the follower sees twice the bridge swing and keeps about 1.5 times the bridge's fake-to-live step. While DONE is high the holder is frozen: the clamp is cut off and the follower's gate is pulled low, so both readings droop by the holder's constant bleed alone and the droop cancels.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| EN | in | enables the bias, the VDD/2 buffer and the analog blocks; the sequencer also sees it |
| CLK | in | step clock, 1 MHz |
| RST_N | in | logic reset, active low |
| START | in | one-clock pulse that starts a sweep |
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
| `spice/` | one subcircuit per block: `romvik_bias`, `romvik_vmid`, `romvik_osc`, `romvik_drive`, `romvik_amp`, `romvik_resistors` (Rref and Rd), `romvik_peak`, `romvik_testload`, `romvik_dbuf`, and the wiring in `romvik_core` and `romvik` |
| `layout/core.tcl` | Magic script that draws the four leaves of the core (`romvik_amp`, `romvik_resistors`, `romvik_peak`, `romvik_testload`) from the kit's device generators into `build/layout` |
| `rtl/romvik_seq.sv` | the sequencer |
| `benches/` | ngspice decks, one per bench, and the fixtures they share (coil, supply, board and sequence, code source) |
| `signoff/` | the sign-off configurations (`romvik.toml` for the channel, one of kind analog for each drawn leaf), the copy of the locked limits and the list of open items |
| `doc/` | datasheet, design review table, design notes, the crossing record, the plot and layout-picture generators, and `results.tcl`, which makes the results table below from a run's `values.csv` |
| `tests/faults/` | planted faults, applied to a copy by the sign-off run |

## Commands

The project needs `signoff`, the project's sign-off tool, together with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows are open, a run ends in `SIGNOFF OPEN` and the open rows are listed in `signoff/pending`.

```
make layout        # draw the core's leaves into build/layout
make layout-image  # doc/core_layout.png from the drawn leaves
make sweep         # full sweeps at tt: held amplitudes of the air, fake and live loads
make test          # the tests: signoff run on every configuration in signoff/, whole
```

`make sweep` prints `amp_air_mv` from the `sweep_air` bench and `amp_fake_mv`, `amp_live_mv` and `delta_mv` from the `main` bench. It runs the two benches side by side, one core each; the main bench takes about 15 minutes a corner on one thread. `make test` runs each drawn leaf's own configuration (DRC, LVS, extraction and its row), then every bench of the channel at the five corners (tt, ss_cold, ff_hot, ss_hot, ff_cold), the mismatch samples and the planted faults. A whole `.ci/run` in a fresh clone took about 20 minutes on 8 cores. CI runs `.ci/run`, which builds the sequencer for co-simulation, draws the leaves and then runs `make test`.

## Results

Every figure below is from the schematic with estimated wire loads, from one whole run of `signoff run signoff/romvik.toml` (the CI command) in a fresh clone. Nothing has been drawn or extracted yet. The limits are the specification's.

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| sweep_low_end | `osc.f_low_mhz` | at most 7 MHz | 5.07 | 4.01 | 6.52 | met |
| sweep_high_end | `osc.f_high_mhz` | at least 14 MHz | 19.94 | 16.22 | 24.63 | met |
| bridge_pm_air | `loop.pm_air_deg` | at least 50 deg | 75.0 | 78.9 | 73.0 | met |
| bridge_pm_fake | `loop.pm_fake_deg` | at least 50 deg | 75.0 | 78.9 | 73.0 | met |
| bridge_pm_live | `loop.pm_live_deg` | at least 50 deg | 75.0 | 78.8 | 73.0 | met |
| fake_live_delta | `detect.delta_mv` | at least 25 mV | 32.5 | 28.9 | 34.0 | met |
| ripple_shift | `ripple.shift_mv` | at most 10 mV | 0.025 | 0.072 | 0.080 | met |
| bias_settle | `bias.settle_error_pct` | at most 1% | 0.0006 | 0.0001 | 0.0006 | met |
| bias_startup | `bias.iref_ua` | 5 to 200 uA | 9.84 | 7.24 | 14.19 | met |
| vmid_pm | `vmid.pm_deg` | at least 50 deg | 74.2 | 86.0 | 67.5 | met |
| drive_pm | `drive.pm_deg` | at least 50 deg | 75.7 | 78.3 | 73.6 | met |
| supply_current | `main.idd_ma` | at most 3 mA at tt | 1.65 | (1.20) | (2.37) | met |
| test_ratio | `testmode.ratio` | 1.125 to 1.375 | 1.299 | 1.311 | 1.284 | met |
| sweep_delta_typical | `main.delta_mv` | at least 25 mV at tt | 31.7 | | | met |
| sweep_delta | `main.delta_mv` | at least 25 mV | 31.7 | 28.1 | 32.5 | met |
| air_swing_margin (project's own) | `ripple.swing_margin_mv` | at least 0 mV | 99 | 121 | 100 | met |
| live_amp_sigma (stretch) | `detect.amp_live_mv`, sigma over mean of 10 samples | at most 0.01 | 0.021 | | | missed, gates nothing |
| model_match | `model.amp_error_pct` | at most 3% | | | | open: model not built |
| sequencer_bench, sequencer_reset | `seq.*` | 0 | | | | open: not built |
| flow_setup_slack, flow_hold_slack, flow_route_violations | `flow.*` | | | | | open: not built |

Supply current is bounded at tt only; the other two corners are shown in parentheses. The held amplitudes of the main bench at tt are 223.5 mV (fake) and 191.8 mV (live), and `make sweep` gives 259.2 mV for the air load (a `signoff sim` run of `sweep_air` at tt, schematic). The open items, with their reasons, are listed in `signoff/pending`, which CI prints.
