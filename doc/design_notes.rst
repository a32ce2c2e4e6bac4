Design notes
============

Each entry is a failure met while the channel was built and drawn, with its cause and the fix.
Figures are schematic, from single-corner runs of ``signoff sim`` unless stated.

Bias
----

Start-up stuck at ss_cold
  The first start-up device tied vgp to vgn and held the core near 0.2 uA for about 3 us,
  a 97% settling error at 2 us. An enable-edge pulse (200 fF MIM) now drives a device that
  lifts vgn, and a stronger NMOS discharges the pulse node once vgn is up. Start-up takes
  about 0.2 us and the start-up path carries no current afterwards. It relied on the
  rising edge of EN; the next entry replaces it.

No start-up with EN already high
  With EN already high and the core at zero current the bias stayed dead (2.7 pA at tt,
  1.2 pA at ss_cold) for as long as it was simulated, and a 10 us supply dip to 0.9 V did
  not revive it. The operating point could land there too: a detect mismatch sample at tt
  started with vgn at 0.217 V. The only start-up was the pulse coupled from the rising edge
  of EN, and leakage holds the zero-current state. The pulse capacitor and its two devices
  are gone. One lvt NMOS (W = 10, L = 0.5) has its gate on vgp, its source on vgn and its
  drain on en_i. With the core dead, the whole supply lies across vgp - vgn, so it lifts
  vgn whenever EN is high. No edge is needed. Once the core runs, vgp sits 0.14 V (ff_hot)
  to 0.38 V (ss_cold) below vgn, so the device is held off with a negative Vgs and carries
  1.7 to 6.5 pA, under 1 ppm of the reference. With EN low its drain has no supply, and
  the disabled bias draws what it drew before. The reference is unchanged to five digits.
  The bias bench now also starts from the zero-current state with EN high from t = 0, and
  with EN high through a 10 us dip to 0.9 V. Both end at the reference at all five corners.
  A first cut with a regular nfet (W = 1, L = 0.5) released the core near 1 nA at ss_cold.
  There the PMOS threshold is 1.13 V, so vgp - vgn is still 0.4 to 0.5 V at that current,
  and a core at 1 nA takes microseconds to regenerate. The operating points of detect and
  loop at ss_cold fell back to a transient that stopped there (vgn 0.39 V). Detect then gave
  delta_mv = -245, and the loop swing measure found nothing. The lvt device at ten times
  the width releases the core at a higher current, and those runs now converge.

Supply ringing on the bias reading
  The bench supply's 1 nH rings against the small die capacitance and put about 0.5% of
  fast ripple on the ammeter while the core current was steady. The bench now reads both
  values as short means.

VDD/2 buffer
------------

Output impedance
  A single follower loop gave 217 Ohm at 10 MHz. A larger lead resistor at the fold node,
  a longer input device and an lvt output device bring it to 86 Ohm at tt. A few Ohm, as
  the plan asked, is out of reach at 130 uA and 50 pF, so the remaining 5 mV on vmid
  adds a small gain error that is common to every load.

Offset of the trim amplifier
  Unequal load drain voltages gave 8 to 14 mV, and longer loads made it worse (19 mV).
  lvt mirror loads bring it to 5 mV at tt and 11 mV at ss_cold.

Peak holder
-----------

Follower too weak for its bleed
  The first follower (W = 1 um) could not keep up. With the droop held to 0.1 mV/us the
  bleed is about 0.2 nA, so the hold node never reaches equilibrium within a 1 us code and
  creeps up logarithmically from where it started. A weak follower leaves the node near
  its preset, where the creep compresses the difference between two crests: the held
  fake-to-live step was 0.64 of the bridge step in the detect bench. A follower of 40 um
  creeps from much closer to the crest and keeps 0.77 of the step. A wider one (160 um)
  lost again, because its gate capacitance couples the collapse of the last crests onto
  the hold node when the oscillator stops. The hold capacitor went from 0.5 to 1.5 pF for
  the same reason.

Bleed devices outside the model bins
  The peak bench stopped at ss_cold with "timestep too small": bleed devices of L = 20 lie
  outside the model bins. They are now L = 8.

Where the step went
  A follower whose mean current is the 0.2 nA bleed charges the hold node in weak
  inversion, so exp(V/nVt) grows with the integral of exp(crest/nVt). The held level is a
  soft maximum of the crests with a temperature of nVt, and codes beside resonance still
  weigh in. In the detect bench at ss_hot the bridge crests were 1.1849 V (fake) and
  1.1544 V (live), a bridge step of 30.5 mV, and the held step grew as the node crept
  (20.8 mV at the end of HOLD_RST, 25.5 mV after 3 us) and ended at 24.4 mV, 0.80 of the
  bridge step. In the main bench at ss_hot the preset and codes 0 to 3 had already lifted
  the node to 0.695 V before resonance, only 2.4 nVt under its final level, so the two
  resonant codes (4 and 5) left a held step of 22.7 mV. Codes 6 to 23 have nearly equal
  crests for both loads and lifted the live node more than the fake one, which took
  another 2.6 mV (19.75 mV at the end of the read window, 0.62 of the bridge step). Main's
  amplitudes were far below detect's (109 and 89 mV against 164 and 140 mV) because its
  REST reading comes 26 to 34 us after the preset and had crept from 0.6335 to 0.687 V.
  The oscillator's start and stop and the read timing played no part. At tt resonance
  falls at code 8 and main and detect agreed (31.7 and 32.4 mV). These figures are from
  scratch copies of the detect and main benches with the old holder, schematic.

Clamp ahead of the follower
  A 2 pF MIM couples the bridge output to node x, and an lvt clamp from VDD with its gate
  on vmid holds the troughs of x, so x swings by twice the bridge amplitude above its rest
  level. A 200 nA sink lets x follow a falling amplitude at about 0.1 V/us. Crest
  differences between neighbouring codes double against nVt, so codes beside resonance
  barely weigh in, and the held step is 1.44 to 1.66 times the bridge step over every
  corner and mismatch sample of the detect bench. The follower became lvt so that the REST
  reading stays at 0.17 V or more at ss_cold. The clamp and the follower, and their
  replicas, each sit in a p-well of their own in a deep n-well with the body on the source.

Preset on the rest level against the test-mode ratio
  A REST reading that moves less than 1 mV in 8 us leaves the follower carrying at most
  about C 0.125 mV/us at the read, while the normal sweep ends a code with a peak current
  near C nVt/(g T). The amplitude then has a dead zone of about nVt ln(nVt 8 us/(g T 1 mV)),
  some 6.7 nVt (0.2 to 0.27 V) at the test-mode timing, which stretches the ratio of the
  2.0 and 1.6 kOhm amplitudes. An ideal preset onto the rest level gave a flat REST reading
  and a test-mode ratio of 1.368 at tt. A real replica that lands on the rest level (W = 4
  follower, W = 2000 replica) gave a drift of 0.2 to 0.8 mV in 10 us but ratios of 1.392
  (tt), 1.361 (ss_cold) and 1.485 (ff_hot), over the 1.375 limit. The preset was therefore
  left well under the rest level (0.17 V under at tt), and the REST reading crept by 4.9
  to 7.7 mV across the read window at the five corners. A switch at the follower's drain,
  opened by DONE, still left 2.52 mV at ss_hot because the drain node kept feeding the
  hold node. These runs were scratch copies of the holder, test-mode and main benches.

Freeze between sweeps
  DONE now reaches the holder as FREEZE. It cuts the clamp's drain from VDD with a PMOS
  and pulls x to VSS with a small NMOS, so the follower turns off and both readings droop
  by the bleed alone between sweeps. Cutting the clamp first keeps the pull-down from
  fighting it, so no current flows while DONE is high. The preset stays where it was, so
  the test-mode ratio is untouched. In the main bench (schematic, ``signoff sim
  signoff/romvik.toml main --corner C --schematic``) the REST reading now moves by 0.40 mV
  at tt and 0.22 mV at ss_hot across the read window, against 6.56 and 7.12 mV before, and
  the amplitudes at 2 and 10 us after DONE agree within 0.03 mV. The held steps are
  62.8 mV (tt) and 46.2 mV (ss_hot).

Offset between the crest and the REST readings
  An amplitude is ``A = H crest - D``. In the frozen holder above, the REST reading was
  the follower creeping up from the preset on a DC gate for the whole REST sweep, while the
  normal reading is the follower charging at the crests, over a small conduction angle and
  only for the codes near resonance. The clamp adds the same kind of term at the troughs.
  In weak inversion D is then about nVt ln(kc kf tr / tres), with kc and kf the peak to
  mean current ratios of the clamp and the follower (some sqrt(2 pi a / nVt) each), tr the
  REST creep time and tres the time the crests last. A follower that conducts freely during
  the REST sweep cannot do better than that, and every factor of it is PTAT. The
  ``holder_offset`` bench (0.12 and 0.16 V peak at 10 MHz for 4 us, REST, read 2 us after
  FREEZE) gave D = 209.5 mV at 0.16 V and 183.0 mV at 0.12 V on that holder, 188.5 mV at
  -20 C and 231.5 mV at 85 C, a move of 43.0 mV, and 0.02 mV over supply (schematic,
  ``signoff sim signoff/romvik_peak.toml holder_offset --corner tt --schematic``).

