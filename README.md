# watcds

watcds is a column readout channel for an image sensor on IHP SG13G2. It reads a
row of 3T photodiode pixels column by column and drives one single-ended output
for the column converter. Each column samples its pixel's signal level and then
its reset level onto two 1 pF MIM capacitors (CS and CR) and is read twice
through a PMOS follower pair and a shared resistive subtractor. After the first
read a crowbar switch shorts CS to CR and the column is read again. The converter
subtracts the second read from the first (delta-difference sampling), which
removes the follower pair's own offset, so the column stripes that plain
correlated double sampling leaves behind go away without trim.

The analog part runs on sg13_hv devices from AVDD (3.0 to 3.6 V, 3.3 V nominal).
The sequencer is synthesisable SystemVerilog on VDDL (1.08 to 1.32 V), and
cross-coupled level shifters carry its controls into the AVDD domain.

```
 pixel (3T)                 column slice (x N, strips of 4)                     shared path
 pd -- SF -- RSEL -- col --+ cascoded sink, clamp         bus_r (3 pF) --+-- R --+
 (photodiode and           + SHR -- CR (1 pF) -- PMOS SF_r -- SEL -------|       +-- OTA -- out (5 pF)
  2 pF line in the bench)  |        CB (crowbar)                          |   R   |
                           + SHS -- CS (1 pF) -- PMOS SF_s -- SEL -- bus_s --+-- R --+  VREF
                                                bus loads and park path (shared)
 sequencer (VDDL) --> level shifters (AVDD) --> rst_n rsel shs shr sel[k] cb[k] park
 bias (from the 10 uA bench current) --> sink, cascode, clamp, bus-load, park and OTA biases
```

The output is out = VREF + (bus_r - bus_s). It sits near VREF (1.5 V) in the
dark and rises with light. For example, in the idle bench at tt (CI run on
a69ca68) a pixel at 60% of saturation gives read 1 at 1.831 V and read 2
(crowbar closed) at 1.512 V, so the converter takes 319 mV, and the follower
pair's offset, present in both reads, drops out.

Between rows a park path holds both buses at the dark bus level, so the output
waits at VREF and the first column of a row starts from a settled loop. Each
follower source, the park followers' included, carries a 1.5 uA hold current,
so an idle column's select kick does not depend on how long it waited. The reset level is held before the row
reset is released, so an overexposed pixel cannot droop into it, and the release
ramps over about 50 ns to keep its feedthrough small.

## Pins

The channel top level (`channel` in cells/channel.spice, one strip of four
columns; `channel16` has sixteen).

| Signal | Direction | Domain | Description |
|---|---|---|---|
| col0 to col3 | in | AVDD | column lines from the pixels (2 pF each in the benches) |
| pix_rst_n, pix_rsel | out | AVDD | row reset (active low, ramped release) and row select to the pixels |
| d_rst_n_pix, d_rsel, d_shs, d_shr | in | VDDL | row controls from the sequencer |
| d_sel0 to d_sel3, d_cb0 to d_cb3 | in | VDDL | column select and crowbar from the sequencer |
| d_park | in | VDDL | park the buses (high when no column is selected) |
| ibias | in | AVDD | 10 uA bias current into the reference diode |
| vref | in | AVDD | output reference, 1.5 V |
| vrst | in | AVDD | pixel reset level, 2.5 V |
| out | out | AVDD | single-ended output, out = VREF + (bus_r - bus_s), 5 pF load |
| bus_s, bus_r | inout | AVDD | horizontal buses, 3 pF wire estimate each |
| load_s, load_r, sub_s, sub_r | inout | AVDD | bus load and subtractor ends of the buses, tied to bus_s and bus_r (the benches put ammeters between) |
| avdd, vddl, vss | supply | | 3.3 V analog, 1.2 V logic, ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| VRST | | 2.5 | | V |
| VREF | | 1.5 | | V |
| IBIAS | | 10 | | uA |
| Clock | | 100 | | MHz |
| Pixel period (one column, two reads) | | 200 | | ns |
| Output load | | 5 | | pF |

