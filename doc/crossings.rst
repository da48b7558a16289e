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

The swing, fpn and settle rows are defined at 3.0 V, and only settle is run
here, at ff_hot_3v0 (below). The linearity, power and idle benches are not.

Running
-------

The run recorded below is ``make crossings`` at commit ``ec59791``. It took
11 min 35 s of wall time and 22 min 15 s of CPU (user and system) on two jobs,
each ngspice on one core. Every run is

::

   signoff sim crossings/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/BENCH-CROSSING

and its output is in ``build/crossings/BENCH-CROSSING.log``. The noise row is
defined at 85 C, so noise runs a second time at the cold crossings with
``--at temp=85`` (logs ``noise85-CROSSING.log``). The target fails when a run
fails or a figure it needs is missing. In this run all 16 runs finished and
printed their figures, and the target passed.

The strip is simulated from its extraction in this run. ``crossings.toml``
gives the strip's ``[[cell]]`` the layout ``build/layout/strip.gds``, which
``make`` draws, so every channel run extracts it (capacitance only) and
checks it against the schematic first. Netgen matched the two uniquely at all
four crossings. The OTA, noise and level shifter benches run on schematics
only, as the OTA and noise rows state.

Channel
-------

The whole channel with its sequencer, extracted strip, park path, bias and
level shifters. ``function`` holds the span and ``beyond_saturation`` the
difference between the pixels at 10 and 3 times saturation. The architecture
asks every follower to keep at least 100 uA at read 1. That is not a locked
row, but it is judged here all the same.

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
     - 653.94
     - 583.03
     - 558.93
     - 685.09
     - met
   * - sat10x_minus_sat3x_mv
     - at least -5
     - 0.099
     - 0.34
     - 0.243
     - 0.178
     - met
   * - follower_s_dark_ua
     - at least 100
     - 169.65
     - 124.39
     - 131.59
     - 163.18
     - met
   * - follower_r_dark_ua
     - at least 100
     - 168.6
     - 120.58
     - 129.33
     - 161.07
     - met
   * - follower_s_sat_ua
     - at least 100
     - 265.33
     - 302.62
     - 266.22
     - 290.4
     - met
   * - follower_r_sat_ua
     - at least 100
     - 168.93
     - 120.95
     - 129.5
     - 161.58
     - met
   * - dds_dark_mv
     -
     - 2.988
     - 7.467
     - 5.148
     - 6.14
     - printed
   * - dds_mid1_mv
     -
     - 188.35
     - 143.43
     - 160.96
     - 173.01
     - printed
   * - dds_mid2_mv
     -
     - 370.76
     - 282.77
     - 314.55
     - 337.55
     - printed
   * - dds_sat3x_mv
     -
     - 656.92
     - 590.5
     - 564.08
     - 691.23
     - printed
   * - dds_sat10x_mv
     -
     - 657.02
     - 590.84
     - 564.32
     - 691.41
     - printed
   * - park_bus_s_v
     -
     - 2.4383
     - 2.2394
     - 2.3605
     - 2.3248
     - printed
   * - park_bus_r_v
     -
     - 2.4375
     - 2.237
     - 2.3591
     - 2.3234
     - printed
   * - park_out_v
     -
     - 1.5119
     - 1.5163
     - 1.5138
     - 1.5146
     - printed

The least follower current is 120.58 uA (dark, reset side) at ff_hot_3v0,
where the hot, low-side rhigh of the subtractor takes the largest share of the
bus load.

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

The table above is the stand-in deck with the OTA of ec59791. The bench now
drives the loop through the extracted strip, the bus loads, the park path and
the bias (doc/design_notes.rst), and the OTA was retuned on it. At commit
e02163f the fast, hot, 3.0 V crossing was run again with

::

   signoff sim crossings/crossings.toml ota_ac --corner ff_hot_3v0 -j 1 --out build/sim/cross_ota_ff_hot_3v0

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_3v0, real path, e02163f
     - Status
   * - phase_margin_deg
     - at least 55
     - 65.945
     - met
   * - phase_margin_dark_deg
     -
     - 65.945
     - printed
   * - phase_margin_bright_deg
     -
     - 84.486
     - printed
   * - phase_margin_park_deg
     -
     - 66.263
     - printed
   * - ugf_dark_mhz
     -
     - 18.666
     - printed
   * - ugf_bright_mhz
     -
     - 21.781
     - printed
   * - ugf_park_mhz
     -
     - 18.641
     - printed
   * - dc_gain_dark_db
     -
     - 47.869
     - printed
   * - dc_gain_bright_db
     -
     - 55.164
     - printed
   * - dc_gain_park_db
     -
     - 47.879
     - printed
   * - bus_s_dark_v, bus_r_dark_v
     -
     - 2.2412, 2.2388
     - printed
   * - bus_s_bright_v
     -
     - 1.6358
     - printed
   * - out_dark_v, out_bright_v, out_park_v
     -
     - 1.5125, 2.114, 1.5125
     - printed

It also meets the 60 degree design target, against 65.548 at ff_hot in the
same commit. The other three crossings were not run on the real path.

Noise
-----

