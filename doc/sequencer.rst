Sequencer benches
=================

The sequencer (``rtl/sequencer.sv``) runs each frame as a frame reset, an
integration, the row's signal and reset samples, and a scan that reads every
column twice, before and after its crowbar closes. Two Icarus benches check it
in isolation from the analog channel, and a third holds every build against
the sequencer as it was before its clock gates. They run without corners,
because no analog corner bears on the logic.

Clock gating
------------

A 128-column bank holds 256 select and crowbar flops, and each of them changes
on two clock edges of the 20 that a column's read takes, once in a frame. We
clock them, and every other flop except the counter, through integrated clock
gates (sg13g2_lgcp_1 in synthesis, a latch and an AND in simulation). The
latch is open while the clock is low, so a gate's enable settles behind a
rising edge and acts on the next one without a glitch. Every gate is enabled
exactly on the edges where one of its flops would change, from the comparison
of each flop's next value with its present one, so a closed gate leaves its
flops where an ungated clock would have left them. The outputs are therefore
the same as before, edge for edge.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Gate
     - Flops behind it
     - Enabled when
   * - ``group[g].gate``, one per 4 columns
     - 8 (sel and cb)
     - a select or crowbar of its columns changes
   * - ``block[b].gate``, one per 4 groups
     - 4 group gates
     - one of its groups is enabled
   * - ``state_gate``
     - phase, column
     - the phase or the column changes
   * - ``control_gate``
     - rst_n_pix, rsel, shs, shr, park, strobe
     - one of the six controls changes
   * - none
     - count
     - every edge

The two levels keep the free-running clock tree small. An idle block of 16
columns costs one gate's clock pin, and the group gates behind it see no
clock at all. The clock tree synthesis of the flow treats the gates as sinks
and builds a small tree behind each of them.

Note that in Icarus the gated clocks rise in the same time step as ``clk``
but later in it. Every gated flop still reads the values from before the edge,
because nonblocking assignments of the edge take effect only after every
triggered process has run. The decks' d_cosim builds run the same RTL, and
``signoff sim signoff/watcds.toml channel --corner tt`` on 1d4a912 printed a
span of 638.36 mV and a 10 times minus 3 times saturation of -0.333 mV, as
before the gates.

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
   * - columns64
     - 64
     - 300
     - 1
     - the benches below, as a middle width
   * - bank
     - 128
     - 300
     - 1
     - ``make flow``, the bank of the sensor

Self-checking bench
-------------------

``benches/verilog/seq_bench.sv`` runs the sequencer at 100 MHz around the
real-number channel model for two frames. The first starts at 40 ns and the
second on the next whole microsecond after the first has ended (6 us for the
channel variant). The model reads ``tests/cases/model_tt.params``. ``make
seq-bench`` builds the bench once for each variant, runs the six builds one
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
frames. The expectation carries each column's hold state from frame to frame:
CR starts empty and then at the last frame's crowbar level, and
``sample_s_coupling`` of its step at the reset sample reaches CS
(tests/test_seq_bench.tcl has a known answer with a coupling of 0.01).

The tolerance is the settling that the model's output pole leaves in a read
pair, because the expectation is the settled output. Each read comes 9 x
SCAN_HOLD clocks (90 ns at SCAN_HOLD 1) after the last switch change, and no
output step exceeds the 0.7 V output range, so the tolerance is 2 x 0.7 V x
exp(-90 ns / out_tau) plus 0.01 mV of rounding. With the parameters of
``tests/cases/model_tt.params`` the bench prints 0.011 mV, and 0.010 mV for
hold10. A parameter file whose pole would take the tolerance past 1 mV stops
the bench instead of widening it.

On 1d4a912, ``make seq-bench`` made 134330 checks (6633 on the channel
variant, 70693 on the bank) with no failure, in 7 s of CPU time.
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
whose flops also start at X, as a real register powers up anywhere. The gate
netlists hold as many flops as the RTL (28 for the channel variant, 281 for
the bank). The latches inside the clock gates are not watched. They are not
reset, and they load their enable on every low clock phase, so they are known
half a clock after the enables are. A missing Yosys, kit or flop stops the
build, and no figure is printed.

``make seq-reset`` prints one line for each of the twelve runs and then the sums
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
     - runs made, 12

The output flops count in both sums, so an unreset control shows in both. From
a clean build the test takes about 5 s, most of it in Yosys and in reading the
Liberty, and 0.3 s once the builds exist.

``tests/test_seq_reset.tcl`` runs the test on a clean copy of the sources and
on copies patched to leave strobe (``tests/cases/reset_leaves_strobe.patch``),
count (``reset_leaves_count.patch``), column (``reset_leaves_column.patch``)
or phase (the planted fault below) out of the reset. Each RTL run must report
exactly the bits left out, and each gate run at least one.

