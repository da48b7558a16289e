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

.. list-table:: Review of the first cut and of its changes
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The settle bench's copy under test and its SCAN_HOLD reference shared
       one VREF behind 50 ohm. Once the copy under test ended its scan, its
       subtractor drew more from VREF and every later reference read moved by
       about 5 mV.
     - serious
     - The reference copy has its own VREF, VRST and bias current. The hold
       nodes of both copies are compared before the scan and at every read.
     - ``settle`` prints error_mv with each read's error, hold_difference_scan_mv
       and hold_difference_mv.
   * - FC2
     - With no column selected the buses floated to AVDD, and at ff_hot the
       first column after idle was read while the loop still rang.
     - serious
     - A park path in ``bus_load`` (a copy of a column's follower pair and
       select switches, gates at the dark column level from a replica in
       ``bias``) holds both buses at the dark bus level whenever the sequencer's
       park output is high, which is whenever no sel[k] is.
     - ``ota_ac`` takes the worst phase margin of a dark, a bright and a parked
       read. ``settle`` reads the first column of a row after more than 1 us
       of parked buses.
   * - FC3
     - Benches started every follower source at 0 V, so the first select
       kicked CS and CR by about 30 mV.
     - serious
     - Each follower source is held by about 1.5 uA from the bus-load gate, so
       an idle source sits one subthreshold Vsg above its gate whatever the
       wait, and a bench reaches that state within the frame reset.
     - ``idle`` row select_wait: each column read right after its neighbour
       and again after 20 us of idle, within 0.3 mV.
   * - FC4
     - A pixel at 10 times saturation read 150 mV below one at 3 times,
       because the reset level drooped before shr fell.
     - serious
     - shr now falls two clocks before the row reset is released, so the reset
       level is held while the reset device still conducts. The release ramps
       through 50 kohm into the 1 pF row line (see CR1).
     - ``channel`` row beyond_saturation: sat10x_minus_sat3x_mv at least -5 mV
       at every corner.
   * - FC5
     - Swing at ss_cold was 346 mV against 350 mV. The column floor came from
       10 uA through 40 kohm of rhigh and the clamp's knee was about 250 mV.
     - serious
     - The floor is VREF/3 from an rhigh divider, through a replica clamp of
       the column clamp's own size at the sink current. The clamp is 8/0.5 um,
       near weak inversion, for a short knee.
     - ``linearity`` row swing at ss_cold.
   * - FC6
     - A switching net that couples more to CS than to CR kicks read 1, and
       delta-difference sampling does not cancel it.
     - serious
     - The switching nets run on each slice's axis between the CS and CR
       halves, the reset half mirrors the signal half, and slices repeat
       without mirroring.
     - ``signoff/strip.toml`` row hold_coupling on the extracted strip, at
       most 0.03 fF per slice (see the design notes for how the sample gates
       are compared), with a planted one-sided riser that it catches.
   * - FC7
     - The subtractor cell held a 0 V source as a loop probe.
     - minor
     - The probe is in the ``ota_ac`` bench, which builds the loop from the
       ota cell and the subtractor's four resistors.
     - ``ota_ac``; a test checks that the bench's resistors equal the cell's.
   * - FC8
     - The noise estimate left out the crowbar switch's noise during read 2.
     - minor
     - Counted as its own term from the crowbar devices' noise in a closed
       crowbar read.
     - ``noise`` prints crowbar_uv and includes it in total_uv.
   * - FC9
     - Power was taken over a dark period only.
     - minor
     - The worst of a dark, a saturated and a parked period.
     - ``power`` prints each period and total_mw as the worst.
   * - CR1
     - Holding the reset level before an abrupt release leaves the frame
       reset's release feedthrough spread in the signal only, which costs
       about 4 dB of FPN reduction.
     - serious
     - The release ramps through 50 kohm of rhigh into the row line, so the
       reset device's channel charge drains back to VRST. The fpn and
       linearity decks keep a real frame reset release ahead of the signal
       sample.
     - ``fpn`` and ``fpn_reduction`` rows at every corner.
   * - CR2
     - Holding idle follower sources at a voltage makes every idle follower
       conduct as if selected.
     - minor
     - The hold is a 1.5 uA current, counted in power.
     - ``power`` row; ``select_wait`` row.
   * - CR3
     - With the reset held during shr, the 10 times pixel's photocurrent pulls
       pd about 0.4 mV below VRST through the reset device.
     - minor
     - The beyond_saturation row carries a 5 mV tolerance.
     - ``channel`` row beyond_saturation.

