Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification, its limits and the plan. Each finding below was worked as a concrete case,
and the plan was changed before design started. A second reading of the plan later added
cases C1 to C4. The last column names the bench or run that covers each finding; the
figures themselves are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With gm tracking 1/R and ends at 20 and 5.5 MHz, code 23 runs at 7.2 MHz at the
       crossing of fast transistors, -20 C and low passives, over the 7 MHz limit.
     - high
     - Source-degenerated integrators (Gm near 1/Rs on res_high_po), ends moved to 19.5 and
       5.0 MHz at tt with ``23 Cunit = 2.9 (Cref + Cpar)``.
     - ``osc`` bench at every corner (rows ``sweep_low_end``, ``sweep_high_end``), and the
       crossing run ``signoff sim signoff/romvik.toml osc --corner ff_hot --at temp=-20``.
   * - R2
     - A 25% spread of VOSC left no drive level that met both the 25 mV step and the
       0.55 V swing with the air load.
     - high
     - VOSC is a resistor ratio times vmid_ref, from a limiting negative-conductance OTA
       against a defined res_high_po loss, held within 10%.
     - ``osc.vosc_mv`` at every corner, the ``detect`` and ``main`` benches, and ``ripple``
       with the air load.
   * - R3
     - Rd returned about 60 uA of 10 MHz current into vmid_ref, putting 15 to 18 mV on the
       amplifier's reference and cutting the bridge step from 45 to 38 mV.
     - high
     - Rd returns to vmid, the buffer's output. The amplifier, the driver and the amplitude
       reference take vmid_ref, which feeds gates only.
     - ``detect`` prints ``vmid_ref_swing_mv`` with the VDD/2 buffer as transistors; ``loop``
       and ``vmid`` load the buffer with Rd.
   * - R4
     - The step budget took 5% for loop gain and nothing for the code grid. A plain NMOS
       follower keeps about 0.75 of the step, so 34 mV became about 27 mV at ss_cold.
     - medium
     - The holder's follower sits in its own p-well with body tied to source, and the budget
       is worked per corner (36, 30 and 43 mV).
     - ``detect`` (``delta_mv`` and ``holder_efficiency``) and ``main`` at every corner.
   * - R5
     - At 140 MHz the coil's Cp sets the feedback factor near 0.95 with or without Rd, and
       Rd of 200 Ohm or less deepens the resonance notch until the loop nearly crosses there.
     - medium
     - The amplifier gives 55 degrees by itself at f = 0.95 into its real load, and Rd stays
       at 400 Ohm or more (500 Ohm is used).
     - ``loop`` prints the margin at every crossing with each coil, and the air load with Rd
       removed, 250 Ohm and 1000 Ohm.
   * - R6
     - A holder reset to VSS needs a fast bleed to settle its REST level within a sweep, and
       that bleed droops the held peak by 52 to 88 mV.
     - medium
     - HOLD_RST presets the hold node from a replica follower on vmid with a matched bleed.
       The bleed droops 0.1 mV/us or less, and both sweeps are read after DONE.
     - ``main`` at every corner: ``rest_window_drift_mv`` (row ``rest_window_drift``) and
       the amplitudes at both ends of the read window. FREEZE from DONE (finding F3 below)
       stops the REST reading's creep.
   * - R7
     - START with EN low, or just after EN, ran a sweep on an unpowered front end, so the
       amplitude read near 0 mV and a copy passed as a very conductive finger.
     - medium
     - EN is synchronised in the sequencer, START counts only after ten clocks of EN, and EN
       or RST_N low ends a sweep without DONE.
     - ``main`` starts every run with EN low. The sequencer's own bench is not built yet and
       is listed in ``signoff/pending``.
   * - C1
     - VPEAK had no stated read window, and an ADC sampler that connects late shares charge
       with the hold capacitor.
     - medium
     - VPEAK is read between 2 and 10 us after DONE, and the ADC's sampler tracks VPEAK from
       START. The bleed is a constant current, so its droop is common to both readings.
     - ``main`` takes ``delta_mv`` at the end of the window and prints ``window_droop_mv``.
   * - C2
     - Tails that follow 1/R for frequency but VMID/R for amplitude make gm follow mobility,
       which the judged corners hide because their errors offset.
     - high
     - Already handled by R1 and R2: the integrators are degenerated and the amplitude comes
       from a separate limiting OTA.
     - The ``osc`` crossing run at fast, cold, low RC and 1.89 V (6.79 MHz at code 23, in
       ``doc/crossings.rst``).
   * - C3
     - With VOSC 25% high the air load clips, and a resonance midway between codes loses a
       further part of the step.
     - high
     - Already handled by R2 (VOSC within 10%) and R4 (grid loss in the budget). The
       ``detect_midway`` bench retunes the coil so that resonance falls midway between the
       two codes around 10 MHz (row ``midway_delta``).
     - The project's own row ``air_swing_margin`` (``ripple.swing_margin_mv``) checks the air
       load against the output range at every corner; ``osc.vosc_mv`` at every corner.
   * - C4
     - Limiting in the integrators adds no damping, so the amplitude settles where the
       losses balance and halves if the parasitic loss doubles.
     - high
     - A defined res_high_po loss on each integrator node, well above the parasitic losses,
       and a limiting negative-conductance OTA sized against it.
     - ``osc.vosc_mv`` at every corner and over the codes (``vosc_high_mv``, ``vosc_low_mv``).