Comparison with the ungated sequencer
-------------------------------------

``benches/verilog/seq_compare.sv`` runs a build beside
``tests/cases/sequencer_ungated.sv``, the sequencer of commit 29eeb5a before
its clock gates, with both on the same clock and inputs. The stimulus is one
frame from a short start pulse, twelve start pulses of random length and
spacing (some of them inside a frame), two resets asserted and released
between edges during the scan, and frames back to back under a start held
high. The random draws come from a fixed seed. In RTL the outputs of the two
are compared just before every rising edge and 1 ps after every change of
either, and both must change as often. ``make seq-compare`` runs every
variant and ends with ``mismatches`` and ``compared`` summed over them. On
1d4a912 it reported no mismatch in 72101 comparisons, 27709 of them on the
bank, in about 15 s.

``tests/test_seq_compare.tcl`` runs it on a clean copy and on two patched
copies. With ``tests/cases/gate_misses_crowbar.patch`` the column gates open
for select changes alone, and with the planted crowbar fault the crowbar
closes a clock early. Both must show mismatches.

The flow runs the same bench on its routed netlist (below), where the netlist's
outputs come a clock-to-output delay after the edge, so gates are compared
once a clock and the inputs change within 2 ns of a rising edge, as the
constraints' input delay allows.

Planted faults
--------------

``tests/faults/crowbar_on_strobe.patch`` moves the crowbar onto the edge of
read 1's strobe, one clock early, so read 1 is taken while the crowbar
switches. On a copy of 1d4a912 with the patch applied, ``make seq-bench``
reported 8712 failures over the six variants (144 on the channel variant,
4608 on the bank), starting with the crowbar closing before read 1 and a
switch change on the strobe edge.

``tests/faults/phase_reset_dropped.patch`` takes ``phase <= IDLE`` out of the
reset branch. In the same kind of copy ``make seq-reset`` reported 571
unknown flop bits (3 in each RTL run, 25 to 278 in gates, where the unknown
phase never clears) and 476 unknown outputs, all of them in gates. The
sequencer bench passes on it, so the fault is aimed at the row
sequencer_reset_state.

Logic power
-----------

``make flow`` takes the bank build (128 columns) through the kit's stock
OpenROAD flow on sg13g2_stdcell, timed at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty with a 5% derate, and then measures its power from
switching activity. ``flow/power.tcl`` writes the routed netlist without its
fill cells and an SDF of the typical corner from the flow's own parasitics.
Icarus runs that netlist in ``benches/verilog/seq_compare.sv`` beside the
ungated reference, and the VCD covers two whole frames under a start held high,
from one frame reset to the next but one (61.46 us at 100 MHz). OpenSTA then
reads the VCD (``read_vcd -scope seq_compare/dut``) and reports the power at
the kit's typical (1.2 V, 25 C), slow and fast Liberty. The bench prints the
typical one as ``logic_power_mw``, the figure of the row logic_power (at most
0.5 mW). Frames back to back are the bank's busiest use, because a wait between
frames clocks only the counter.

The flow fails when the netlist leaves its reference on any clock, when
Icarus reports an SDF error, when any pin takes its activity from anything
but the VCD, or when a report cannot be read. Everything it writes stays under
``build/flow``, the VCD (about 12 MB) included.

On 1d4a912, ``signoff sim signoff/watcds.toml seq_flow --corner tt`` reported
the following for the bank. The flow took 377 s of wall time with
NUM_CORES = 2, 300 s of it in detailed routing, and the activity run and its
reports 11 s more. The activity came from the VCD on all 7931 pins, and the
netlist matched its reference in 23921 comparisons. A run with the core
utilization at 30% instead of 40% took 372 s, and detailed routing as long,
so the floorplan stays.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Row
   * - Logic power, typical (``logic_power_mw``)
     - 0.263 mW
     - at most 0.5 mW
   * - Logic power, slow
     - 0.212 mW
     -
   * - Logic power, fast
     - 0.324 mW
     -
   * - Worst setup slack (slow corner)
     - 2.32 ns
     - at least 0
   * - Worst hold slack (fast corner)
     - 0.15 ns
     - at least 0
   * - Violations after routing
     - 0
     - at most 0

At typical, half of the power (0.129 mW) falls in the clock group, that is in
the free-running tree, the gates' clock pins and the trees behind open gates,
0.076 mW in the flops and gates themselves, and 0.059 mW in the logic. Before
the clock gates, the flow's default activity gave 1.26 mW (slow) to 1.94 mW
(fast) at 64 columns, about 27 uW a column, and it counted the clock pins of
every flop on every edge, as the hardware did.

``make flow FLOW_SEQUENCER=channel`` runs the same flow on another variant,
and ``tclsh flow/sequencer.tcl`` takes any parameter list.
