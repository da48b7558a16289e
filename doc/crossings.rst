Crossings
=========

The locked corners pair slow transistors with the low supply, the cold end and
high-side passives (ss_cold), and fast transistors with the high supply, the hot
end and low-side passives (ff_hot). A crossing is a pairing that the
specification's ranges allow but that neither corner holds, for example slow
transistors at 3.6 V, or fast transistors with high-side resistors and
capacitors. We run each block's shortest bench once at every crossing, outside
CI, to see whether a block stops working or misses a row away from the two
extremes.

The crossings live in ``crossings/crossings.toml``. It lists the same cells,
schematics, ``[spice]`` settings and benches as ``signoff/watcds.toml`` but
not the locked limits file, so its corners never reach CI. It has no rows,
because ``signoff sim`` prints every figure without them. Each figure below is
judged here against the locked row of the same figure.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 12 8 38

   * - Crossing
     - Process
     - AVDD
     - Temp
     - res, cap, hbt
     - VDDL
     - Why
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -20 C
     - wcs
     - 1.08 V
     - Slow and cold at the high supply. It is also the level shifter's
       hardest pairing, where the latch load sees 3.6 V against 1.08 V of
       pull-down gate drive.
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - 1.32 V
     - Fast and hot at the low supply, also the level shifter's fast pairing.
   * - ss_bcs_cold_3v0
     - ss
     - 3.0 V
     - -20 C
     - bcs
     - 1.08 V
     - ss_cold's supply and temperature, where headroom is least, with only
       the passives moved to the low side.
   * - ff_wcs_hot_3v6
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - 1.32 V
     - ff_hot's supply and temperature with high-side passives, which raise
       the subtractor's resistance against the fastest OTA and the hot
       resistor noise.

Note that ss at 3.0 V and -20 C with wcs passives and 1.08 V logic is exactly
the locked ss_cold corner, so it is not repeated here. The level shifter holds
no resistor or capacitor, so its two pairings share the first two corners.

The swing, fpn and settle rows are defined at 3.0 V and are not part of this
set, and neither are the linearity, power and idle benches.

Running
-------

The run recorded below is ``make crossings`` at commit ``e9905f2``, with
circuits and benches as of ``b966dad``. It took 10 min 27 s of wall time and
20 min 41 s of CPU on two jobs, each ngspice on one core. Every run is

::

   signoff sim crossings/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/BENCH-CROSSING

and its output is in ``build/crossings/BENCH-CROSSING.log``. The noise row is
defined at 85 C, so noise runs a second time at the cold crossings with
``--at temp=85`` (logs ``noise85-CROSSING.log``). The target fails when a run
fails or a figure it needs is missing, and it failed in this run because of the
two cold noise runs below.

Channel
-------

The whole channel with its sequencer, strip, park path, bias and level
shifters. ``function`` holds the span, ``beyond_saturation`` the difference
between the pixels at 10 and 3 times saturation, and every follower must keep
at least 100 uA at read 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_bcs_cold_3v0
     - ff_wcs_hot_3v6
     - Status
   * - span_mv
     - at least 350
     - 662.01
     - 582.16
     - 563.31
     - 686.94
     - met
   * - sat10x_minus_sat3x_mv
     - at least -5
     - -0.307
     - -0.088
     - -0.181
     - -0.232
     - met
   * - follower_s_dark_ua
     - at least 100
     - 169.03
     - 124.03
     - 130.34
     - 163.17
     - met
   * - follower_r_dark_ua
     - at least 100
     - 167.82
     - 119.76
     - 127.85
     - 160.71
     - met
   * - follower_s_sat_ua
     - at least 100
     - 265.84
     - 301.87
     - 265.98
     - 290.63
     - met
   * - follower_r_sat_ua
     - at least 100
     - 168.09
     - 119.98
     - 127.94
     - 161.11
     - met
   * - dds_dark_mv
     -
     - 4.087
     - 8.956
     - 6.074
     - 8.058
     - printed
   * - dds_mid1_mv
     -
     - 189.36
     - 144.53
     - 161.87
     - 174.84
     - printed
   * - dds_mid2_mv
     -
     - 371.81
     - 283.49
     - 315.6
     - 339.31
     - printed
   * - dds_sat3x_mv
     -
     - 666.1
     - 591.12
     - 569.38
     - 695
     - printed
   * - dds_sat10x_mv
     -
     - 665.79
     - 591.03
     - 569.2
     - 694.77
     - printed

The least follower current is 119.76 uA (dark, reset side) at ff_hot_3v0,
where the hot, low-side rhigh of the subtractor takes the largest share of the
fixed 230 uA bus load.

OTA loop
--------