## Results

Every figure below comes from one clean-clone run of `bash .ci/run` on commit
e547412 (8 cores; `signoff run` on signoff/array.toml, signoff/strip.toml and
signoff/watcds.toml, all three SIGNOFF PASS; exit 0). The 4-column benches
(channel, settle, power, idle, ota_ac, near_far, model) simulate the strip of
four 22 um slices from its capacitance-only extraction, and the 16-column
benches (fpn, linearity) the extracted 16-column array, both with their fill.
Every read bench has each bus as the bank's distributed line
(cells/bank_bus.spice) with the columns under test at its far end. The channel
bench runs the sequencer through ngspice's d_cosim, and the longer decks run
from its outputs recorded in Icarus, with their time step capped at 1 ns (see
CI time). The pixel, bias, bus loads, level shifters and OTA are schematics
with junction areas, and the OTA carries wire estimates on its inner nodes.
`signoff sim signoff/watcds.toml BENCH --corner CORNER` repeats any one of
them. Mismatch rows give the range over three fixed seeds.

The run before, on 6bd48f8, missed model_read1 at ff_hot (3.014 mV against
3 mV): the 22 um slice couples 0.16% of CR's step at the reset sample into
CS, which the model then left out. The model now carries that coupling
(doc/design_notes.rst, "Read 1 of the first frame and the hold capacitors'
coupling"; doc/datasheet.rst, "Memory from row to row").

| Row | Unit | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| Dark column FPN after DDS, 3.0 V (fpn.dds_sigma_mv) | mV | at most 1 | 0.20 to 0.24 | 0.19 to 0.24 | 0.20 to 0.22 | extracted array | met |
| FPN reduction against no crowbar, 3.0 V (fpn.reduction_db) | dB | at least 12 | 16.2 to 16.9 | 16.7 to 17.5 | 15.6 to 15.9 | extracted array | met (1) |
| Read-1 sigma without crowbar, 3.0 V (fpn.read1_sigma_mv) | mV | printed | 1.35 to 1.56 | 1.41 to 1.61 | 1.19 to 1.38 | extracted array | |
| Saturation swing within 1%, 3.0 V (linearity.swing_mv) | mV | at least 350 | 537 | 524 | 475 | extracted array | met |
| Readout noise of both reads at 85 C (noise.total_uv) | uV | at most 250 | 217 | 228 | 204 | schematic, estimate | met (2) |
| Read settling error at 90 ns (settle.error_mv) | mV | at most 1 | 0.169 | 0.161 | 0.510 | extracted strip | met (3) |
| OTA phase margin on the real read path, worst of dark, bright and parked (ota_ac.phase_margin_deg) | deg | at least 55 | 77.2 | 84.2 | 65.8 | extracted strip, schematic OTA | met (4) |
| Power of one active column and the shared path, worst of dark, saturated and parked period, 3.3 V (power.total_mw) | mW | at most 4 | 3.34 | | | extracted strip | met (5) |
| Saturated minus dark DDS output (channel.span_mv) | mV | at least 350 | 636 | 612 | 606 | extracted strip | met |
| 10 times minus 3 times saturation, second frame (channel.sat10x_minus_sat3x_mv) | mV | at least -5 | -0.44 | -0.42 | -0.42 | extracted strip | met (6) |
| Read after a neighbour against read after 20 us idle (idle.wait_difference_mv) | mV | at most 0.3 | 0.003 | 0.001 | 0.002 | extracted strip | met (6) |
| Farthest against nearest column of the bank at 0.9 of saturation, share of the span (near_far.difference_pct) | % | at most 0.5 | 0.16 | 0.13 | 0.20 | extracted strip on the bank line | met (6, 11) |
| Column pitch of the 16-column array (pitch.slice_pitch_um, signoff/array.toml) | um | at most 22 | 22.0 | | | drawn array | met (6) |
| Hold-node coupling, strip and 16-column array (coupling.difference_ff, signoff/strip.toml and signoff/array.toml) | fF | at most 0.03 | 0.028 | | | extracted 22 um strip and array | met (6, 7) |
| Model against transistors, DDS output (model.error_mv) | mV | at most 3 | 1.56 | 1.39 | 2.01 | model against extracted strip | met (8) |
| Model against transistors, read 1 (model.read1_error_mv) | mV | at most 3 | 1.34 | 1.33 | 2.21 | model against extracted strip | met (6, 8) |
| Model against transistors, read 2 (model.read2_error_mv) | mV | at most 1.5 | 0.37 | 0.35 | 0.36 | model against extracted strip | met (6, 8) |
| Model against transistors at 1.1 of saturation (model.knee_error_mv) | mV | at most 3 | 0.19 | 1.44 | 1.82 | model against extracted strip | met (6, 8) |
| Sequencer bench failures, every build (seq_bench.failures) | | at most 0 | 0 | | | logic, Icarus | met (9) |
| Sequencer reset test, unknown outputs (seq_reset.unknown_outputs) | | at most 0 | 0 | | | logic, Icarus, RTL and gates | met (9) |
| Sequencer reset test, unknown flops (seq_reset.unknown_state) | | at most 0 | 0 | | | logic, Icarus, RTL and gates | met (6, 9) |
| Sequencer worst setup slack, 128 columns (seq_flow.setup_slack_ns) | ns | at least 0 | 2.32 | | | routed, slow and fast Liberty | met (10) |
| Sequencer worst hold slack, 128 columns (seq_flow.hold_slack_ns) | ns | at least 0 | 0.15 | | | routed, slow and fast Liberty | met (10) |
| Sequencer violations after routing (seq_flow.route_violations) | | at most 0 | 0 | | | routed | met (10) |
| Sequencer power of the 128-column bank at 100 MHz (seq_flow.logic_power_mw) | mW | at most 0.5 | 0.263 | | | routed, typical Liberty, simulated activity | met (6, 10) |

Notes:

1. The stretch target of 20 dB is missed at every corner.
2. An estimate from .noise of the sampling and read phases plus the sampled
   kT/C of CS and CR at the corner's MIM value, and the crowbar's noise in
   read 2 (25 to 32 uV). The stretch target of 200 uV is missed. The read gain
   from a hold capacitor to the output is 0.715, 0.746 and 0.664 at 85 C, so
   the same noise referred to the hold capacitors is 303, 305 and 308 uV
   (doc/datasheet.rst gives the crossings too).
3. Each read is compared with the same read of a second channel copy, with its
   own references, whose column scan is ten times longer. The first column of a
   row, read after the buses were parked, is the worst (0.477 mV at ff_hot).
   The two copies' hold nodes differ at the read instants, nearly all of it
   common mode, and each read's error carries a bound for that difference
   (0.033 mV at ff_hot), so the figure is the raw error plus the bound.
   The bound takes the common mode through the read path's common-mode gain at
   a saturated read 1, where the followers' currents differ most (0.016, 0.013
   and 0.025 at tt, ss_cold and ff_hot).
