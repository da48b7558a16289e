Model records
=============

Two sweeps are too long for CI on transistors, so they run on the real-number
channel model behind the real sequencer, as make targets outside CI. Each
target rebuilds its runner in ``benches/verilog/``, writes its table and a
short record into ``build/records/`` and prints the record. A run that fails is
recorded too, with its reason, and the target then exits non-zero.

Every figure below comes from the model, not from the schematic or the
extracted strip. Both records were run on commit 6741f48, with the parameters
that the model bench fitted at tt on f9a760d with the 22 um strip
(``tests/cases/model_tt.params``, whose first line names the run that wrote
it). The model's hold capacitors start empty, as the transistor decks' do, so
every column's first CR step (0 V to the reset level) reaches CS through the
fitted coupling (0.00142), as in the first frame of the transistor decks.

Transfer
--------

``make model-transfer`` reads one row of 301 columns, with exposures from 0 to
3 times the saturation charge in steps of 0.01. The line is fitted by least
squares from dark to 0.9 of the saturation charge, and its largest deviation is
given as a percentage of the full swing, which is the output span of the whole
sweep. The swing within 1% is found as in the linearity bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - read pairs
     - 301
   * - dark output
     - 5.72 mV
   * - slope of the fitted line
     - 542.7 mV per saturation charge
   * - largest deviation up to 0.9 of saturation
     - 0.32% of the full swing
   * - full swing
     - 637.4 mV
   * - swing within 1% of a best-fit line
     - 537.9 mV

The parameters of 46866ca (62 um strip, no coupling term), run on d1efda0,
gave 6.23 mV, 544.8 mV, 0.29%, 640.3 mV and 540.0 mV, and those of 23b6b07
gave 6.05 mV, 545.0 mV, 0.29%, 640.7 mV and 540.4 mV. The tt fit of 46866ca
differs from 23b6b07's in its read path parameters, after the
readout deck was changed to give every column levels over the whole range
(doc/design_notes.rst).

FPN row
-------

``make model-fpn`` reads a dark row of 256 columns. Each column gets its own
follower offsets and its own charge injection residue on the signal hold node,
drawn with a fixed seed. The spreads are those that the fpn bench printed at tt
in the clean-clone CI run of commit 6eb3e5c on the extracted strip, the largest
of its three seeds (``tests/cases/model_fpn.params``). The model holds one
offset pair per slice of the strip, so the runner writes each column's pair
into its slice's place before the column is selected.

The draws are given at the output, so the target first measures how each one
gets there. It reads the row once with the nominal offsets and a step of 1 mV
in every fourth strip of four: on CS in the second, on the s follower's offset
in the third and on the r follower's in the fourth. For read 1 and for the
delta-difference output it then fits one level for each slice and one gain for
each step. The second run draws the row and divides each draw by its gain. At
tt the pedestal on CS reaches the output with -0.7736, and the offsets reach
read 1 with -0.9960 (s) and 0.9035 (r), because the s follower follows 0.10 of
bus_r. The record of 23b6b07 divided the residue by the linear read gain of
0.889 instead, which leaves out the followers' curvature and the s follower's
coupling to bus_r, so its residue was 13% small and its delta-difference sigma
(0.207 mV) and reduction (17.29 dB) were off.

The record also gives the sample sigma of what was drawn, referred to the
output through the measured gains.

.. list-table::
   :header-rows: 1

   * - Figure
     - Intended
     - Drawn
     - Over the row
   * - read 1 sigma
     - 1.56 mV
     - 1.506 mV
     - 1.504 mV
   * - delta-difference sigma
     - 0.25 mV
     - 0.237 mV
     - 0.237 mV
   * - reduction
     - 15.90 dB
     - 16.06 dB
     - 16.05 dB

A sigma taken over 256 columns has a sampling spread of about 4.4%. The draws
came out 3.5% (offsets) and 5.2% (residue) under the intended spreads, and the
row reproduces its draws to 0.2%. The model removes the follower offsets
entirely, so only the residue is left after the crowbar. The reduction of
16.05 dB lies in the range that the fpn bench printed at tt on the extracted
62 um strip in the CI run on a69ca68 (16.0 to 19.1 dB over three seeds) and
just below the range on the extracted 22 um array in the CI run on e547412
(16.2 to 16.9 dB).