Follower supplied only under a sine
  The follower's drain now comes from VDD through a PMOS switch, which a small detector
  opens only while x carries crests. With the oscillator stopped the follower has no
  supply, so the REST reading is the preset itself and no longer depends on the length of
  the REST sweep. The preset is then moved down to where a crest reading sits: a replica
  follower at about 2 nA/um on the replica of x, about 10 nVt under the old preset. The
  detector is an lvt device with its gate on x and its source on a reference made by a
  sixteen times wider device on xrep, so with x at rest it carries about 12 nA against a
  30 nA pull-up. A crest 0.15 V above the rest level gives it some hundred times that, so
  det falls within a few hundred nanoseconds. While FREEZE is high x sits at VSS, the
  detector is off and the switch is open, so the hold stays passive.

  The replica's width sets the remaining temperature slope, because widening it lifts the
  preset by a PTAT step. On the schematic at tt the offset moved by -10.7 mV from -20 to
  85 C with 24 um, -1.0 mV with 48 um and +2.2 mV with 60 um. The replica is 112 um with a
  follower of 80 um. The clamp went from 20 to 60 um and the follower from 40 to 80 um so
  that the preset clears VSS at ss_cold (71 mV there, 347 mV at tt, extracted). The
  first cut, with the old clamp and follower, left the preset at 29 mV at ss_cold, where
  the replica's sink was in triode, and D was 82 mV there against 55 mV at tt.

  .. list-table:: Offset D in mV, extracted, ``signoff sim signoff/romvik_peak.toml holder_offset --corner C``
     :header-rows: 1

     * - corner
       - D, 0.16 V
       - D, 0.30 V
       - move over -20 to 85 C, 0.16 V
       - move over -20 to 85 C, 0.30 V
       - move over 1.71 to 1.89 V, 0.30 V
     * - tt
       - 78.4
       - 149.0
       - +1.1
       - +11.6
       - -1.1
     * - ss_cold
       - 81.5
       - 140.7
       - -1.5
       - +9.2
       - -5.7
     * - ss_hot
       - 80.0
       - 150.0
       - -1.5
       - +9.2
       - -1.2
     * - ff_hot
       - 77.1
       - 164.5
       - -2.2
       - +8.0
       - -1.4
     * - ff_cold
       - 79.4
       - 156.6
       - -2.2
       - +8.0
       - -1.1

  Most of D is gain, not offset. At tt the two amplitudes give a held amplitude of 1.50
  times the input's peak, and the line through them misses zero by only 2.3 mV
  (``held_gain`` 0.748 of twice the peak, ``offset_line_mv`` -2.3). The held amplitudes
  are 242 mV at 0.16 V and 451 mV at 0.30 V peak, so over temperature D moves by 0.5 to
  0.9% of the amplitude at 0.16 V and by 1.8 to 2.6% at 0.30 V. What is left is the gain's
  own slope: the clamp and the follower each still read about nVt ln(a) / 2 short of a
  straight line, and that term grows with nVt. The replica's width can only centre it at
  one amplitude. Over supply ss_cold moves by 5.7 mV, because its preset at 1.71 V is
  close enough to VSS that the replica's sink leaves saturation; elsewhere it is under
  1.5 mV. A crest that lasts longer reads higher, by about nVt ln 2 for twice the time, so
  the bench's 4 us bursts read a little higher than one resonant code would.

Channel with the detector-supplied holder
  With the holder extracted, ``signoff sim signoff/romvik.toml detect --corner C --samples 0``
  gives these amplitudes, and the test-mode ratio comes from the ``testmode`` bench at the
  same corners.

  .. list-table::
     :header-rows: 1

     * - corner
       - fake (mV)
       - live (mV)
       - step (mV)
       - ``holder_efficiency``
       - test-mode ratio
     * - tt
       - 602.0
       - 544.0
       - 57.9
       - 1.40
       - 1.232
     * - ss_cold
       - 529.8
       - 483.3
       - 46.5
       - 1.46
       - 1.243
     * - ss_hot
       - 476.3
       - 430.3
       - 46.0
       - 1.48
       - 1.239
     * - ff_hot
       - 626.6
       - 570.9
       - 55.8
       - 1.37
       - 1.220
     * - ff_cold
       - 743.6
       - 674.3
       - 69.3
       - 1.41
       - 1.229

  At tt with ``--at temp=-20`` and ``--at temp=85`` the fake amplitude is 631.9, 602.0 and
  562.2 mV and the live one 569.7, 544.0 and 509.0 mV at -20, 27 and 85 C. Against the
  bridge crest over vmid (taken as VDD/2) the holder holds 1.447, 1.414 and 1.430 times
  it, so the holder's own share of the move is about -1.2% from -20 to 85 C, and the rest
  is the crest's. The same reckoning gives +1.6% from ss_cold to ss_hot and -3.4% from
  ff_cold to ff_hot. The main bench now agrees with detect (594.9 and 537.7 mV at tt,
  453.5 and 411.1 mV at ss_hot, ``signoff sim signoff/romvik.toml main --corner C``),
  because its REST reading no longer creeps for 24 us. ``rest_window_drift`` is 0.38 mV
  (tt) and 0.56 mV (ss_hot), and the ripple bench's shift stays under 0.25 mV.

  At ss_cold one of the four operating points of detect (the live load) and two of the
  five of ripple still fall back to ngspice's transient operating point. The fake
  amplitude there reads 13 mV higher from a fallback than from a true operating point, so
  the ss_cold step above mixes the two. Guesses for the new nodes (det, fd, sref) and the
  holder's new levels made detect fall back in all four analyses, and were left out.

Detector too slow or too weak
  The first detector had a 130 nA pull-up against a reference sink of 200 nA, and its own
  pulses lifted the reference until det stopped at 1.67 V with 0.16 V peak. The pull-up is
  now 30 nA and the reference device sixteen times the detector. A 0.2 pF capacitor on det
  then made it fall by only 0.25 V/us for 0.12 V peak and was taken out. With a 1 um
  detector 0.12 V peak was still missed at 85 C, where the crest left it in moderate
  inversion, and 4 um (reference 64 um) fixed it. A 0.2 pF capacitor on the reference
  made no difference and was dropped. These runs were scratch copies of the holder on the
  ``holder_offset`` deck, schematic.

REST reading drooped at ff_hot through the follower's drain
  In the CI run of commit 533b2c8 the REST reading at ff_hot drooped by 1.18 mV over the
  read window, against the 1 mV of ``rest_window_drift``, while the normal reading drooped
  by 0.60 mV. A scratch deck of the extracted holder alone at ff_hot (reset, no sine,
  FREEZE at 6 us) gave the same 1.18 mV from 8 to 16 us, with the bleed at 0.20 nA and
  every channel current on VPEAK under 4 pA. The follower's drain fd was at 0.50 V under a
  0.69 V hold node: with the supply switch off it floated, and when FREEZE pulled x from
  its rest level to VSS the follower's gate-drain capacitance took fd down with it. The
  drain-body junction, whose body is the hold node, was then forward-biased by some
  0.19 V and charged fd from VPEAK at about 0.35 nA. A switch that preset fd to the
  replica's level during the reset did not help, since the drop comes at FREEZE. Now
  FREEZE also pulls det low (an NMOS of 0.42/0.15), so the supply switch holds fd at VDD
  between sweeps, where the follower, its gate at VSS, stays off. The scratch deck then
  reads 0.49 mV, the bleed alone, and the main bench at ff_hot 0.49 mV (``signoff sim
  signoff/romvik.toml main --corner ff_hot --samples 0`` on commit ab04a7b, extracted core
  leaves, the rest schematic).
  The fix moves the step that FREEZE leaves on the readings. At FREEZE the REST reading's
  fd now rises from about 0.5 V to VDD and lifts the hold node through the follower's
  drain-body capacitance while x's fall pulls it down, so in the CI run of commit 2d41b2d
  the REST reading steps by -0.8 to +10.6 mV and the normal reading by -6.4 to -16.3 mV
  over the corners (each corner's VPEAK record of the main bench, 0.2 us before against
  1 us after DONE). An amplitude read after DONE is therefore 15.1 to 17.5 mV under the
  difference held before it, and 1.0 to 1.3 mV of that moves between the cold and the hot
  corner of one process. The normal reading of the fake coil steps 0.1 to 0.5 mV further
  than the live one's, which the fake-to-live step loses. The drift bench reads before any
  FREEZE and does not include it.

Oscillator
----------

No input headroom at ss_cold
  A gate at vmid - 0.25 V (0.62 V) leaves about 50 mV for a tail, for NMOS and PMOS lvt
  alike. The integrator inputs are AC-coupled (1.85 pF and 800 kOhm) to a bias from a
  replica device, which puts the input sources near 0.4 V. The driver was made inverting
  so that its inputs sit at vmid_ref.

