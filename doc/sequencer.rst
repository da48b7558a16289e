Sequencer benches
=================

The sequencer (``rtl/sequencer.sv``) runs each frame as a frame reset, an
integration, the row's signal and reset samples, and a scan that reads every
column twice, before and after its crowbar closes. Two Icarus benches check it
in isolation from the analog channel. Both run without corners, because no
analog corner bears on the logic.

Variants
--------

The decks, the settle pair and the flow build the sequencer with different
parameters. The Makefile keeps one list of them (``SEQUENCER_<variant>``), and
every build takes its parameters from there, so the benches below always run
what the decks and the flow run.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 46

   * - Variant
     - N_COLS
     - INT_CYCLES
     - SCAN_HOLD
     - Built for
   * - channel
     - 4
     - 300
     - 1
     - ``build/sequencer.vvp`` (channel and power) and the settle pair's copy
       under test
   * - columns16
     - 16
     - 20
     - 1
     - ``build/sequencer16.vvp`` (fpn and linearity)
   * - short
     - 4
     - 20
     - 1
     - ``build/sequencer_short.vvp`` (idle and the model bench)
   * - hold10
     - 4
     - 300
     - 10
     - the settle pair's reference
   * - flow
     - 64
     - 300
     - 1
     - ``make flow``

Self-checking bench
-------------------

``benches/verilog/seq_bench.sv`` runs the sequencer at 100 MHz around the
real-number channel model for two frames. The first starts at 40 ns and the
second on the next whole microsecond after the first has ended (6 us for the
channel variant). The model reads ``tests/cases/model_tt.params``. ``make
seq-bench`` builds the bench once for each variant, runs the five builds one
after another through ``scripts/logic_runs.tcl``, and ends with ``failures``
and ``checks`` summed over all of them. Each line of a build's log is printed
after the variant's name, failures with their time and reason, followed by the
build's own counts.

