Corner crossings
================

The five judged corners pair slow transistors and high passives with low supply, and fast
transistors and low passives with high supply, each at both ends of the temperature range.
The specification's ranges allow other pairings too, so each bench was run once at each of
them, outside CI, after the holder, the bias and the drawn leaves changed. Every run is
``signoff sim`` on one bench at one corner with ``--schematic --samples 0``, so every
figure here is from the schematic and the mismatch rows are left out. The first two
crossings move the supply of a judged corner with ``--at``. The process and the passives
can't be moved that way, so the last two come from a private configuration, written
``CROSSINGS`` in the commands below. It has the kind, kit and ``[models]`` of
``signoff/romvik.limits.toml``, the cells, benches, options and own rows of
``signoff/romvik.toml``, and these two corners in place of the locked ones:

.. code-block:: toml

   [[corner]]
   name = "ff_rc_high"
   process = "ff"
   vdd = 1.8
   temp = 27
   res = "high"
   cap = "high"

   [[corner]]
   name = "ss_rc_low"
   process = "ss"
   vdd = 1.8
   temp = 27
   res = "low"
   cap = "low"

It doesn't include the limits file, so the locked rows of those two crossings were judged
against it by reading each run's figures. The crossings of slow transistors with heat and of
fast transistors with cold at their own supply are now the judged corners ss_hot and
ff_cold, so they are in CI and no longer here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Res and cap
     - Command
   * - ff_hot_1v71
     - ff
     - 1.71
     - 85
     - low
     - ``signoff sim signoff/romvik.toml BENCH --corner ff_hot --at vdd=1.71``
   * - ss_cold_1v89
     - ss
     - 1.89
     - -20
     - high
     - ``signoff sim signoff/romvik.toml BENCH --corner ss_cold --at vdd=1.89``
   * - ff_rc_high
     - ff
     - 1.8
     - 27
     - high
     - ``signoff sim CROSSINGS BENCH --corner ff_rc_high``
   * - ss_rc_low
     - ss
     - 1.8
     - 27
     - low
     - ``signoff sim CROSSINGS BENCH --corner ss_rc_low``

Results
-------

Supply current is bounded at tt only, so its figures are in parentheses.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - ff_hot_1v71
     - ss_cold_1v89
     - ff_rc_high
     - ss_rc_low
   * - ``bias_startup``
     - ``bias.iref_ua``
     - 5 to 200 uA
     - 13.70 met
     - 7.52 met
     - 7.82 met
     - 13.22 met
   * - ``bias_settle``
     - ``bias.settle_error_pct``
     - at most 1 %
     - < 0.01 met
     - < 0.01 met
     - < 0.01 met
     - < 0.01 met
   * - ``bias_en_high``
     - ``bias.iref_en_high_ua``
     - 5 to 200 uA
     - 13.70 met
     - 7.52 met
     - 7.82 met
     - 13.22 met
   * - ``bias_dip``
     - ``bias.iref_dip_ua``
     - 5 to 200 uA
     - 13.70 met
     - 7.52 met
     - 7.82 met
     - 13.22 met
   * - ``vmid_pm``
     - ``vmid.pm_deg``
     - at least 50 deg
     - 72.3 met
     - no figure
     - 76.6 met
     - 76.1 met
   * - ``drive_pm``
     - ``drive.pm_deg``
     - at least 50 deg
     - 73.3 met
     - 78.7 met
     - 77.7 met
     - 73.4 met
   * - ``sweep_low_end``
     - ``osc.f_low_mhz``
     - at most 7 MHz
     - 6.45 met
     - 4.05 met
     - 3.93 met
     - 6.77 met
   * - ``sweep_high_end``
     - ``osc.f_high_mhz``
     - at least 14 MHz
     - 24.09 met
     - 16.52 met
     - 16.18 met
     - 25.30 met
   * - ``bridge_pm_air``
     - ``loop.pm_air_deg``
     - at least 50 deg
     - 74.9 met
     - 77.5 met
     - 80.6 met
     - 69.3 met
   * - ``bridge_pm_fake``
     - ``loop.pm_fake_deg``
     - at least 50 deg
     - 74.9 met
     - 77.5 met
     - 80.6 met
     - 69.3 met
   * - ``bridge_pm_live``
     - ``loop.pm_live_deg``
     - at least 50 deg
     - 74.8 met
     - 77.5 met
     - 80.6 met
     - 69.3 met
   * - ``test_ratio``
     - ``testmode.ratio``
     - 1.125 to 1.375
     - 1.331 met
     - 1.302 met
     - 1.303 met
     - 1.298 met
   * - ``fake_live_delta``
     - ``detect.delta_mv``
     - at least 25 mV
     - 49.2 met
     - 69.1 met
     - 49.2 met
     - 76.7 met
   * - ``holder_efficiency``
     - ``detect.holder_efficiency``
     - at least 0.9
     - 1.42 met
     - 1.59 met
     - 1.44 met
     - 1.60 met
   * - ``midway_delta``
     - ``detect_midway.delta_mv``
     - at least 25 mV
     - 48.6 met
     - 65.0 met
     - 49.0 met
     - 76.7 met
   * - ``ripple_shift``
     - ``ripple.shift_mv``
     - at most 10 mV
     - 0.070 met
     - 0.193 met
     - 0.126 met
     - 0.160 met
   * - ``air_swing_margin``
     - ``ripple.swing_margin_mv``
     - at least 0 mV
     - 126.3 met
     - 121.8 met
     - 169.9 met
     - 18.9 met
   * - ``sweep_delta``
     - ``main.delta_mv``
     - at least 25 mV
     - 46.9 met
     - 69.2 met
     - 49.7 met
     - 76.2 met
   * - ``rest_window_drift``
     - ``main.rest_window_drift_mv``
     - at most 1 mV
     - 0.56 met
     - 0.31 met
     - 0.44 met
     - 0.37 met
   * - ``supply_current``
     - ``main.idd_ma``
     - at most 3 mA at tt
     - (2.25)
     - (1.29)
     - (1.34)
     - (2.17)