Node latched instead of oscillating
  With AC-coupled integrators there is no restoring force at DC, so a DC-coupled limiter
  and the loss resistor latched the node. The limiter's sense input is AC-coupled too.

Offset at the integrator nodes
  Drain mismatch in the integrator mirrors and DIBL in the input pairs put 50 mV on the
  nodes. Cascoded PMOS mirrors and L = 0.5 inputs bring it to 15 mV. The limiter's mirror
  got the same cascode.

Limiter reference at ss_cold
  Body effect on the PMOS that carries the reference current, with too little headroom,
  left the limiter current 5% low. That PMOS is now wide with its well on its source, and
  its diode is lvt. A 21 mV offset from the reference amplifier's short input pair was
  fixed with L = 2.

Frequency targeting
  The small-signal peak of an integrator loop this lossy reads high (17.3 MHz against 15 MHz
  in a transient), so Cref and Rs were set from transient runs.

Code frequencies falling with temperature
  Rs was one res_high_po strip, so the integrators' Gm fell with its +514 ppm/K and code 0
  went from 16.22 to 15.57 MHz between ss_cold and ss_hot, most of a 6% code step. In the
  reference-fed channel (not released, see below) Rs was
  19 strips of 0.5 um in series, and the kit models each strip's head without a temperature
  coefficient. That rests on the kit's head model and costs some matching, since the heads
  carry a 3.3% mismatch term each. Short strips alone still left code 0 falling by up to
  2.4% from 27 to 85 C, because 43% of each strip is body and no kit resistor has a negative
  coefficient. About 15% of each integrator tail now comes from an lvt diode whose share
  rises by about 9000 ppm/K, so the falling 1/gm offsets what is left of Rs. The largest span
  of a code over -20 to 85 C is 0.93% at tt, 0.88% at ss and 0.75% at ff (``osc_temp``),
  with the cold end up to 0.88% low from curvature.

Standby leakage of the oscillator's mirrors
  With the bias off its IB input floats to VDD, and the lvt input mirror still leaked about
  15 nA at ff_hot, which the integrator and limiter tails multiplied about 36 times, to
  0.60 uA. The lvt cascodes at zero gate drive leaked another 246 nA into the outputs. The
  input mirror, the cascodes and their bias diode are now regular devices (0.084 uA at
  ff_hot on the oscillator alone), which slowed code 0 by about 3%. The hvt header of the
  Standby section below then takes the rest.

A loop variable named temp
  In ``osc_temp`` a ``foreach`` variable named ``temp`` made ``option temp=...`` fail with
  "bad type given for option temp", which voids the run. The variable is now ``tc``.

VOSC and the code frequencies followed the supply
  With IT from ``romvik_ref``, VOSC at drv still rose 1.64% and code 9 rose 1.48% from 1.71
  to 1.89 V at tt. We split the move with a scratch deck that fed each block from its own
  supply (code 9, tt, 27 C, the oscillator bench's loads). The oscillator's own VDD gave
  +1.31% of frequency and +0.61% of VOSC, the VDD/2 levels -0.22% and +1.03%, the bias
  current +0.37% and -0.09%, and the driver's own supply +0.11% of VOSC. The reference
  and the bridge gave under 0.03%. Inside those shares we found the following.

  .. list-table::
     :header-rows: 1

     * - Mechanism
       - What moves over 1.71 to 1.89 V
       - Share
       - Now
     * - limiter pair's gate on vmid_ref, so its tails sat at vmid_ref less a Vgs
       - tail drain 0.315 to 0.392 V, tail current +0.98% (lvt, L = 3, gds/Id 0.13/V)
       - about +0.9% of VOSC
       - fixed: the pair's gate is a replica level (vlim, near 0.87 V at tt), which moves only with IB
     * - always-on switch in the IT diode's source
       - diode source 1.85 to 1.71 mV as the switch's gate follows VDD
       - -0.3% of VOSC
       - fixed: the switch is in the diode's drain, as in the tails
     * - lvt mirrors of the integrators and limiters in triode (0.15 V against a Vdsat of 0.25 V)
       - integrator mirror ratio +0.66% and its output conductance -10%, as the output
         cascode's drain (VDD/2) moves against VDD
       - with an ideal cascode gate at VDD - 1.46 V the oscillator's own share fell from
         +0.77% to +0.10% of VOSC and from +0.98% to +0.53% of frequency
       - open, see the next entry
     * - bias current IB_OSC
       - 9.66 to 10.01 uA (+3.5%): 2.2% from the beta multiplier's vgn, 1.3% from the
         sink's drain, which sits at VDD less the oscillator's PMOS diode
       - about +0.5% of frequency, since the codes follow the tail current by 0.14
       - open
     * - channel-length modulation of the oscillator's PMOS copies of IB
       - nbias and nboost currents +0.45% with an ideal IB
       - about +0.06% of frequency
       - open
     * - drain junctions on the tank nodes
       - 1.45 fF less on OUTI, 0.1% of code 0's capacitance
       - about +0.05% of code 0
       - open
     * - Rref driver's finite loop gain
       - VOSC at drv against OUTI
       - +0.25% of VOSC at tt, +1.1% (code 9) and +1.7% (code 0) at ss_cold
       - open
     * - unit switches' gate drive
       - on resistance
       - under 0.01%
       - none needed

  With the first two fixed, the supply bench (``signoff sim signoff/romvik.toml osc_supply
  --corner tt``) reads VOSC +1.03% (code 9) and frequencies +1.26% (code 23) to +1.93%
  (code 0), against +1.65% and +1.22 to +1.87% on the previous netlist. The limiter tail
  went from 2.79 to 2.92 IT, because its drain now sits lower. The drift bench at tt reads
  a supply move of 2.48% and a temperature move of 2.81%, against 3.5% for the supply
  before. The slow and fast corners move more. At ss_cold the supply bench reads VOSC
  +2.06% and frequencies +1.78 to +2.79% (+2.69% and +1.91 to +2.88% before), and there the driver alone adds about 1.1% to
  VOSC at code 9 (OUTI moves +0.90%, drv +2.03%). At ff_hot it reads VOSC +2.28% and
  frequencies +1.66 to +2.68%, and the drift bench's supply move falls from 5.32 to 4.11%
  while its temperature move rises from 6.97 to 7.94%.

Mirrors out of triode cost the temperature balance
  A longer cascode-gate diode (xpcb, L = 1.2 instead of 0.5) gives the lvt mirrors about
  0.3 V. The supply bench's figures at tt fell to VOSC +0.67% and frequencies +0.9 to
  +1.3%, but the code frequencies' temperature move at tt rose from 1.55 to 2.82%: code 0
  went +1.10% at -20 C and -1.73% at 85 C, while codes 9 and 23 moved about 1%. The drift
  bench at tt then read a temperature move of 3.68%. The same happened when only the
  limiters got a lower cascode gate (VOSC +0.65%, code 0 moving 2.32% over temperature).
  Three times the limiter bleed brought code 0 back to 1.87% and five times to 2.16%, so
  the bleed is not a clean knob. The diode is back at L = 0.5. Code 0's move is larger
  than the others', so a term that grows with frequency (a delay in the mirrors) has a
  temperature coefficient that the tails' boost share cannot offset. The mirrors and
  the temperature balance must be set again together.

Bias current from the supply
  Tails taken from IT (lvt L = 3 copies of the IT diode, with the boost diode fed by an IT
  copy) took the frequency move at tt, with the mirrors out of triode, from +1.31, +1.10
  and +0.88% (codes 0, 9, 23) to +0.74, +0.56 and +0.33%. IT rises about 1200 ppm/K against
  2500 for IB, so the boost share would have to grow from about 20% to about 44% of each
  tail to hold the frequencies over temperature. That change is not made.

Standby leakage of the enable buffer
  The PMOS of the second enable inverter (w = 2, L = 0.15) is off in standby and leaked
  80 nA of the oscillator's 84 nA at ff_hot. At L = 0.5 the oscillator's standby current
  is 4.7 nA there (``osc_standby --corner ff_hot``).

Supply rework taken back
  The two fixes above (the limiter's own gate level and the IT diode's switch in the
  drain) and the enable buffer's longer PMOS were merged with the detector-supplied holder
  and IT at +670 ppm/K. The drift bench then read a supply move of 2.00, 1.57 and 3.16% and
  a temperature move of 1.41, 2.87 and 3.56% at tt, ss_cold and ff_hot (``signoff sim
  signoff/romvik.toml drift --corner C --samples 0``, schematic oscillator, extracted core).
  The vmid bench's operating points at ss_cold fell back to a transient one again and gave
  no phase margin, with 500 and 2000 Newton iterations and with guesses on the new limiter
  level alike. The netlist before the rework gives 85.6 degrees there and a temperature
  move within 3% at all three corners with that holder, so it was restored, and the supply move stayed at
  3.98% at ff_hot. The rework is the third recorded attempt on ``supply_drift``.


Rref driver
-----------

Low loop gain
  The first driver had a DC loop gain of 7.8 because its input pair and loads were short.
  L = 0.5 brought it to about 27, which still leaves a gain error of -0.9 to -2.5% over the
  corners.

Bridge amplifier
----------------

Regular PMOS too slow for the bias
  pfet_01v8 at L = 0.5 needed about 1.1 V of Vsg for 1.5 uA/um at tt, which leaves no
  headroom for a PMOS tail at 1.71 V. The bias mirror, tail, input pair and output source
  are lvt.

GBW half of gm1 / (2 pi Cc)
  The bridge presents 250 to 370 Ohm at the crossover, so the output stage's gain is only
  about 2. The first cut gave 78 MHz and a resonance notch gain of 1.44. With a smaller Cc
  the GBW was partly set by the parasitics at the first stage's output, so the input pair
  went from 40 to 120 um and the tail from 80 to 100 uA, and Cc came back up to 0.36 pF.

Sequencer
---------

START at the eleventh clock of EN ignored
  The sequencer's own bench raises EN at a falling edge of CLK and pulses START for the
  eleventh rising edge, the first after ten full clocks of EN. No sweep ran. The wait
  counter counted ten clocks behind the two-stage EN synchroniser, so a START counted only
  from the thirteenth edge, two clocks later than the datasheet lets the CPU pulse it. The
  counter now stops at eight. A START at the tenth edge is still ignored, and the main
  bench, whose START comes at the thirteenth edge, sees the same sweeps as before.

Whole channel
-------------

Sweeps half as long as planned
  The first main run ended each sweep after 12 us instead of 25. The bench fed the
  co-simulated sequencer through an adc_bridge with two thresholds, and between them the
  clock was unknown, which Icarus takes as a second rising edge. The bridge now has one
  threshold at VDD/2. The sequencer needs no change, because a real clock pin never
  carries an unknown level.

Fake-to-live step short at ss_cold
  With the oscillator at 250 mV, the main bench held 24.7 mV at ss_cold and the detect bench
  21.8 mV, against 25 mV. The holder's efficiency is near its limit (0.88 with ideal scaled
  sines at every corner, from a scratch deck outside the project), so the drive went up
  instead: the oscillator's loss resistors went from 8.0 to 8.9 kOhm, which raises VOSC by
  about 9% at every corner. The air load's swing at resonance was then checked against the
  output range (the ``air_swing_margin`` row of the ripple bench).

