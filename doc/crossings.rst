Corner crossings
================

The judged corners pair slow transistors and high passives with low supply and cold, and
fast transistors and low passives with high supply and heat. The specification's ranges
allow the other pairings too, so each block's shortest bench was run once at each of them,
outside CI. Every run is ``signoff sim`` on one bench at one corner. The first four
crossings move the supply or the temperature of a judged corner with ``--at``. The process
and the passives can't be moved that way, so the last two come from a private
configuration, written ``CROSSINGS`` in the commands below. It has the kind, kit and
``[models]`` of ``signoff/romvik.limits.toml``, the cells and benches of
``signoff/romvik.toml``, and these two corners of its own in place of the locked ones:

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

It doesn't include the limits file, so the rows of those two crossings were judged by hand
against it. ``detect`` ran with ``--samples 0``, which leaves the mismatch row out.
``main`` and ``sweep_air`` were not run, so ``sweep_delta`` has no crossing figure yet.
Every figure is from the schematic.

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
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low
     - ``signoff sim signoff/romvik.toml BENCH --corner ff_hot --at temp=-20``
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
     - ``signoff sim signoff/romvik.toml BENCH --corner ss_cold --at temp=85``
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

The benches ran shortest first: bias, vmid, drive, osc, loop, testmode, detect and ripple.
``air_swing_margin`` is the project's own row in ``signoff/romvik.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - ff_hot_1v71
     - ff_cold
     - ss_hot
     - ss_cold_1v89
     - ff_rc_high
     - ss_rc_low
   * - ``bias_startup``
     - ``bias.iref_ua``
     - 5 to 200 uA
     - 13.70 met
     - 10.78 met
     - 9.39 met
     - 7.52 met
     - 7.82 met
     - 13.22 met
   * - ``bias_settle``
     - ``bias.settle_error_pct``
     - at most 1 %
     - < 0.001 met
     - < 0.001 met
     - < 0.001 met
     - < 0.001 met
     - < 0.001 met
     - < 0.001 met
   * - ``vmid_pm``
     - ``vmid.pm_deg``
     - at least 50 deg
     - 72.4 met
     - 71.8 met
     - 81.2 met
     - 77.6 met
     - 76.8 met
     - 76.2 met
   * - ``drive_pm``
     - ``drive.pm_deg``
     - at least 50 deg
     - 73.3 met
     - 73.7 met
     - 77.4 met
     - 78.8 met
     - 77.6 met
     - 73.4 met
   * - ``sweep_low_end``
     - ``osc.f_low_mhz``
     - at most 7 MHz
     - 6.45 met
     - 6.79 met
     - 3.87 met (after the bench fix)
     - 4.05 met
     - 3.93 met
     - 6.77 met
   * - ``sweep_high_end``
     - ``osc.f_high_mhz``
     - at least 14 MHz
     - 24.09 met
     - 26.00 met
     - 15.57 met (after the bench fix)
     - 16.52 met
     - 16.18 met
     - 25.30 met
   * - ``bridge_pm_air``
     - ``loop.pm_air_deg``
     - at least 50 deg
     - 74.9 met
     - 74.5 met
     - 75.8 met
     - 77.6 met
     - 80.7 met
     - 69.3 met
   * - ``bridge_pm_fake``
     - ``loop.pm_fake_deg``
     - at least 50 deg
     - 74.9 met
     - 74.5 met
     - 75.8 met
     - 78.0 met
     - 80.6 met
     - 69.3 met
   * - ``bridge_pm_live``
     - ``loop.pm_live_deg``
     - at least 50 deg
     - 74.9 met
     - 74.5 met
     - 75.8 met
     - 77.6 met
     - 80.6 met
     - 69.3 met
   * - ``test_ratio``
     - ``testmode.ratio``
     - 1.125 to 1.375
     - 1.305 met
     - 1.289 met
     - 1.331 met
     - 1.288 met
     - 1.299 met
     - 1.310 met
   * - ``fake_live_delta``
     - ``detect.delta_mv``
     - at least 25 mV
     - 27.6 met
     - 42.0 met
     - 24.2 missed
     - 33.1 met
     - 26.7 met
     - 39.7 met
   * - ``ripple_shift``
     - ``ripple.shift_mv``
     - at most 10 mV
     - 0.057 met
     - 0.010 met
     - 0.027 met
     - 0.050 met
     - 0.027 met
     - 0.037 met
   * - ``air_swing_margin``
     - ``ripple.swing_margin_mv``
     - at least 0 mV
     - 126.6 met
     - 21.4 met
     - 183.3 met
     - 121.4 met
     - 170.3 met
     - 17.0 met

Of the 48 runs, 46 met every row. The smallest margins left are the air swing at ff_cold
(21.4 mV) and ss_rc_low (17.0 mV), where the air load swings furthest (578 and 558 mV
peak).

Failures
--------

Both failures were at ss_hot.

Oscillator low end not measured (mended)
  The ``osc`` bench took the frequency over five periods, from the first rising crossing
  after 1.0 us to the sixth, and its transient stopped at 2.4 us. With all 23 unit
  capacitors in, the sixth crossing never came, so the measure failed and the run gave no
  figure for ``sweep_low_end`` or ``sweep_high_end``, although the oscillator ran (250 mV
  peak at code 23). The bench now runs the slowest code for 3.4 us, which reads down to
  about 3 MHz, and gives 3.87 and 15.57 MHz here. Reproduce with
  ``signoff sim signoff/romvik.toml osc --corner ss_cold --at temp=85``.

Fake-to-live step missed (open)
  ``detect.delta_mv`` is 24.2 mV against at least 25 mV. The held amplitudes are 163.1 mV
  (fake) and 138.9 mV (live) at resonant code 5, with a holder efficiency of 0.80. The
  same bench gives 28.9 mV at ss_cold, which differs only in being at -20 C. The drive
  cannot simply go up, because the air swing has only 17 to 21 mV of margin at ff_cold and
  ss_rc_low. This case is listed in ``signoff/pending``. Reproduce with
  ``signoff sim signoff/romvik.toml detect --corner ss_cold --at temp=85 --samples 0``.