Review of the first channel
---------------------------

The first channel was later read block by block and its CI run repeated in a fresh clone,
with VPEAK plotted at every corner, the short benches rerun at the crossings and the bias
simulated from its zero-current state. Its five findings and what covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The bias started only on a rising edge of EN. With EN already high and the beta
       multiplier at zero current it stayed dead (2.7 pA at tt), through a supply dip too,
       and a mismatch sample of the detect bench started there.
     - high
     - A start-up path that acts whenever EN is high and carries no current once the core
       runs.
     - The bias bench's three runs from the zero-current state: the EN step (rows
       ``bias_settle``, ``bias_startup``), EN high from the start (``bias_en_high``) and a
       supply dip with EN high (``bias_dip``), at every corner. The operating points that
       fell back to ngspice's transient solution are listed by the sign-off run's notes; in
       the CI run of commit 5c989c0 only two records of the loop bench at ss_cold did
       (``doc/design_notes.rst``, "Operating points from the transient fallback").
   * - F2
     - The holder kept 0.68 to 0.83 of the bridge step in the detect bench and 0.49 to 0.71
       in a full sweep, so the main bench held 19.6 mV at ss_hot.
     - high
     - A clamp ahead of the follower, so the follower sees twice the bridge swing and
       codes beside resonance barely weigh in. The held step is 1.4 to 1.7 times the
       bridge step, and each leaf of the holder is drawn and simulated extracted.
     - ``detect.holder_efficiency`` (row ``holder_efficiency``), ``sweep_delta`` and
       ``fake_live_delta`` at every corner, ``fake_live_delta_samples`` over every
       mismatch sample, ``midway_delta`` with the resonance between two codes.
   * - F3
     - The preset landed about 100 mV under the follower's rest level, so the REST reading
       crept by about 1 mV/us through the read window.
     - medium
     - DONE reaches the holder as FREEZE and turns the follower off between sweeps, so
       both readings droop by the bleed alone. The preset stays under the rest level,
       because a preset onto it stretched the test-mode ratio past 1.375.
     - ``main.rest_window_drift_mv`` (row ``rest_window_drift``) at every corner; ``main``
       also prints the amplitude at both ends of the read window.
   * - F4
     - The smallest step (ss transistors, 85 C, 1.71 V, high passives) and the largest air
       swing (ff, -20 C, 1.89 V, low passives) lay outside the three judged corners.
     - medium
     - The lock judges five corners, adding ss_hot and ff_cold.
     - Every row of ``signoff/romvik.toml`` at all five corners in CI.
   * - F5
     - A START held high ran a second sweep at once, which presets the holder while the CPU
       may be reading VPEAK.
     - low
     - A sweep starts on a rising edge of START (``rtl/romvik_seq.sv``).
     - ``seq`` bench (row ``sequencer_bench``): START held high from idle runs exactly one
       sweep, and START raised during a sweep and held runs no second one. The logic fault
       ``seq_en_wait_one`` is caught by the same bench.

Review of the holder change
---------------------------