Benches
-------

Oscillator low end out of the bench's window
  At the crossing of ss transistors, 85 C and 1.71 V, code 23 runs at 3.87 MHz, and the
  osc bench's five-period measure did not fit in its 2.4 us transient, so the run gave no
  figure. The slowest code now runs for 3.4 us.

Ideal stand-ins in the block benches
  The first loop, osc, drive and vmid decks fed their block from ideal sources in place of
  the bias, the VDD/2 buffer and the Rref driver. They now use the real blocks. This moved
  several records: the bridge amplifier's GBW at ss_cold fell from 147 to 115 MHz with the
  real bias current (its margin rose to 79 degrees), the buffer's 24 MHz attenuation fell
  from about 350 to about 110 with its real loads, and the planted small-Miller fault is now
  caught at ff_hot too, where the old deck missed it.

Oscillator stopped in the middle of the scan
  The detect bench's first scan showed the bridge swing collapse after code 4. The bench
  itself turned OSC_EN off at 4 us, the end of the three-code runs, during the 15 us scan.
  The turn-off time is now a parameter of the deck.

Measures lost between analyses
  Every tran opens a new plot, so vectors made after one run are gone after the next. The
  decks carry readings across runs in shell variables.

Maximum time step
  A forced maximum step of 1 ns made the detect bench take about 3.7 minutes of CPU a run.
  The whole-chip benches now take a maximum step of 2 ns and leave the rest to the
  truncation-error control, which brought the same bench to about one minute.

Midway run without its frequencies
  The ``detect_midway`` bench scans every code and first measured two periods of each. At
  slow corners the slowest codes did not fit in their window, the measure failed and the
  run gave no figure (seen at the ss_cold_1v89 and ff_rc_high crossings). Only the codes
  down to 8 MHz are needed, so the scan now stops measuring frequency there.

Retuning the coil for the midway run
  Finite loop gain pulls the bridge's peak below the coil's own resonance (9.70 against
  10.0 MHz at tt), so a coil tuned to the midpoint of two codes would not resonate there as
  seen by the holder. The bench takes the seen peak from the scan, where 1/swing^2 is close
  to a parabola in ln(f) about the peak, and retunes L by the ratio of the seen peak to the
  coil's own.

Main bench over its time-out
  A ``make sweep`` run at tt while the machine was shared with a CI run and crossing runs
  stopped at the bench's 25 minute time-out. The main bench takes about 15 minutes a corner
  on one thread when it has a core to itself, so its time-out is now 45 minutes.

Operating points from the transient fallback
  The CI run of commit 8a780e7 noted ngspice's transient fallback for the operating point
  in detect, detect_midway, drive, ripple, testmode and vmid at ss_cold and in loop at
  ss_cold and ff_cold (3 of 4 analyses in detect, 14 of 21 in loop at ss_cold): Newton,
  gmin and source stepping all failed. The fallback's 10 us transient leaves every node that
  only leakage or a small current holds away from its DC value. Against the true operating
  point, found by rerunning with every node's fallback value as a nodeset, the oscillator's
  unit-capacitor plates sat at 0.6 to 0.7 V instead of 0, the holder's replica at 0.74 V
  instead of 0.27 V, the deselected test-load strings 0.1 V high and the oscillator's
  outputs 90 mV low. The figures moved with them: from the true operating point detect at
  ss_cold gives a fake-to-live step of 57.2 mV against the fallback's 68.3, and the VDD/2
  buffer's loop gain at 1 kHz is 136 with one crossing against 0.70 with two. Cut down to
  the bias, the VDD/2 buffer, the oscillator and the Rref driver (test mode's first
  operating point), the chip still failed every method, while with only one of the
  oscillator and the driver it converged by gmin stepping. The benches
  now give nodesets: 0 V on every plate, VDD/2 on the oscillator's outputs where the driver
  sits beside it without the chip (``benches/fixture/guesses.py`` writes these two), the
  holder's replica and output and the test-load strings at their ss_cold values in the
  benches with the whole chip, and in loop and testmode also the main nets (oscillator
  outputs, Rref driver, VMID, vmid_ref and the coil pins) near their ss_cold values as
  offsets from VDD/2. The same main-net guesses stay out of detect, detect_midway and
  ripple, which converge without them. A
  nodeset only starts Newton, so the point found is the circuit's own. Which nodesets help
  was found by trial at ss_cold, one bench at a time; some guesses that are close to the
  solution still made a bench fall back. A longer fallback (ngspice's ``optran`` at 1 ms)
  was tried as a safety net and dropped: it made source stepping fail in drive at ss_cold,
  and vmid's fallback at 1 ms still gave no crossing.

Bridge resistors
----------------

Rref and Rd in a leaf of their own
  Rref and Rd sat in ``romvik_core``, which can't be listed with its children once they
  are drawn. They moved into ``romvik_resistors``, built from one 500 Ohm unit of
  res_high_po (w = 2.85, l = 3.13): Rref is two units in series and Rd one. Two units give
  999.5 Ohm against 999.8 Ohm for the old single strip of l = 7.52 (tt, ngspice operating
  point), and the loop bench's margins moved by less than 0.1 degree.

Layout
------

Guard-ring corners
  Rings with metal1 on all four sides failed mcon spacing and metal1 width at the corners
  (KLayout ct.2 and m1.1, Magic mcon.2 and met1.1), because the ring generator runs each
  side's contacts to its ends. Every ring now has metal1 on its left and right sides only.

Small metal islands
  The dummies' unused bottom gate contacts were metal1 islands under minimum area (met1.6),
  and a bare via2 and via3 stack left too little metal3 (met3.6). The contacts are now
  strapped and the stack gets a 0.5 um metal3 pad.

Output stage shorted to VSS
  The load mirror's VSS strap crossed the first-stage output on metal2, which LVS found.
  VSS now leaves the load on the other side.

Offset pair units
  A unit drawn with only a top or only a bottom gate contact comes out 0.18 um off centre,
  so the INN and INP units are placed 0.18 um up and down to line up every diffusion.

Stale cells on a rerun
  A second run of the script reopened the last run's cells ("Can't place a cell on an
  exact copy of itself"). The script now empties ``build/layout`` first.

Test-load switch gates
  On nfet_01v8_lvt fingers of 0.15 um the generator alternates the gate contacts, odd
  fingers on top and even ones at the bottom, even when asked for bottom contacts only. A
  single gate strap would leave half the fingers floating, so both rows are strapped and
  joined round the side of each device. The lvt PMOS at 0.35 um takes every contact at the
  bottom, so one strap serves there.

Holder redrawn with the detector
  A clamp of three fingers left one bottom gate contact off the strap, and LVS saw the
  clamp split in two. The generator's alternating contacts only pair up with an even
  count, so the clamp is four fingers of 15 um. The coupling capacitor was placed from
  the clamp's first source column, which moved left with the wider clamp and brought the
  capacitor's bottom plate within 1.2 um of the delay resistor's metal3 (capm.2b_a,
  capm.11). It is now placed from the clamp's centre. The narrower replica left its VSS
  riser just beside the replica capacitor's plate, so the riser now drops under the
  capacitor's right edge. The three new lanes (fd, det, sref) moved the device row and the
  select logic down by 2.4 um.

Extracted amplifier bandwidth
  Extraction costs the amplifier 6 to 8% of its unity-gain frequency (131.0 MHz extracted
  against 139.5 MHz on the schematic at tt, ``signoff run signoff/romvik_amp.toml`` and the
  same bench with ``--schematic``). Wiring adds about 17 fF from OUT to comp beside the
  360 fF Miller capacitor and about 30 fF on the first-stage output. The bridge loses
  0.6 degrees of margin at tt and the held step does not move (32.56 mV extracted, 32.53 mV
  schematic, ``signoff sim signoff/romvik.toml detect --corner tt --samples 0``). The
  plan's 120 MHz at ss_cold is not reached (115.1 MHz schematic, 105.1 MHz extracted, from
  the loop bench), but the margin there is 78.5 degrees and the loop gain at resonance is
  2.49, above the 1.4 that the notch needs, so the amplifier was left as it is.