4. Three loops, each with its own bias, the extracted strip with column 0
   selected, the bus loads, the park path and the 3 pF buses, at each corner's
   own operating point. The design target of 60 degrees holds at every corner.
   The stand-in of the earlier runs, ideal bus sources behind 700 ohm, read 2.4
   to 5 degrees high (doc/design_notes.rst).
5. The worst period is the saturated one. It counts the current that VREF and
   VRST must take or give (0.07 to 0.10 mW). The three idle columns of the
   strip are in it, with their sinks on. The sequencer runs at 1.2 V and serves
   the whole bank, so its power is a row of its own (note 10), and the power
   bench prints the bank's total beside its row (see below).
6. A row of the project's own, not of the specification.
7. No corner bears on the extraction. DRC has no error in the kit's KLayout
   deck and the LVS matches. For the hold nodes of every slice, the check
   compares every slice's col, cb, cb_b, sel and sel_b, the mirrored pairs
   shs and shr, shs_b and shr_b, bus_s and bus_r and every slice's fs and fr,
   and the hold nodes of the other slices. On the 22 um slice fs and fr set
   the figure (0.028 fF, run on e547412).
8. The largest difference between the model and the transistor channel, over
   eight reads of six exposures from dark to 0.9 of saturation, on the DDS
   output and on each read, and on the DDS output of a pixel at 1.1 of
   saturation in a third frame. The model's parameters come from block runs at
   the same corner (doc/model.rst).
