Model records
=============

Two sweeps are too long for CI on transistors, so they run on the real-number
channel model behind the real sequencer, as make targets outside CI. Each
target rebuilds its runner in ``benches/verilog/``, writes its table and a
short record into ``build/records/`` and prints the record. A run that fails is
recorded too, with its reason, and the target then exits non-zero.

Every figure below comes from the model, not from the schematic or the
extracted strip. The runs used commit 21847dd, where
``tests/cases/model_tt.params`` still holds hand-set starting values rather
than values from the model bench, so the figures describe the model as set up
by hand. They must be run again once the model bench writes that file.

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
     - 8.14 mV
   * - slope of the fitted line
     - 638.9 mV per saturation charge
   * - largest deviation up to 0.9 of saturation
     - 0.55% of the full swing
   * - full swing
     - 751.4 mV
   * - swing within 1% of a best-fit line
     - 616.2 mV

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
     - 1.505 mV
   * - delta-difference sigma
     - 0.25 mV
     - 0.237 mV
   * - reduction
     -
     - 16.05 dB

A sigma taken over 256 columns has a sampling spread of about 4.4%, and both
figures lie within 1.2 standard errors of what was drawn. Read 1 carries the
residue as well as the offsets, so its expectation is about 1.58 mV. The
delta-difference step removes the follower offsets entirely in the model, and
only the drawn residue is left.