Small-Miller fault after drawing
  Once the amplifier was simulated from its layout, a fault that only edited the schematic
  no longer reached the benches. The fault now sizes the capacitor in the schematic and the
  layout script alike, as a designer's sizing slip would, and is rebuilt with
  ``make layout``.

Spread of the live amplitude
----------------------------

The stretch row ``live_amp_sigma`` asks for a mismatch sigma of the live-load amplitude
under 1% of its value. Before the holder's clamp it read 1.21% at tt (``signoff sim
signoff/romvik.toml detect --corner tt -j 2``, 10 samples, amplitudes 221.1 to 230.2 mV)
and 5.4% at ss_hot, where the samples split between resonant codes 4 and 5. The amplitude
is ``VOSC |Z| / Rref`` times the holder's gain, so the table takes each device's sigma from the
kit's mismatch coefficients (sw_mm_vth0 over the root of W L for transistors, 2.06% over
the root of W L for a res_high_po body and 6.3% over the root of W for its head) and its
share of the amplitude by hand.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Device sigma
     - Share of the amplitude
   * - Rref, two res_high_po units
     - w 2.85, l 3.13 each
     - 1.0% a unit, mostly the heads
     - 0.7%
   * - limiter tail mirror (xnl, xt), nfet_01v8_lvt
     - 41.1/3 and 120/3
     - 0.5 mV in Vth
     - 0.75 to 1.5% of It, so of VOSC
   * - limiter reference pair (xpa, xpb), pfet_01v8_lvt
     - 16/2
     - 2.7 mV on 0.9 V
     - 0.3%
   * - oscillator loss resistors (xrli, xrlq)
     - w 1.41, l 37.5
     - 0.3%
     - 0.3%
   * - integrator mirrors (xpd, xpo), pfet_01v8_lvt
     - 32/0.5
     - 3.9 mV in Vth, about 2% of Gm
     - through the frequency and the code grid, small at tt and large at ss_hot

The oscillator bench with 10 samples at tt gives VOSC 274.2 to 288.9 mV (sigma 1.6%) and
9.06 to 9.28 MHz at code 9 (sigma 0.7%), so VOSC carries most of the spread at tt and the
code grid most of it at ss_hot.

One sized attempt
  Rref was built from w = 5.73 units (l = 7.54, hand estimate 0.29% against 0.71%) and the
  limiter tail mirror was given four times its area (120/6 and 240/6). The detect bench at
  tt then read 1.82% (amplitudes 220.6 to 233.7 mV), worse than the 1.21% it started from,
  so neither change was kept. Ten samples give the sigma only within about 25%, and the
  hand table does not name what moved it. An earlier try with four times the area in the
  limiter's PMOS mirror (20/1.4) cost 6% of the top frequency (19.94 to 18.79 MHz) and one
  of ten oscillator samples did not start, so it was dropped as well. The clamp that later
  went ahead of the follower doubles every crest difference, including those that the
  code grid makes, and the CI run of commit 5c989c0 reads 3.6% at tt (live amplitudes 390.0
  to 435.6 mV over the ten samples, extracted core leaves), about three times the figure
  from before the clamp. The row gates nothing and stays unmet. Every sample of the CI run
  repeated on commit f44af20, whose figures are the same, was read: all ten resonate at code 8, converge without the transient fallback, start
  with the bias running, keep a holder efficiency of 1.46 to 1.53 and a fake-to-live step
  of 56.9 to 62.6 mV.

With the reference
  In the CI run of commit 2d41b2d, where IT comes from ``romvik_ref`` and the holder is
  detector-supplied, the row reads 3.3% at tt (live amplitudes 400.2 to 443.8 mV over the
  ten samples). Outside CI, the same commit's oscillator bench with ten samples at tt
  (``signoff sim signoff/romvik.toml osc --corner tt --samples 10``) gives VOSC 208.9 to
  227.7 mV (sigma 2.5%) and 8.99 to 9.46 MHz at code 9 (sigma 1.4%), and the reference
  bench (``signoff sim signoff/romvik.toml ref --corner tt --samples 10``) gives IT 9.56 to
  10.29 uA (sigma 2.3%). The samples of different benches draw different values, so these
  spreads are not paired with the detect samples. By those runs and the hand reckoning of
  the table above, the largest contributors are now, in order: IT itself, whose PTAT half
  is VT ln 8 (54 mV) over 51.5 kOhm, so that the PTAT amplifier's input offset (lvt pair of
  32/3, load mirror 14/3) and the PTAT mirror pair (lvt PMOS 14/6) each move it by about
  1% a millivolt; the limiter's IT mirror in the oscillator (xnl 43/3 against xt 120/3,
  0.75 to 1.5% of the tail); the code frequencies through the code grid (1.4%); and Rref
  (0.7%). The holder's replica against its follower (lvt, L = 0.15, W = 112 and 80) adds
  about 2 mV of offset, under 0.5% of the amplitude. A larger PTAT amplifier pair and
  mirror would be the first change to try; none was made, and the stretch row stays unmet.
  Every detect sample of the CI run of commit e7b7dbf was read: all ten resonate at code 8
  and converge without the transient fallback, with fake amplitudes of 441.6 to 490.2 mV,
  a holder efficiency of 1.33 to 1.41 and a fake-to-live step of 41.3 to 46.3 mV.

What Rd does here
-----------------

The loop bench's records from the CI run (schematic) show Rd's share of the bridge margin
with the air coil. Without Rd the worst margin is 63.7 degrees at tt, 67.4 at ss_cold and
61.8 at ff_hot. With the 500 Ohm Rd it is 75.0, 78.9 and 73.0, so Rd adds about 11
degrees at every corner, more than the 3 to 5 degrees that the plan expected. 250 Ohm
would give 83 degrees at tt and 1 kOhm 70. The loop gain at resonance stays at 3.2 (tt),
2.7 (ss_cold) and 3.2 (ff_hot), above the 1.4 that keeps the notch from crossing. Every
load has one crossing only.

Sequencer flow
--------------

The sequencer is placed and routed by the stock OpenROAD-flow-scripts flow on sky130hd,
started by one script, ``flow/run.sh`` (``make flow``). The script runs the flow from
synthesis through detailed routing and the final report into ``build/flow``, and then
prints three figures that it reads from the flow's own reports. The flow repairs and times
two corners at once: slow with ``sky130_fd_sc_hd__ss_100C_1v60`` and fast with
``sky130_fd_sc_hd__ff_n40C_1v95``, which lie outside the part's 1.71 to 1.89 V and -20 to
85 C on both sides. The constraints in ``flow/romvik_seq.sdc`` put a 1000 ns clock on
``clk``, give every input and output a 200 ns budget, and derate cell and net delays by 5%
(0.95 early, 1.05 late). Hold repair aims at 0.1 ns of margin. We take the slack from the
flow's final report, on parasitics that OpenRCX extracts from the routed layout, and the
worse corner counts.

