Design notes
============

Each entry is a failure met while building the channel, with its cause and the
fix. Figures name the run that produced them.

Column read through a stand-in subtractor
-----------------------------------------

The first column runs used resistors to fixed voltages in place of the
subtractor. Read 2 showed a 19 mV offset on a single column with no mismatch,
because the two buses saw different resistor currents and so the followers ran
at different currents. The real subtractor holds ``inn`` at the level of
``inp``, which balances the two bus currents in the dark. No change to the
column was needed.

Photodiode dark current
-----------------------

The kit junction used as the photodiode (``dantenna``, 5 x 5 um) leaks about
0.26 nA at 2.5 V and 27 C, which discharges the 17 fF node by about 15 mV/us,
and more at 85 C. The leakage comes from the junction model's soft breakdown
term. It is common to every column, so it moves the dark level but not the
column FPN. The benches later dropped this junction model (see the start-up
stall below), so they now have no dark current.

Level shifter output left floating
----------------------------------

An early copy of the level shifter drove only ``out_b``, so ``out`` floated near
0.7 V in the channel and no switch closed. The shifter now has an output
inverter on each side.

Operating point of the 16-column decks
--------------------------------------

The transient decks failed their operating point. Before the first sample every
hold capacitor floats behind open switches, and with 32 such nodes Newton
iteration did not converge. An ``rshunt`` of 1e12 ohm fixed the 4-column deck but
broke the photodiode (below). The transient decks now start with ``uic``, which
is a power-up from zero. The sequencer resets every control within the first
clocks, and the 500 ns frame reset brings every photodiode to VRST before
integration starts.

Photodiode model stalls near 0 V
--------------------------------

A saturated pixel discharges its photodiode until the junction is forward
biased. The kit junction model then stops ngspice with "timestep too small" at
about 0.08 V (seen at 27 C and 85 C, with and without ``rshunt``). The bench
photocurrent now fades below 0.3 V, as ``I = Iph (1 - exp(-(V - 0.2)/50 mV))``,
which stands for the forward-biased junction taking the current over. Above
0.45 V the current is within 1% of Iph, and the column clamp limits the read
long before that.

Two sequencers in one deck
--------------------------

The settle bench first ran the sequencer under test and its SCAN_HOLD=10
reference as two d_cosim instances. ngspice hosts one Icarus run a process, so
the second instance came up with no ports. Both sequencers are now instances of
one bench top (``benches/verilog/sequencer_pair.sv``) in a single d_cosim model.
A second transient in the same deck cannot reuse the Icarus run either, so the
channel bench reads its 10 times saturated pixel in a second frame of the same
transient.

Select switch drop
------------------

The first select switches (PMOS 12/0.4 um) dropped 95 mV at 85 C, which took
the read gain from hold capacitor to output down to 0.65. They are now 36/0.4 um
with an 8/0.45 um NMOS, and the gain is 0.72 (``signoff sim signoff/watcds.toml
noise --corner tt``).

Transient step and the Icarus run
---------------------------------

Raising the largest transient step from 0.2 ns to 0.5 ns halved the 4-column
channel run, but the 16-column fpn deck then spent over ten minutes on its
first 100 ns, and at 1 ns the channel deck printed "time reversal ... in Icarus
Shim VPI". ngspice rejects and repeats steps that the Icarus run has already
passed. Every transient deck keeps a 0.2 ns step.

Noise bench operating point
---------------------------

The noise bench first held the photodiode with 1 uF through 1 kohm and the
hold capacitors through 10 Mohm. When the DC operating point failed, ngspice
fell back to a transient start that stopped long before those time constants,
and the tt run reported a read gain of 0.003 with a plausible-looking total.
The photodiode and the read holds now sit on sources (their own noise is
counted as kT/C), CR of the sampling column gets a noiseless 1 Gohm path, and
the deck stops with an error if the read gain comes out below 0.4. ``tf``
crashed ngspice (signal 11) with its source on a node inside a subcircuit, so
the gain comes from a 1 kHz AC point.

Column clamp floor
------------------

With the clamp copied over a 10 um diode the column floor was 0.73 V, and the
clamp started to take the sink current about 250 mV above that. The swing at
3.0 V was 233 mV (``signoff sim signoff/watcds.toml linearity --corner tt``). A DC
sweep of the pixel and column without the clamp stayed linear down to 0.45 V.
The clamp now sits on 40 kohm of rhigh, its floor is about 0.48 V at tt, and
the swing is 478 mV at tt, 3.0 V.

The floor still moved with the sheet resistance and temperature, and at
ss_cold the swing was 346 mV against 350 mV. The floor is now VREF/3 from an
rhigh divider, taken through a replica of the column clamp at the sink current,
and the clamp is 8/0.5 um. ``signoff sim signoff/watcds.toml linearity --corner
ss_cold`` then gave 527 mV. DC sweeps of one pixel and column slice show the
floor at 0.54 V, 30 to 45 mV above the tap, because the clamp's drain sits at
AVDD while the replica's is on its gate, and a knee of 150 to 185 mV, because
at 10 uA the clamp is in moderate inversion. The floor no longer moves with
the sheet resistance, which is what the swing at ss_cold needed.

Start-up stall at ff_hot and in some mismatch samples
-----------------------------------------------------

With ``uic`` every photodiode started at 0 V, in the region where the kit
junction model stalls. At ff_hot, and in some fixed-seed mismatch samples of the
fpn deck, ngspice then took more than ten minutes for the first 100 ns and the
runs hit their time limit. The transient decks now set every photodiode to
2.5 V with ``.ic``. The fpn deck's first microsecond of sample 1 at tt went from
over ten minutes to 66 s. At ff_hot the kit junction still stopped at 3 ps,
because its inner node behind the series resistance starts at 0 V. The
photodiode is a bench model in the specification, so the benches now use a
plain junction with the kit's area capacitance and saturation current
(``benches/include/photodiode.inc``), without the series resistance and the
breakdown term. With it every bench ran to the end at every corner in the CI
run.

Level shifter at the hardest pairing
------------------------------------

The shifter flips in 1.15 ns (rising input) and 1.24 ns (falling input) at ss,
-20 C, 1.08 V logic and 3.6 V AVDD, with out and out_b crossing at 1.93 V
(``signoff sim signoff/watcds.toml level_shifter --corner ss_cold --at vdd=3.6``).
The pull-downs (10/0.45 um) give 2.6 times the latch load's current there.

Reading beyond saturation
-------------------------

In the first cut the pixel at 10 times the saturation charge read 146 mV below
the one at 3 times at tt (``signoff sim signoff/watcds.toml channel --corner
tt``, printed as sat10x_minus_sat3x_mv). Both signal samples sat on the column
clamp, but the reset sample drooped with the photocurrent during the 200 ns
between reset release and shr falling. The bench compresses exposure into a
4 us window, so its photocurrent is about a thousand times that of a frame of
milliseconds.

We now let shr fall two clocks before the row reset is released, so the reset
level is held while the reset device still conducts and no photocurrent can
pull it down. Holding the reset before release leaves the frame reset's release
feedthrough in the signal sample alone. To keep its spread small, the release
ramps through 50 kohm of rhigh into the 1 pF row line, so most of the reset
device's channel charge drains back to VRST. The same run then gave -0.20 mV,
and the CI run named in the README gives 0.16 to 0.29 mV over the three corners
on the extracted strip. The dark output carries an offset of about 6 mV from
the frame reset's feedthrough.

Dark level after a long idle
----------------------------

The first run of the ``idle`` bench read both dark columns 1.22 mV higher after
20 us of idle than straight after the previous frame, while the 30% and 60%
columns agreed to 0.01 mV (``signoff sim signoff/watcds.toml idle --corner
tt``). The hold nodes showed the signal sample 1.6 mV lower after the idle, and
the photodiode 1.9 mV lower after the frame reset's release. With rsel low the
pixel follower's source floats, and its subthreshold current keeps charging it
at about 80 mV a decade of time. The release feedthrough into pd goes partly
through the follower's gate, so it depended on how long the row had been
unselected. The sequencer now selects the row through the frame reset and
drops rsel two clocks before the release, so the follower's source starts from
the same state at every release.