The clamp ahead of the follower, the replica preset and FREEZE from DONE changed the
holder's architecture, so one fresh reviewer read only the specification, the plan and a
page that describes the change, and worked its cases by hand. Its seven findings are below
with what covers each; most are suspicions that it asked to confirm by simulation, and
the last column says which were.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - An ADC sampler that connects only to sample, or that is precharged, shares charge
       with the 1.5 pF hold capacitor and scales every amplitude by about 0.43.
     - high
     - None in the circuit. The datasheet requires the 2 pF sampler to track VPEAK from
       START to the read without a precharge, as the plan's pin table loads VPEAK.
     - Every bench loads VPEAK with 2 pF from the start. A bench with a switched,
       precharged sampler is not built.
   * - H2
     - The REST reading is where the follower's slow charge-up from the preset has got to
       at DONE, so it depends on the clock period and the sweep length, and the
       three-step detect bench reads other amplitudes than the full sweep.
     - high
     - The follower's drain is supplied only while a detector sees crests on x, so with
       the oscillator stopped the REST reading is the preset and does not creep.
     - ``holder_offset`` (offset against twice the input over temperature and supply),
       ``main`` over the full sweep (``sweep_delta``, ``rest_window_drift``). The model
       bench still fits an attack law to the REST reading. A REST run at other clock
       rates is not built.
   * - H3
     - While frozen, the 2 pF coupling capacitor hangs from DUT_OUT to VSS through the
       pull-down and may cost the bridge loop its margin between sweeps.
     - medium
     - None needed if the margin holds.
     - A scratch run of the loop bench with FREEZE held high, on the CI decks of commit
       5c989c0 at the five corners: the worst margin is 74.4 degrees (ff_hot), above the
       72.1 of the tracking holder. At ss_cold six of its operating points fell back, and it
       gave 76.9 to 78.9 degrees. The suspicion is not confirmed.
   * - H4
     - FREEZE follows DONE, so a RST_N pulse or EN falling after a REST sweep releases the
       follower without a preset, and at power-up the coupling node may start high.
     - medium
     - A FREEZE state of the sequencer's own, released only with HOLD_RST by an accepted
       START.
     - Partly. The sequencer's bench shows that EN or RST_N low mid-sweep ends it with
       DONE low, and its reset test that DONE is low after reset, so in both cases the
       holder is released until the next START presets it. A FREEZE state of the
       sequencer's own is not built, and no bench reads VPEAK after an aborted sweep or
       from an unknown power-up state.
   * - H5
     - The live amplitude's mismatch sigma is 3.6% at tt, and the holder's replica is not
       matched to the clamp and the follower.
     - medium
     - Find the largest contributors block by block before changing the replica.
     - ``live_amp_sigma`` (stretch, missed) and ``fake_live_delta_samples`` (every sample
       keeps at least 56.9 mV) over ten samples at tt. The test-mode ratio under mismatch
       and the holder's own share are not run.
   * - H6
     - Junction and gate-induced drain leakage from VDD onto VPEAK at 85 C could match the
       0.2 nA bleed, so the normal reading could rise rather than droop.
     - medium
     - None while the droop stays downward.
     - ``main`` prints ``window_droop_mv`` and ``rest_window_drift_mv`` on the extracted
       holder at every corner. At ff_hot both readings droop (0.55 and 0.51 mV over the
       read window), so the bleed still wins there. Whether the extraction carries the
       follower's p-well to deep n-well diode was not checked.
   * - H7
     - The clamp takes its gate and current from VMID, so ripple on DUT_OUT or VMID is
       caught at both ends of the swing.
     - low
     - None while the shift stays small.
     - ``ripple_shift`` on the extracted core at every corner: at most 0.24 mV (ss_cold)
       against 10 mV. A run that ripples VMID alone is not built.

Review of the drawn core, the model and the logic
-------------------------------------------------