``signoff sim signoff/romvik.toml flow --corner tt`` on commit e4edf26, in a fresh clone,
took 1.7 minutes on two cores and gave the following slack (ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup
     - Hold
   * - slow
     - 797.87
     - 0.676
   * - fast
     - 799.25
     - 0.205

So ``setup_slack_ns`` is 797.87, ``hold_slack_ns`` is 0.205 and ``route_violations`` is 0.
The worst setup path runs from a SW register to its output at the slow corner, where the
200 ns output budget leaves 800 ns of the period. The worst hold path is the EN
synchroniser's second stage at the fast corner. Detailed routing had no violation left
after its fourth iteration. With the START edge detector added, the CI run of commit
ed7a5fe gave 0.652 ns of hold slack at the slow corner and 0.196 ns at the fast one, the
same setup slack and no violation. These are the flow's own figures. The sign-off tool's block
checks (the kit's DRC deck, LVS and its own timing) were not run on this layout.

Real-number model
-----------------

Figures in this section are the model bench's ``amp_error_pct``, from ``signoff sim
signoff/romvik.toml model`` at each corner with the extracted core leaves.

Oscillator faster alone than in the channel
  The first oscillator block drove Rref into DUT_IN held at VDD/2 by a source. Its codes
  ran 0.7% faster than the channel's (9.849 against 9.784 MHz at code 8, tt), and at
  ss_hot, where the coil resonates between codes 4 and 5, the model read the resonant
  step 2.8% low. A scratch run of the same block driving the drawn core and the fake coil
  matched the channel's frequencies within 0.1%, so the block now has that load, as on the
  chip. The cause was not traced further.

Straight-line fit of the code frequencies
  The first model took the frequency of every code from one straight-line fit of 1/f
  against the code, which missed single codes by up to 0.4% at ss_hot. The integrators'
  effective transconductance is now kept for each code. With both changes the worst error
  fell from 2.84% to 2.09% (ss_hot).

Preset lifted by the swinging bridge
  In the three-step detect, code K-1 is set before HOLD_RST, so the bridge already swings
  during the preset and the follower lifts the hold node against the reset switch (0.67 V
  instead of 0.42 V at the end of the preset, ss_hot). A model that took the level at the
  end of the preset from holder bursts that start with it read 4.4% high at ss_hot, and
  one with a fitted reset-switch pull up to 32% high, because the attack law, which
  depends on the distance to its target alone, then charges too fast after the release.
  The model keeps the plain preset level, which its attack law recovers from within
  code K-1, and reads 2.1% low at ss_hot, 1.2 to 1.8% elsewhere. In the full sweep the
  preset comes with code 0, far from resonance, so the lift is small there.

Reference
---------

Start-up into the amplifier's bias alone
  In the zero-current state both NMOS inputs of the PTAT loop's amplifier sit near 0 V, so
  a start-up that only lit the amplifier's tail left the mirror gate where it was. The
  start-up now also lifts Q1's emitter, so the amplifier sees a positive input.

Slow first start
  The EN edge coupled through the long start-up devices' gates and lifted ``sense`` early,
  and the gate then slewed at the amplifier's tail current, a 33% settling error at 2 us.
  Start-up devices of L = 1 and a 4.3 uA tail fixed it. A stronger copy of the core current
  into ``sense`` then released the start-up with the core near 50 nA, where it took about
  15 us to regenerate, as in the bias's first start-up. The copy is kept weak (L = 8), so
  ``sense`` rises only once the core is up.

Mirror ratios off by 17%
  Six lvt PMOS of W = 2 against one of W = 12 fall in different model bins, and nf did not
  help. Every mirror PMOS is now 7 um or wider at L = 6, inside one bin, and the ratios
  follow the widths within 1%.

Ripple on IT
  About 1% of 24 MHz ripple reached IT through the output devices' drain-well and
  gate-drain capacitance to VDD. Every PMOS now sits on a local supply behind 3 kOhm and
  9.9 pF, and IT carries 7.3 pF of MIM, which leaves 0.07 to 0.16%.

CTAT loop ringing and slewing
  Faster amplifiers left the CTAT loop with about 10 degrees of margin, because its
  361 kOhm node has a pole near 2 MHz. A 1 uA amplifier and an 11.3 pF dominant-pole MIM
  give 61 degrees or more, but the loop then slewed for about 5 us after a start. The CTAT
  gate is now held on the PTAT gate until ``sense`` passes about 1 V, so it starts near its
  final value. A PMOS-only switch for that let go at 0.35 V at ss_cold, before the PTAT
  loop had settled (11.9% error), so an inverter on ``sense`` drives an NMOS half of it.

Output compliance
  Outputs of L = 3 lost 6% at a 1.36 V pin from drain-induced barrier lowering and the drop
  of a 5 kOhm supply filter. L = 6 and a 3 kOhm filter leave 2.7% at that pin and 0.8 to
  1.3% over the oscillator's 0.5 to 0.9 V.

Standby
-------

Leakage of the wide devices with EN low
  With EN low the part drew 25.0 uA at tt and 40.3 uA at ff_hot (``standby`` bench). Most
  of it was the limiter's tail reference in the oscillator, which had no enable. With that
  path cut in a scratch copy, ff_hot still drew 9.0 uA: 3.9 uA in the bridge amplifier, whose
  240 um lvt output PMOS leaks with its gate at VDD, 3.4 uA in the 29 logic buffers and the
  rest in the oscillator and the Rref driver. At ff and 85 C a regular 01v8 PMOS leaks about
  34 nA/um with its gate off and an lvt one about 200 nA/um, so gating each path with EN
  cannot reach 1 uA. Every analog block and every logic buffer but EN's now runs from a
  switched supply behind an hvt header (``romvik_power``, 2000 um, about 5 pA/um off at
  ff_hot). Standby is 0.13 uA at ff_hot and 0.7 nA at tt. At 2 mA the header drops about
  5 mV at ss_cold. The main bench at tt moved from 61.14 to 60.95 mV and the supply current
  from 1.65 to 1.65 mA.

Drift of the held amplitude
---------------------------

Figures in this section are the ``drift`` bench's, ``signoff sim signoff/romvik.toml drift
--corner C --samples 0`` (extracted core leaves, the rest schematic), as the move of the
fake and the live amplitude over -20 to 85 C and over 1.71 to 1.89 V.

IT's slope set against the old holder
  With the reference's IT at +1200 ppm/K and the creeping holder, the temperature move was
  -1.3 and -2.5% at tt, +1.7 and +1.6% at ss_cold and -6.0 and -7.0% at ff_hot, so the
  spread between process corners (8%) was more than any single slope could centre. Most of
  it was the oscillator's amplitude slope with a fixed IT (-13 ppm/K at tt, +235 at ss,
  -263 at ff) times the holder's (A + D) / A of about 1.4.

The detector-supplied holder moved the balance
  Once the REST reading stopped creeping, D no longer grew with temperature, and the same
  IT slope overcompensated: +7.9 and +8.4% at tt, +9.3 and +10.0% at ss_cold, +4.6 and
  +4.9% at ff_hot. The spread fell to 5.4%. IT at +670 ppm/K (78.5 and 53.3 um for the
  PTAT and CTAT outputs) gave +1.3 and +1.6% at tt, +1.8 and +2.6% at ss_cold and
  -2.5 and -2.1% at ff_hot, and a supply move of 2.7, 2.3 and 3.9 to 4.0%.

Detector-supplied holder taken back, then mended
  In the CI run of commit 533b2c8 the main bench's REST reading at ff_hot drooped by
  1.18 mV between 2 and 10 us after DONE, against the 1 mV of ``rest_window_drift``. It was
  not traced in that session, so the creeping holder and IT at +1200 ppm/K came back
  (commit aaf568b). Its cause, the follower's floating drain, and its fix are in the
  holder's entry "REST reading drooped at ff_hot through the follower's drain" above.

Reference-fed channel with the creeping holder
  The CI run of commit aaf568b, with the creeping holder and IT at +1200 ppm/K, met every
  earlier row but ``model_match`` at ss_cold: the model read 299.1 and 258.5 mV against the
  transistors' 287.4 and 246.2 mV, a 5.0% error, where the signed-off channel held 1.2%.
  The amplitudes are about a third smaller than before, so the holder works lower on its
  curve, and the model's holder fit did not follow it there. That release (commit 30f10cd)
  kept the signed-off oscillator with its vmid_ref / Rt tail.

The release
  Commit ab04a7b brings back the reference-fed oscillator and the detector-supplied holder
  of commit 533b2c8, with IT at +670 ppm/K, and adds the FREEZE pull-down on det. The
  CI run of commit 2d41b2d reads a temperature move of 1.59% (tt), 2.57% (ss_cold) and
  2.54% (ff_hot) at the worse load, within ``temp_drift``. The supply move is 2.71% and
  2.30% at tt and ss_cold, within ``supply_drift``, and 3.98% at ff_hot, which stays open in
  ``signoff/pending`` after four recorded attempts (the three above and this one, which
  does not change it): VOSC and the code frequencies still follow VDD inside the
  oscillator, through the lvt mirrors in triode, the bias current's own 3.5% move and the
  Rref driver's loop gain (see the oscillator's entry "VOSC and the code frequencies
  followed the supply"). The supply rework that took the first two out reached 3.16% at
  ff_hot but moved the temperature balance to 3.56% and failed the vmid bench's operating
  point at ss_cold.

Conversion and decision
-----------------------

Array's code 0 lifted by the comparator's gates
  The array was trimmed for code 0 near 44 mV with 20 fF standing for the comparator on its
  top plate. Loaded by the first comparator instead, whose input followers were 40 by 20 um
  (PMOS) and 40 by 5 um (NMOS) for matching, the array's own bench read code 0 at 185 mV, an
  LSB of 2.37 mV and a DNL of 0.70 LSB at tt, because those gates put about 2 pF of
  level-dependent capacitance on TOP. The REST reading at ss_cold sits near 0.09 V, under that
  floor. The array bench now carries the real comparator on TOP, strobed as in a conversion.
  Three sizes were tried with the same array at tt: followers of 20 by 10 and 20 by 5 um gave
  a DNL of 0.44 LSB (0.50 at ss_cold), 10 by 10 and 10 by 2.5 um gave 0.36 LSB but offsets up
  to 3.0 mV over ten samples, and 20 by 10 and 20 by 2.5 um gave 0.48 LSB with the 4 by 4 um
  units. The comparator keeps 20 by 10 and 20 by 2.5 um, and the array's unit went to 5.66 by
  5.66 um (68 fF) with its floor trim removed, so the gates are a smaller share of TOP: code 0
  at 19 to 26 mV and a DNL of 0.09 to 0.41 LSB over the five corners, 0.26 to 0.33 LSB over
  ten samples at tt. The comparator's largest offset over ten samples is then 2.44 mV against
  2.5 mV, and its change over the input range up to 3.0 mV in one sample.

MSB decided wrongly after the reset level
  In the first main run with decision mode the fake board's normal reading (0.808 V) stood
  14 mV above the MSB trial, and the comparator decided low, so the code came out near 255
  and AMP 6.4 LSB short. The trial follows 1.4 V of reset level on INN, and the comparator's
  own bench had decided only after small steps of INN; the cause inside the comparator was
  not traced further. With the smaller followers the same run at tt gives AMP within
  0.56 LSB of the held readings on all three boards, and the fake board's MSB right.

Wrong decisions at ss_hot near the crossover
  The first CI run of the decision mode (commit 03fb474) converted every board within
  0.84 LSB at four corners, but at ss_hot the fake board's normal reading (0.751 V, 44 mV
  above the MSB trial) converted with its MSB low and the REST reading (0.356 V, 6.8 mV
  under the bit-7 trial) with bit 7 high, so AMP read 127 on both coils, 20 LSB short, and the
  fake coil read live. A deck of the comparator alone with the array's reset level, the MSB
  trial and two more trials reproduced the wrong MSB at ss_hot and not at tt. At 0.7 V both
  input paths run near the ends of their followers' headroom, where each follower carried
  1 to 2 uA through its 100 kOhm at ss and 85 C, and the pairs' tails follow those currents.
  With the followers' resistors at 25 kOhm, four times the current, the same deck decided
  all three trials right at ss_hot, tt, ss_cold and ff_cold, but the array's bench, which
  carries the comparator, read a DNL of 0.46 LSB at tt (0.28 before), because the followers'
  gate capacitance on the top plate moves with their operating point. At 50 kOhm the deck
  decided the MSB wrong at ss_cold instead. The part keeps 100 kOhm, and the row stands in
  ``signoff/pending``: the crossover of the two input paths needs a design of its own, not
  a current.

