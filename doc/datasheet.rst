Romvik datasheet
================

Romvik is an eddy-current liveness front end in SKY130 for a biometric smart-card
microcontroller. It sweeps a sensing coil from about 19.5 MHz down to 5 MHz in 24 steps,
measures the coil's impedance in a type-II auto-balancing bridge stabilised by a
de-sensitive resistor Rd, and holds the largest swing. A live finger lowers the coil's
parallel resistance Rp and so the held peak.

The four leaves of the core (bridge amplifier, Rref and Rd, peak holder, test loads) are
drawn, and every bench that holds them simulates their extracted netlists. The bias, the
VDD/2 buffer, the oscillator, the Rref driver and the logic buffers are still schematic
with estimated wire loads. The run that made each figure is named beside it.

Operation
---------

The CPU raises EN, waits at least ten clocks of CLK (1 MHz), and pulses START for one clock.
The sequencer presets the peak holder for one clock while the oscillator starts, steps the
capacitor code from 0 to 23, one code a clock, then stops the oscillator and raises DONE.
A sweep takes 25 clocks. The ADC's sampler tracks VPEAK from START and samples it between
2 and 10 us after DONE.

A reading is the held peak after a normal sweep minus the held peak after a sweep with
REST high. The REST sweep runs the same sequence with the oscillator stopped, so its reading
is the holder's rest level. The holder is frozen while DONE is high, so both readings droop
only by its constant bleed, and an amplitude moves by well under 1 mV across the read
window.

.. image:: sweep_tt.png

The plot shows VPEAK of the main bench at tt (``make sweep``, then ``make plots``): the REST
sweep from 13.5 us, its DONE at 38.5 us, and the normal sweep from 49.5 us with the fake
and the live coil.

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
     - one-clock pulse that starts a sweep; ignored until EN has been high for ten clocks,
       and while a sweep runs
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
     - high from the end of a sweep to the next START; low after an aborted sweep

Electrical characteristics
--------------------------

Figures are from the schematic, from one whole CI run of ``signoff run signoff/romvik.toml``
in a fresh clone, at the three judged corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C,
resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Frequency, code 0 (MHz)
     - osc
     - 19.94
     - 16.22
     - 24.63
     - at least 14
   * - Frequency, code 23 (MHz)
     - osc
     - 5.07
     - 4.01
     - 6.52
     - at most 7
   * - Oscillator amplitude at code 9 (mV peak)
     - osc
     - 279.8
     - 258.4
     - 289.8
     -
   * - Bridge phase margin, worst load (deg)
     - loop
     - 75.0
     - 78.8
     - 73.0
     - at least 50
   * - Held amplitude, fake (mV)
     - main
     - 223.5
     - 178.2
     - 256.7
     -
   * - Held amplitude, live (mV)
     - main
     - 191.8
     - 150.0
     - 224.2
     -
   * - Fake minus live, full sweep (mV)
     - main
     - 31.7
     - 28.1
     - 32.5
     - at least 25
   * - Fake minus live, three codes (mV)
     - detect
     - 32.5
     - 28.9
     - 34.0
     - at least 25
   * - Held peak shift with 20 mV of 24 MHz ripple (mV)
     - ripple
     - 0.025
     - 0.072
     - 0.080
     - at most 10
   * - Air-load swing at resonance (mV peak)
     - ripple
     - 475
     - 428
     - 500
     - 575, 550, 600
   * - Test-mode ratio, 2.0 over 1.6 kOhm
     - testmode
     - 1.299
     - 1.311
     - 1.284
     - 1.125 to 1.375
   * - Bias current (uA)
     - bias
     - 9.84
     - 7.24
     - 14.19
     - 5 to 200
   * - Supply current over a sweep (mA)
     - main
     - 1.65
     - 1.20
     - 2.37
     - at most 3 at tt
   * - REST level drift, last 2 us of the REST sweep (mV)
     - main
     - 1.60
     - 1.39
     - 1.75
     -
   * - Droop over the read window, 2 to 10 us after DONE (mV)
     - main
     - 0.41
     - 0.32
     - 0.56
     -

The air load held 259.2 mV at tt in the ``sweep_air`` bench (``make sweep``). The mismatch
sigma of the live amplitude over ten fixed-seed samples at tt is 2.1% of its mean, over the
specification's stretch goal of 1%.

Test mode
---------

With TEST high the coil is not needed. The bridge then sees a flat resistive load, so every
code gives the same swing, and the ratio of the two held amplitudes (each less its own REST
reading, since the DC output with a resistive load depends on the load) should be 1.25. The
schematic gives 1.28 to 1.31, because the holder keeps a little less than the full step of a
smaller swing.

Limitations
-----------

Nothing is drawn yet, so every figure is schematic. The real-number model, the sequencer's
own testbench and its flow are not built. The REST level still creeps up by about 0.8 mV/us
at the end of a sweep, because the holder's preset lands below its own rest level. The
readings therefore must be taken at the same delay after DONE.