The controls are sampled once a clock, between edges, and every transition is
checked against the sequence below. A separate process checks that no control
ever changes away from a rising clock edge.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Phase
     - Checked
   * - after reset
     - rst_n_pix and park high, every other control low
   * - frame reset
     - rst_n_pix low for 50 clocks, rsel already low at the release
   * - integration
     - rsel low throughout, shs rises exactly ``INT_CYCLES`` clocks after the release
   * - signal sample
     - shs high only with rsel and rst_n_pix high, for 100 clocks, and falls
       4 us after the frame reset release (the bench's exposure window)
   * - row reset
     - starts one clock or more after shs falls, lasts 30 clocks, shr rises with
       it and falls before rst_n_pix rises, rsel falls only after the release
   * - column scan
     - one sel[k] at a time, in order 0 to N-1, each for exactly 20 x SCAN_HOLD
       clocks, with sel[k+1] rising on the edge where sel[k] falls
   * - crowbar
     - cb[k] only while sel[k] is high and only after read 1 of column k, held
       through read 2
   * - strobes
     - two per column, at clocks 9 x SCAN_HOLD and 19 x SCAN_HOLD, one clock
       long, with no sel or cb change until SCAN_HOLD clocks later and a change
       then
   * - parked state
     - park high exactly when no sel[k] is high, which includes the time
       between rows and frames
   * - end of run
     - both frames finished and 4 x N_COLS strobes seen

Each read pair is compared with the delta-difference output that the model's
equations give from the same parameter file. The bench evaluates those
equations itself, at the window lengths that the sequence checks hold, so a
model that does not follow its own parameters fails here, and a change to the
model's equations must be followed in the bench. The exposures climb across
the row in the first frame and fall in the second, in steps of 0.45 / (N_COLS -
1) of the saturation charge. Column k gets 2k steps in the first frame and
2(N_COLS - 1 - k) - 1 in the second, the last column staying dark. With four
columns that is 0, 0.3, 0.6 and 0.9, then 0.75, 0.45, 0.15 and 0. The
photocurrent is scaled to the variant's own window from the frame reset release
to the fall of shs ((INT_CYCLES + 100) clocks, 4 us for the channel). Every
read must lie within the tolerance of its expectation, the dark reads within
3 mV of the dark level, and the outputs must rise with exposure across both
frames.

The tolerance is the settling that the model's output pole leaves in a read
pair, because the expectation is the settled output. Each read comes 9 x
SCAN_HOLD clocks (90 ns at SCAN_HOLD 1) after the last switch change, and no
output step exceeds the 0.7 V output range, so the tolerance is 2 x 0.7 V x
exp(-90 ns / out_tau) plus 0.01 mV of rounding. With the parameters of
``tests/cases/model_tt.params`` the bench prints 0.011 mV, and 0.010 mV for
hold10. A parameter file whose pole would take the tolerance past 1 mV stops
the bench instead of widening it.

On 2321d3c, ``signoff sim signoff/watcds.toml seq_bench`` made 63637 checks
(6633 on the channel variant) with no failure, in about 3 s of CPU time.
``tests/test_seq_bench.tcl`` runs every variant with a linear model, whose
reads are known (each saturation charge gives 700 mV), and runs the channel
and hold10 variants on a copy patched with
``tests/cases/read1_unscaled.patch``. That patch leaves read 1 at clock 9
whatever SCAN_HOLD is, and the hold10 build must fail while the channel build
passes.

Reset test
----------

``benches/verilog/seq_reset.sv`` starts the sequencer with every flop unknown,
as Icarus leaves them, and first makes sure that every flop is unknown. It
then holds rst_n low for four clocks with the clock running and start low,
releases it, and samples every output bit and every flop at the assertion, on
each clock of the reset, at the release and on six clocks after it. A flop
that reset leaves alone is unknown at the release even when its outputs are
not. For example, with phase left out of the reset, the RTL outputs stay
known, because ``phase == IDLE`` is false for X and the case default picks
IDLE on the next clock, but the three phase bits are X at the release.

The test runs on every variant twice, in RTL and in gates. In RTL the bench
lists the flops by name (phase, count, column and the registered controls).
For gates, ``flow/gates.tcl`` synthesizes the variant with Yosys (read_slang)
onto sg13g2_stdcell, mapped with the kit's typical Liberty at 1.2 V, into
``build/gates/<variant>/``. It also writes ``flops.svh``, which names the state
pin of every sequential cell of the netlist, found from the cells' ff and latch
groups in the Liberty. Icarus then runs the netlist with the kit's cell models,
whose flops also start at X, as a real register powers up anywhere. Synthesis
re-encodes phase one-hot, so the gate netlists hold a few more flops than the
RTL (33 against 28 for the channel variant). A missing Yosys, kit or flop stops
the build, and no figure is printed.

``make seq-reset`` prints one line for each of the ten runs and then the sums
over all of them:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``unknown_outputs``
     - output bits that were X or Z at any sample, summed over the runs
       (row sequencer_reset, at most 0)
   * - ``unknown_state``
     - flop bits that were X or Z at any sample, summed over the runs (row
       sequencer_reset_state, at most 0)
   * - ``flops``
     - flop bits watched, summed over the runs
   * - ``runs``
     - runs made, 10

The output flops count in both sums, so an unreset control shows in both. From
a clean build the test takes about 5 s, most of it in Yosys and in reading the
Liberty, and 0.3 s once the builds exist.

``tests/test_seq_reset.tcl`` runs the test on a clean copy of the sources and
on copies patched to leave strobe (``tests/cases/reset_leaves_strobe.patch``),
count (``reset_leaves_count.patch``), column (``reset_leaves_column.patch``)
or phase (the planted fault below) out of the reset. Each RTL run must report
exactly the bits left out, and each gate run at least one.

Planted faults
--------------

``tests/faults/crowbar_on_strobe.patch`` moves the crowbar onto the edge of
read 1's strobe, one clock early, so read 1 is taken while the crowbar
switches. On a copy of 2321d3c with the patch applied, ``signoff sim
signoff/watcds.toml seq_bench`` reported 4104 failures over the five variants
(144 on the channel variant), starting with the crowbar closing before read 1
and a switch change on the strobe edge.

``tests/faults/phase_reset_dropped.patch`` takes ``phase <= IDLE`` out of the
reset branch. In the same kind of copy the reset test reported 286 unknown flop
bits (3 in each RTL run, 21 to 149 in gates, where the unknown phase never
clears) and 210 unknown outputs, all of them in gates. The sequencer bench passes on it, so the fault
is aimed at the row sequencer_reset_state.

Logic power
-----------

``make flow`` also reads the power that OpenROAD reports for the routed
sequencer at the 100 MHz clock, at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners, and prints the higher one as ``logic_power_mw``. No
switching activity is given to the flow, so OpenSTA falls back on its own
default, which as its source reads is the following. The clock toggles every half period, each input (start and rst_n)
gets 0.1 transitions a clock period with a duty of 0.5, and the activity of
every other net is propagated through the cells' functions and across the
flops. Most of the figure falls in the report's sequential and clock groups,
that is in the flops and the clock tree, which switch with the clock whatever
the data do (74 to 99 percent at the slow corner in the runs below).

``make flow FLOW_SEQUENCER=channel`` runs the same flow on another variant,
and ``tclsh flow/sequencer.tcl`` takes any parameter list. With
``flow/sequencer.tcl`` as in commit 2321d3c, the 64-column ``make flow``, the
4-column ``make flow FLOW_SEQUENCER=channel`` and ``tclsh flow/sequencer.tcl
N_COLS=16 INT_CYCLES=300 SCAN_HOLD=1`` reported:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Columns
     - Slow corner (mW)
     - Fast corner (mW)
   * - 4
     - 0.196
     - 0.297
   * - 16
     - 0.532
     - 0.814
   * - 64
     - 1.260
     - 1.940

Each run met its setup and hold slack and left no routing violation. The runs
took 92 s (4 columns), 114 s (16) and 143 s (64) of wall time.
