Design review
=============

The plan was read against the specification before any circuit was drawn, by
working concrete cases by hand from the plan and the kit's model files. Each
fault below came with its failing case. The second table holds a case found in a
later reading of the plan. The last column names the bench or run that covers
each case in this repository.

.. list-table:: Review of the plan
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ff_hot the subtractor resistors fall to about 4.6 kOhm. With the dark
       bus tracking AVDD, the network takes most of each bus load, a follower
       cuts off and the bus pole grows past 12 ns.
     - serious
     - The pixel resets to the 2.5 V reference VRST, so the bus levels do not
       track AVDD. VREF is 1.5 V. Each bus load carries the follower bias plus
       the worst dark resistor current (230 uA, fixed from IBIAS; see the design
       notes for the rhigh reference that is not built yet).
     - ``channel`` prints each follower's current at read 1 of the dark and the
       saturated column; ``settle`` and ``function`` at ff_hot.
   * - DR2
     - The noise total doubled a term that the double-read weight already
       doubles, and took 12kTR for a four-resistor network that gives 16kTR.
     - serious
     - Total = sqrt(sampled^2 + integral of S_out 4 sin^2(pi f T)). Resistors
       about 5 kOhm at 27 C.
     - ``noise`` prints each term (kT/C, sampling phase, read phase) and the total,
       at 85 C at every corner.
   * - DR3
     - A pixel at three times saturation droops between reset release and shr
       falling, and near 3.7 times it reads as dark.
     - serious
     - shr rises with the reset pulse and falls 200 ns after release. The column
       clamp holds the line at its floor. Photocurrent flows in every phase.
     - ``channel`` reads column 3 at 3 times saturation in the first frame and
       at 10 times in the second, and prints both with their difference.
   * - DR4
     - A follower pair sized for gm has 20 to 40 um2 of gate, so its read-1
       sigma is only 1 to 1.5 mV and the reduction against a 0.3 mV residue is
       10 to 14 dB.
     - serious
     - Residue target 0.15 mV, matched sample switches with half-size dummies,
       followers of 20 um2 each.
     - ``fpn`` prints dds_sigma_mv, read1_sigma_mv and reduction_db for three
       seeds at every corner.
   * - DR5
     - The power budget left out the resistor current of the bus loads and the
       OTA's feedback current.
     - serious
     - Recomputed with the fixed 230 uA loads and the class AB output.
     - ``power`` row at tt.
   * - DR6
     - 1.08 V logic with 3.6 V AVDD at ss and -20 C is at no corner, and there
       the latch load fights the pull-down.
     - serious
     - Level shifter sized for that pairing (2.6:1 pull-down to load).
     - ``level_shifter`` bench run as ``--corner ss_cold --at vdd=3.6`` outside
       CI (see the design notes for the figures).
   * - DR7
     - A settle reference run at a ten times slower clock also stretches
       integration and reset, so it measures exposure, not settling.
     - serious
     - Sequencer parameter SCAN_HOLD stretches only the column scan.
     - ``settle`` prints hold_difference_mv, the largest difference between the
       hold capacitor voltages of the two copies before their scans.
   * - DR8
     - The fpn row looked as if it were never judged on the extracted strip.
     - minor
     - None needed. Once the strip has a layout key, every bench that holds
       the strip runs on its extraction.
     - Not run yet, because the strip is not drawn.
   * - DR9
     - Read 1 is sampled on the edge that closes the crowbar and read 2 on the
       edge that moves the selects, so the hold margin is only the shifter
       delay.
     - minor
     - Superseded by R2-1 below.
     - ``settle`` prints hold_drift_5ns_mv.
   * - DR10
     - The noise row was held at tt only.
     - minor
     - Noise and its stretch row hold at every corner at 85 C.
     - ``noise`` row.
   * - DR11
     - The decks had no CPU time margin for CI.
     - minor
     - Faults aim at the 4-column channel bench, and the clock is digital so its
       edges set no analog time points.
     - CI wall time in the README.

.. list-table:: Second reading of the plan
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The strobe and the crowbar leave on the same clock edge, so a converter
       whose sampling switch opens a few ns late captures the output moving
       towards read 2. Read 2 has the same race with the column selects.
     - serious
     - The crowbar closes at clock 10 and read 2 is strobed at clock 19, so
       every strobe leads the next switch change by one clock (10 ns) and each
       read still has 90 ns to settle.
     - ``settle`` prints hold_drift_5ns_mv, the largest output change in the
       5 ns after any strobe edge.
