Romvik datasheet
================

Romvik is an eddy-current liveness front end in SKY130 at 1.8 V for a biometric smart-card
microcontroller. It sweeps a sensing coil from about 19.5 MHz down to 5 MHz in 24 steps,
measures the coil's impedance in a type-II auto-balancing bridge stabilised by a
de-sensitive resistor Rd, and holds the largest swing. A live finger lowers the coil's
parallel resistance Rp and so the held peak. In decision mode the part converts its own
readings and tells live from fake on chip, so the CPU needs no ADC.

The four leaves of the core (bridge amplifier, Rref and Rd, peak holder, test loads) are
drawn, and every bench that holds them simulates their extracted netlists. The bias, the
VDD/2 buffer, the oscillator, the Rref driver and the logic buffers are schematic with
estimated wire loads. A real-number SystemVerilog model of the channel, whose parameters
come from block simulations at each corner, runs the records that are too long for
transistors. The sequencer is synthesisable SystemVerilog and has been placed and routed on
sky130hd. The run that made each figure is named beside it.

Block diagram
-------------

::

   VDD --[header, EN]-- VDDA (every analog block)
   VDDA --[divider + RC]-- vmid_ref --+--> VDD/2 buffer --> vmid (Rd return, oscillator loss)
                                      |
   bias (beta multiplier)             +--> bridge amp (+), Rref driver reference
   reference (bandgap) --> IT (limiter tail), VBG
                                                   DUT_IN        coil (off chip)       DUT_OUT
   OTA-C quadrature osc --> Rref driver --Rref----+----||---- L Cp Rp ----||---------+
       ^ SW[22:0]                                 |  2.0k / 1.6k test loads (TEST)   |
       |                            vmid --Rd-----+                                  |
       |                                          +--(-) bridge amp (two-stage)------+--> peak holder --> VPEAK
       |                                             (+) vmid_ref                                           |
   sequencer (CLK, EN, START, REST, TEST, DECIDE, TH, FLOOR)                                                |
       -> SW, OSC_EN, HOLD_RST, FREEZE, DONE, AMP, LIVE     VBG --> VREF buffer --> 512-unit array --(-) comparator (+)--+
       <- comparator's decision <-------------------------------------------------------------------------'

The oscillator drives Rref into the bridge's inverting node, which the amplifier holds at
vmid_ref, so the output is ``VOUT = vmid - VOSC Z(f) / Rref`` with the coil's impedance
``Z(f)``. Rd from that node to vmid lowers the loop's feedback factor without changing the
closed-loop gain, which keeps the loop stable across the coil's swing of impedance
(*RF Sensor-Based Liveness Detection Scheme With Loop Stability Compensation Circuit for a
Capacitive Fingerprint System*, sections II and III).

Operation
---------

The CPU raises EN, waits at least ten clocks of CLK (1 MHz), and raises START. The sequencer
takes a sweep on a rising edge of START, so a START left high runs one sweep only. It
presets the peak holder for one clock while the oscillator starts, steps the capacitor code
from 0 to 23, one code a clock, then stops the oscillator and raises DONE. A sweep takes 25
clocks. The ADC's sampler tracks VPEAK from START and samples it between 2 and 10 us after
DONE.