Crowbar resistance
------------------

The crowbar transmission gate measures 3.3 kohm at the dark hold level and
85 C at tt, 4.9 kohm at ss and 2.5 kohm at ff, not the 1 kohm first assumed.
With CS and CR in series (0.5 pF) its noise corner is near 95 MHz, above the
read path's 26 MHz, so the read path filters little of its kT/C noise, and the
crowbar term of read 2 is 27 to 35 uV (``noise`` bench, crowbar_uv) against the
17 to 26 uV planned. The noise row still holds at every corner. The time
constant is 1.7 to 2.5 ns, which the 90 ns between the crowbar closing and
read 2 covers many times over.

Control-language traps in the decks
-----------------------------------

Three ngspice habits cost runs here. In ``$point.vprobe`` the dot is read as
part of the variable's name, so the decks write ``{$point}``. That form is
expanded in commands (``alter``, ``meas``, ``echo``) but not inside ``let`` or
``if`` expressions. An ``if`` on a missing vector is silently false, so every
check in the decks passes only on a value that exists, and each measure starts
from an impossible value that is tested after it.

Bus loads without the rhigh reference
-------------------------------------

The plan has each bus load track an rhigh resistor, so that its share for the
subtractor current follows the sheet spread and the temperature coefficient.
The loads instead mirror a fixed 230 uA per bus from the 10 uA bench current,
which covers the worst dark resistor current (at ff_hot) plus the 100 uA
follower bias at every corner. In the CI run named in the README the channel
bench shows 120 to 123 uA in the dark followers at ff_hot and 149 to 151 uA at
tt. The tracking reference would save about 60 uA of bus current at tt, and it
is not built.

OTA against its allocations
---------------------------

The OTA meets its rows but not every allocation of the budget. Its own noise is
87 to 89 uV at 85 C against 85 uV, because the output devices and the nulling
resistor act like a kT/C limit set by the 5 pF load, and a larger Miller
capacitor that reached 85 uV pushed settling to 65 ns. A full 0.7 V output step
slews for 19 to 22 ns against 20 ns. While the output sources the feedback
current at 2.3 V, the supply current reaches 408 to 462 uA against 350 uA of
bias. These come from scratch runs of the OTA and subtractor alone. The noise,
power and settle rows of the whole channel are met (see the README).

Bias noise in the sampled column line
-------------------------------------