Temperature drift after the comparator joined the hold node
  With the comparator's gates on the hold node the drift bench moved the held amplitude by
  -3.06% (fake) from -20 to 85 C at ff_hot, against -2.54% before, and by +2.79% (live) at
  ss_cold against +2.57%, so ``temp_drift`` misses 3% at ff_hot by 0.06%. The bench runs
  with ADC_EN low, so only the followers' gate capacitance (about 1.5 pF of gate oxide on
  INP) acts. The two ends move apart, so IT's slope alone cannot take it out. The row stands
  in ``signoff/pending`` until the hold node's capacitance is brought back (a smaller hold
  MIM in the drawn holder, or a smaller input follower with its offset recovered elsewhere).

Calibration ratio across the corners
  TH is a fixed fraction of AMP_cal, the AMP of a 1.70 kOhm resistor in place of the coil.
  The first fraction, 52/64, came from the main bench at tt (fake 0.86 and live 0.78 of
  AMP_cal). In the CI run of commit 03fb474 the live coil at ff_cold read 167 against a TH of
  167 and so not live, because there the ratios were 0.90 and 0.82. The fraction went to
  53/64, which separates the two coils at tt, ss_cold, ff_hot and ff_cold. At ss_hot the
  held readings give the fake coil 0.80 of AMP_cal (147 of 184 LSB), under 53/64, so a flat
  resistor cannot serve as the only calibration at every corner: the coil's share of the
  resistor's amplitude moves with where its resonance falls on the code grid and with the
  holder's offset. A calibration on the sensor's own coil with no finger (air), whose ratio
  to the fake and live coils follows Rp alone, is the next attempt.

Co-simulation port wider than 32 bits
  The wrapper's first output was one vector of 144 bits, and ngspice never finished its
  first time step. The Icarus shim of d_cosim carries at most 32 bits a port, so the wrapper
  now gives each board's outputs as two ports of 25 and 23 bits. Icarus keeps the ports in
  declared order, so the bench's node list is unchanged.

A relational operator read as a redirect
  The main bench's first full run (35 minutes) lost every conversion figure because
  ``let live = v > 0.9`` is an output redirect in ngspice's control language ("ambiguous
  output redirect"). The decks use ``gt`` inside ``let``.

Main bench time with three boards
  Three front ends with the array and the comparator took about 35 minutes at tt with the
  sparse solver and the 2 ns maximum step. With KLU and a 10 ns print step the same run
  took 13.5 minutes, and every amplitude moved by under 0.25 mV.

Droop of the model's frozen holder
  The model's bleed was fitted from 6.5 to 8.5 us of the holder's block deck, which starts
  at FREEZE and so holds the FREEZE step as it settles, about 4.3 mV/us at tt. Over a
  conversion that is 14 LSB, and the sequencer bench's AMP came out 6 LSB off. The block
  deck now runs to 10.5 us and the bleed is read from 8.5 to 10.5 us.

Wake-up current spike
  The header's gate inverter pulled 2000 um of gate down in about 2 ns, so VDDA and its
  50 pC charged in one spike (36 to 47 mA from an ideal supply). The pull-down is now a
  W = 0.42, L = 4 NMOS, about 20 uA into the gate, so VDDA is up 74 to 159 ns after EN and
  the standby bench's peak supply current is 1.4 to 2.7 mA over the five corners. The bias
  bench now runs the bias behind the switch from EN, and the reference current is within
  1% of its final value by 0.5 us after EN at tt.

Reference dead when EN rises on a live supply
  The array's bench first took its operating point with VDD up and EN low. At ff_hot the
  reference's start-up sense node then charged by leakage to 1.25 V, and when EN rose VBG
  stayed at 2.5 mV. The bench now ramps its supply from 0 over 200 ns with the reference
  enabled. The part met the same case whenever EN fell and rose again while VDDA still
  held its charge (next entry).

Reference dead after EN low and high again
  With EN low the header opens but nothing discharges VDDA, and the start-up's sense node
  kept the charge that the running core had given it: 1.66 V at tt 3 us after EN fell.
  When EN returned, the start-up devices (gates on sense, sources on en_i) stayed off and
  the core stayed at zero current. Every bench had started the reference from a supply
  ramp, a supply dip or an operating point with VDDA at 0 V. The ``reenable`` bench now
  enables the whole channel, takes EN low for 3 us and then for 1 ms, and reads the bias
  sinks 2 us after each rise and the bridge swing at code 8 ten clocks later. Before the
  fix it read the swing 99.47 to 99.96% short of the first enable's at the five corners
  (0.05 to 0.8 mV against 130 to 334 mV), with VBG under 1 mV. After 1 ms low VDDA still
  held 0.68 V at tt, 0.92 V at ss_cold and 0.88 V at ff_cold, while leakage emptied it at
  ff_hot (8 mV) and ss_hot (0.14 V), where the reference restarted. The five bias sinks
  read within 0.007% of their settled currents 2 us after every rise, before the fix as
  after it, since the beta multiplier's start-up holds no charge. An NMOS (W = 0.42,
  L = 4), gate on en_b and source on en_i, now clears sense while EN is low, so the
  start-up acts on every rising EN. The swing then agrees with the first enable's within
  0.036 (tt) to 0.30% (ff_hot), and the bias sinks within 0.0051% (CI run of commit
  3c29854, extracted core leaves, the rest schematic). The first cut read the swing 3 to
  5.5 us after OSC_EN, where the oscillator's amplitude was still rising and differed by up
  to 0.7% between the three enables at ss_hot; the bench reads it 9 to 11.5 us after
  OSC_EN, where a sweep reaches the resonant code.