9. `make seq-bench` and `make seq-reset` in Icarus (doc/sequencer.rst). The
   bench makes 134330 checks on six builds of the sequencer around the model.
   The reset test watches 1134 flop bits and every output in twelve runs, each
   build in RTL and on its sg13g2_stdcell netlist. `make seq-compare` holds
   every build against the sequencer before its clock gates and finds no
   mismatch in 72101 comparisons.
10. `make flow`, the kit's stock OpenROAD flow at 128 columns (the bank) with a
   5% derate. Setup is worst at the slow corner and hold at the fast one. The
   same run simulates the routed netlist for two frames back to back and
   reports the logic's power at 100 MHz at the kit's typical corner, with
   every pin's activity from the simulation (0.212 mW slow, 0.324 mW fast).
   Every flop but the counter is clocked through the kit's clock gate, which
   opens only when one of its flops would change.
11. A pixel at 0.9 of the saturation charge read at the nearest and at the
   farthest column of the bank's line (benches/near_far.sp), as a share of the
   dark-to-saturation span at the same corner. The far column reads 1.0, 0.8
   and 1.2 mV lower at tt, ss_cold and ff_hot.

A bank is 128 columns on one output. The power bench adds to the worst period
124 more idle columns, measured on an idle strip of its own (0.045 mW a
column at tt, mostly its 10 uA sink and the two 1.5 uA follower holds), and the
logic at its row's limit of 0.5 mW, and prints `bank_total_mw = 9.45` at tt.
The idle columns' sinks take 5.6 mW of it, more than the active path.

In the CI run on a69ca68 (62 um strip) the channel bench printed each
follower's current at read 1: 149 to 151 uA dark and 280 uA on the saturated
column at tt, and 120 to 123 uA dark at ff_hot, so every follower keeps at least 100 uA. In the run on e547412,
with no column selected, the buses park at 2.357 V (tt), 2.410 V (ss_cold)
and 2.269 V (ff_hot), and the output waits within 17 mV of VREF. The first
frame of the channel bench reads the dark pixel 1.74 to 2.03 mV lower than
the second (0.87 to 1.09 mV on the 62 um strip), because a run's first row is
sampled onto empty hold capacitors, and CR's whole step at the reset sample
then reaches CS (doc/design_notes.rst). The crossings of supply, temperature and passives that the corners leave out are
recorded in doc/crossings.rst.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. It
must turn a met row into a missed one.

| Patch (tests/faults/) | Slip | Caught by |
|---|---|---|
| crowbar_phase.patch | crowbar level shifters wired with cb and cb_b swapped | function_typical |
| subtractor_feedback_wl.patch | the subtractor's feedback resistor with its width and length swapped | function_typical |
| crowbar_on_strobe.patch | the crowbar closing on read 1's strobe edge in the sequencer | sequencer_bench |
| phase_reset_dropped.patch | the sequencer's phase register left out of its reset | sequencer_reset_state |
| one_sided_riser.patch (signoff/strip.toml) | the signal side's hold riser drawn 0.3 um nearer the Metal4 control tracks, the reset side's left in place | hold_coupling |

In the CI run on e547412 every fault was caught: crowbar_phase with a span of
0 mV and subtractor_feedback_wl with 213.6 mV (function_typical, at least
350 mV), crowbar_on_strobe with 8712 bench failures, phase_reset_dropped with
571 unknown flop bits, and one_sided_riser in signoff/strip.toml with 0.387 fF
(hold_coupling, at most 0.03 fF).