The signed-off channel was read again with its CI run repeated in a fresh clone, VPEAK
plotted at every corner, and the detect and testmode benches rerun across temperature and
supply. Its findings showed that the reading moved more with temperature and supply than
with the finger, and that the part did not sleep. A later reading of the plan's next steps
(B1 to B5) checked the budgets of the fixes before they were built. The review of the
reading that holds, with the reference and the supply switch in (J1 to J5), and the review
of the plan's repairs and its regulated rail (K1 to K5) follow in the same table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The fake amplitude fell by 23.5% from ss_cold to ss_hot and by 26% from ff_cold to
       ff_hot, so a fake at 85 C read below a live finger at -20 C on the same part.
     - high
     - The limiter's tail comes from ``romvik_ref`` (IT, its slope set by two mirror
       widths); the integrators' Rs is drawn as short strips with a boost share of the tail,
       so the code frequencies hold within 1%; the holder's follower is supplied only while a
       sine is detected, so the REST reading is the preset and no longer creeps, and FREEZE
       holds the follower's drain at VDD so that the REST reading droops by the bleed alone.
     - ``drift`` bench, row ``temp_drift`` (tt, ss_cold, ff_hot, both loads); ``main``, row
       ``rest_window_drift`` at every corner; the
       resonant code's frequency printed by the ``drift`` bench (0.1 to 0.73% over
       temperature) and the ``osc_temp`` record for every code; the ``holder_offset`` bench for the
       holder's offset over temperature.
   * - G2
     - The fake amplitude rose by 21.7% from 1.71 to 1.89 V, because VOSC followed VDD and
       the holder's offset doubled the relative change.
     - high
     - IT from ``romvik_ref``, which moves by under 0.02% over the supply range. VOSC and
       the code frequencies still follow VDD inside the oscillator, so the move is within
       3% at tt and ss_cold but not at ff_hot.
     - ``drift`` bench, row ``supply_drift``, open in ``signoff/pending`` at ff_hot with its
       attempts; ``osc_supply`` (records configuration) for VOSC and the code frequencies;
       ``ref`` bench, rows ``ref_it_supply`` and ``ref_vbg_supply``.
   * - G3
     - With EN low the part drew 25.0 uA at tt and 40.3 uA at ff_hot, almost all in the
       limiter's tail reference, which had no enable.
     - high
     - That reference is gone, and every analog block and logic buffer but EN's runs from a
       supply behind an hvt header switched by EN (``romvik_power``), because the wide lvt
       and regular devices alone leak about 9 uA at ff_hot with their gates off.
     - ``standby`` bench, row ``standby_current`` at every corner.
   * - G4
     - The 1.5 pF hold node cannot feed a sampling ADC that connects only to sample.
     - medium
     - An on-chip comparator and conversion (the plan's step 2): DECIDE converts each
       reading where it is held, and only the comparator's gate touches the hold node.
     - ``main`` bench in decision mode at every corner (rows ``conversion_error``,
       ``decision_fake``, ``decision_live``, ``rest_level``); ``comp`` and ``cdac`` benches.
       VPEAK stays readable for an external ADC, whose sampler must still track it from START.
   * - G5
     - One layout script drew four leaves, and START reached the sequencer with no
       synchroniser.
     - low
     - One script a leaf with shared helpers, and a two-flop START synchroniser.
     - START synchroniser: built, with REST, TEST and DECIDE behind the same two stages;
       ``seq`` bench (row ``sequencer_bench``), whose EN-wait case places START at the first
       clock that counts. One script a leaf: not built yet (it goes with drawing every block).
   * - B1
     - The temperature budget booked each term at under 1% while the grid's share (-6%) and
       the holder's (-13%) stayed, and every term counts about 1.3 times in the amplitude.
     - high
     - The grid term and the holder's offset are taken out where they arise (code
       frequencies within 1%, a REST reading that no longer creeps), and IT's slope
       (+670 ppm/K) takes what remains.
     - ``drift`` at tt, ss_cold and ff_hot with both loads (row ``temp_drift``).
   * - B2
     - A capacitive array on the hold node would share its charge with it.
     - high
     - Only the comparator's gate touches the hold node; each reading is converted where it
       is held, against ``romvik_cdac``, whose top plate is reset from its own buffered
       reference.
     - ``comp`` bench (row ``comp_kick``, the hold node's move through a conversion at five
       levels); ``main`` (rows ``conversion_error`` and ``rest_window_drift``, the REST
       reading's move across its conversion).
   * - B3
     - A run that holds no amplitude would read live.
     - high
     - DECIDE refused with REST or TEST high, lock-out and abort over the conversions, LIVE
       only for FLOOR <= AMP < TH, and LIVE cleared by any START, abort or reset.
     - ``seq`` bench (row ``sequencer_bench``): REST and TEST refusals, EN and RST_N low in
       each conversion, START in a conversion, START held high, LIVE cleared after each;
       fault ``seq_sar_bit_stuck``.
   * - B4
     - A supply-independent VOSC of 0.25 V clips the air load at 1.71 V with low passives.
     - medium
     - VOSC of about 0.18 to 0.25 V over the corners, 0.19 V at most at ff_cold.
     - ``osc.vosc_mv`` at every corner, ``air_swing_margin`` at every corner, and the crossing
       run of the ripple bench at ff_cold and 1.71 V (``doc/crossings.rst``).
   * - B5
     - The CPU budget was already spent, and extracting every leaf slows every bench.
     - medium
     - The decision runs inside the main bench; every bench is timed before the 30-minute
       aim is relied on.
     - The CI run's time, in the README. The decision sequence is main's only sequence; main
       runs on KLU with a 10 ns step. The four core leaves are simulated as extracted. The
       benches' times were read from a whole run on the slower machine that CI runs on, and
       the whole run is still over the 30-minute aim (``doc/design_notes.rst``, "Time-outs
       of the whole run on a slower machine").
   * - J1
     - EN's rise drew 36 to 47 mA for about a nanosecond, because the header's gate fell in
       2 ns and VDDA's 50 pC charged at once.
     - medium
     - A starved gate pull-down (W = 0.42, L = 4), so VDDA is up 74 to 159 ns after EN.
     - ``standby`` bench run on through EN's rise (row ``enable_peak_current``); ``bias``
       bench with the bias behind the switch (row ``bias_settle``).
   * - J2
     - The drift rows read VPEAK before FREEZE, while the CPU reads after DONE.
     - checked
     - None: the FREEZE step is common to both loads and moves the drift by under 0.4%.
       In decision mode the conversions read after FREEZE by construction.
     - ``drift`` bench as it stands.
   * - J3
     - VBG is within 1% only 4 to 9 us after EN, and AMP needs the reference steady to about
       0.1% across the two conversions.
     - low
     - The main bench raises EN at t = 0 and START at the first clock that the lock-out
       accepts, so the first conversion comes about 39.5 us after EN.
     - ``main`` prints ``vref_move_pct``, the array's reset level at the second conversion
       against the first, at every corner.
   * - J4
     - The supply move of the held amplitude stays 3.98% at ff_hot after four attempts.
     - medium
     - A rail regulated from VBG for the analog blocks (the plan's step 4).
     - Not built yet. ``supply_drift`` stays in ``signoff/pending``.
   * - J5
     - Seven benches take their operating point from the transient fallback at ss_cold.
     - low
     - With the regulated rail: each such bench is compared once with a run from EN low.
     - Not built yet (goes with the rail).
   * - K1
     - A rail that follows VBG starts the bias late, and the bias bench fed the bias from the
       fixture supply.
     - high
     - The header turns on over about 100 ns; the bias bench runs the bias behind the switch
       from EN. The rail and its reference tap are not built yet.
     - ``bias`` bench (row ``bias_settle``), behind ``romvik_power``.
   * - K2
     - The REST reading sits under the planned conversion range (80 mV at ss_cold).
     - high
     - The array's code 0 sits at 19 to 26 mV, and a project row holds the REST reading at
       least 10 LSB above it.
     - ``main`` (row ``rest_level``, figure ``rest_margin_lsb``); ``cdac`` (row
       ``cdac_floor``).
   * - K3
     - VBG's sigma of 1.43% over 10 samples would spread a rail scaled from it by about
       70 mV.
     - medium
     - A larger VT ln N and larger input pairs and mirrors in the reference.
     - Not built yet (goes with the rail). For the conversion, VBG's spread is a gain that the
       production calibration takes out.
   * - K4
     - A decision bench of its own would add as much CPU time as main.
     - medium
     - The decision sequence is main's only sequence.
     - The CI run's time, in the README.
   * - K5
     - Step 4 as first written tightened ``supply_drift``.
     - low
     - ``supply_drift`` stays at 3%; a project row ``supply_drift_tight`` will read the same
       figure at 1%.
     - Not built yet (goes with the rail).
   * - E1
     - EN low and high again after a settled enable: the reference's start-up node kept its
       charge, so the reference stayed dead.
     - high
     - The start-up node is cleared while EN is low.
     - ``reenable`` bench (rows ``reenable_settle``, ``reenable_swing``).