.. list-table:: Review of the changes made after the first cut
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CH1
     - The column clamp's knee is 150 to 185 mV, not well under 100 mV. At
       3.0 V the clamp pulls the column line by 1 mV at 0.69 V (tt and ss,
       -20 C) and 0.73 V (ff, 85 C), against a floor of 0.54 V. The floor sits
       30 to 45 mV above VREF/3 because the column clamp's drain is at AVDD and
       the replica's is on its gate. At 10 uA the 8/0.5 um device is in
       moderate inversion. DC sweeps of a pixel and a column slice with and
       without the clamp showed the column line's linear span at 690 mV for
       ss_cold, 713 mV for tt and 751 mV for ff_hot, against 525, 718 and
       875 mV with the first cut's clamp.
     - minor
     - None in the circuit, because no row fails. The design notes give the
       measured knee and floor.
     - ``linearity`` row swing at every corner.

The reading covered the park path, the follower source hold, the reset level
held before a ramped release with the row selected through the frame reset,
the clamp floor from VREF and the sinks on the reference diode. It also
checked without a fault: the park and rsel edges in the sequencer, vpark
against the dark column level (1.315 V against 1.3147 V at ss_cold), the hold
currents (1.71 to 1.74 uA at every corner), the current left in the clamp
divider's tap (6 to 9 mV above VREF/3), the sink cascode's headroom at ss_cold
(0.14 V above the sink's saturation voltage), and the reset sample's settling
(0.46 to 3.2 mV short of its final value at ss_cold after 280 ns, linear in the
level, so it acts as a 0.36% gain in read 1 that the model must carry).

Review of the signed-off channel
--------------------------------

After every row was met, the signed-off channel was read once more as at a
design review, with its cells, benches, drawn strip, extraction, model, logic
benches and flow. The findings and their repairs follow. SR3 to SR6 concern
the drawn strip and were closed when the column was redrawn at a 22 um pitch.

.. list-table:: Review of the signed-off channel
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The phase margin was judged on a stand-in, each bus an ideal source
       behind 700 ohm. Driven from a real column, the bus loads and the park
       path, the loop gave 57.5 degrees at ff_hot against 62.5 on the stand-in.
     - serious
     - ``ota_ac`` drives the subtractor through the extracted strip with one
       column selected, its hold nodes held through 1 Gohm, the bus loads,
       park path and bias, at each corner's own operating point, with wire
       estimates on the OTA's inner nodes. The Miller capacitor grew from 55
       to 60 um square and the nulling resistor from 4 to 4.5 um, and the park
       followers got the column's 1.5 uA hold current. The design notes record
       each attempt and the stand-in beside the real path.
     - ``ota_ac`` at the dark, bright and parked points, every corner, and at
       the ff_hot_3v0 crossing (doc/crossings.rst).
   * - SR2
     - With ``phase <= IDLE`` deleted from the reset branch, the reset test
       still counted no unknown output, because ``phase == IDLE`` is false for
       X and the case default picks IDLE.
     - serious
     - ``seq_reset`` counts every flop as well as every output, in RTL and on
       the netlist that Yosys maps to sg13g2_stdcell, for each sequencer
       variant. A new project row holds the unknown state at 0.
     - ``sequencer_reset`` and ``sequencer_reset_state`` rows; the fault
       ``phase_reset_dropped.patch``; tcltest cases that leave count or column
       unreset.
   * - SR3
     - The coupling row leaves out the follower sources and the buses, whose
       difference to the two hold nodes is 0.124 fF in the extraction.
     - serious
     - The check compares every crossing net of every slice with every
       slice's pair of hold nodes, fs and fr and the buses as mirrored pairs,
       and prints the worst term of each kind with the nets that gave it. In
       the redrawn slice fs and fr trade tracks at the axis, which brought
       their difference from 0.112 to 0.028 fF.
     - ``hold_coupling`` in signoff/strip.toml and signoff/array.toml
       (0.028 fF); the fault ``one_sided_riser.patch``; tcltest cases of a
       follower and a bus imbalance, a neighbour's one-sided net, and a
       missing fs or bus port.
   * - SR4
     - The column pitch is 62 um and the strips do not tile at it.
     - serious
     - The slice is redrawn at 22 um with CS over CR and the devices under
       the plates, the substrate tie in an end cell under the array, and the
       16-column array is a cell of its own, which the 16-column benches
       simulate from its extraction.
     - Row ``slice_pitch`` (22.0 um, read from the GDS and checked against
       the extraction's column count); DRC and LVS of the array and the strip.
   * - SR5
     - The strip holds no fill, so the chip's fill can land unevenly beside
       the sample risers.
     - serious
     - Fill is drawn in the slice, tied to vss where it is metal and
       mirrored about the axis by construction, and the array is signed off
       as a finished tile.
     - Density of the array (signoff/array.toml, ``density = true``);
       ``hold_coupling`` on the filled array.
   * - SR6
     - The buses are minimum-width Metal2 and the benches model each as a
       lumped 3 pF with no resistance.
     - serious
     - Each bus is drawn on TopMetal2, 3 um wide between vss shields with
       equal neighbours (13.6 ohm over 128 columns). The channel benches model
       each bus as eight RC segments of the bank's other columns' select
       switches and wire, with the columns under test at the far end.
     - ``settle`` and ``fpn`` on the distributed bus (cells/bank_bus.spice).
   * - SR7
     - The settle figure was smaller than the difference between the two
       copies' hold nodes at the read instants.
     - moderate
     - Traced: the difference is common mode (0.58 mV on both hold nodes of
       the first column, 0.003 mV between them). Each read's error now carries
       the differential part in full and the common-mode part through the
       measured common-mode gain.
     - ``settle`` prints raw_error_mv, hold_bound_mv and error_mv;
       tests/test_settle.tcl; the ff_hot_3v0 crossing in doc/crossings.rst.
   * - SR8
     - The model's FPN record divided its residue by the linear read gain
       (0.889), where a pedestal on CS reaches the output with about 0.77,
       and did not print the draws' own sample sigma.
     - moderate
     - ``make model-fpn`` measures the gain of a unit pedestal on CS and of
       each follower's offset in a calibration row, divides every draw by its
       measured gain, and prints the draws' sample sigmas beside the result.
     - ``make model-fpn``; doc/records.rst.
   * - SR9
     - The model row compared only the DDS output, which hides much of the
       model: the crowbar weight set from 0.50 to 0 moved it by only 2.7 mV.
     - moderate
     - Read 1 and read 2 are compared on their own and bounded by rows of the
       project's own (3 and 1.5 mV), and a third frame compares one pixel at
       1.1 times saturation (3 mV). The readout deck spreads each column over
       the whole range, because one band of levels let each column's offset
       absorb the followers' curvature.
     - ``model_read1``, ``model_read2`` and ``model_knee`` rows.
   * - SR10
     - The logic bench ran only the 4-column build, so a slip that left
       READ1_CYCLE unscaled under SCAN_HOLD would have passed.
     - moderate
     - ``seq_bench`` runs on every variant that the decks and the flow build
       (channel, 16 columns, short integration, SCAN_HOLD 10, 64 columns),
       whose parameters the Makefile lists once.
     - ``sequencer_bench`` row; the tcltest case with
       tests/cases/read1_unscaled.patch.
   * - SR11
     - Magic gives each hold node a dummy terminal that carries the node's
       Metal1 area as junction area, a few fF of false junction on every hold
       node.
     - minor
     - A pending row whose reason starts with 'tool:', and one run with the
       areas corrected that sizes the effect (design notes).
     - signoff/pending, ``strip:pex``.
   * - SR12
     - The read gain from hold node to output is 0.62 to 0.83, so the noise
       at the output understates the noise at the hold capacitors.
     - minor
     - The datasheet gives the read gain at every corner and crossing beside
       the noise row, and the noise bench prints the total referred to the
       hold capacitors.
     - ``noise`` prints read_gain and hold_total_uv.
   * - SR13
     - The beyond-saturation row subtracted a first-frame read from a
       second-frame one, and the dark output moved by 0.8 mV between frames.
     - minor
     - Traced: the decks' hold capacitors start empty, because ``.ic`` cannot
       reach the kit MIM's inner node, so the first frame is sampled onto 0 V.
       The row now compares the 10 times and 3 times pixels within the second
       frame.
     - ``channel`` prints sat10x_minus_sat3x_mv and dark_frame_shift_mv.
   * - SR14
     - Power left out the current that the clamp divider and the subtractor
       draw from VREF, and the sequencer's logic.
     - minor
     - VREF and VRST count at their magnitude, and the flow's power report of
       the 4-column sequencer bounds the logic at 0.30 mW.
     - ``power`` prints each term of each period.
   * - SR15
     - The model bench wrote the absolute path of the sequencer into the
       d_cosim model line, which ngspice lowercases, so it failed in a clone
       under a directory with capital letters.
     - serious
     - The bench links each sequencer build under a lowercase name in its run
       folder and names that link in its decks.
     - tests/test_model_bench.tcl runs the deck writer in a copy under
       ``CapsDir/Watcds``; one whole model run from such a clone is recorded in
       doc/model.rst.

Review of the planned bank and column at pitch
----------------------------------------------

The plan to define the channel as a bank of 128 columns, to redraw the column
at a sensor's pitch and to draw the output stage was read by one fresh
reviewer before any of it was built. PC4 concerns the output stage, which is
still a schematic, and stays open with it.

.. list-table:: Review of the planned bank and column at pitch
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PC1
     - The planned bus model left out the columns' own load, about 15 fF of
       select-switch junction and overlap a column, so 3 pF of wire stood for
       about 500 columns, and a dark read after a saturated one would slew
       for 35 to 60 ns.
     - serious
     - The channel is a bank of 128 columns. Each bus is a line of eight RC
       segments holding the bank's other columns' select switches (the kit's
       transistors, off) and wire, 3 pF in all, with the columns under test at
       the far end.
     - ``settle`` on the distributed bus at every corner.
   * - PC2
     - At 22 um, neighbouring slices' hold plates 1.64 um apart couple about
       2.6 fF, so a column's crowbar moves its neighbour's read 1 by about
       1.5 mV, and an equal-coupling check prints zero for it.
     - serious
     - A TopMetal1 vss shield runs between neighbouring slices' plates, each
       1 pF is two MIM devices, and the check keeps the term for hold nodes of
       different slices.
     - ``hold_coupling`` on the array (hold nodes of different slices couple
       0.0039 fF at most).
   * - PC3
     - A 22 by 90 um slice with stacked plates has about 76% Metal5 and 73%
       TopMetal1, over the kit's maximums, so a finished tile fails density.
     - serious
     - The slice is 131 um tall, with fill drawn in it.
     - Density of the array (Metal5 51.0%, TopMetal1 52.1%).
   * - PC5
     - The kit recommends at most 174,800 um2 of MIM on a chip (MIM.gR),
       about 131 columns, while the 16-column tile passes DRC.
     - serious
     - The bank is 128 columns. The datasheet states the rule, the bank's MIM
       total, and that a larger sensor uses several banks with the foundry's
       consent for the MIM area.
     - Datasheet, "A bank of columns".

Review of the real-path loop and its repairs
--------------------------------------------

The loop on its real read path and the repairs that came with it were read by
one fresh reviewer, who also ran ota_ac at a crossing and on a distributed bus,
and measured a clean-clone CI run. RR3 stays open until the output stage is
drawn.

.. list-table:: Review of the real-path loop and its repairs
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR1
     - The power row added 0.30 mW for the 4-column sequencer, where the bank
       has 128 columns. At 64 columns the flow gave 1.26 to 1.94 mW, because
       the 2 x N_COLS select and crowbar flops took every clock edge.
     - serious
     - Every flop but the 9-bit counter sits behind the kit's clock gate,
       which opens only on an edge where one of its flops would change. The
       128-column build (``bank``) joins the variants, and the flow runs it
       with its switching activity from a gate-level simulation of two frames.
       The power row counts one active column and the shared path, and power
       prints the bank's total beside it.
     - Row ``logic_power`` (seq_flow, 0.5 mW at most); ``seq_bench``,
       ``seq_reset`` and ``make seq-compare`` on every build; ``power``
       prints bank_total_mw.
   * - RR2
     - With a distributed bus the read gain falls with the bus resistance
       between a column and the subtractor, about 9% from the nearest to the
       farthest column on a minimum-width bus over 128 columns.
     - serious
     - The buses are drawn 3 um wide on TopMetal2 (13.6 ohm over the bank,
       against 33 ohm for a 0.5% budget), the benches carry the bank's bus
       as a distributed line, and neighbouring banks are mirrored so that
       seams join like ends (datasheet).
     - Row ``near_far`` (0.5% of the span at most, every corner).
   * - RR3
     - One bank of hold capacitors and the OTA's three MIM capacitors exceed
       the kit's recommended MIM total (175,976 against 174,800 um2, MIM.gR).
     - minor
     - Open: the OTA's bias filter becomes a MOS capacitor when the output
       stage is drawn.
     - None yet.
   * - RR4
     - Settle's hold-node bound took the common-mode gain at read 2, where it
       is near its smallest, and its comment claimed that the columns' offsets
       make it err high.
     - minor
     - A static read path in the settle deck takes the gain at a saturated
       read 1 (the signal hold node on the clamp floor, the reset node at the
       dark level), with both hold levels stepped together by 10 mV. The
       comment now says what the bound covers.
     - ``settle`` prints common_mode_gain; tests/test_settle.tcl.
   * - RR5
     - The README gave the hold-node coupling row as met at 0 fF, while the
       extraction couples fs and fr to the hold nodes with a 0.124 fF
       difference that the check leaves out.
     - minor
     - The README says what the check leaves out until the redrawn column
       brings fs, fr and the buses into it.
     - README (results, note 7).
   * - RR6
     - CI took 43 minutes and 274 CPU-minutes, because the 0.2 ns print step
       set every transient deck's time points, and d_cosim's time reversal
       kept the step there.
     - serious
     - The long decks run from the sequencer's outputs recorded in Icarus,
       each drive checked against d_cosim edge by edge, and their step
       follows ngspice's error control up to 1 ns. The channel bench keeps
       d_cosim. Every changed deck was compared with the old step at tt and
       ff_hot (design notes, "Recorded drives and the time step").
     - tests/test_drive_record.tcl; the check in ``make``; CI's wall and CPU
       time, printed by .ci/run.