Operating points after the clearing device
  The first clearing device (L = 1, source on VSS) passed every row in the CI run of
  commit 27001cf, but some benches found their operating points another way. The testmode
  bench at ff_cold fell back to ngspice's transient operating point in two of its four
  runs, and the REST reading from that fallback stood 46 mV high, so ``test_ratio`` read
  1.13 against 1.23 (limit 1.125). The drift bench's cold runs at ff_hot fell back as well
  and ``temp_drift`` read 3.23% against 3.06%. With L = 4 the drift bench still fell back.
  With the source on en_i, which is low whenever the device conducts, it converged, but
  detect and detect_midway at ff_cold fell back instead (``holder_efficiency`` 1.27 against
  1.40). Nodesets for the start-up stack (s1 to s3 and dead, at their running levels) in
  ``benches/fixture/guesses.py`` let those converge. ``signoff sim`` of every bench but
  main at the five corners then took the fallback in the same benches and corners as
  before the device, and in the drift bench, whose ``temp_drift`` at ff_hot read 3.056% as
  before.

Known weaknesses
----------------

Operating points from the transient fallback
  With the nodesets of the benches (see Benches above), the CI runs of commits 5c989c0 and
  ed7a5fe noted the transient fallback in one run only, the loop bench at ss_cold. With the
  reference beside the oscillator, the CI run of commit 2d41b2d noted it in the detect,
  detect_midway, osc, ripple and testmode benches at ss_cold (four of eight operating
  points in each of detect, detect_midway and testmode, four of seven in osc, five of ten
  in ripple), in the drift bench at tt (three of 26) and ss_cold (four of 26), and in one
  of the loop bench's 21 analyses at ff_cold. Each fallback was the transient operating
  point after source stepping failed, and each finished. Every row read from those runs
  was met, and ``model_match`` at ss_cold, whose transistor side is the detect run, reads
  0.29%. The transient fallback settles the circuit by a ramped transient, so a node that
  only leakage defines may stand off its true level; the fake amplitude at ss_cold once
  read 13 mV higher from a fallback than from a true operating point (see the holder's
  entries). Which nodesets let Newton converge was found by trial, so a change to a block
  can bring the fallback back or take it away; the sign-off run notes every bench where it
  happens.

Time-outs of the whole run on a slower machine
  A whole ``.ci/run`` of commit 2bc900a (documents only, no circuit changed since commit
  3c29854) in a fresh clone with an empty HOME, on an 8-core AMD EPYC of family 23, model
  1 at 2 GHz with 8 MB of L3 shared by the eight cores, failed after 154 minutes (spec
  check 122, faults 32) on time-outs alone: all five corners of the ``main`` bench ran
  past its 45 minutes, the three ``drift`` corners past their 20 minutes and the ``model``
  bench at ss_cold past its 20 minutes, so the rows read from those runs gave no value,
  and the fault ``osc_loss_half`` could not be judged because ``model_delta`` had no value
  without the fault either. The 49 lines of the results table that had values were the
  same as those of the run of commit 3c29854. CI runs on that same machine, and the run
  of commit 81a33f9 did not finish within CI's 120 minutes.

  Cause, from runs of the benches' own decks on that machine (``ngspice -b`` on the
  ``run.sp`` that the sign-off run wrote, with its ``rusage``): the main bench at tt took
  32 minutes on one thread, against 13.5 to 16 on the machine of commit 3c29854. It is
  slow at every phase, not only while the coil rings: the 30 us up to the middle of the
  REST sweep, with the oscillator off, took 518 s, 10,564 accepted and 3,178 rejected
  time points. Each clock edge costs 90 to 180 time points of 0.03 to 0.2 ns (the code
  switch's logic buffer, the supply header's gate and the comparator's nodes move at the
  rising edge), so the three boards' logic edges cost as much as their oscillation.
  Eight runs at once each ran 1.45 to 1.73 times slower than one alone (six copies of the
  detect bench's scan beside two other runs: 185 to 222 s against 128 s), and the model
  bench started four ngspice runs of its own at once, so its five corners put some
  twenty runs on the eight cores.

  Tried, on the bench decks at tt, one at a time: ``method=gear`` (no faster),
  ``itl4=40`` (the same 15,739 iterations), ``bypass=1`` (no faster), ``trtol=1`` with a
  5 ns step (no faster than a 2 ns step), and glibc's malloc on transparent huge pages (9%
  faster under load; not taken, since it tunes the machine rather than the run). A 5 ns
  step in the readings moved the detect amplitudes by up to 0.3%, the ripple shift at tt
  from 0.423 to 0.107 mV and the drift bench's temperature move at tt from 1.25 to 1.74%,
  so the readings keep 2 ns. A 5 ns step in the array's bench moved its DNL at ff_cold
  from 0.4132 to 0.3993 LSB; 2 ns moved it to 0.4125 LSB in 89 s against 164 s.

  First fix (commit ba21cb3): the detect and ripple scans, which only pick the code of the
  largest swing, take a 5 ns step (at tt the swings moved by 1.6% or less and the same code
  8 was picked); the array's bench takes 2 ns; the model bench runs its block simulations
  two at a time; the drift rows come first among the project's own, so the drift bench
  starts early; and the time-outs of ``main``, ``drift`` and ``model`` are set from the
  slower machine (75, 40 and 40 minutes). A whole ``.ci/run`` of commit ba21cb3 in a fresh
  clone on the slower machine ended in ``SIGNOFF OPEN`` with the same open rows and caught all five faults, but took
  137 minutes: the spec check 5,624 s (94 minutes) and the fault check 2,560 s (43 minutes,
  its last 12 beside the start of another whole run). Its
  figures equal those of the run of commit 3c29854 but for the array (the 2 ns step moved
  its DNL by 0.001 to 0.005 LSB, and by 0.042 LSB at ff_hot, 0.093 to 0.051 LSB) and
  ``live_amp_sigma`` (0.031 against 0.032). Read from its bench folders: the spec check
  kept all eight cores busy but for its last 8 minutes; the main bench took 239 of its 721
  bench-minutes, 48 minutes a corner under the load; and the fault check was long because
  the sign-off tool gives each of the five faults one core, so under ``osc_loss_half`` the
  model bench's five corners ran one after another, about 7 minutes each.

  Second fix (commit e8586f7): the model bench runs its block simulations on the cores
  that the machine's load leaves free, one at a time while the spec check fills the cores
  and all at once in the fault check; its oscillator block lets ngspice's step reach 2 ns
  with a 1 ns print step (``model_match`` at tt 1.567% against 1.593%; 5 ns gave 1.015% and
  was not taken); the detect, detect_midway and testmode readings take a 5 ns step; and the
  re-enable rows come early, so that bench does not run last. ``signoff sim`` on that
  commit gave, at tt, the detect step 43.685 mV (43.709 with 2 ns) with amplitudes 0.4 mV
  lower, the testmode ratio 1.2352 (1.2377), the detect_midway step 43.642 mV (43.646) and
  ``model_delta`` 41.39 mV (41.45), and at ss_hot the detect step 38.794 mV (38.774). A
  whole run of commit e8586f7 was started on the slower machine but had not finished when
  this note was written, so its time is not known. The main bench is unchanged and stays
  the largest part of the run, and the run stays well over the 30 minutes aimed at.

Conversion error at ss_cold
  In the CI run of commit 3c29854 ``conversion_error`` read 1.007 LSB at ss_cold, where it
  had read 0.656 LSB in the run of commit b65960a: the live board's AMP came out 128
  against 129.007 from its held readings. The channel between the two runs changed only by
  the reference's clearing device. AMP is the difference of two truncated codes, while the
  row's expected figure comes from the held readings 2 us after each sweep, before the
  droop during a conversion (0.30 mV, 0.11 LSB, at ss_cold) and the comparator's offset,
  so a reading just above a code edge gives an error near 1 LSB and a small move of the
  readings can take it over. That is the likely cause; the conversion was not traced
  against its waveforms. Not mended; the row stays in ``signoff/pending`` with ss_hot.

Reference settling in the part
  The ``ref`` bench starts the reference from forced zero-current node voltages on a supply
  that is already up, and reads IT within 0.05% of its final value 2 us after EN. In the
  whole channel, behind the supply switch and into the oscillator, the ``reenable`` bench
  prints IT 2 us after each rise of EN against its settled value: 10.8% short at tt, 53.3%
  at ss_cold and 15.6% at ss_hot on the first enable, and up to 22.4% (ss_hot, after 1 ms
  low) when EN returns (``it_first_pct``, ``it_short_pct``, ``it_long_pct``; CI run of
  commit 3c29854, extracted core leaves, the rest schematic). Ten clocks after the first
  enable at ss_cold VBG reads 844.7 mV, 1.1% under the ``ref`` bench's 853.7 mV. The
  oscillator first runs 10.5 us after EN and the first conversion starts about 39.5 us
  after it, so the main bench's readings come from a settled reference, but the
  ``ref_settle`` row does not describe the part. The cause has not been traced and nothing
  is mended yet.

Slow supply ramp at ss_cold
  On a supply ramp from 0 to 1.71 V in 100 us with EN tied to the supply, the core at ss_cold
  reaches half its current at 1.61 V, where the DC solution gives half at about 1.35 V. It is
  within 1% before the ramp ends.
