watcds column readout channel
=============================

watcds reads one row of 3T photodiode pixels column by column and drives a
single-ended output for the column converter. It is built on IHP SG13G2: the
analog part on sg13_hv devices from AVDD, the sequencer on sg13g2_stdcell
from VDDL. Each column holds its pixel's signal and reset levels on two 1 pF
MIM capacitors (CS and CR) and is read twice through its own PMOS follower
pair and a shared resistive subtractor, so that the converter can remove the
column's own offset without trim.

How it works
------------

A row is read in three steps. The row select puts each pixel's follower on
its column line, and the column samples the signal level onto CS (``shs``).
The pixel is then reset with the row still selected, and the reset level is
sampled onto CR (``shr``) before the reset is released, so an overexposed
pixel cannot droop into it. During the scan each column in turn connects its
follower pair to the two buses (``sel[k]``), and the subtractor gives

    out = VREF + (bus_r - bus_s)

The first read (read 1) carries the signal minus the reset level, plus the
difference of the two followers' offsets. The crowbar switch (``cb[k]``) then
shorts CS to CR, so both followers see the same gate voltage, and the second
read (read 2) carries the offset alone. The converter takes read 1 minus
read 2, which is delta-difference sampling (DDS). The follower pair's
threshold mismatch, which plain correlated double sampling leaves in the image
as vertical stripes, cancels.

As an example, the channel bench at tt (extracted strip, commit 4b87119)
reads column 2, exposed to 0.6 of the saturation charge, at 1.847 V in read 1
and 1.512 V in read 2, so the converter sees 335 mV. In the same run the dark
column gives 6 mV and the saturated one 644 mV.

.. image:: reads.png

The two reads of one column. The strobe marks each read, one clock ahead of
the switch change that follows it: the crowbar closes one clock after read 1,
and read 2 is taken with it still closed.

Between rows the buses are parked at their dark level, so the output waits
near VREF and the first column of a row starts from a settled loop. Each
follower source carries a 1.5 uA hold current, so a column's select kick does
not depend on how long it waited.

Pins
----

The top level is ``channel`` in cells/channel.spice (one strip of four
columns); ``channel16`` has sixteen. The sequencer is ``sequencer`` in
rtl/sequencer.sv.

=================================  =========  ======  ==========================================================
Signal                             Direction  Domain  Description
=================================  =========  ======  ==========================================================
col0 to col3                       in         AVDD    column lines from the pixels (2 pF each)
pix_rst_n, pix_rsel                out        AVDD    row reset (active low, ramped release) and row select
d_rst_n_pix, d_rsel, d_shs, d_shr  in         VDDL    row controls from the sequencer
d_sel0 to d_sel3, d_cb0 to d_cb3   in         VDDL    column select and crowbar from the sequencer
d_park                             in         VDDL    park the buses, high when no column is selected
ibias                              in         AVDD    10 uA bias current into the reference diode
vref                               in         AVDD    output reference, 1.5 V
vrst                               in         AVDD    pixel reset level, 2.5 V
out                                out        AVDD    out = VREF + (bus_r - bus_s), 5 pF load
bus_s, bus_r                       inout      AVDD    near ends of the bank buses (cells/bank_bus.spice)
load_s, load_r, sub_s, sub_r       inout      AVDD    tied to bus_s and bus_r (the benches put ammeters between)
avdd, vddl, vss                    supply             3.3 V analog, 1.2 V logic, ground
=================================  =========  ======  ==========================================================

==========  =========  ======  ==========================================================
Sequencer   Direction  Domain  Description
==========  =========  ======  ==========================================================
clk         in         VDDL    100 MHz clock, every output changes on its rising edge
rst_n       in         VDDL    asynchronous reset, active low, all outputs defined
start       in         VDDL    high in idle starts one frame
rst_n_pix   out        VDDL    pixel reset, active low
rsel        out        VDDL    row select
shs, shr    out        VDDL    signal and reset sample
sel[N-1:0]  out        VDDL    column select, one at a time
cb[N-1:0]   out        VDDL    crowbar, per column
park        out        VDDL    high when no column is selected
strobe      out        VDDL    converter strobe, read 1 and read 2 of each column
==========  =========  ======  ==========================================================