::

   CLK       ___|"|_|"|_|"|_|"|_|"|_ ... _|"|_|"|_|"|_|"|_|"|_|"|_
   START     __|"""""|_______________ ... ____________________________
   HOLD_RST  ____|"""|_______________ ... ____________________________
   OSC_EN    ____|""""""""""""""""""" ... """""""""|__________________   (low all sweep if REST)
   SW code    idle | - | 0 | 1 | 2 |  ...   | 23 |  idle
   DONE      """"|___________________ ... _________|""""""""""""""""""
   VPEAK read                                      |<-2 us->|== read window to 10 us ==|

START is sampled on the rising edge of CLK, and the preset period begins at the first edge
that sees it high after an edge that saw it low. START is ignored until EN has been high for
ten clocks, and while a sweep runs. EN or RST_N falling during a sweep ends it without DONE.
EN may fall and rise again at any time. The bias and the reference start on every rising
EN, whatever charge the analog supply still holds, so the same ten clocks apply after each
rise (``reenable`` bench, rows ``reenable_settle`` and ``reenable_swing``).

A reading is the held peak after a normal sweep minus the held peak after a sweep with
REST high. The REST sweep runs the same sequence with the oscillator stopped, so its reading
is the holder's rest level. The holder is frozen while DONE is high, so both readings droop
only by its constant bleed, and an amplitude moves by well under 1 mV across the read
window.

.. image:: sweep_tt.png

The plot shows VPEAK of the main bench at tt in the CI run of commit 2d41b2d (extracted
core leaves, the rest schematic; drawn by ``make plots PLOTS=sweep
PLOT_SWEEP=build/signoff/romvik/spec/main/tt/sweep.txt`` from that run): the REST sweep from
13.5 us, its DONE at 38.5 us, and the normal sweep from 49.5 us with the fake and the live
coil.

Decision mode
-------------

With DECIDE high at an accepted START, the sequencer runs a REST sweep, converts the held
reading, runs a normal sweep, converts again, and raises DONE with AMP, the normal code
less the REST code, and LIVE. LIVE is high for ``FLOOR <= AMP < TH``, with TH and FLOOR
set by the CPU from the production calibration below. A live finger draws more eddy current
than a copy, so it reads below TH; a stopped oscillator, an open coil held at the preset or
a shorted coil reads below FLOOR, and an open coil that drives the bridge to its rails
reads above TH. Either way it reads not live.

Each conversion is nine bits of successive approximation, one bit a clock, in the read
window of its own reading. The comparator (``romvik_comp``) is the only load that the
conversion puts on the hold node: its inputs are the gates of complementary source
followers, so the latch's kickback stays behind them and the hold node keeps its charge.
Its other input is the top plate of ``romvik_cdac``, a binary array of 512 MIM units whose
bottom plates switch between VSS and VREF, a 1.40 V reference buffered from VBG. The top
plate is reset to VREF with every bottom plate at VREF, then the trial codes follow, MSB
first, and the top plate reads ``code 0 + code x LSB``.

::

   CLK        _|"|_|"|_ ... _|"|_|"|_|"|_|"|_|"|_ ... _|"|_|"|_ ... _|"|_ ... _|"|_|"|_
   START      |"""|______ ... _________________________________________________________
   DECIDE     |"""""""|__ ... _________________________________________________________
   HOLD_RST   ___|"|_____ ... __________________ ... ___|"|____ ... _______ ... _______
   OSC_EN     ___________ ... (REST sweep: low) ... ______|"""" ... """|___ ... _______
   FREEZE     ___________ ... ___|"""""""""""""" ... ""|________ ... __|""" ... """""""
   DAC_RST    """""""""""" ... """"""""|________ ... ""|""""""" ... """"""|_ ... ___|"""
   trials                               | 8 7 ... 0 |                      | 8 ... 0 |
   DONE       ___________ ... __________________ ... __________ ... _______ ... _|"""""
              <-25 clocks--> <-2-> <--9 clocks-->  <-25 clocks-->  <-2-> <--9-->

The run takes 72 clocks from the clock after START is taken: 25 for each sweep, then 2
for the FREEZE step to settle with the array held in reset, then 9 trials, twice. AMP and
LIVE are valid from DONE until the next START, and any START, an abort (EN or RST_N low) or
a reset clears LIVE. DECIDE is refused while REST or TEST is high: nothing runs and DONE
stays low. START, REST, TEST and DECIDE pass two synchroniser flops, so START needs no
timing to CLK.

The earliest START is taken at the eleventh rising edge of CLK after EN rises, about
10.5 us after EN, and the first conversion begins 27 clocks later, about 39.5 us after EN.
VBG is within 1% of its final value 4.1 to 9.3 us after EN in the ``ref`` bench. In the
whole channel at ss_cold it is still 1.1% short ten clocks after the first enable
(``reenable`` bench in the CI run of commit 3c29854, extracted core leaves, the rest
schematic), and long settled at the first conversion, so the least time from EN to START
is the ten-clock lock-out itself. The main bench runs exactly
this case at every corner and prints the array's reset level at both conversions
(``vref_move_pct``).

Production calibration
~~~~~~~~~~~~~~~~~~~~~~

AMP scales with the part's own Rref, IT and holder gain, and with VBG, which sets the code
size (VBG's mismatch sigma is 1.43% over 10 samples at tt). The tester takes this out with
one decision run on each part at 27 C and 1.8 V, with a precision resistor of 1.70 kOhm
(0.1%) across DUT_IN and DUT_OUT in place of the coil, TEST low, and reads its AMP as
``AMP_cal``. The CPU then stores

- ``TH = (AMP_cal x 53 + 32) / 64``, rounded down, and
- ``FLOOR = (AMP_cal x 32 + 32) / 64``, rounded down.

The resistor gives the same swing at every code, so AMP_cal does not depend on where the
code grid falls. A coil at resonance keeps less than the resistor of equal value because
the bridge's loop gain is lowest there and the grid samples the peak off its top, so the
ratio 53/64 sits between the fake coil's and the live coil's AMP over AMP_cal where it can:
in the CI run of commit 3c29854, with the calibration taken at the corner of the reading,
the fake coil read 0.85, 0.85, 0.85 and 0.90 of AMP_cal at tt, ss_cold, ff_hot and
ff_cold, and the live coil 0.77, 0.76, 0.78 and 0.81. At ss_hot AMP read 127 on both coils,
0.70 of AMP_cal, because the comparator decides wrongly there, so the decision at ss_hot is
open (``signoff/pending``). The calibration leaves the coil's own tolerance and Q, and
where the coil's resonance falls between two codes, which is what moves the ratio between
corners. The main bench applies the same rule to its calibration board in every run, and
rows ``decision_fake`` and ``decision_live`` hold the result.

**One calibration does not hold the decision over temperature and supply; it fails.** With
TH and FLOOR from the calibration at 27 C and 1.8 V and held, the fake coil (1.8 kOhm)
reads LIVE at 1.71 V, at 85 C on slow and on fast parts and at -20 C on slow parts. The
live coil reads live in each of these cases. The cause is the margin against the drift:
at 27 C and 1.8 V the fake coil sits little above the threshold (AMP 165 against TH 160,
3.2% above 53/64 of AMP_cal, at tt in the CI run of commit 3c29854), while the held
amplitude moves by up to 3.06% from -20 to 85 C and by up to 3.77% from 1.71 to 1.89 V in
the drift bench of the same run (rows ``temp_drift`` and ``supply_drift``, transistors,
extracted core leaves, the rest schematic). The main bench judges the decision only with
the calibration taken at the corner of the reading, and no bench of the channel reads a
part at one condition against thresholds taken at another.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - EN
     - in
     - enables the bias, the VDD/2 buffer and the analog blocks
   * - CLK
     - in
     - step clock, 1 MHz
   * - RST_N
     - in
     - logic reset, active low
   * - START
     - in
     - a rising edge starts a sweep, or a decision run with DECIDE; ignored until EN has been
       high for ten clocks, and while a run is going on
   * - REST
     - in
     - sampled with START; high keeps the oscillator stopped for that sweep
   * - TEST, TSEL
     - in
     - TEST high switches the on-chip 2.0 kOhm (TSEL low) or 1.6 kOhm (TSEL high) load across
       DUT_IN and DUT_OUT
   * - DUT_IN, DUT_OUT
     - analog
     - coil terminals (the bridge's inverting input and output)
   * - VPEAK
     - analog out
     - held peak, for a 2 pF sampler
   * - DONE
     - out
     - high from the end of a sweep or decision run to the next START; low after an aborted
       run
   * - DECIDE
     - in
     - taken with START: REST sweep and conversion, normal sweep and conversion, decision;
       refused while REST or TEST is high
   * - TH[8:0]
     - in
     - upper threshold code, from the production calibration
   * - FLOOR[8:0]
     - in
     - lower threshold code: an AMP under it is no finger at all
   * - AMP[8:0]
     - out
     - normal code less REST code, valid with DONE after a decision run, 0 otherwise
   * - LIVE
     - out
     - ``FLOOR <= AMP < TH`` after a decision run; cleared by any START, abort or reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.71 to 1.89 V
   * - Temperature
     - -20 to 85 C
   * - CLK
     - 1 MHz (the REST reading and so every amplitude hold for this clock and the 24-code
       sweep only)
   * - Coil
     - resonant between 7 and 14 MHz, parallel resistance about 1.2 to 2.4 kOhm, with 2 pF
       pads and 1 nH bond wires on each side
   * - VPEAK load
     - 2 pF sampler that tracks VPEAK from START to the read, without a precharge
   * - Logic inputs
     - CMOS levels at VDD; START, REST, TEST and DECIDE are synchronised to CLK

The judged corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and
capacitors high), ff_hot (ff, 1.89 V, 85 C, low), ss_hot (ss, 1.71 V, 85 C, high) and
ff_cold (ff, 1.89 V, -20 C, low).

Electrical characteristics
--------------------------

Every figure in this section comes from one whole CI run (``.ci/run``, which runs ``make
test``) in a fresh clone of commit 3c29854, which ended in ``SIGNOFF PASS`` for the four
leaf configurations and ``SIGNOFF OPEN`` for ``romvik``, whose failing rows all stand in
``signoff/pending``, at the five judged corners listed under Operating conditions. Later
benches take longer steps in places, to shorten the whole run; the README gives the figures
that moved (the array's DNL by up to 0.042 LSB, the detect amplitudes by 0.4 mV and the
test-mode amplitudes by 0.6% at tt). A bench
that holds the core simulates the bridge amplifier, Rref and Rd, the peak holder and the
test loads from their extracted layouts (capacitance only) and the other blocks, the
comparator and the array among them, from the schematic with estimated wire loads; the
source column says which. The ``model`` rows come from the real-number model, the ``seq``
rows from logic simulation in Icarus and the ``flow`` rows from the routed layout of the
stock OpenROAD flow. The table is written by ``tclsh doc/results.tcl
build/signoff/romvik/spec/values.csv rst``. Supply current and ``sweep_delta_typical`` are
bounded at tt only, the logic and flow rows are judged once, the mismatch rows are judged
over ten fixed-seed samples at tt, and the drift rows at tt, ss_cold and ff_hot. The
specification's rows are those of ``signoff/romvik.limits.toml``; every other row's limit
is the project's own.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
     - status
     - source
   * - sweep_low_end
     - osc.f_low_mhz
     - at most 7.0 MHz
     - 5.11
     - 3.98
     - 6.65
     - 4.01
     - 6.65
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - sweep_high_end
     - osc.f_high_mhz
     - at least 14.0 MHz
     - 19.86
     - 16.08
     - 24.92
     - 16.03
     - 24.98
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - bridge_pm_air
     - loop.pm_air_deg
     - at least 50.0 deg
     - 73.83
     - 78.09
     - 71.88
     - 74.81
     - 73.04
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - bridge_pm_fake
     - loop.pm_fake_deg
     - at least 50.0 deg
     - 73.83
     - 78.09
     - 71.88
     - 74.81
     - 73.19
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - bridge_pm_live
     - loop.pm_live_deg
     - at least 50.0 deg
     - 73.83
     - 78.09
     - 71.87
     - 74.81
     - 73.04
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - fake_live_delta
     - detect.delta_mv
     - at least 25.0 mV
     - 43.71
     - 41.11
     - 44.45
     - 38.77
     - 47.56
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - ripple_shift
     - ripple.shift_mv
     - at most 10.0 mV
     - 0.423
     - 0.125
     - 0.060
     - 0.348
     - 1.52
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - bias_settle
     - bias.settle_error_pct
     - at most 1.0 %
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
   * - bias_startup
     - bias.iref_ua
     - 5.0 to 200.0 uA
     - 9.84
     - 7.23
     - 14.19
     - 9.39
     - 10.78
     - met
     - schematic
   * - vmid_pm
     - vmid.pm_deg
     - at least 50.0 deg
     - 74.51
     - 85.64
     - 68.69
     - 81.17
     - 72.61
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - drive_pm
     - drive.pm_deg
     - at least 50.0 deg
     - 75.71
     - 78.28
     - 73.32
     - 77.45
     - 73.63
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - supply_current
     - main.idd_ma
     - at most 3.0 mA
     - 1.74
     - 
     - 
     - 
     - 
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - test_ratio
     - testmode.ratio
     - 1.125 to 1.375
     - 1.24
     - 1.25
     - 1.23
     - 1.24
     - 1.23
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - sweep_delta_typical
     - main.delta_mv
     - at least 25.0 mV
     - 42.68
     - 
     - 
     - 
     - 
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - sweep_delta
     - main.delta_mv
     - at least 25.0 mV
     - 42.68
     - 41.17
     - 40.24
     - 37.82
     - 45.63
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - model_match
     - model.amp_error_pct
     - at most 3.0 %
     - 1.59
     - 0.419
     - 1.91
     - 0.283
     - 2.18
     - met
     - model; its parameters and the transistors' detect from extracted amp, resistors, peak, testload; rest schematic
   * - live_amp_sigma (sigma/mean, 10 samples)
     - detect.amp_live_mv
     - at most 0.01
     - 0.032
     - 
     - 
     - 
     - 
     - missed (stretch)
     - extracted amp, resistors, peak, testload; rest schematic
   * - sequencer_bench
     - seq.failures
     - at most 0
     - 0
     - 
     - 
     - 
     - 
     - met
     - logic simulation (Icarus), model at tt
   * - sequencer_reset
     - seq.unknown_outputs
     - at most 0
     - 0
     - 
     - 
     - 
     - 
     - met
     - logic simulation (Icarus), model at tt
   * - flow_setup_slack
     - flow.setup_slack_ns
     - at least 0.0 ns
     - 293.7
     - 
     - 
     - 
     - 
     - met
     - routed layout of the stock OpenROAD flow
   * - flow_hold_slack
     - flow.hold_slack_ns
     - at least 0.0 ns
     - 0.207
     - 
     - 
     - 
     - 
     - met
     - routed layout of the stock OpenROAD flow
   * - flow_route_violations
     - flow.route_violations
     - at most 0
     - 0
     - 
     - 
     - 
     - 
     - met
     - routed layout of the stock OpenROAD flow
   * - air_swing_margin
     - ripple.swing_margin_mv
     - at least 0.0 mV
     - 201.8
     - 214.0
     - 201.0
     - 203.7
     - 197.9
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - midway_delta
     - detect_midway.delta_mv
     - at least 25.0 mV
     - 43.65
     - 42.14
     - 43.02
     - 38.64
     - 46.84
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - fake_live_delta_samples (worst, 10 samples)
     - detect.delta_mv
     - at least 25.0 mV
     - 40.60
     - 
     - 
     - 
     - 
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - bias_en_high
     - bias.iref_en_high_ua
     - 5.0 to 200.0 uA
     - 9.84
     - 7.23
     - 14.19
     - 9.39
     - 10.78
     - met
     - schematic
   * - bias_dip
     - bias.iref_dip_ua
     - 5.0 to 200.0 uA
     - 9.84
     - 7.23
     - 14.19
     - 9.39
     - 10.78
     - met
     - schematic
   * - holder_efficiency
     - detect.holder_efficiency
     - at least 0.9
     - 1.33
     - 1.40
     - 1.34
     - 1.30
     - 1.40
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - rest_window_drift
     - main.rest_window_drift_mv
     - at most 1.0 mV
     - 0.308
     - 0.215
     - 0.399
     - 0.155
     - 0.561
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - model_delta
     - model.delta_mv
     - at least 25.0 mV
     - 41.45
     - 39.75
     - 39.37
     - 36.67
     - 45.67
     - met
     - model; its parameters and the transistors' detect from extracted amp, resistors, peak, testload; rest schematic
   * - standby_current
     - standby.standby_ua
     - at most 1.0 uA
     - 0.00068
     - 8.4e-05
     - 0.127
     - 0.0014
     - 0.00077
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - enable_peak_current
     - standby.enable_peak_ma
     - at most 5.0 mA
     - 1.93
     - 1.53
     - 2.67
     - 1.60
     - 2.35
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - ref_it_en_high
     - ref.it_ua
     - 5.0 to 20.0 uA
     - 10.00
     - 8.61
     - 11.95
     - 9.22
     - 11.11
     - met
     - schematic
   * - ref_it_dip
     - ref.it_dip_ua
     - 5.0 to 20.0 uA
     - 10.00
     - 8.61
     - 11.95
     - 9.22
     - 11.11
     - met
     - schematic
   * - ref_vbg_en_high
     - ref.vbg_mv
     - 800.0 to 910.0 mV
     - 855.3
     - 853.7
     - 855.4
     - 853.1
     - 854.0
     - met
     - schematic
   * - ref_vbg_dip
     - ref.vbg_dip_mv
     - 800.0 to 910.0 mV
     - 855.3
     - 853.7
     - 855.4
     - 853.1
     - 854.0
     - met
     - schematic
   * - ref_settle
     - ref.settle_error_pct
     - at most 1.0 %
     - 0.020
     - 0.0012
     - 0.0033
     - 0.0058
     - 0.0052
     - met
     - schematic
   * - ref_vbg_tc
     - ref.vbg_tc_ppm
     - at most 50.0 ppm/K
     - 17.83
     - 20.91
     - 24.21
     - 20.91
     - 24.21
     - met
     - schematic
   * - ref_vbg_supply
     - ref.vbg_supply_move_pct
     - at most 0.3 %
     - 0.011
     - 0.0049
     - 0.020
     - 0.017
     - 0.0062
     - met
     - schematic
   * - ref_it_supply
     - ref.it_supply_move_pct
     - at most 0.3 %
     - 0.008
     - 0.013
     - 0.0025
     - 0.0037
     - 0.012
     - met
     - schematic
   * - temp_drift
     - drift.temp_drift_pct
     - at most 3.0 %
     - 1.25
     - 2.80
     - 3.06
     - 
     - 
     - missed
     - extracted amp, resistors, peak, testload; rest schematic
   * - supply_drift
     - drift.supply_drift_pct
     - at most 3.0 %
     - 2.58
     - 2.33
     - 3.77
     - 
     - 
     - missed
     - extracted amp, resistors, peak, testload; rest schematic
   * - comp_offset
     - comp.offset_mv
     - at most 2.5 mV
     - 0.041
     - 0.041
     - 0.041
     - 0.041
     - 0.041
     - met
     - schematic
   * - comp_offset_samples (worst, 10 samples)
     - comp.offset_mv
     - at most 2.5 mV
     - 2.44
     - 
     - 
     - 
     - 
     - met
     - schematic
   * - comp_decision
     - comp.decision_ns
     - at most 200.0 ns
     - 0.610
     - 0.800
     - 0.490
     - 0.800
     - 0.460
     - met
     - schematic
   * - comp_kick
     - comp.kick_mv
     - at most 1.3 mV
     - 0.213
     - 0.061
     - 0.288
     - 0.293
     - 0.104
     - met
     - schematic
   * - cdac_dnl
     - cdac.dnl_lsb
     - at most 0.5 LSB
     - 0.280
     - 0.311
     - 0.093
     - 0.231
     - 0.413
     - met
     - schematic
   * - cdac_dnl_samples (worst, 10 samples)
     - cdac.dnl_lsb
     - at most 0.5 LSB
     - 0.323
     - 
     - 
     - 
     - 
     - met
     - schematic
   * - cdac_inl
     - cdac.inl_lsb
     - at most 1.0 LSB
     - 0.141
     - 0.157
     - 0.057
     - 0.123
     - 0.208
     - met
     - schematic
   * - cdac_inl_samples (worst, 10 samples)
     - cdac.inl_lsb
     - at most 1.0 LSB
     - 0.163
     - 
     - 
     - 
     - 
     - met
     - schematic
   * - cdac_floor
     - cdac.floor_mv
     - at most 50.0 mV
     - 22.22
     - 18.83
     - 26.43
     - 19.47
     - 25.46
     - met
     - schematic
   * - cdac_top
     - cdac.top_v
     - at least 1.35 V
     - 1.40
     - 1.39
     - 1.40
     - 1.39
     - 1.39
     - met
     - schematic
   * - cdac_lsb
     - cdac.lsb_mv
     - at most 3.0 mV
     - 2.69
     - 2.68
     - 2.69
     - 2.68
     - 2.68
     - met
     - schematic
   * - conversion_error
     - main.conversion_error_lsb
     - at most 1.0 LSB
     - 0.853
     - 1.01
     - 0.472
     - 20.02
     - 0.589
     - missed
     - extracted amp, resistors, peak, testload; rest schematic
   * - decision_fake
     - main.live_fake
     - at most 0
     - 0
     - 0
     - 0
     - 1.00
     - 0
     - missed
     - extracted amp, resistors, peak, testload; rest schematic
   * - decision_live
     - main.live_live
     - at least 1
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - rest_level
     - main.rest_margin_lsb
     - at least 10.0 LSB
     - 126.3
     - 28.10
     - 251.4
     - 125.4
     - 158.9
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - reenable_settle
     - reenable.settle_error_pct
     - at most 1.0 %
     - 0.0033
     - 0.0031
     - 0.0042
     - 0.0025
     - 0.0051
     - met
     - extracted amp, resistors, peak, testload; rest schematic
   * - reenable_swing
     - reenable.swing_error_pct
     - at most 1.0 %
     - 0.036
     - 0.091
     - 0.298
     - 0.173
     - 0.065
     - met
     - extracted amp, resistors, peak, testload; rest schematic

Figures of the same run that no row bounds, read from each bench's log (schematic with the extracted core leaves):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - Held amplitude, fake, at the end of its conversion (mV)
     - main
     - 443.9
     - 387.4
     - 479.2
     - 394.5
     - 491.3
   * - Held amplitude, live, at the end of its conversion (mV)
     - main
     - 401.2
     - 346.2
     - 438.9
     - 356.7
     - 445.7
   * - Held amplitude, 1.70 kOhm calibration resistor (mV)
     - main
     - 521.0
     - 452.1
     - 565.4
     - 494.5
     - 549.4
   * - AMP, fake coil (LSB)
     - main
     - 165
     - 144
     - 178
     - 127
     - 184
   * - AMP, live coil (LSB)
     - main
     - 149
     - 128
     - 163
     - 127
     - 167
   * - AMP, calibration resistor (LSB)
     - main
     - 193
     - 169
     - 210
     - 181
     - 205
   * - TH from the calibration rule (LSB)
     - main
     - 160
     - 140
     - 174
     - 150
     - 170
   * - Code size from the array's MSB step (mV)
     - main
     - 2.688
     - 2.684
     - 2.687
     - 2.684
     - 2.678
   * - REST reading (V)
     - main
     - 0.363
     - 0.094
     - 0.703
     - 0.356
     - 0.453
   * - Array reset level, move between the conversions (%)
     - main
     - 0.0e+00
     - 0.0e+00
     - 7.1e-05
     - 0.0e+00
     - 1.4e-04
   * - Supply current over the normal sweep (mA)
     - main
     - 1.74
     - 1.26
     - 2.52
     - 1.64
     - 1.93
   * - Oscillator amplitude at code 9 (mV peak)
     - osc
     - 219.3
     - 209.2
     - 228.8
     - 228.4
     - 206.8
   * - Peak supply current at EN's rise (mA)
     - standby
     - 1.93
     - 1.53
     - 2.67
     - 1.60
     - 2.35
   * - EN to VDDA at 90% (ns)
     - standby
     - 110
     - 142
     - 89
     - 160
     - 74
   * - Comparator supply current, enabled (uA)
     - comp
     - 42.2
     - 35.3
     - 54.4
     - 36.9
     - 50.0
   * - Array reference buffer, enabled (uA)
     - cdac
     - 126.6
     - 103.0
     - 158.0
     - 104.3
     - 157.7

The air load's held amplitude over a full sweep at tt was 522.4 mV on commit 5c989c0,
before the reference, from the ``sweep_air`` record (``signoff sim benches/records.toml
sweep_air --corner tt``, outside CI, with the core leaves extracted); it was not rerun on
this release.

The droop is the same in both readings of an amplitude and cancels in it; the REST reading
moves by at most 0.61 mV between 2 and 10 us after DONE (row ``rest_window_drift``). When
DONE freezes the holder, the normal reading steps by -6.4 to -16.3 mV and the REST
reading by -0.8 to +10.6 mV over the corners (read from each corner's VPEAK record of the
main bench), so an amplitude read after DONE is 15.1 to 17.5 mV under the held difference
before it; the fake coil's reading steps 0.1 to 0.5 mV further than the live one's. The live amplitudes of the ten detect mismatch samples at tt run from 399.1 to 442.6 mV, a
sigma of 3.2% of their mean against the stretch goal of 1%, while every sample keeps a
fake-to-live step of at least 41.8 mV.

Each drawn leaf is also judged alone on its extracted netlist, in the same CI run, by a
configuration of its own; each passed DRC and LVS:

.. list-table::
   :header-rows: 1

   * - Leaf and row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - ``romvik_amp``: open-loop unity-gain frequency into the bridge load (MHz)
     - at least 80
     - 131.0
     - 94.4
     - 171.2
     - 106.6
     - 176.7
   * - ``romvik_resistors``: Rref over Rd
     - 1.96 to 2.04
     - 2.00
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - ``romvik_testload``: 2.0 kOhm load over 1.6 kOhm load
     - 1.225 to 1.275
     - 1.25
     - 1.25
     - 1.25
     - 1.25
     - 1.25
   * - ``romvik_peak``: held step over a 30 mV step at its input
     - at least 0.9
     - 1.96
     - 1.89
     - 2.03
     - 2.14
     - 1.79

.. image:: core_layout.png

The drawn leaves (``make layout-image``).

Drift and calibration
---------------------

The held amplitude is ``A = H (4/pi) IT Rloss Rp / Rref - D``, with H the holder's gain
and D its offset. IT comes from ``romvik_ref``, a current-mode bandgap on the kit's
vertical PNP, as the sum of a PTAT and a CTAT mirror output. Their split sets IT's slope
(+670 ppm/K), which makes up for Rref's +396 ppm/K and what is left of the holder's and the
oscillator's slopes. The code frequencies hold within 1% over temperature, so the coil's
resonance stays at one phase of the code grid. The holder's follower is supplied only while
a sine is detected, so the REST reading is its preset and no longer creeps with
temperature, and while DONE is high its drain is held at VDD, so that the REST reading
droops by the bleed alone.

The ``drift`` bench runs one part at its corner's process and passives: the three-code
detect with both loads at -20 and 85 C at the corner's supply, then at 1.71 and 1.89 V at
27 C. A move is the difference of the two ends over their mean.

.. list-table:: Held amplitude's move, drift bench of the CI run of commit b65960a (extracted core leaves, the rest schematic)
   :header-rows: 1

   * - Corner
     - Fake, -20 to 85 C (%)
     - Live, -20 to 85 C (%)
     - Fake, 1.71 to 1.89 V (%)
     - Live, 1.71 to 1.89 V (%)
   * - tt
     - +1.00
     - +1.25
     - +2.58
     - +2.52
   * - ss (1.71 V, passives high)
     - +2.03
     - +2.79
     - +2.34
     - +2.25
   * - ff (1.89 V, passives low)
     - -3.06
     - -2.68
     - +3.72
     - +3.77

The bench also prints the oscillator's frequency at the resonant code, from five periods
of the fake run's bridge output. From -20 to 85 C it moves by +0.10% (tt, code 8),
+0.73% (ss, code 5) and +0.18% (ff, code 13), and from 1.71 to 1.89 V by +1.55%, +1.63%
and +1.51% (``signoff sim signoff/romvik.toml drift --corner C --samples 0`` on commit
9e19ea0, outside CI, extracted core leaves, the rest schematic).

The temperature move was within the 3% of the project's row ``temp_drift`` at every judged
corner (2.54% at ff_hot) until the comparator's input gates joined the hold node; it now
reads 3.06% at ff_hot, which stands open in ``signoff/pending``. The supply move misses the
3% of ``supply_drift`` at ff, also open: VOSC and the code frequencies still follow VDD
inside the oscillator.

Process still moves the amplitude by the spread of Rref, of IT and of the holder's gain
(about 0.41 to 0.51 V for the fake load over the corners). The one-point production
calibration of the decision mode takes it out, but not the drift above, which makes the
decision fail away from the calibration's 27 C and 1.8 V (Production calibration). The
on-chip test loads cannot serve as the calibration, because they are res_high_po like Rref
and give a ratio only.

Real-number model
-----------------

``model/romvik_model.sv`` models the channel one block a section, stepped every 5 ns:

- Oscillator: ``f(k) = gm(k) / (2 pi (Cfixed + k Cunit))`` for code k, with Cfixed and
  Cunit from a straight-line fit of 1/f against k and the integrators' effective
  transconductance gm(k) at each code, and the fundamental at DRV for each code.
- Bridge: ``|VOUT - vmid| = VDRV |Z| / Rref / |1 + (1 + Z/Zin) / A|`` with the coil's
  parallel RLC and bond wires in Z, ``Zin = Rref || Rd || Cin``, and the loaded open-loop
  gain ``A = Av Zl / (Zl + Zo)``, where Zl is the feedback network, the pads and the
  holder's input. The envelope settles with the coil's own time constant ``2 Rp C``.
- Holder: an attack law ``dV/dt = r (f / 10 MHz) exp((T(a) - V) / s)``, stepped exactly,
  where T(a) is the level approached for bridge amplitude a (its slope is the holder's
  efficiency, its intercept the offset), the preset level that HOLD_RST leaves, and a
  droop while DONE is high. The REST reading is the attack law with the oscillator
  stopped, from the preset level.

The model bench (``python3 model/characterise.py``, the ``model`` command of
``signoff/romvik.toml``) takes every parameter at each corner from block simulations
through the corner's models and cells, extracted where drawn: the oscillator and Rref
driver over all 24 codes loaded by the drawn core and the fake coil, the bridge amplifier's open-loop gain and output impedance from 4
to 30 MHz, Rref, Rd and the test loads at their operating point, the holder under bursts of
six amplitudes, and the drawn core with the fake coil for the holder's input conductance.
It then runs the transistors' three-step detect itself, runs the model's three-step detect
at the transistors' resonant code, and prints ``amp_error_pct``, the larger error of the
fake and live amplitudes. The model's full sweep under the sequencer gives ``delta_mv``.
``model/params_tt.txt`` is that bench's parameter file at tt, committed for the sequencer's
bench and the records.

The model bench's figures in the same CI run, with the three-step detect at the
transistors' resonant code (amplitudes in mV):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Transistors, fake
     - Model, fake
     - Transistors, live
     - Model, live
     - amp_error_pct
     - Model full-sweep step
   * - tt
     - 8
     - 463.52
     - 469.02
     - 419.88
     - 425.72
     - 1.39
     - 41.45
   * - ss_cold
     - 5
     - 411.94
     - 412.02
     - 370.87
     - 371.94
     - 0.29
     - 39.62
   * - ff_hot
     - 13
     - 499.73
     - 503.87
     - 455.34
     - 459.66
     - 0.95
     - 39.37
   * - ss_hot
     - 5
     - 419.25
     - 417.45
     - 380.52
     - 378.85
     - 0.44
     - 36.67
   * - ff_cold
     - 13
     - 512.59
     - 521.22
     - 465.03
     - 473.39
     - 1.80
     - 45.67

The transistors' full sweep (``main``) gives a step of 42.6, 40.9, 40.2, 37.7 and 45.4 mV at
the same corners. The model reads high at tt and the fast corners and within 0.5% at the
slow ones; its
holder is fitted on bursts at 10 MHz from the preset level (see the limitations below).

Sequencer
---------

``rtl/romvik_seq.sv`` holds the EN synchroniser and its ten-clock wait, the synchronisers
of START, REST, TEST and DECIDE with the START edge detector, a five-state machine (idle,
preset, step, settle, convert) with the code counter, and the successive-approximation
register with the stored REST code, AMP and LIVE. It runs on CLK at 1 MHz and resets
asynchronously on RST_N.

Its self-checking testbench (``benches/seq/romvik_seq_tb.sv``, run by
``benches/seq/run.sh`` as the ``seq`` command of ``signoff/romvik.toml``) drives the
sequencer and model boards (fake 1.8 kOhm, live 1.62 kOhm and the 1.70 kOhm calibration
resistor, parameters of ``model/params_tt.txt``). For plain sweeps it checks the
thermometer code and one code a clock at every falling edge, the preset period with
HOLD_RST and OSC_EN and SW at zero, OSC_EN low all through a REST sweep, DONE from the end
of a sweep to the next START, a START before EN has been high for ten clocks, a START
during a sweep, a START held high, EN and RST_N falling at code 10 (no DONE), and the
model's full-sweep fake-to-live step against 25 mV. For decision runs it checks the order
of sweeps and conversions, the trial codes MSB first with the kept bits following the
comparator, DAC_RST and the bottom plates during sweeps, FREEZE during conversions, the
refusal with REST or TEST high, EN and RST_N low in each conversion, START during a
conversion and held high, LIVE cleared after each, and on the model boards AMP within 1 LSB
of the held readings and LIVE for each coil with TH and FLOOR from the calibration board.
It prints the count of failed checks. The reset test (``benches/seq/romvik_seq_reset_tb.sv``)
counts output bits that are unknown or floating after reset, with the inputs and the
clock unknown and under every combination of EN, START and REST.

The flow script ``flow/run.sh`` (``make flow``, the ``flow`` command) takes the sequencer
through the stock OpenROAD-flow-scripts flow on sky130hd to a routed layout, repairing and
timing the slow (``ss_100C_1v60``) and fast (``ff_n40C_1v95``) libraries together with a
5% derate on cell and net delays and a 1000 ns clock. It reads the figures from the flow's
own reports.

In the CI run of commit b65960a the bench counted 0 failures and the reset test 0 unknown
outputs. The flow ended with 0 detailed-route violations, 293.74 ns of setup slack and
0.21 ns of hold slack at its worse corner after extraction of the routed layout (a run of
``flow/run.sh`` on the same sources outside CI gave 293.74 and 298.26 ns of setup slack and
0.53 and 0.21 ns of hold slack at the slow and fast corners). The comparator's decision,
which the sequencer takes half a clock after the latch fires, is the critical input.

Test mode
---------

With TEST high the coil is not needed. The bridge then sees a flat resistive load, so every
code gives the same swing, and the ratio of the two held amplitudes (each less its own REST
reading, since the DC output with a resistive load depends on the load) would be 1.25 for
an ideal holder. The CI run of commit b65960a gives 1.23 to 1.24 over the five corners
(row ``test_ratio``, 1.227 at ff_hot), inside 1.125 to 1.375. Each held amplitude loses
about the same fixed amount, the follower's dead zone at the end of a code, and a fixed
loss from both stretches their ratio. The on-chip loads themselves, judged alone on their
extracted netlist, are 1.25 apart at every corner.

Limitations and open items
--------------------------

- Drawn and extracted: the bridge amplifier, Rref and Rd, the peak holder and the test
  loads, with capacitance extracted and wire resistance not. The bias, the VDD/2 buffer,
  the oscillator, the Rref driver and the logic buffers are schematic with estimated wire
  loads, so a figure of any bench that holds them is partly schematic. The sequencer is
  routed by the stock flow, but its layout is not merged with the analog core.
- Without DECIDE, an external ADC's 2 pF sampler must track VPEAK from START to the read,
  without a precharge.
  A sampler that connects only to sample shares charge with the 1.5 pF hold capacitor and
  scales every amplitude down (finding H1 in ``doc/design_review.rst``).
- The REST reading is the level that the holder's follower has reached from its preset when
  DONE freezes it, so amplitudes hold for the 24-code sweep at 1 MHz only, and a three-code
  sweep reads other amplitudes (finding H2).
- FREEZE follows DONE. A RST_N pulse or EN falling after a REST sweep releases the holder
  without a preset until the next START, and the first REST sweep after power-up has not
  been simulated from an unknown start (finding H4).
- Mismatch: the live amplitude's sigma is 3.6% of its mean at tt over ten samples, against
  the specification's stretch goal of 1%. The step that tells fake from live holds in
  every sample.
- The bridge amplifier's extracted open-loop unity-gain frequency into the bridge load is
  94 MHz at ss_cold and 107 MHz at ss_hot, under the 120 MHz the plan set; the bridge loop
  keeps at least 72 degrees of margin at every corner.
- The model presets the holder to its rest level, while on the chip a bridge that already
  swings during HOLD_RST lifts the preset. It reads the three-step detect 1.2 to 2.1% off
  the transistors at the corners, and is not fitted outside the fake coil's load for the
  holder's input. On mismatch samples it is off by up to 9.3% (Model records), because
  each block deck draws its own mismatch with the sample's seed in its own device order,
  so a sample's blocks are not the same devices as that sample's channel. Its spreads are
  estimates, and its sigma of the fake amplitude over the ten samples (10.4 mV) is under
  the transistors' (16.5 mV).
- In the model records, one coil of the 48 (7 MHz, Q of 3) keeps a step of 21.0 mV, under
  25 mV, and 20 push the bridge crest past the holder's characterised range.
- The VDD/2 buffer's phase margin at the crossing of ss transistors, -20 C, 1.89 V and high
  passives converged once the configuration allowed 500 Newton iterations (77.5 degrees,
  ``doc/crossings.rst``).
- In the whole channel the reference settles more slowly than in its own bench. IT is
  10.8% (tt), 53.3% (ss_cold) and 15.6% (ss_hot) short of its final value 2 us after the
  first enable (``reenable`` bench in the CI run of commit 3c29854, extracted core
  leaves, the rest schematic). The oscillator first runs 10.5 us after EN, so no reading
  is affected, but the ``ref_settle`` row, read in the ``ref`` bench, does not describe
  the part.
- One production calibration at 27 C and 1.8 V does not hold the decision: the fake coil
  reads LIVE at 1.71 V, at 85 C on slow and fast parts and at -20 C on slow parts
  (Production calibration).
- In the CI run, the loop bench at ss_cold still took ngspice's transient fallback for the
  operating point of its two runs with a 250 Ohm Rd, a record that no row reads. Every
  other operating point converged.

Model records
-------------

The real-number model of the channel (``model/romvik_model.sv``) takes its parameters from
block simulations at one corner and runs a full sweep under the sequencer in well under a
second, so it can cover coils and spreads that the transistor benches cannot afford. The
records below are too long for CI. ``make model-records`` runs them and writes
``doc/model_records.rst``, which is included here as generated, failures and all.

.. include:: model_records.rst

.. image:: held_amplitude.png

Held amplitude and bridge crest against Rp on the model, with the parameters of
``model/params_tt.txt`` (from ``build/records/held_amplitude.csv`` of ``make
model-records`` on commit da23caa, drawn by ``make plots PLOTS=held``).

.. image:: osc_codes.png

Oscillator frequency against code at the five corners, from the model bench's block
simulations in the CI run of commit 2d41b2d (the oscillator and Rref driver from the
schematic, loaded by the extracted core and the fake coil), drawn by ``make plots
PLOTS=codes PLOT_CODES='build/signoff/romvik/spec/model/{corner}/osc_codes.csv'`` from that
run's folders. The dashed lines are 7 and 14 MHz, which the sweep must reach at its two ends.

.. image:: loop_tt.png

Bridge loop gain and phase at tt with each load of the loop bench, with the bridge
amplifier, Rref and Rd, the holder and the test loads extracted and the rest from the
schematic, from the loop bench's folder ``build/signoff/romvik/spec/loop/tt`` of the CI run
of commit 2d41b2d (``make plots PLOTS=loop``). Read from the plotted data, the three coils
give the same crossing, 140.5 MHz with 73.8 degrees of margin, as Rd sets the feedback
factor there. Without Rd the loop crosses at 161.8 MHz with 62.0 degrees, with a 250 Ohm Rd
at 120.7 MHz with 82.3 degrees, and with a 1 kOhm Rd at 151.2 MHz with 68.3 degrees.