Loop gain of the subtractor with its 5 pF load at a dark, a bright and a parked
read. ``phase_margin`` holds the worst of the three.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_bcs_cold_3v0
     - ff_wcs_hot_3v6
     - Status
   * - phase_margin_deg
     - at least 55
     - 78.04
     - 62.157
     - 65.548
     - 76.972
     - met
   * - phase_margin_dark_deg
     -
     - 78.384
     - 63.347
     - 66.317
     - 77.472
     - printed
   * - phase_margin_bright_deg
     -
     - 85.491
     - 79.703
     - 78.948
     - 86.909
     - printed
   * - phase_margin_park_deg
     -
     - 78.04
     - 62.157
     - 65.548
     - 76.972
     - printed
   * - ugf_dark_mhz
     -
     - 24.343
     - 20.282
     - 25.714
     - 19.167
     - printed
   * - ugf_bright_mhz
     -
     - 26.558
     - 23.993
     - 29.193
     - 21.262
     - printed
   * - ugf_park_mhz
     -
     - 24.258
     - 20.026
     - 25.523
     - 19.073
     - printed
   * - dc_gain_dark_db
     -
     - 58.688
     - 46.49
     - 53.195
     - 53.239
     - printed
   * - dc_gain_bright_db
     -
     - 61.56
     - 54.761
     - 57.996
     - 57.989
     - printed
   * - dc_gain_park_db
     -
     - 58.516
     - 45.769
     - 52.837
     - 52.956
     - printed
   * - out_dark_v
     -
     - 1.5093
     - 1.5135
     - 1.5102
     - 1.5122
     - printed
   * - out_bright_v
     -
     - 2.2346
     - 2.1696
     - 2.1936
     - 2.2189
     - printed
   * - out_park_v
     -
     - 1.5094
     - 1.5138
     - 1.5104
     - 1.5124
     - printed

Noise
-----

Pixel, column, bias, bus loads and subtractor in the sampling and read phases.
The ``noise`` row (at most 250 uV) is judged at 85 C only. Figures from the
deck come before the post script's (ktc to total).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6 -20 C
     - ss_cold_3v6 85 C
     - ff_hot_3v0 85 C
     - ss_bcs_cold_3v0 -20 C
     - ss_bcs_cold_3v0 85 C
     - ff_wcs_hot_3v6 85 C
   * - crowbar_read_out_v
     - 1.50573
     - 1.5148
     - 1.5163
     - 1.50478
     - 1.5171
     - 1.5144
   * - read_gain
     - 0.830912
     - 0.76561
     - 0.65131
     - 0.720944
     - 0.61759
     - 0.78601
   * - feedback_resistor_nv
     - 10.0259
     - 12.645
     - 9.848
     - 7.80554
     - 10.334
     - 12.108
   * - ktc_uv
     - failed
     - 76.138
     - 64.771
     - failed
     - 61.417
     - 78.166
   * - sample_uv
     - failed
     - 104.86
     - 89.656
     - failed
     - 86.782
     - 105.21
   * - read_uv
     - failed
     - 209.04
     - 190.02
     - failed
     - 192.11
     - 213.06
   * - crowbar_uv
     - failed
     - 29.246
     - 31.079
     - failed
     - 34.254
     - 27.816
   * - total_uv (at most 250 at 85 C)
     - failed
     - 247.68 met
     - 222.05 met
     - failed
     - 222.22 met
     - 251.69 missed

**Missed at ff_wcs_hot_3v6.** The total is 251.69 uV against 250 uV. The
same bench at the locked ff_hot, which differs only in its low-side passives,
gives 223.3 uV with a read gain of 0.66571
(``signoff sim signoff/watcds.toml noise --corner ff_hot -j 1 --out
build/crossings/diagnosis-noise-ff_hot``). With high-side rhigh the subtractor
loads the follower less, so the read gain from the hold capacitor to the
output rises to 0.78601 and every term grows with it (ktc by exactly that
ratio). Referred back to the hold capacitor the noise is even lower (320 uV
against 335 uV at ff_hot), but the row is output-referred. Note that the bench keeps the hold capacitance at
1 pF in its kT/C term whatever the MIM corner.

**Failed at -20 C.** The deck runs to the end at both cold crossings and
prints its three figures, but ``benches/post/noise.tcl`` stops with
``temp_c must be positive, got -20.0``. Its parameter reader demands that every
value be positive, and temp_c is in degrees Celsius, so the post script can't
report any temperature at or below 0 C. The row itself is run at 85 C and is
not affected.

Level shifter
-------------

The shifter alone, driving 0.5 pF on each output. No locked row covers it,
so its figures are recorded as printed. Both pairings switch in both
directions, and out and out_b cross at 54% of AVDD at ss_cold_3v6 and at 44%
at ff_hot_3v0.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - Status
   * - delay_rise_ns
     - 1.1467
     - 0.93506
     - printed
   * - delay_fall_ns
     - 1.2371
     - 0.96423
     - printed
   * - cross_rise_v
     - 1.9266
     - 1.3351
     - printed
   * - cross_fall_v
     - 1.9252
     - 1.3273
     - printed
   * - skew_rise_ns
     - -0.04294
     - 0.0659
     - printed
   * - skew_fall_ns
     - -0.04245
     - 0.06903
     - printed
   * - supply_static_ua
     - 7.3171e-08
     - 0.00070041
     - printed