Parameters: N_COLS (columns), INT_CYCLES (integration in clocks) and
SCAN_HOLD (stretches only the column scan, for the settling reference).

Operating conditions
--------------------

====================================  ====  ===  ====  ====
Parameter                             Min   Typ  Max   Unit
====================================  ====  ===  ====  ====
AVDD                                  3.0   3.3  3.6   V
VDDL                                  1.08  1.2  1.32  V
Temperature                           -20   27   85    C
VRST                                        2.5        V
VREF                                        1.5        V
IBIAS                                       10         uA
Clock                                       100        MHz
Pixel period (one column, two reads)        200        ns
Output load                                 5          pF
Saturation charge on the photodiode         14         fC
====================================  ====  ===  ====  ====

Timing
------

Every control leaves the sequencer on a rising clock edge. A frame starts when
``start`` is seen high in idle. Counts are clocks of 10 ns.

.. code-block:: text

   phase      | frame reset | integration | signal | gap | row reset | reset level | scan
   clocks     | 50          | INT_CYCLES  | 100    | 1   | 30        | 22          | 20 per column
   rst_n_pix  ‾\____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   rsel       _/‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
   shs        ________________________________/‾‾‾‾‾‾‾\_____________________________________________
   shr        ____________________________________________/‾‾‾‾‾‾‾‾\_____________________________
   park       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________

The row select falls two clocks before the frame reset ends, so the pixel
follower starts from the same state at every release. ``shr`` falls two
clocks before the row reset ends, and ``rsel`` stays high for 21 clocks of the
reset-level phase while the ramped release completes.

.. code-block:: text

   clock      0         9    10        19   0 (column k+1)
   sel[k]     /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
   cb[k]      _______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
   strobe     __________/‾‾‾‾\_________/‾‾‾‾\_______
   sel[k+1]   ______________________________/‾‾‾‾‾‾‾
                        read 1 (90 ns)  read 2 (190 ns)

The crowbar of a column is decoded from its own select, so no column's
crowbar can close while its capacitors hold an unread sample, and it stays
closed through read 2. The next column's select rises on the edge where this
column's select and crowbar fall.

Curves
------

Every curve below was drawn by ``make plots`` (doc/plots.tcl, gnuplot) from
the tt runs that ``make datasheet-runs`` made at commit 4b87119, except the
loop gain, which was drawn from an ``ota_ac`` run at tt on 70612e2 after the
loop moved onto the real read path. Each plot's title names its bench, run
folder and commit.

.. image:: transfer.png

The DDS output rises by about 0.5 V per saturation charge from a dark level of
a few mV. The best-fit line holds to within 1% of the span up to the dashed
marker, which sets the saturation swing (539 mV at 3.0 V here). Beyond it the
output bends towards its saturated level.

.. image:: fpn.png

The dark output of 16 Monte Carlo columns about the row mean, read 1 alone and
read 1 minus read 2. The follower pair's threshold mismatch is in read 1 and
cancels in the difference. In this sample the spread falls from 1.33 mV to
0.17 mV, a reduction of 17.7 dB.

.. image:: noise.png

The read path's output noise density at 85 C, and the same density times
2|sin(pi f T)|. Integrated, the weighted curve gives the continuous-time noise
of read 1 minus read 2, since the 1/f part is common to both reads and the
white part adds twice.

.. image:: loop_gain.png

The subtractor's loop gain at the dark point with the resistor network and
5 pF as load, found by voltage and current injection without breaking the
loop. The buses are driven by the real read path: the extracted strip with
column 0 selected and its hold nodes at their sampled levels, the bus loads,
the park path and the bias. The unity-gain frequency is 20.7 MHz with
77.1 degrees of phase margin.

.. image:: strip.png

The drawn strip of four column slices at a 22 um pitch over the end cell: CS
above the axis and CR mirrored below it, vss shields on TopMetal1 between the
slices' plates, the buses on TopMetal2 along the axis and vss fill at both
ends. The devices lie under the plates, with the follower pair in common
centroid across the axis (layout/strip.tcl and layout/slice.tcl,
doc/strip.png.txt names the commit).