Pixel, column, bias, bus loads and subtractor in the sampling and read phases.
The ``noise`` row (at most 250 uV) is judged at 85 C only. Figures from the
deck come before the post script's (ktc to total). The kT/C term uses the MIM
value of the corner and temperature, which the deck prints as ``hold_pf``.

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
     - 1.5123
     - 1.5148
     - 1.5163
     - 1.5048
     - 1.5171
     - 1.5144
   * - hold_pf
     - 1.1022
     - 1.1027
     - 0.90294
     - 0.90259
     - 0.90294
     - 1.1027
   * - read_gain
     - 0.83091
     - 0.76561
     - 0.65131
     - 0.72094
     - 0.61759
     - 0.78601
   * - feedback_resistor_nv
     - 12.592
     - 12.645
     - 9.848
     - 7.8046
     - 10.334
     - 12.108
   * - ktc_uv
     - 66.17
     - 72.506
     - 68.163
     - 63.446
     - 64.634
     - 74.438
   * - sample_uv
     - 77.626
     - 84.556
     - 70.688
     - 67.835
     - 68.712
     - 84.455
   * - read_uv
     - 219.99
     - 209.03
     - 189.96
     - 189.91
     - 192.02
     - 213.05
   * - crowbar_uv
     - 24.068
     - 29.246
     - 31.079
     - 21.265
     - 34.247
     - 27.816
   * - total_uv (at most 250 at 85 C)
     - 243.68
     - 238.65 met
     - 216.09 met
     - 212.47
     - 216.66 met
     - 242.56 met

Every crossing meets the row at 85 C. The highest total is 242.56 uV at
ff_wcs_hot_3v6, where the high-side rhigh gives the largest read gain and the
high-side MIM the largest hold capacitance. The post script now reports the
cold runs as well, and their totals are recorded as printed.

The OTA's compensation changed at e02163f, so every noise crossing was run again
on 6511d2a (``signoff sim crossings/crossings.toml noise --corner CROSSING``,
with ``--at temp=85`` for the cold ones). The read gain is unchanged, because
the compensation does not act at the 1 kHz of the gain's ``.ac`` point, and
the totals fell by 2 to 14 uV. ``hold_total_uv`` is the total referred to the
hold capacitors through the read gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6 -20 C
     - ss_cold_3v6 85 C
     - ff_hot_3v0 85 C
     - ss_bcs_cold_3v0 -20 C
     - ss_bcs_cold_3v0 85 C
     - ff_wcs_hot_3v6 85 C
   * - read_gain
     - 0.83091
     - 0.76561
     - 0.65131
     - 0.72094
     - 0.61759
     - 0.78601
   * - read_uv
     - 215.33
     - 199.91
     - 175.01
     - 176.55
     - 174.67
     - 205.97
   * - crowbar_uv
     - 22.798
     - 27.202
     - 28.23
     - 26.376
     - 30.936
     - 26.055
   * - total_uv (at most 250 at 85 C)
     - 239.36
     - 230.46 met
     - 202.65 met
     - 201.23
     - 200.91 met
     - 236.17 met
   * - hold_total_uv
     - 288.06
     - 301.01
     - 311.14
     - 279.12
     - 325.31
     - 300.47

**Operating point at ss_bcs_cold_3v0, -20 C.** In this run the deck's first
operating point and the ones under the sampling and the closed-read ``.noise``
analyses did not converge. Dynamic gmin, true gmin and source stepping all
failed, and ngspice fell back to a transient operating point each time (see
``run.log`` under ``build/crossings/noise-ss_bcs_cold_3v0/spec``). The deck's
own check passed, with the closed read at 1.5048 V against a 1.5 V VREF, and
the operating points under the read gain's ``.ac`` point and the read-phase
``.noise`` converged normally. The figures in that column are recorded as
printed but should be read with care. Note that its feedback_resistor_nv of
7.8046 is below the 10.334 of the same crossing at 85 C, while at ss_cold_3v6
the cold and hot figures nearly agree (12.592 and 12.645). The 85 C run of the
same crossing, which the row judges, converged with no transient fallback.

Settle
------

The settle bench at ff_hot_3v0, the fastest transistors and low-side
passives at the low supply, where the first column after the park path lets
go had never been read. ``signoff sim crossings/crossings.toml settle --corner
ff_hot_3v0`` on 6511d2a, with the compensation of e02163f and each read's
hold-node bound:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_3v0
   * - raw_error_mv
     - 0.443
   * - hold_bound_mv
     - 0.0084
   * - error_mv (at most 1)
     - 0.451 met
   * - hold_difference_mv
     - 0.567
   * - common_mode_gain
     - 0.0099
   * - hold_drift_5ns_mv
     - 0.007

The worst read is again read 1 of column 0, the saturated column read first
after the buses were parked. The two copies' hold nodes differ by up to
0.567 mV there, nearly all of it common mode, and the bound that it adds to
that read is 0.008 mV.

Level shifter
-------------

The shifter alone, driving 0.5 pF on each output. No locked row covers it,
so its figures are recorded as printed. Both pairings switch in both
directions. Out and out_b cross at about 54% of AVDD at ss_cold_3v6 and at
44 to 45% at ff_hot_3v0.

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
