Model records
=============

Two sweeps are too long for CI on transistors, so they run on the real-number
channel model behind the real sequencer, as make targets outside CI. Each
target rebuilds its runner in ``benches/verilog/``, writes its table and a
short record into ``build/records/`` and prints the record. A run that fails is
recorded too, with its reason, and the target then exits non-zero.

Every figure below comes from the model, not from the schematic or the
extracted strip. Both records were run on commit 70568e9, with the parameters
that the model bench fitted at tt (``tests/cases/model_tt.params``, whose first
line names the run that wrote it). The transfer record gave the same figures as
its earlier run on 23b6b07.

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
     - 6.05 mV
   * - slope of the fitted line
     - 545.0 mV per saturation charge
   * - largest deviation up to 0.9 of saturation
     - 0.29% of the full swing
   * - full swing
     - 640.7 mV
   * - swing within 1% of a best-fit line
     - 540.4 mV

FPN row
-------

``make model-fpn`` reads a dark row of 256 columns. Each column gets its own
follower offsets and its own charge injection residue on the signal hold node,
drawn with a fixed seed. The spreads are those that the fpn bench printed at tt
in the clean-clone CI run of commit 6eb3e5c on the extracted strip, the largest
of its three seeds (``tests/cases/model_fpn.params``). The model holds one
offset pair per slice of the strip, so the runner writes each column's pair
into its slice's place before the column is selected.

The residue is drawn on CS, but its spread is given at the output, so the
target first measures the gain from CS to the delta-difference output. It
reads the row once with the nominal offsets and a 1 mV pedestal on CS in every
other strip of four, and fits one dark level for each slice and one gain. The
second run draws the row and divides the residue by that gain. At tt the gain
is -0.7745 (a pedestal on CS lowers read 1). The record of 23b6b07 divided by
the linear read gain of 0.889 instead, which leaves out the followers'
curvature and the s follower's coupling to bus_r, so its residue was 13% small
and its delta-difference sigma (0.207 mV) and reduction (17.29 dB) were off.

The record also gives the sample sigma of what was drawn, referred to the
output: the read-1 offsets, and the pedestals times the gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Intended
     - Drawn
     - Over the row
   * - DDS gain of a pedestal on CS
     -
     -
     - -0.7745
   * - read 1 sigma
     - 1.56 mV
     - 1.506 mV
     - 1.514 mV
   * - delta-difference sigma
     - 0.25 mV
     - 0.237 mV
     - 0.237 mV
   * - reduction
     - 15.90 dB
     - 16.06 dB
     - 16.10 dB

A sigma taken over 256 columns has a sampling spread of about 4.4%. The draws
came out 3.5% (offsets) and 5.2% (residue) under the intended spreads, and the
row reproduces its draws: the delta-difference sigma matches the drawn one to
0.1%, and read 1 lies 0.5% above its drawn offsets because the residue adds to
it. The model removes the follower offsets entirely, so only the residue is left
after the crowbar. The reduction of 16.1 dB lies in the range that the fpn bench
printed at tt on the extracted strip (16.0 to 19.1 dB over three seeds).