Model and sequencer
-------------------

``model/channel.sv`` is a real-number SystemVerilog model of the whole
channel with the same controls, for system simulation in Icarus. Its
parameters are fitted from short block runs at each corner by the model bench,
which then compares the model with the transistor channel (doc/model.rst).
Sweeps too long for transistors run on it as make targets (doc/records.rst).
The sequencer is checked by a self-checking Icarus bench around the model and
a reset test (doc/sequencer.rst) on every build that the benches and the
flow use, the reset test in RTL and in gates, and ``flow/sequencer.tcl`` takes
it through the kit's stock OpenROAD flow at 128 columns, a bank.

Results
-------

Every row of the specification at every corner, with the netlist that the
figure comes from. Every figure comes from the clean-clone CI run on commit
e547412 (``signoff run`` on signoff/watcds.toml, signoff/strip.toml and
signoff/array.toml, each SIGNOFF PASS). The strip and the array are the
22 um slices' extractions with their fill, and every read bench has the
bank's bus line. Mismatch rows give the range over three fixed seeds.

===================================================  ====  ============  ============  ============  ============  ===============  ======
Parameter                                            Unit  Limit         tt            ss_cold       ff_hot        Source           Status
===================================================  ====  ============  ============  ============  ============  ===============  ======
Dark column FPN after DDS, 3.0 V                     mV    at most 1     0.20 to 0.24  0.19 to 0.24  0.20 to 0.22  extracted array  met
FPN reduction against no crowbar, 3.0 V              dB    at least 12   16.2 to 16.9  16.7 to 17.5  15.6 to 15.9  extracted array  met
Saturation swing within 1%, 3.0 V                    mV    at least 350  537           524           475           extracted array  met
Readout noise of both reads, 85 C (1)                uV    at most 250   217           228           204           schematic        met
Read settling error at 90 ns (2)                     mV    at most 1     0.169         0.161         0.510         extracted strip  met
OTA phase margin on the real read path (3)           deg   at least 55   77.2          84.2          65.8          extracted strip  met
Power, 3.3 V (4)                                     mW    at most 4     3.34                                      extracted strip  met
Saturated minus dark DDS output                      mV    at least 350  636           612           606           extracted strip  met
Model against transistors (5)                        mV    at most 3     1.56          1.39          2.01          model            met
Sequencer bench failures (6)                               at most 0     0                                         logic            met
Sequencer reset, unknown outputs (6)                       at most 0     0                                         logic            met
Sequencer setup slack, 128 columns (7)               ns    at least 0    2.32                                      routed           met
Sequencer hold slack, 128 columns (7)                ns    at least 0    0.15                                      routed           met
Sequencer routing violations (7)                           at most 0     0                                         routed           met
10 times minus 3 times saturation (8)                mV    at least -5   -0.44         -0.42         -0.42         extracted strip  met
Read after a neighbour against after 20 us idle (8)  mV    at most 0.3   0.003         0.001         0.002         extracted strip  met
Sequencer reset, unknown flops (8)                         at most 0     0                                         logic            met
Sequencer power, 128 columns, 100 MHz (7, 8)         mW    at most 0.5   0.263                                     routed           met
Model, read 1 (8)                                    mV    at most 3     1.34          1.33          2.21          model            met
Model, read 2 (8)                                    mV    at most 1.5   0.37          0.35          0.36          model            met
Model, 1.1 of saturation (8)                         mV    at most 3     0.19          1.44          1.82          model            met
Farthest against nearest column (8)                  %     at most 0.5   0.16          0.13          0.20          extracted strip  met
Hold-node coupling, strip and array (8)              fF    at most 0.03  0.028                                     extracted        met
Column pitch of the array (8)                        um    at most 22    22.0                                      drawn array      met
FPN reduction, stretch                               dB    at least 20   16.2 to 16.9  16.7 to 17.5  15.6 to 15.9  extracted array  missed
Readout noise, stretch                               uV    at most 200   217           228           204           schematic        missed
===================================================  ====  ============  ============  ============  ============  ===============  ======

