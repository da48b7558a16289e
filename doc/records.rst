Model records
=============

Two sweeps are too long for CI on transistors, so they run on the real-number
channel model behind the real sequencer, as make targets outside CI. Each
target rebuilds its runner in ``benches/verilog/``, writes its table and a
short record into ``build/records/`` and prints the record. A run that fails is
recorded too, with its reason, and the target then exits non-zero.

Every figure below comes from the model, not from the schematic or the
extracted strip. The runs used commit 23b6b07, with the parameters that the
model bench fitted at tt (``tests/cases/model_tt.params``, whose first line
names the run that wrote it).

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

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn
     - Over the row
   * - read 1 sigma
     - 1.56 mV
     - 1.512 mV
   * - delta-difference sigma
     - 0.25 mV
     - 0.207 mV
   * - reduction
     -
     - 17.29 dB

A sigma taken over 256 columns has a sampling spread of about 4.4%. Read 1
lies within it of what was drawn. The delta-difference sigma comes out 17%
low, more than the sampling spread explains. The runner refers the residue
to the output through the crowbar's weighted follower gain and leaves out the
followers' curvature and the s follower's coupling to bus_r, which the fitted
tt parameters now hold. That is the likely cause, but it was not traced
further. The
model removes the follower offsets entirely, and only that residue is left.