The subtractor fault moves the model's figures. On a copy of d2a9507 with the
patch applied, `signoff sim signoff/watcds.toml model --corner tt` fitted a
subtractor gain of 0.313 (1.000 without the fault), a common-mode gain of
0.462 (0.008) and an offset of -689 mV (-3.5 mV). The model still agreed with
the faulty transistors within 0.52 mV, and the channel bench in the same kind
of copy gave a span of 215 mV against the 350 mV limit.

![The drawn 16-column array](doc/array.png)

The 16-column array as drawn by `layout/array.tcl` and `layout/slice.tcl`:
slices at a 22 um pitch, each 131 um tall, with CS above the axis and CR
mirrored below it, the buses on TopMetal2 along the axis and vss fill in the
bands at both ends, over the end cell with the substrate tie
(doc/array.png.txt names the commit). The devices lie under the plates, with
the follower quarters across the axis. doc/strip.png shows the strip of four
that the 4-column benches use.

| Layout figure | Value | Source |
|---|---|---|
| Column pitch (pitch.slice_pitch_um, row slice_pitch, at most 22 um) | 22.0 um | array width 352 um over 16 col labels, read from the GDS |
| Slice height | 131 um | layout/slice.tcl; the end cell adds 6 um to the array (352 x 137 um) |
| Area per column | 2,882 um2 | 3,013 um2 with its share of the end cell |
| MIM per column | 1,329 um2 | four 17 x 19.55 um plates, 1.003 pF a hold node |
| Bus | TopMetal2, 3 um | 0.106 ohm a column, 13.6 ohm over a 128-column bank |
| Bus capacitance per column (extracted wiring) | 23.7 fF | build/extracted/array.spice, each bus |
| Hold-node coupling (coupling.difference_ff, row hold_coupling) | 0.028 fF | strip and array, set by fs and fr against hs and hr |
| Density of the array (Activ, GatPoly, Metal1 to Metal5, TopMetal1, TopMetal2) | 37.6, 16.1, 36.3, 57.1, 49.8, 55.3, 51.0, 52.1, 27.7 % | the kit's density deck, signoff/array.toml |

The pitch is set by the hold plates: two 17 um MIM plates a node, a
TopMetal1 vss shield between neighbouring slices' plates, and the TopMetal1
width and space of 1.64 um. An 11 um pitch would leave a 6 um plate, so
each 1 pF would be about 110 um long (four devices under the generator's
30 um limit), and the follower quarters would stack four high
(doc/design_notes.rst, "The column at a 22 um pitch").

## CI time

`bash .ci/run` on a clean clone of e547412 took 3303 s of wall time on 8
cores and 276.7 CPU-minutes (user 275.2 min, system 1.5 min, from the script's
own `times`), against the 30 minutes and about 200 CPU-minutes aimed at, so
the aim is missed and stands in signoff/pending as ci_time. A 2-core machine
would need about 140 minutes for the same CPU time; no such machine was used.
The run on a69ca68, with the unfilled 62 um strip, took 1131 s and 102.4
CPU-minutes, and the run on 6bd48f8, the first on the filled 22 um slice,
2156 s and 187.1 CPU-minutes while helpers shared the machine. The filled
strip and array make every transistor deck 2 to 2.5 times slower at the same
number of time points; about 40% of that is the fill's floating poly bars
(doc/design_notes.rst, "CI time on the filled slice").

The benches of the CI run on e547412, each deck's time from ngspice's own
count:

| Bench | Runs | Each (s) | CPU (min) |
|---|---|---|---|
| fpn (16-column array) | 9 | 426 to 574 | 68.3 |
| model (three block decks and the comparison) | 3 | 859 to 928 | 44.1 |
| channel (4 columns, d_cosim) | 3 | 680 to 693 | 34.4 |
| linearity (16-column array) | 3 | 566 to 625 | 30.1 |
| settle | 3 | 565 to 584 | 28.7 |
| idle | 3 | 305 to 364 | 17.2 |
| near_far (new) | 3 | 103 to 115 | 5.4 |
| power | 1 | 147 | 2.5 |
| seq_flow (128 columns, two cores) | 1 | 635 wall | about 15 |
| faults (two channel runs at tt, two logic runs) | 4 | 707 wall in all | about 24 |
| array.toml (DRC with density, LVS 462 s, extraction, LEF, coupling, pitch) | 1 | 547 wall | about 9 |
| ota_ac, noise, seq_bench, seq_reset, strip.toml, build, tests | | | about 6 |

The rows took 2004 s and the faults 707 s after them.

The rest of this section describes the decks' time step, set when the CI run
on a69ca68 was brought within the aim.

The cost was set by the decks' 0.2 ns print step, which also bounded the time
step, and d_cosim's "time reversal" kept it there. The long decks now run from
the sequencer's outputs recorded in Icarus, which `make` writes to
build/drives after a check deck has run each beside the d_cosim drive of the
same build and found every edge within 10 ps (all agree to 0.00 ps). Their
step follows ngspice's error control up to 1 ns. A 5 ns cap moved every
delta-difference output by about 0.3 mV, through the pixel's reset
feedthrough, and at 1 ns the reads stay within 0.02 mV at tt and 0.04 mV at
ff_hot of the 0.2 ns runs (doc/design_notes.rst, "Recorded drives and the time
step", with the comparison of every deck at two corners). The channel bench
keeps d_cosim, so the logic acts in the run there.

Each deck's cost at tt, from ngspice's own count (`rusage`). The 0.2 ns
figures come from runs on 29eeb5a that shared the cores with up to eleven
others, and those at 1 ns from the CI run on a69ca68.

| Deck | Span (us) | Points, 0.2 ns | Iterations | CPU (s) | Points, 1 ns | Iterations | CPU (s) |
|---|---|---|---|---|---|---|---|
| fpn, one sample (16 columns) | 5.6 | 38,132 | 90,182 | 863 | 11,339 | 31,771 | 184 |
| linearity (16 columns) | 5.6 | 38,180 | 92,455 | 865 | 11,412 | 32,931 | 200 |
| settle (two 4-column channels and a static read path) | 13.4 | 73,379 | 156,967 | 881 | 17,206 | 40,845 | 190 |
| idle (4 columns) | 29.6 | 160,685 | 340,992 | 879 | 36,864 | 86,302 | 144 |
| power (4 columns and an idle strip) | 5.8 | 33,281 | 73,479 | 204 | 8,296 | 20,994 | 55 |
| model, readout deck | 9.3 | 59,237 | 136,197 | 464 | 16,646 | 45,265 | 78 |
| model, comparison deck | 17.3 | 97,844 | 213,999 | 479 | 23,821 | 59,153 | 107 |
| channel (4 columns, d_cosim, 0.2 ns) | 12 | | | | 68,629 | 151,478 | 281 |

## Running it

`make` builds the sequencer variants that the channel deck runs through
ngspice's d_cosim, the recorded drives of the other transient decks (build/drives,
each checked against d_cosim), the logic benches and their gate netlists, the
model's runners, and the strip's layout (`layout/strip.tcl` in Magic, into
build/layout/strip.gds). The whole channel (one strip, its sequencer, level shifters, bias, bus
loads and subtractor, all as transistors) runs at the typical corner with

    make && signoff sim signoff/watcds.toml channel --corner tt

and prints the delta-difference output of each column and the span between the
saturated and the dark pixel. The project's own tests (the measurement code in
Tcl) run with

    tclsh tests/all.tcl

and end with a line `N passed, N failed`. CI (`.ci/run`) builds everything, runs
the tests and then `signoff run` on every configuration in `signoff/`:
watcds.toml (every row of the specification) and strip.toml (DRC, LVS and the
hold-node coupling of the drawn strip).