Notes:

1. An estimate from .noise of the sampling and read phases plus the sampled
   kT/C of CS and CR, and the crowbar's noise in read 2. Reset kT/C of the
   pixel is excluded. The read gain and the noise at the hold capacitors are
   in the next table.
2. The raw difference from a reference copy with a ten times longer scan
   (0.477 mV at most, at ff_hot) plus a bound for the part of the two copies'
   hold-node difference that can reach the output (0.033 mV at ff_hot). The
   bound takes the common-mode gain at a saturated read 1 (0.013 to 0.025).
3. The worst of a dark, a bright and a parked read, with the extracted strip,
   bank line, bus loads, park path and bias driving the subtractor. The design
   target of 60 degrees holds at every corner.
4. One active column and the shared path, the worst of a dark, a saturated
   and a parked period. It includes the current that VREF and VRST must take
   or give (0.07 to 0.10 mW) and the strip's three idle columns. The
   sequencer's logic has a row of its own, and the power of a whole bank is
   in the next table.
5. The largest difference in the DDS output between the model, with the
   parameters that the model bench fitted from block runs at the same corner,
   and the transistor channel with the extracted strip, over eight reads of
   six exposures from dark to 0.9 of the saturation charge (the model bench).
6. Icarus, where no analog corner bears on the logic (the seq_bench and
   seq_reset benches, ``make seq-bench`` and ``make seq-reset``): 134330
   checks on six builds, and 1134 flop bits and every output watched in RTL and on the
   sg13g2_stdcell netlist.
7. The stock OpenROAD flow on sg13g2_stdcell with the slow and fast Liberty
   corners and a 5% derate (the seq_flow bench, ``make flow``), on the
   128-column build. Setup is worst at the slow corner, hold at the fast one.
   The power is the kit's typical corner with every pin's switching activity
   from a gate-level run of two frames.
8. Rows of the project's own: the eclipse check of the channel bench within its
   second frame, the select kick's dependence on how long a column waited (the
   idle bench), the reset test's flop count, the bank's logic power, the
   model's reads on their own and at the knee, the near and far columns of
   the bank's line (the near_far bench), and the drawn slice's hold-node
   coupling and pitch (signoff/strip.toml, signoff/array.toml).

A bank of columns
-----------------

