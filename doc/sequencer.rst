Sequencer benches
=================

The sequencer (``rtl/sequencer.sv``) runs each frame as a frame reset, an
integration, the row's signal and reset samples, and a scan that reads every
column twice, before and after its crowbar closes. Two Icarus benches check it
in isolation from the analog channel. Both run without corners, because no
analog corner bears on the logic.

Self-checking bench
-------------------

``benches/verilog/seq_bench.sv`` runs the sequencer with ``N_COLS = 4``,
``INT_CYCLES = 300`` and ``SCAN_HOLD = 1`` at 100 MHz around the real-number
channel model, for two frames started at 40 ns and 6 us. The model reads
``tests/cases/model_tt.params``. ``make seq-bench`` builds and runs it, and it
ends with ``failures = N`` and ``checks = M``. Each failure is printed with its
time and reason.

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
     - one sel[k] at a time, in order 0 to N-1, each for exactly 20 clocks, with
       sel[k+1] rising on the edge where sel[k] falls
   * - crowbar
     - cb[k] only while sel[k] is high and only after read 1 of column k, held
       through read 2
   * - strobes
     - two per column, at clocks 9 and 19, one clock long, with no sel or cb
       change on their own edge and a change on the next one
   * - parked state
     - park high exactly when no sel[k] is high, which includes the time
       between rows and frames
   * - end of run
     - both frames finished and 16 strobes seen

Each read pair is compared with the delta-difference output that the model's
equations give from the same parameter file. The bench evaluates those
equations itself, at the window lengths that the sequence checks hold, so a
model that does not follow its own parameters fails here, and a change to the
model's equations must be followed in the bench. The exposures
are 0, 0.3, 0.6 and 0.9 of the saturation charge on columns 0 to 3 in the first
frame and 0.75, 0.45, 0.15 and 0 in the second. Every read must lie within the
tolerance of its expectation, the two dark reads within 3 mV of the dark level,
and the outputs must rise with exposure across both frames.

The tolerance is the settling that the model's output pole leaves in a read
pair, because the expectation is the settled output. Each read comes 90 ns
after the last switch change, and no output step exceeds the 0.7 V output range,
so the tolerance is 2 x 0.7 V x exp(-90 ns / out_tau) plus 0.01 mV of rounding.
That is 0.074 mV with the tt value of out_tau (9 ns). A parameter file whose
pole would take the tolerance past 1 mV stops the bench instead of widening it.

Reset test
----------

``benches/verilog/seq_reset.sv`` starts the sequencer with every flop unknown,
as Icarus leaves them, and first makes sure that the outputs are unknown. It
then holds rst_n low for four clocks with the clock running and start low,
releases it, and samples every output bit at the assertion, on each clock of
the reset, at the release and on six clocks after it. ``make seq-reset`` prints
the number of output bits that were X or Z at any sample as
``unknown_outputs``.

``tests/test_seq_reset.tcl`` runs the test on a clean copy of the sources and
on a copy patched with ``tests/cases/reset_leaves_strobe.patch``, whose reset
no longer clears strobe. The second copy must report at least one unknown
output.

Planted fault
-------------

``tests/faults/crowbar_on_strobe.patch`` moves the crowbar onto the edge of
read 1's strobe, one clock early, so read 1 is taken while the crowbar
switches. The bench reports 144 failures on it, starting with the crowbar
closing before read 1 and a switch change on the strobe edge.