At fast transistors with high-side passives, 3.6 V and 85 C (a crossing run,
``signoff sim crossings/crossings.toml noise --corner ff_wcs_hot_3v6``) the
noise estimate came to 251.7 uV against 250 uV. A breakdown of the sampling
term by device showed the bias chain (reference diode, the PMOS mirror and the
sink's own diode) at 45% of that term's power, because every mirror stage adds
its noise to the sink's gate and the sink's noise current reaches the column
line through the pixel follower. The column sinks now take the reference
diode's gate directly. The same run gives 242.6 uV, and the sampling term fell
from 105 to 84 uV. The read term is the larger one (213 uV there), with the
four subtractor resistors at 58% of its power.

The kT/C term also used a fixed 1 pF for CS and CR. It now takes the MIM value
at the corner from a lone copy of the capacitor (0.90 pF at bcs, 1.10 pF at
wcs), without the switch and follower capacitance, so it still errs high.

Drawing the strip
-----------------

The strip is drawn by ``layout/strip.tcl`` with the kit's own device
generators, four slices at a 62 um step. Within a slice the reset side is a
mirror of the signal side about the slice's axis. The first cuts met these
faults:

- Mirrored devices reused the signal side's routing tracks, so reset-side
  gates and drains landed on shs and bus_s (LVS). A map from each signal-side
  track to its reset-side twin fixed it.
- The Metal5 strip that joins the capacitors' bottom plates missed them by
  0.5 um, and the reset-side fr riser stopped 0.8 um short of the followers
  (LVS opens). Both were moved.
- The n-well enclosure of the taps was 0.5 um against 0.62 um for thick oxide
  (NW.e1, 35 errors), and the TopMetal1 straps were 1.3 um wide against
  1.64 um (TM1.a, 8 errors).
- With the sample-gate rails at four heights beside the switch rows, shs
  coupled 0.365 fF to hs but shr only 0.191 fF to hr. Each gate track now holds
  a net and its mirror at the same height, and the rails sit 8 um above the
  switch rows, which is the coupling range that Magic uses in this kit.

The hold-coupling row compares the signal-side sample gates with their
reset-side mirrors, not with the opposite hold node. Each sample gate couples
about 0.36 fF to its own hold node through its own switch, and that pedestal is
matched by the other sample's. The reset gates do move while hs holds, so their
coupling to hs is compared with the signal gates' coupling to hr, and both are
zero as drawn. The nets that move while both nodes hold (col, cb, cb_b, sel and sel_b) are
compared as they are, hs against hr.

Hold plates coupled between slices
----------------------------------

The first 16-column Monte Carlo run on the extracted strip gave an FPN
reduction of 8.8 to 9.6 dB against 12 dB (``signoff sim signoff/watcds.toml fpn
--corner tt``), and columns 1 to 3 of every strip read about 0.9 mV below
column 0. The reset plate of one slice sat 3.6 um from the next slice's signal
plate on TopMetal1, and the extraction gave 1.05 fF between them. At shr every
hr moves while every hs already holds, so each hs but the first slice's was
kicked. The benches made it worse by starting the hold capacitors at 0 V, so hr
jumped by 1.39 V at the first shr. In operation the same path carries one
column's previous row into its neighbour.

A vss shield on TopMetal1 now runs between every pair of plates, on each
slice's axis and at each slice edge, so both plates of every slice see the same
surroundings. The slice pitch grew from 60 to 62 um to fit it. A Metal2 vss
track between the follower gate tracks took the rest of the plate-to-plate
coupling, so C(hs, hr) within a slice fell from 2.36 to 0.51 fF. Every transient
bench now starts the hold capacitors at the level that a dark row's crowbar
leaves (1.387 V at tt), and the hold-coupling row of the strip counts the
coupling between hold nodes of different slices too.

Fault check started the whole specification
-------------------------------------------

The crowbar-on-strobe fault was first checked with ``signoff run`` on a copy of
the configuration that held only this fault and ``--only faults``. The faults
check first runs every row of the configuration on the clean project, at eight
jobs, so it started eight fpn decks in parallel. That run was stopped after
about ten minutes. The fault was then checked by hand, by applying the patch to
an exported copy and running ``make seq-bench`` there (144 failures against 0
on the clean copy). In CI the faults check runs as part of the whole run.

Exposure window in the sequencer bench
--------------------------------------

The first bench run reported a window of 3995 ns from the frame reset release
to shs falling, against 4000 ns. The bench samples the controls between edges,
and it had subtracted the half clock from only one end. It now takes both
times from the rising edge before each sample, and the window reads 4000 ns.

Sequencer bench against a changing model
----------------------------------------

The bench computes each expected read pair from the model's equations, and the
first version followed the model's first parameter set. When the model gained
the photodiode's select step, a clamp set by the shared sink current and the
subtractor's common-mode gain, the bench stopped with ``parameter col_dark is
missing``, as it should. It now follows the new equations.

Before that change the bench wrote the clamp as a smooth maximum, and the
linear test case, with a 1 mV knee, made its exponential overflow, so every
expected read was NaN and every read pair failed. The smooth maximum was
rewritten in a form that cannot overflow, and the clamp is now found by
bisection, as in the model.

When the model gained the reset-level residue and the subtractor's curve term,
the bench's copy of the equations fell behind again and eight read pairs
missed by up to 0.5 mV. Calling the model's own functions from the bench
was tried and dropped. The expectation then comes from the same function as
the read, so a model that doubles its subtractor gain would double both and
the bench's test of that case could not fail. The bench keeps its own copy of
the equations, now with the residue, the s follower's coupling to bus_r and
the curve term, and its test parameter files set those three terms to zero.

Icarus limits met by the logic benches
--------------------------------------

Icarus 13 rejected several constructs in the benches, each of which now has a
plain form.

.. list-table::
   :header-rows: 1

   * - Construct
     - Seen
     - Used instead
   * - variable index into a vector member of a packed struct
     - "Array/part index expressions must be constant here"
     - copies of ``sel`` and ``cb`` as plain vectors
   * - associative array indexed by string
     - "Type names are not valid expressions here"
     - two queues, names and values
   * - ``case`` on a string
     - "%cmp/u operand width mismatch" at run time
     - an ``if`` chain
   * - ``$isunknown`` on a real
     - "value format 9 not supported" on every call
     - no check, because a real cannot be X
   * - names ``parameter`` and ``table``
     - syntax errors (both are keywords)
     - other names

Test log read from an earlier run
---------------------------------

``tests/all.tcl`` reads its totals back from ``build/tests/all.log``. tcltest
appends to that file, and the runner read the first totals in it, so a second
run printed the first run's count (85 passed where 134 had run). A failure
in a later run would have been hidden in the same way. The runner now deletes
the log before it starts.

Reading the model's output at a strobe
--------------------------------------

The model recomputes its output on every control edge, the strobe included,
and the benches' own processes wake on the same edge. Reading ``out`` in that
process could return the level from before the model had run. The sequencer
bench and the record runners therefore read ``out`` 1 ps after the strobe edge.

Model: the clamp knee
---------------------

The first pixel transfer in the model bent the column line into its floor as a
soft maximum of the follower level and the floor, with one knee width. Fitted to
the pixel deck at tt it left errors of up to 5 mV in the knee, too high just
above it and too low below. The knee is not symmetric because the pixel
follower's current is square law in its overdrive while the wide clamp runs in
weak inversion. The model now solves the sharing of the sink current between
the two (``pixel_overdrive`` about 0.30 V, ``clamp_slope`` about 39 mV at tt),
and the worst column error over the whole pixel run is 1.1 mV
(``fit_column_mv``).

Model: the photodiode moves when the row is selected
----------------------------------------------------

In the pixel deck the photodiode of a dark pixel drops by 25 mV when ``rsel``
rises, and recovers only partly as the column line settles. The pixel follower
turns on and its channel charge comes partly from the gate. The step grows to
28 mV at half the swing. With the follower conducting, its bootstrapped gate also
changes the photodiode's capacitance by up to 1.5%. The model applies the step
(``pd_select``, ``pd_select_slope``) at the rising edge of ``rsel`` and switches
to a second charge law there. The column line also trails the photodiode by
about 40 ns (``col_lag``), which is worth 6 mV at 90% of saturation.

Model: the reset level has not settled
--------------------------------------

The first comparison at tt gave 2.2 mV at x = 0.36, against about 0.3 mV for the
dark pixel. The model's CR level at read 1 was 1.2 to 1.8 mV above the
transistors' for the bright columns. The column line is still climbing towards
its reset level when ``shr`` falls, 280 ns after the row reset starts, because
the reset gate ramps for about 60 ns and the line's last millivolts settle with
about 40 ns. A brighter pixel starts further down and leaves more behind. The
read path deck drives its lines through 5 kOhm and settles fully, so it could
not show this. The pixel deck now ends with the sequencer's row reset and
measures the residue (``reset_residue``, 0.0039 at tt), and the largest
difference fell to 1.64 mV. The transistor channel shows a smaller residue
(about 0.0025) in the comparison run, whose reset starts after a 1 us signal
phase instead of the pixel deck's 4 us.

Model: one follower gain does not fit both reads
------------------------------------------------

The s follower's gain is 0.78 in read 1 and 0.86 in read 2 at tt. The
subtractor holds its inverting input halfway between bus_r and VREF. In read 1
bus_r stays at the dark level while bus_s moves, so the whole swing of bus_s
changes the resistor current and with it the follower's current. In read 2 both
buses move together and the current changes half as much. The model gives
bus_s a term in bus_r (``follower_s_coupling``, 0.098 at tt). The two sides of
the subtractor also differ in gain (1.0045 and 0.9967), which a single gain fits
only to 1.6 mV. A common-mode term (``sub_common_gain``) brings the DC fit to
0.38 mV.

Model: the subtractor fit at ff_hot
-----------------------------------

The first ff_hot run of the model bench gave 2.00 mV, with the model 2 mV high
at x = 0.18 and 0.36 and 1.6 mV low at x = 0.90. Its subtractor fit missed the
DC points by up to 6.2 mV (``fit_subtractor_mv``). The sweep reached outputs
below VREF, where the OTA's output stage leaves its linear range, and those
points pulled the gain of a straight-line fit. The fit now takes only the
points that a read can reach (bus_r - bus_s from -0.05 to 0.75 V) and has a
square term (``sub_curve``). Its worst DC error at ff_hot fell to 0.65 mV, and
the outputs that it predicts from the read path deck's bus levels are within
0.53 mV of the transistors'.

Model bench: a stalled read path deck and errors that ngspice lets pass
-----------------------------------------------------------------------

The read path deck first switched each column source between its signal and
reset levels with a conditional behavioural source on ``d_rsel``, and moved the
level on the same edge as the row reset. At tt the transient stopped with
"Timestep too small" on ``vddl#branch`` at 4.82 us. The handover now follows
``d_rsel`` through a smooth step, and the level moves 5 ns before the reset.
In an early comparison run a ``wrdata`` of a node that does not exist printed an
error and ngspice still exited with status 0. The model bench now reads each
log and stops on any error, abort or time-step failure.

Model: what it leaves out
-------------------------

The transistor channel reads the same exposure about 0.8 mV differently in the
first and second frame (5.74 and 6.56 mV dark, 203.36 and 204.09 mV at
x = 0.36, tt). The read path deck shows a frame-to-frame shift of the same size
in its signal pedestal. The model has no memory of earlier frames, so this
shift stays in its error. The first column of a row is also kicked about
0.4 mV more on CR when the park path lets go of the buses, which the model
spreads over all columns.

Sequencer in gates and its variants
-----------------------------------

No fault of the sequencer itself turned up when the reset test started
counting flops and running on gates, or when the bench ran on every variant.
The benches needed these fixes on the way:

- The bench at SCAN_HOLD 10 first failed every read, because its sequencer
  instance still passed SCAN_HOLD 1. The bench now hands its own parameters on.
- The bench expected sel or cb to change one clock after each strobe. Under
  SCAN_HOLD the crowbar closes 10 x SCAN_HOLD clocks into the column, one
  SCAN_HOLD after read 1, so the check now waits SCAN_HOLD clocks and holds the
  switches still until then.
- The kit's cell models make Icarus print a "sorry" for every ifnone path and
  a warning for every timing check, and it still builds. The Makefile keeps
  that output in ``build/gates/<variant>/iverilog.log`` and shows it only on a
  failed build.
- Yosys' ``check -assert`` took every cell output as undriven until the
  Liberty was read with ``read_liberty -lib`` ahead of the design.
- The kit's scan flops repeat their pins in a ``test_cell`` group, which made
  the flop finder see two state outputs. It now stops reading a cell at its
  test_cell group.

Settle: what the hold-node difference between the two copies is
----------------------------------------------------------------

The settle bench printed a hold-node difference of up to 0.59 mV between the copy
under test and its SCAN_HOLD reference at the read instants, larger than its own
error at ff_hot (0.375 mV). We traced it in a run of the settle deck at ff_hot on
8e523d8 that also wrote every hold node of both copies. The difference is almost
all common mode. At read 1 of column 0, the first column after the park path lets
go of the buses, hs and hr of the copy under test sit 0.583 and 0.587 mV above the
reference's, which reads 810 ns later in its column, while hs minus hr differs by
only 0.003 mV. Both hold nodes follow the follower sources through their gate
capacitance as the buses settle from the parked level, and the common-mode part
reaches the output only through the difference of the two sides' read gains. The
largest differential part was 0.014 mV, at read 1 of column 2.

The bench now takes each read's hold-node difference apart into a differential and
a common-mode part and adds both to that read's error. The differential part
counts in full, because the read gain from a hold node to the output is below 1
(0.62 to 0.83, see the noise bench's read_gain). The common-mode part counts
through the read path's common-mode gain, which the bench takes from the same run
as the difference of read 2 of a saturated and a dark column over the difference
of their hold levels, column offsets included, so it errs high. The bench prints
the raw error, the hold bound and their sum, and the row takes the sum, so its
figure is never smaller than the part of its own reference that it cannot trust.
tests/test_settle.tcl runs the deck's measurements on made-up waveforms.

Channel: the first frame reads lower than every later one
---------------------------------------------------------

The channel bench read the dark pixel 0.94 mV lower in its first frame than in
its second (5.74 against 6.68 mV at tt), and the shift fell with the signal
(0.22 mV at 3 times saturation). A three-frame run of the deck at tt on
8e523d8 gave the same reads in the second and third frames to 0.001 mV, so the
first frame is the odd one. A second run that wrote the hold nodes, column line,
photodiode and biases showed why. The signal sample was the same in both frames
to 0.001 mV, but in the first frame both hold nodes sat at about 0.08 V before
the row, not at the 1.387 V that the decks' ``.ic`` lines asked for. The reset
sample then stepped CR by 1.28 V, which pulled the floating CS up by 0.78 mV
through the coupling between the two hold nodes (about 0.6 fF), and CR itself
settled 0.48 mV short because charging it from 0 V disturbed the column line. In
the second frame both hold nodes start from the previous row's level, so neither
happens.

The ``.ic`` lines never took. The kit's cap_cmim puts its capacitance on an
inner node behind a 55 mohm resistor, which starts at 0 V under uic and pulls
the hold node down in the first time step. A one-line deck with a lone cap_cmim
showed it (0 V after the first step, where a plain capacitor kept its 1.387 V).
Reaching the inner node would tie every deck to the instance numbers of the
extraction, so the decks now say plainly that the first row of a run is sampled
onto empty hold capacitors, as after power-up, and the lines are gone. That is
the harder case for the reset sample. The channel bench compares the 10 times
and the 3 times pixel within its second frame (columns 3 and 2), which holds
the operating state, and prints the first frame's shift as
``dark_frame_shift_mv``.

Phase margin on the real read path
----------------------------------

The ``ota_ac`` bench used to judge the subtractor's loop with each bus an ideal
source behind 700 ohm. It now drives the subtractor through the read path
itself, one copy for each read point: the strip (simulated from its
extraction) with column 0 selected through its own select switches, the bus
loads with the park path, the bias block and the two 3 pF buses. The controls
sit at the static levels that the level shifters hold during a read, with the
sample and crowbar switches open. Column 0's hold nodes are set through
1 Gohm, so in AC they are plain capacitors from about 160 Hz up, far below the
OTA's first pole near 40 kHz. The reset hold node, and the signal hold node at
the dark and parked points, take the bias block's ``vpark``, which is a replica
of the dark column level. At the bright point the signal hold node takes
column 0's own line. With no pixel on it, that line sits on the clamp floor,
exactly where a saturated pixel leaves it, so no offset is typed into the deck.
At tt the bright point puts the output at 2.168 V, close to the 2.155 V of the
saturated column's read 1 in the channel bench. Every corner finds its own
operating point, and the deck prints the bus and hold levels beside the loop
figures.

The hold resistors sit on nodes inside the extracted strip (``xstrip.xc0_hs``
and so on), which works because ngspice flattens the subcircuit names. The
deck stops if a point's hold nodes are off their levels by more than 20 mV in
total, or if the bright point's bus_s is less than 0.4 V below its bus_r. A
resistor that missed the extracted node would land on a node of its own and
leave the bright bus where the dark one is.

Wire estimates now sit in ``cells/ota.spice`` on the OTA's inner nodes, so
every bench sees them:

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate
     - Wire
   * - inp, inn
     - 30 fF each
     - about 150 um from the resistor array to the input pair's gates
   * - o1
     - 30 fF
     - first stage to the output device's 20 fingers, the nulling resistor
       and the class AB capacitor
   * - cz (Miller node)
     - 10 fF
     - the short run from the nulling resistor to the capacitor's top plate

They take about 0.2 fF/um of minimum-width Metal2 with its neighbours. They
cost 0.6 to 1 degree of margin.

Park followers with no current
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first runs of the new deck failed their operating point at ss_cold and
ff_hot and fell back to a transient one, which left the hold nodes near 0 V
(the hold check caught it). Each loop converged on its own, but any two loops
with the park path off did not. With park off, the sources of the park
followers (``ps`` and ``pr`` in ``bus_load``) carry no current and settle on
leakage alone, at 1.24 V at ss_cold, which is below their gate. In the channel
the same nodes drift while a row is read, so the kick when park closes would
depend on the row's length. The park followers now carry the column's 1.5 uA
hold current (XMHPS and XMHPR), and the operating point converges at every
corner. The hold resistors are 1 Gohm because at 100 Gohm the operating point
still fails at tt, and at 10 Gohm the junction leakage at 85 C lifts the bright
point's signal hold node 40 mV above the clamp floor. At tt the margin is the
same with 1 and 10 Gohm (77.09 degrees).

Retuning the compensation
^^^^^^^^^^^^^^^^^^^^^^^^^

On the real path the dark and parked points fell short of the 60 degree design
target at ff_hot, where the bus pole (about 1.7 kOhm into 3 pF) sits near the
crossing. Each attempt below is the worst of the three points, from
``signoff sim signoff/watcds.toml ota_ac`` with the bench of d3b7756: attempt 0
in a copy of 487332a (the OTA of main with the park hold current), attempt 1 on
the working tree between 487332a and 737b39c, attempt 2 at 737b39c and
attempt 5 at e02163f. Attempts 3 and 4 edit the OTA in the netlist of the
attempt 1 run folders and rerun ngspice there. The noise column is the noise
bench at ss_cold and 85 C, where the row (at most 250 uV) had the least room.
It is a ``signoff sim`` run for attempts 2 and 5, and an edit of the OTA in
attempt 2's noise netlist for the others.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Miller capacitor
     - Nulling resistor
     - tt (deg)
     - ss_cold (deg)
     - ff_hot (deg)
     - UGF at ff_hot, dark
     - Noise, ss_cold
   * - 0, OTA of main, no wire estimates
     - 55 um square
     - 4 um
     - 68.3
     - 75.2
     - 57.5
     - 21.3 MHz
     - 236.0 uV
   * - 1, wire estimates added
     - 55 um square
     - 4 um
     - 67.5
     - 74.2
     - 56.9
     - 21.3 MHz
     - 236.5 uV
   * - 2
     - 55 um square
     - 6 um
     - 78.5
     - 82.2
     - 67.9
     - 22.9 MHz
     - 255.3 uV, missed
   * - 3
     - 55 um square
     - 5 um
     - 73.8
     - 80.0
     - 62.7
     - 21.9 MHz
     - 243.6 uV
   * - 4
     - 62 um square
     - 4 um
     -
     -
     - 64.4
     - 17.7 MHz
     - 219.6 uV
   * - 5, kept
     - 60 um square
     - 4.5 um
     - 77.1
     - 84.2
     - 65.5
     - 18.9 MHz
     - 227.6 uV

A longer nulling resistor moves the zero down onto the crossing and buys
margin fast, but its noise reaches the output over the whole loop bandwidth.
Attempt 2 met every margin but took the noise row over its limit at ss_cold
(255.3 uV, and 239.2 uV at tt). A grid of capacitors from 55 to 62 um square
and resistors from 4 to 5 um (margin at ff_hot, noise at ss_cold) showed each
extra um of resistor worth about 6 degrees and 7 to 9 uV of noise, and 5 um
more of capacitor side worth about 6 degrees and 13 uV less noise, for 2.6 MHz
of UGF. Attempt 5 takes a little of each. The read path's output resistance
was left alone. The select switch is only about 250 ohm of the 1.7 kOhm, and
a lower follower 1/gm needs more follower current, so more bus-load current
and power.

After attempt 5 the other rows stay met (commit e02163f):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, before
     - tt, e02163f
     - ff_hot, before
     - ff_hot, e02163f
   * - settle.error_mv
     - at most 1
     - 0.054
     - 0.137
     - 0.375
     - 0.441
   * - noise.total_uv (85 C)
     - at most 250
     - 228
     - 217.2
     - 218
     - 204.3
   * - channel.span_mv
     - at least 350
     - 638
     - 638.35
     -
     -
   * - power.total_mw
     - at most 4
     - 3.23
     - 3.24
     -
     -
   * - idle.wait_difference_mv
     - at most 0.3
     - 0.000
     - 0.001
     -
     -
   * - model.error_mv
     - at most 3
     - 1.58
     - 1.59
     -
     -

"Before" is the README's run on eec2ec3. The noise at ss_cold and 85 C went
from 236 to 227.6 uV, and the channel bench's beyond-saturation figure at tt is
0.224 mV. The runs took 790 to 810 s of CPU for each settle run, 356 s for
the channel, 188 s for power, 784 s for idle, 698 s for the model and 2 to 5 s
for each noise run. Settling is slower, because the UGF fell, and the first
column of a row after park is still the worst read.

Stand-in against real path
^^^^^^^^^^^^^^^^^^^^^^^^^^

The old deck, taken from 8e523d8, was run in a copy of e02163f beside the new
one, so both see the same OTA. The first pair of columns is the OTA of main:
the stand-in from the README's run on eec2ec3 and the real path from attempt 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stand-in, OTA of main
     - Real path, OTA of main
     - Stand-in, e02163f
     - Real path, e02163f
   * - tt
     - 71.8
     - 68.3
     - 80.5
     - 77.1
   * - ss_cold
     - 77.7
     - 75.2
     - 86.6
     - 84.2
   * - ff_hot
     - 62.5
     - 57.5
     - 70.3
     - 65.5

The stand-in reads 2.4 to 5 degrees high, most at ff_hot. On the real path the
loop crosses once at every point, and its gain margin is 17.7 to 23.1 dB at the
dark and parked points (from the bench's loop data at e02163f).

Model bench: runs from any path, read errors and the FPN record's gain
----------------------------------------------------------------------

A clone under a folder named with capitals failed the model bench at its read
path deck ('Unable to open input file' from Icarus). ngspice lowercases the
``.model`` line of d_cosim, so the absolute path of the sequencer that the
bench wrote into its drives no longer existed. The drives now name a
lowercase link in the run folder (``./cosim_sequencer_short.vvp``), and ngspice
runs in that folder.

The first runs of the new read rows met them at tt and ss_cold but missed both
at ff_hot (read 1 by 3.13 mV, read 2 by 2.48 mV against 3 and 1.5 mV). Both
worst reads were on column 2, which the model put 1.6 mV above column 0 in both
reads, while the transistors' hold nodes and buses in the comparison gave
columns 0 and 2 the same follower offset within 0.03 mV. The read path deck had
kept each column to one band of levels (column 0 high, column 3 low) in all
three frames, so each column's fitted offset also took up the followers'
curvature beyond the square term over its own band. The deck now gives every
column a high, a middle and a low level over the three frames. Refitted
against the same transistor reads, read 2 came to within 0.33 to 0.38 mV at
all three corners and read 1 to within 1.0 to 2.4 mV, while the output's own
error moved from 1.58, 1.05 and 1.88 mV to 1.76, 1.02 and 2.21 mV.

The FPN record divided the residue that it draws on CS by the linear read gain
(0.889 at tt). The gain that a pedestal on CS really has at the output is
-0.7745, because the followers' curvature and the s follower's coupling to
bus_r take part, so the record drew its residue 13% small. It now measures
that gain on a calibration row first. With the tt parameters of 46866ca, whose
columns no longer differ in offset, read 1 over the row came out 5% under its
draws, because an r offset reaches read 1 with only 0.90 of the s offset's gain
(the s follower follows 0.10 of bus_r). The calibration row measures the
read-1 gain of each offset too, and the row now reproduces its draws to 0.2%.

Extraction: false junction area on the hold nodes
-------------------------------------------------

Magic's extraction of the strip gives one dummy device on each hold node the
node's whole Metal1 area as source area: as=7.48 um2 and ps=66.1 um on the hs
dummies, as=6.65 um2 and ps=59.7 um on the hr dummies, where the drawn diffusion
is 0.17 um2. The dummy is a PMOS in slice 0 and an NMOS in slices 1 to 3, so the
false junction repeats every four columns. It is Magic's doing, not the
layout's, so signoff/pending holds it as a 'tool:' row on the strip's
extraction.

To size it, the extracted netlist was copied with those eight areas set to the
drawn 0.17 um2 and 1.68 um, and the fpn deck ran nominal (no mismatch) at tt
and 3.3 V on both netlists at c3c714b (``signoff sim`` with ``--samples 0``,
the copy through a scratch configuration whose strip has ``netlist =`` the
corrected file). The dark DDS output of the 16 columns moved by 0 to 0.02 mV,
the step of the deck's printed reads, and the nominal column-to-column sigma
went from 0.005 to 0.006 mV. Against the 0.12 to 0.25 mV of the mismatch runs
and the 1 mV limit, the false junction does not bear on the FPN rows.

CI time
-------

The clean-clone CI run on eec2ec3 took 3409 s on 8 cores. Each transient deck
is held to a 0.2 ns step by its print step, and a 2 us piece of the channel
deck at tt showed where the time goes: 11,184 time points, 2.2 Newton
iterations each, and 54 of its 68 s in loading the devices, almost all of them
PSP transistors. The 16-column decks hold about 1,240 transistors, a quarter
of them in the level shifters, so their cost is set by the span they simulate
and the 0.2 ns step. Three attempts were made to cut it without changing what
the benches simulate.

1. A maximum step of 0.4 ns. The 2 us piece needed 6,260 time points instead
   of 11,184, and the channel and idle decks at tt on 8e523d8 printed nearly
   the figures of 0.2 ns (span 638.45 mV in both, wait difference 0.001 mV
   against 0.000 mV in the eec2ec3 run). But the
   fpn deck at tt, sample 1, stopped on "time reversal" from d_cosim's Icarus
   shim at the first clock edge (10 ns), where ngspice rejected an analog step
   after Icarus had already advanced, and 0.5 ns did the same in the channel
   deck. signoff voids a run on that message, and the step would be loosened
   where it bears on the reads, so it was dropped.
2. The KLU solver in the transient decks. The fpn deck nominal at tt took 806 s
   with KLU and 998 s with ngspice's default solver, and the channel deck 313
   and 346 s, with every printed read the same. It is kept in the six transient
   decks of signoff/watcds.toml. The noise deck keeps the default solver,
   because KLU breaks .noise. CI on b5195c0 took 2588 s and 274 CPU-minutes.
3. The short integration (20 clocks, the 16-column decks' build) for the
   4-column channel deck, with the exposure window cut from 4 to 1.2 us and
   the second frame moved up to 3.2 us, so the deck ends at 6.4 us instead of
   12 us. At tt on 9c8ddb2 it took 168 s against 260 s. The photocurrent flows
   in every phase, so with the shorter window the charge gathered outside it
   becomes a larger share. The 0.3 saturation pixel then read 161.7 mV
   against 170.3 mV, and the 10 times pixel fell 0.80 mV below the 3 times one
   against 0.33 mV. The bench would no longer read the exposures that it
   reads now, so this was dropped as well. Settle, power and the model's
   comparison deck would have saved the same share.

With KLU the whole CI run needs about 274 CPU-minutes, so even perfect packing
on 8 cores takes about 35 minutes, and a 2-core machine would need about
137 minutes. The next step would be a shorter frame reset in the bench builds
of the sequencer (50 clocks today), which the sequencer, its bench and the
model would have to carry as a parameter.

Recorded drives and the time step
---------------------------------

The sequencer takes no input from the channel after its start, so the long
decks (fpn, linearity, settle, idle, power and the model bench's readout and
comparison decks) now run from its outputs recorded in Icarus.
``benches/verilog/drive_record.sv`` runs a build with the clock, reset and
start pulses that the d_cosim drive gives it, and ``scripts/drive_record.tcl``
writes the edges as PWL sources with the bridges' 200 ps clock-to-q, 100 ps
edges and 1 kohm source resistors (``build/drives``, written by ``make``). Make
writes a drive only after a check deck has run it beside the d_cosim drive of
the same build and every edge of every control agreed within 10 ps. All six
drives agree to 0.00 ps (43 to 144 edges each). The channel bench keeps
d_cosim at every corner. With the recorded drive and the old 0.2 ns step, the
linearity deck at tt read every output within 0.001 mV of the d_cosim run.

The first setting let the step grow to 5 ns. Every delta-difference output
then came out 0.23 to 0.35 mV high (linearity, idle and the model's comparison
at tt). A 4-column power deck that probed the nodes traced it to the dark
pixel's photodiode, which ended the frame-reset release 0.53 mV lower than
with 0.2 ns. The reset device's feedthrough over the 50 ns release ramp is
integrated too coarsely, and the error stays within what reltol allows on a
2.5 V node. Tighter tolerances did not remove it (reltol 1e-5 with trtol 1
left 0.33 mV, and 10,792 time points), while the step cap did (0.01 mV at
1 ns, 0.00 mV at 0.5 ns). The decks now cap the step at 1 ns. Note that
ngspice drops trtol to 1 whenever XSPICE devices are present, so the d_cosim
decks ran with trtol 1 and the recorded ones run with the default 7. At 1 ns,
trtol 1 gave the same linearity reads with 46% more time points (16,627
against 11,412), so the default stays.

Each changed deck ran once at tt and once at ff_hot with the old drive and
step (commit 29eeb5a with an ``rusage`` line added, local runs
/work/runs/base) and with the recorded drive and the 1 ns cap (commits
b20c8f9 and 22aecd9, /work/runs/n1). fpn ran two of its three samples.

===========  ======  ===========================  =============================================
Deck         Corner  Largest read change (mV)     Figures
===========  ======  ===========================  =============================================
fpn          tt      0.000 (64 reads)             dds_sigma_mv, reduction_db unchanged
fpn          ff_hot  0.02 (64 reads)              dds_sigma_mv -0.0005 mV, reduction_db +0.04 dB
linearity    tt      0.018 (16 outputs)           swing_mv 539.278 to 539.297
linearity    ff_hot  0.023 (16 outputs)           swing_mv 477.735 to 477.751
settle       tt      0.009 (16 reads)             raw_error_mv 0.136 to 0.135
settle       ff_hot  0.027 (16 reads)             raw_error_mv 0.441 to 0.440
idle         tt      0.009 (8 outputs)            wait_difference_mv 0.001 to 0.002
idle         ff_hot  0.024 (8 outputs)            wait_difference_mv 0.001 to 0.001
power        tt      every term within 0.1 uW     total_mw 3.611 to 3.311 (logic taken out)
power        ff_hot  every term within 0.1 uW     total_mw 3.951 to 3.651 (logic taken out)
model        tt      0.02 (9 outputs)             error_mv 1.786 to 1.776
model        ff_hot  0.04 (9 outputs)             error_mv 2.247 to 2.218
===========  ======  ===========================  =============================================

The reads that move by more than 0.01 mV were traced. In settle at ff_hot they
are read 1 of the two dark columns, which move by 0.027 mV in both copies, so
the settling error does not change. In idle and the model's comparison at
ff_hot every output moves up by 0.02 to 0.04 mV together, dark and bright
alike. Both follow the same feedthrough error as at 5 ns, now a few hundredths
of a millivolt, and a shift that every column shares leaves the FPN rows
alone. In linearity the change grows with the exposure, to 0.018 mV at 1.0 and
1.1 of saturation at tt, in read 1 only. These pixels' lines still fall by
about 0.4 mV/ns at the output when the signal sample opens, so 0.018 mV is a
sampling instant about 40 ps later. For scale, the 0.2 ns step itself read
the dark outputs 0.005 to 0.006 mV from a 0.1 ns run.

The cost of each deck at tt, first with the 0.2 ns step and d_cosim, then
with the recorded drive and the 1 ns cap:

======================  ==========  ==========  =======  ==========  ==========  =======
Deck at tt              Points      Iterations  CPU (s)  Points      Iterations  CPU (s)
======================  ==========  ==========  =======  ==========  ==========  =======
fpn (one sample)        38,132      90,182      863      11,345      31,803      189
linearity               38,180      92,455      865      11,412      32,931      189
settle                  73,379      156,967     881      17,206      40,845      177
idle                    160,685     340,992     879      36,864      86,302      139
power                   33,281      73,479      204      8,296       20,994      51
model, readout deck     59,237      136,197     464      16,646      45,265      77
model, comparison deck  97,844      213,999     479      23,821      59,153      103
======================  ==========  ==========  =======  ==========  ==========  =======

CPU is the transient analysis time that ngspice prints. The 0.2 ns runs
shared the 8 cores with up to eleven other runs, so their times are about 20%
above those of the clean-clone CI run on b5195c0. The settle deck at 1 ns
holds the static read path for its common-mode gain, and the power deck the
idle strip for the bank's total. The clean-clone CI run on a69ca68 then took
1131 s of wall time on 8 cores and 102.4 CPU-minutes, against 2588 s and
274 CPU-minutes on b5195c0, and the shorter frame reset was not needed.

Common-mode gain and the bank's power in the decks
--------------------------------------------------

The first settle deck with a static read path for the common-mode gain set
its hold nodes through 1 Gohm and took two operating points after the
transient, with both hold levels stepped by 10 mV. The operating point of the
whole deck did not converge ("Timestep too small" on the first photodiode
junction), so no gain came out. The static path now sets its hold nodes
through 100 kohm and steps them inside the transient at 6 us. Its first test
then read a gain of exactly 0.006 where 0.006006 was put in, because ``meas``
keeps six digits and the 0.06 mV step sat on a 2.17 V level. The deck now
measures the output less its level before the step.

The first power deck with an idle strip ran the strip's bias block from the
channel's AVDD and references, and the worst period rose by 0.34 mW at tt
(the bias block's own current). The bias block now has its own supply and
references, and every term of the three periods agrees with the run before
the idle strip to 0.1 uW (design notes above, table of comparisons).

Clock power of the first clock gates
------------------------------------

The first gated build put only the select and crowbar flops behind gates. The
flow's activity run of the 128-column bank then gave 0.469 mW at the typical
corner and 0.577 mW at the fast one (from an SDF still without typical values, below), against a 0.5 mW aim. The gated columns
drew about 5 uW in all. Nearly everything else was the free-running clock,
because the tree synthesis had picked sg13g2_buf_8 and sg13g2_buf_16 for a
tree of 30 flops and 8 gates and added seven delay buffers to balance the two
(about 0.22 mW), and the 30 flops on every edge drew another 0.15 mW from
their clock pins. We now gate the phase, the column and the six controls as
well, so that only the 9 counter bits take every edge, and the flow gives the
tree synthesis sg13g2_buf_2 and sg13g2_buf_4 alone (``CTS_BUF_LIST``). The
same run then gave 0.263 mW typical and 0.324 mW fast, with the setup slack
at 2.32 ns and the hold slack at 0.15 ns.

SDF annotation in Icarus
------------------------

Flattening leaves dots in the names of the clock gates and of the tree buffers
behind them (``block[0].gate.kit_gate``). Icarus splits an SDF instance path
at every dot, escaped or not, so it reported "Submodule gate in port path not
found" and left those cells without delays. The flow's power script renames
every instance and net whose name holds a dot, with underscores, before it
writes the netlist and the SDF and before it reads the VCD, so all three carry
the same names. Two more messages came from the SDF itself. The interconnect
delays need ``-ginterconnect`` on iverilog, and write_sdf leaves the typical
value out of its triples unless given ``-include_typ``, while Icarus takes the
typical one ("Chosen value not defined"). The header's voltage and
temperature get theirs from the script, because ``-include_typ`` leaves them
out. The flow fails on any "SDF ERROR" in the run's log.

Activity from the VCD
---------------------

With the dump limited to the netlist's own nets (``$dumpvars(1, dut)``),
read_vcd annotated 265 pins of 7627, the ports, and the report put the
combinational power at zero. OpenSTA maps VCD signals onto pins by
hierarchical name, and a net of a flat netlist is no pin. The bench now dumps
down to the ports of every cell (depth 2), and every pin is annotated. The
flow fails when any pin is left without activity from the VCD.

The first power session read the kit's typical Liberty (release 0.1.4, in
``$PDK_ROOT/ihp-sg13g2/libs.ref``) beside the platform's slow and fast copies
(release 0.1.3), and OpenSTA warned of timing groups missing between the
corners (STA-1111, on sg13g2_a21o, mux2 and mux4). All three power corners
now come from the kit. The flow still times the design with the platform's
slow and fast Liberty.

Late inputs in the gate-level comparison
----------------------------------------

The comparison bench first changed start and rst_n anywhere between edges.
On the routed netlist with its SDF, 112 of 23921 comparisons then differed
from the reference, starting in the random starts. A change 9 ns after an
edge is 1 ns before the next one, against the 2 ns input delay of the
constraints, so the netlist missed edges that the RTL took. In gates the
inputs now change within 2 ns after an edge, and the run shows no mismatch.

Smaller slips
-------------

The clock gate's instance was first named ``cell``, which is a SystemVerilog
keyword (a configuration), and read_slang stopped on it. The variants test of
the sequencer bench held the printed expectation within 1e-6 of its own
value, but the bench prints four decimals, and the 128-column steps
(315/127 mV) do not end there. Nine read pairs of the bank missed by up to
5e-5 mV, so the test now allows half a unit of the last decimal.

Follower sources in the hold-coupling check
-------------------------------------------

Once the hold-coupling check took in the follower sources and the buses,
``signoff run signoff/strip.toml`` gave 0.124 fF against 0.03 fF on the 62 um
strip. In every slice fs couples 3.207 fF to hs and fr 3.331 fF to hr, and the
cross terms are 0.106 and 0.025 fF. The two follower sources are not routed as
mirrors of each other, so the row and the one-sided riser fault (whose own
term, cb_b against the two hold nodes, reads 0.119 fF) are pending until the
column is redrawn at a 22 um pitch with fs and fr crossing the axis in pairs.
The buses reach no hold node in this extraction.

The same run of ``scripts/pitch.tcl`` on the strip's GDS gives 271.54 um for
four col labels (67.9 um a slice against the 62 um drawn pitch), because the
rails are tied together in an end region that reaches 22.3 um to the left of
the first slice. The pitch figure counts everything in the bounding box, so on
the array the end cells count against the 22 um as well, unless they sit above
or below the slices.

The column at a 22 um pitch
---------------------------

The slice is 22 um wide and 131 um tall, with CS above the axis and CR below
it, and the 16-column array stands on a 6 um end cell (352 by 137 um). Each
1 pF is two 17 by 19.55 um MIM devices (1.003 pF together, against 1.003 pF
for the 25.8 um square). The devices sit under the plates in three rows per
half: the follower quarters across the axis, then the NMOS row (sample switch
and its dummy, select, sink, cascode and clamp halves) and the PMOS row in its
own well (select, sample switch and dummy, source hold). Metal4 carries col,
cb, cb_b, sel and sel_b the whole height of the slice, so each of them is its
own mirror. The buses run on TopMetal2, 3 um wide, at 4.5 to 7.5 um either
side of the axis, between vss stripes on the axis and at 9.5 to 11.5 um.

What sets the pitch is the plate row across the slice: a 16.6 um top plate,
1.64 um to the shield, the 1.64 um TopMetal1 shield and 1.64 um to the next
plate add up to 21.5 um. At 11 um the same rules leave a 6 um top plate, so
each 1 pF would be about 110 um long (four devices under the generator's
30 um limit), and the follower quarters (4.1 um each, with 1.8 um between
wells of different nets) would have to stack four high instead of two by two.

Via stacks erased their own cuts
--------------------------------

In the first strip, LVS found bus_s without any of the select switches
(`signoff run signoff/strip.toml --only drc,lvs`). The bus riser was drawn as
one stack of vias from Metal3 to TopMetal2, and each via's pads were painted
after the cut below it. In Magic a metal painted over a contact replaces the
contact, so TopVia1's 1.8 um Metal5 pad erased Via4 under it. All pads are now
painted first and all cuts after them. TopVia2 was still missing from the GDS,
because Magic's VIA6 output needs a 1.9 um contact area (0.5 um border around
the 0.9 um cut), and a 0.9 um square gave no cut. The via is now drawn at its
pad size.

First DRC of the 22 um slice
----------------------------

The same run reported four rules, each fixed in the slice script:

- NW.e1: a tap in a thick-oxide well needs 0.62 um of NWell around it, and
  the quarters' body taps had 0.31 um. The wells now reach 0.87 um past the tap
  centre line, and the crowbar PMOS's well was widened the same way.
- LU.d1: the substrate tie beside the quarters ran the full slice width with
  contacts only on its right half, more than 6 um from its left end. The tie
  now starts at 6.2 um.
- M1.b: gate stubs started at the gate bar's inner edge and, being extended
  0.2 um by the wire helper, reached the source and drain strips. They now
  start 0.2 um further out and are 0.16 um wide.
- V1.b: the vss rail's vias fell 0.29 um from the sink's own via on the rail.
  The rail's vias start at 13.5 um.

ThickGateOx widens the array
----------------------------

The first array measured 352.07 um across, which is over 22 um a column once
divided by 16. Magic grows ThickGateOx 0.27 um around thick-oxide diffusion,
and the substrate tie ended 0.2 um inside the slice's right edge. It ends at
21.6 um now, and every diffusion keeps at least 0.3 um inside the slice.

Fill for a finished tile
------------------------

Without fill the array had Activ, GatPoly and Metal1 to Metal4 under their
minimums, while Metal5 (52%), TopMetal1 (53%) and TopMetal2 (28%) were already
inside their ranges (`signoff run signoff/array.toml --only drc`). The slice
script now records every box it paints and places fill in the signal half,
keeping each tile and its mirror clear of the drawing, so the fill is
symmetric about the axis by construction. Substrate units are a ptap with
contacts and Metal1 beside a poly bar; where a unit does not fit, smaller
contactless ptap squares go in, then poly bars. Metal1 to Metal4 tiles are
kept only where a chain of vias ties them to vss, through a unit's Metal1, the
vss rails or a plate's Metal5 above Metal4; the rest are dropped.

Thick-oxide ptap fill 0.35 um from the devices gave ThickGateOx slivers and
gaps under 0.86 um (TGO.e, TGO.f) and pSD slivers under 0.31 um (pSD.a). The
fill is now thin-oxide psd and nsd, 0.8 um from any drawn diffusion or well
and 0.5 um from other fill. The array then measures Activ 37.6%, GatPoly
16.1%, Metal1 36.3%, Metal2 57.1%, Metal3 49.8%, Metal4 55.3%, Metal5 51.0%,
TopMetal1 52.1% and TopMetal2 27.7%. The poly bars float, which the kit allows
for poly fill. The extraction carries them as about 190 floating nodes a slice
with only capacitors, which ngspice's transient handles.

The fill makes LVS of the array slower, 353 s against 4 s without it, and
LVS of the strip takes about 20 s.

Follower sources crossing the axis
----------------------------------

The quarters are FS1 and FR1 over FR2 and FS2, so hs, hr, fs and fr each reach
a quarter on the far side of the axis. In the first extraction
(`signoff extract signoff/strip.toml strip`), fs coupled 4.156 fF to hs and fr
4.268 fF to hr, a 0.112 fF difference, and the cross terms differed by
0.052 fF. The fs vertical ran 0.8 um nearer the quarters than fr's in both
halves and continued up past the PMOS row's hold node strips. fs and fr now
trade places at the axis (fs on Metal3, fr over it on Metal4), so in each half
the own side's source runs in the inner track, and both reach the PMOS rows
on one mirrored track at 10.6 um. The differences are 0.022 fF (own) and
0.028 fF (cross) in the strip and the array, under the 0.03 fF limit by a
small margin. The hold node crossing between the quarters (hs on Metal3 at
5.6 um, hr at 6.5 um) is the other asymmetry left; it lies between the
quarters' vss drain strips.

The one-sided riser fault
-------------------------

tests/faults/one_sided_riser.patch moves the signal side's hold riser
0.3 um towards the Metal4 tracks and leaves the reset side's in place. On a
copy of the project with the patch applied, the strip stays DRC clean and
matching, and scripts/coupling.tcl prints a difference of 0.387 fF (sel_b to
hs 1.293 fF, to hr 0.906 fF), against 0.0039 fF without the patch.

Floating poly fill and the operating point
------------------------------------------

With the filled strip in place, ``signoff sim signoff/watcds.toml ota_ac
--corner tt`` sat in dynamic gmin stepping for more than five minutes
(/work/runs/m_ota_ac, stopped there), where the unfilled strip took seconds.
The floating poly bars of the fill come out of the extraction as nodes with
only capacitors, about 760 in a strip, so the operating point's matrix has no
DC path at them. The decks' options now add ``rshunt=1e12``, a 1 Tohm
resistor from every node to ground. The same bench then gave 77.2 degrees at
tt (/work/runs/m_ota_ac2). At 3 V such a resistor draws 3 pA, which moves a
1 pF hold node by 3 uV in a microsecond, far below the junction leakage that
the benches already carry.

The bank line against the drawn bus
-----------------------------------

The bank line in cells/bank_bus.spice keeps 3 pF a bus in all, with the
select switches' junction areas read from the 62 um strip's extraction and
the rest as wire (9 fF a column). The 22 um array extracts 23.7 fF of bus
wiring a column (its TopMetal2 bus between vss shields and the via stack down
to the switches), so a full bank of the drawn slice comes to about 4.9 pF a
bus. One settle run at ff_hot with the line's total raised to 4.9 pF, on a
copy of 2c61cd2 (/work/runs/bus49_settle_ff), gave 0.493 mV, within the
1 mV limit. With 3 pF the clean-clone CI run on 6bd48f8, whose circuit is
that of 2c61cd2, printed 0.510 mV at ff_hot, so the larger line did not make
settle worse at that corner. (An earlier version of this note compared 0.493
mV with 0.457 mV, a figure of the 62 um strip.) The benches keep 3 pF until
the line takes its figures from the drawn slice, which signoff/pending lists.

Bank bus capacitance
--------------------

The first AC run of one column's off select switches (an ngspice ``.ac``
point at 1 MHz on the two kit devices, the follower side held at 2.0 V) gave
17.6 fF on the bus at 2.35 V and tt, where about 15 fF was expected. The scratch deck had put the
extraction's follower-side junction areas (9.54 um2 on the PMOS) on the bus,
because the column's schematic has the bus on the switches' source terminal,
and the extracted fingers have it on either terminal. Counted by the terminal
that touches ``bus_s``, the extraction gives 6.84 um2 and 37.52 um of PMOS
junction and 1.52 um2 and 8.76 um of NMOS junction a column, and the same run
gives 14.4 fF (11.3 fF PMOS, 3.1 fF NMOS), which ``bus_switch_cap`` in
cells/bank_bus.spice holds.

The line scales one PMOS and one NMOS over a segment's 16 columns, and the
kit's models give the scaled pair 13.9 fF a column, 3% less than a single
column's. A whole bank on the line therefore comes to 2.94 pF a bus, not 3 pF.
With a strip at the far end (124 columns on the line and the strip's own
extraction) the bus is 2.98 pF.

Read 1 of the first frame and the hold capacitors' coupling
-----------------------------------------------------------

The clean-clone CI run on 6bd48f8 missed model_read1 at ff_hot (3.014 mV
against 3 mV), where the 62 um strip had given 2.39 mV. Model runs at ff_hot
on 7d2a28b (62 um strip), 040b6f3 (22 um strip, lumped buses) and b645512
(22 um strip, bank line), in /work/runs/model_ff_*, gave 2.386, 3.028 and
3.014 mV, so the move came with the redrawn slice, not with the bank line.

The comparison deck starts with empty hold capacitors, and a copy of it with
frame 2 at frame 1's exposures (/work/runs/frameA, all nodes saved) read
frame 1 1.6 to 2.0 mV lower than frame 2 on read 1 and the same on read 2.
The column lines and hs at the end of the signal sample agree in both frames
to 0.01 mV. The difference comes in the reset sample that follows: CR charges
from 0 V to 1.43 V in frame 1 and only from its crowbar level in frame 2, and
hs moves by 2.35 mV and 0.2 mV with it. The 22 um extraction has 0.82 fF from
hs to hr and 0.73 fF from hs to fr in one slice, where CS sits over CR; the
share of CR's step that reaches CS came out at 0.0016 at ff_hot against
0.0007 on the 62 um strip (least squares over the readout deck's twelve
samples). The model had no such term, so its sample pedestal took up the
first frame's step as an average over three frames.

The fix is in the model, because the term is the circuit's: the model now
adds ``sample_s_coupling`` times CR's step at the reset sample to CS, the
model bench fits it with the pedestal and slope, and the sequencer bench's
expected output carries it from frame to frame. With it, model runs on the
working tree (/work/runs/m2_tt, m2_ss_cold, m2_ff_hot) gave read-1 errors of
1.340, 1.328 and 2.205 mV and output errors of 1.565, 1.386 and 2.009 mV at
tt, ss_cold and ff_hot; the fitted coupling was 0.00142, 0.00130 and 0.00156.
The residuals of the readout deck's CS samples fell from 1.8 mV at most to
1.3 mV at ff_hot.

In steady state CR steps from the last row's crowbar level, which lies
about half of that row's held signal below the reset level, so a saturated
row (about 0.85 V held) leaves about 0.0016 x 0.43 V = 0.7 mV on CS in the
next row read in that column, about 0.5 mV at the output, an estimate from
the fitted coupling. The layout keeps that coupling; a slice that routes hs and hr apart
at the axis would lower it.

CI time on the filled slice
---------------------------

The clean-clone CI run on e547412 took 3303 s and 276.7 CPU-minutes, where
a69ca68 (the 62 um strip, no fill) took 1131 s and 102.4 CPU-minutes. Every
transistor deck is 2 to 2.5 times slower at the same number of time points:
one fpn sample 426 to 574 s against 184 s (11,357 points at tt against
11,339), the channel deck 680 to 693 s against 281 s, settle 565 to 584 s
against 191 s. The extraction of the 16-column array holds 20,244
capacitors and 3040 nodes that are floating poly fill bars, which signoff
ties to ground through 1e15 ohm each.

A floating node with only capacitors can be removed exactly: each pair of
its neighbours gains the series value of their two capacitors to it. In a
scratch copy of the CI run's fpn deck at tt, sample 1 (/work/runs/fpncost),
that reduction left 2,635 capacitors in the array. Run side by side on an
idle machine, the reduced deck took 301 s and the deck as extracted 525 s,
and all 16 columns' reads agreed to the 10 uV that the deck prints. The
floating poly bars therefore cost about 40% of the 16-column decks and carry
nothing that the reads see. The reduced netlist is not used by any bench,
because the benches simulate what signoff extracts.

The fix belongs in layout/slice.tcl: tie the poly bars of the fill to vss
through a contact to the substrate units' Metal1, and draw no poly bar where
no Metal1 can reach it. It was not made in this change, and ci_time is back in
signoff/pending. The rest of the slowdown, from 184 s to about 300 s a fpn
sample, comes with the filled slice's tied metal fill and its larger
extraction, and has not been traced.