Of the 40 bench runs, 39 gave every figure, and every figure given meets its row. The
smallest margins left are the air swing at ss_rc_low (18.9 mV) and the test-mode ratio at
ff_hot_1v71 (1.331 against 1.375).

Failures
--------

VDD/2 buffer margin not measured at ss_cold_1v89 (mended)
  The ``vmid`` bench gave no ``pm_deg``. The operating point of its first AC run fell back
  to a transient operating point after gmin and source stepping failed, while the second
  converged by source stepping. Tian's method combines the two runs, so the loop gain came
  out with no unity crossing. The buffer itself is unchanged, and a lone operating point of
  the same netlist converges by gmin stepping. This case stood in ``signoff/pending`` until
  the rerun below. Reproduce with ``signoff sim signoff/romvik.toml vmid --corner ss_cold --at vdd=1.89``.
  With the operating-point guesses now in the benches, a rerun with ``--schematic`` on
  commit 848e834 still fell back in all four AC runs. Further guesses on the buffer's and
  the bridge's main nets made it converge (77.4 degrees, one crossing), but brought the
  fallback back at ss_cold itself (three of five runs, two crossings), so they were not
  kept. With the reference beside the oscillator the bench needed more than Newton's
  default 100 iterations even at ss_cold, and the configuration now allows 500. A rerun on
  commit 533b2c8 converged in every AC run and gave 77.5 degrees at ss_cold_1v89
  (``signoff sim signoff/romvik.toml vmid --corner ss_cold --at vdd=1.89 --samples 0``,
  schematic).

Midway run without its frequencies (mended)
  At ss_cold_1v89 and ff_rc_high the ``detect_midway`` bench measured two periods of every
  code in its scan, and the slowest codes did not fit their window, so a measure failed and
  the run gave no figure. It now measures frequencies only down to 8 MHz and gives 65.0 and
  49.0 mV there.

After the reference and the detector-supplied holder
----------------------------------------------------

Once VOSC came from the reference it no longer rose with VDD, so the air load at 1.71 V with
low passives became the swing's binding case. The ripple bench at ff transistors, -20 C,
1.71 V and low passives (``signoff sim signoff/romvik.toml ripple --corner ff_cold --at
vdd=1.71 --samples 0``, commit 8ec3980, extracted core, the rest schematic) gives an air
swing of 384.4 mV and a margin of 165.3 mV against the 0.55 V allowed, and a ripple shift
of 0.011 mV. On commit 179ae31's circuit, before the FREEZE hold on the holder's follower
drain, the same run gave 385.1 mV, 164.7 mV and 0.042 mV. The smallest fake-to-live step
of the full sweep is at ss_hot: the main bench there gives 37.7 mV in the CI run of commit
2d41b2d (37.8 mV on commit 179ae31), against 25 mV. The other benches were not rerun at
the four crossings above on this circuit.