`make flow` (the bench seq_flow) takes the sequencer at 128 columns through
the kit's stock OpenROAD flow on sg13g2_stdcell, with the slow and fast Liberty
corners and a 5% derate, and prints the worst setup and hold slack, the
violations left after detailed routing and the logic's power at 100 MHz
(`logic_power_mw`, at the kit's typical corner, from a gate-level simulation
of whole frames). It takes about 7 minutes on two cores. `make flow
FLOW_SEQUENCER=channel` runs the 4-column build instead. Everything it writes
stays under build/flow.

The real-number model of the channel (`model/channel.sv`, described in
doc/model.rst) runs around the sequencer in Icarus with the parameters that the
model bench fitted at tt:

    make && vvp -n build/model_run.vvp +params=tests/cases/model_tt.params \
        +photocurrents=0,6.3e-10,1.26e-9,1.89e-9 +starts_ns=40

`signoff sim signoff/watcds.toml model --corner tt` refits the parameters
from block simulations and compares the model with the transistor channel.

The sequencer's self-checking bench and its reset test run in Icarus around
the model:

    make seq-bench    # ends with failures = N and checks = M, over every variant
    make seq-reset    # ends with runs, unknown_outputs, unknown_state and flops

The Makefile lists the sequencer's variants once (the channel's, 16 columns,
the short integration, the SCAN_HOLD 10 reference, 64 columns and the bank's
128 columns). The bench runs on each of them, and the reset test runs on each
in RTL and on its netlist from Yosys mapped to sg13g2_stdcell (`make` builds
both). `make seq-compare` runs every build beside the sequencer as it was
before its clock gates (tests/cases/sequencer_ungated.sv) and counts the
clocks at which any output differs.

Two records too long for CI run on the model: `make model-transfer` (the
transfer curve at steps of 0.01 of saturation) and `make model-fpn` (a row of
256 columns with the fpn bench's spreads). doc/records.rst gives their
results.

The datasheet is doc/datasheet.rst. Its curves come from `make
datasheet-runs` (tt runs of five benches, one at a time, over an hour) and `make plots` (gnuplot, Debian package gnuplot-nox, which CI does not
need).

`make crossings` runs the shortest bench of each block at the supply,
temperature and passives pairings that the locked corners leave out
(crossings/crossings.toml, never run in CI). doc/crossings.rst records them.

## Sign-off

The project needs the `signoff` command, which is installed on the chip machine
image with ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME` (/opt/orfs/flow when unset)
and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/watcds.toml` judges every row of the
specification at the typical, slow-cold and fast-hot corners. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed, with its reason, in `signoff/pending`, which CI prints.

`signoff run signoff/watcds.toml --release`, run once outside CI in the clean
clone of b5195c0 after its CI run, ended with `SIGNOFF PASS watcds: 3 passed;
not applicable: logic, liberty, arcs, reference, rebuilt, goals`, with every
row, the four faults and the lock passed and nothing open. `signoff run
signoff/strip.toml --release` in the same clone ended with `SIGNOFF PASS strip`,
where signoff notes that nothing fails under the 'tool:' row strip:pex. The two
stretch rows (FPN reduction of 20 dB, noise of 200 uV) are printed as missed
and gate nothing. The release run has not been repeated on a69ca68, whose CI
run is the one above.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pixel, column, strip, bias, bus_load, level_shifter, ota, subtractor, and the channel top levels |
| layout/ | the Magic scripts that draw the column slice, the strip of four and the 16-column array with its LEF |
| rtl/ | the sequencer |
| flow/ | the OpenROAD flow script of the sequencer and its report readers |
| model/ | the real-number channel model and the fitter of the model bench |
| benches/ | ngspice decks, their shared includes, post-processing scripts and the Icarus benches (verilog/) |
| scripts/ | measurement code, the generator of the d_cosim drive includes and the writer of the recorded drives |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run |
| tests/ | the test runner, its tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet and its plot generator, design review table, design notes, model, sequencer and records pages, crossings record |