One output, with its bus loads, park path and subtractor, serves a bank of
128 columns. The two buses run along the bank, and the column farthest from
the output sees the whole bus resistance in series with the subtractor's input
resistor, so its read gain is lower than the nearest column's by about 1.5%
for every 100 ohm. Each bus is drawn on TopMetal2, 3 um wide between vss
shields, at the 22 um pitch, which is 0.106 ohm a column and 13.6 ohm over the
bank, against 33 ohm for a 0.5% gain budget. The channel benches model each
bus as a line of eight RC segments with the bank's other columns' select
switches (the kit's transistors, off) and wire filling the 3 pF total, and
put the columns under test at the far end. The near_far row reads a pixel at
0.9 of the saturation charge at the nearest and the farthest column (results
above).

Neighbouring banks must be mirrored, so that every seam between two banks
joins two far ends and the gain has no step there.

========================================  =============  ===========================================
Bank line figure                          Value          Source
========================================  =============  ===========================================
Columns in a bank                         128
Pitch                                     22 um          the drawn array (row slice_pitch)
Bus sheet resistance                      0.0145 ohm/sq  TopMetal2 (the kit's ITF gives 0.011)
Nearest to farthest column                13.5 ohm       127 pitches of 0.106 ohm
Select switches of a column, off          14.4 fF        kit models at 2.35 V, junctions of the 62 um strip's extraction
Wire a column                             9.0 fF         the rest of the 3 pF estimate
Bus wiring of a drawn column              23.7 fF        extraction of the 22 um array, not yet in the line
========================================  =============  ===========================================

A minimum-width bus would cost far more. With the line set to 640 ohm from
end to end, ota_ac read the bright point's output 7.5% to 13% closer to VREF,
and a phase margin of 74.4, 82.2 and 61.8 degrees at tt, ss_cold and ff_hot,
against 77.1, 84.2 and 65.5 on the TopMetal2 bus (single ``signoff sim`` runs
on the 62 um strip, commit 90337bd).

A bank holds 128 x 4 x 17 x 19.55 um2 = 170,163 um2 of MIM in its hold capacitors.
The kit recommends at most 174,800 um2 of MIM on a chip (rule MIM.gR), about
131 columns. With the OTA's three MIM capacitors (5,572 um2) one bank and its
output stage come to 175,735 um2, 935 um2 over the rule, until the OTA's bias
filter becomes a MOS capacitor (design review, RR3). A sensor wider than one
bank uses several banks, each with its own output, and needs the foundry's
consent for the MIM area beyond the rule.

Power of a bank
---------------

One output serves a bank of 128 columns. The power bench measures the active
path (one column read, the strip's three other columns, bias, bus loads, park
path, subtractor and references) and, on an idle strip of its own, the power
of a column that is not read. The logic's figure is the flow's, because the
benches drive the analog part from sources that draw nothing from VDDL. All
at tt, from the CI run on e547412.

==========================================================  =====  ==========
Part                                                        mW     Source
==========================================================  =====  ==========
Active column and shared path, worst period, 3.3 V          3.34   power
124 more idle columns (0.045 mW each), 3.3 V                5.61   power
Sequencer, 128 columns, 100 MHz, 1.2 V                      0.263  seq_flow
Bank, with the logic at its row's limit (0.5 mW)            9.45   power
==========================================================  =====  ==========

Note that the idle columns' sinks draw more than the active path, because
every column keeps its 10 uA sink on through the whole row. With the logic's
routed figure in place of its limit the bank comes to 9.22 mW.

Read gain and noise at the hold capacitors
------------------------------------------

The noise row is taken at the output. The read path from a hold capacitor to
the output has a gain below 1 (the follower pair, the select switch and the
subtractor's input resistors), so the same noise is larger when referred to
the hold capacitors, where the signal charge sits. The noise bench measures the
gain with a 1 kHz ``.ac`` point at the dark level and prints the total both
ways. Corners are from the CI run on e547412, crossings from
``signoff sim crossings/crossings.toml noise`` on 6511d2a with the 62 um
strip, not rerun on the 22 um slice (doc/crossings.rst). All at 85 C.

=================  =========  ===============  ====================
Corner             Read gain  Output (uV rms)  Hold capacitors (uV)
=================  =========  ===============  ====================
tt                 0.715      217              303
ss_cold            0.746      228              305
ff_hot             0.664      204              308
ss_cold_3v6        0.766      230              301
ff_hot_3v0         0.651      203              311
ss_bcs_cold_3v0    0.618      201              325
ff_wcs_hot_3v6     0.786      236              300
=================  =========  ===============  ====================

The gain spreads from 0.62 to 0.79 at 85 C and reaches 0.83 at ss_cold_3v6 and
-20 C. A converter behind the channel sees the output figures. A sensor-level
noise budget that starts at the photodiode should use the hold-capacitor
figures and the pixel's own conversion gain.

Memory from row to row
----------------------

CS lies over CR in the 22 um slice, and the extraction gives 0.82 fF from hs
to hr and 0.73 fF from hs to fr within a slice. When CR takes the reset level,
0.13 to 0.16% of its step reaches the CS sampled just before it (the model
bench's ``sample_s_coupling``: 0.00142 at tt, 0.00130 at ss_cold, 0.00156 at
ff_hot, doc/model.rst). CR steps from the crowbar level that the column's last
row left, which lies about half of that row's held signal below the reset
level. A row read after a saturated one in the same column therefore reads
about 0.5 mV low at the output, about 0.08% of the span, an estimate from the
fitted coupling and a held signal of about 0.85 V, not a bench figure. After
power-up the hold capacitors are empty and CR steps by its whole level, so
the first row reads 1.6 to 2.0 mV low on read 1 at ff_hot (the comparison
deck's first frame against a second frame at the same exposures,
doc/design_notes.rst). The model carries the term, so the model rows include
both cases.
