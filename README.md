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
                                                       bus loads (PMOS, shared)
 sequencer (VDDL) --> level shifters (AVDD) --> rst_n rsel shs shr sel[k] cb[k]
 bias (from the 10 uA bench current) --> sink, cascode, clamp, bus-load and OTA biases
```

The output is out = VREF + (bus_r - bus_s). It sits near VREF (1.5 V) in the
dark and rises with light. For example, a pixel at 60% of saturation gives read 1
at about 1.83 V and read 2 (crowbar closed) at about 1.51 V, so the converter
takes 320 mV, and the follower pair's offset, present in both reads, drops out.

Between rows a park path holds both buses at the dark bus level, so the output
waits at VREF and the first column of a row starts from a settled loop. Each
follower source carries a 1.5 uA hold current, so an idle column's select kick
does not depend on how long it waited. The reset level is held before the row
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

@@RESULTS@@

## Running it

`make` builds the sequencer variants that the decks run through ngspice's
d_cosim, and the strip's layout (`layout/strip.tcl` in Magic, into
build/layout/strip.gds). The whole channel (one strip, its sequencer, level shifters, bias, bus
loads and subtractor, all as transistors) runs at the typical corner with

    make && signoff sim signoff/watcds.toml channel --corner tt

and prints the delta-difference output of each column and the span between the
saturated and the dark pixel. The project's own tests (the measurement code in
Tcl) run with

    tclsh tests/run.tcl

and end with a line `N passed, N failed`. CI (`.ci/run`) builds everything, runs
the tests and then `signoff run` on every configuration in `signoff/`:
watcds.toml (every row of the specification) and strip.toml (DRC, LVS and the
hold-node coupling of the drawn strip).

`make crossings` runs the shortest bench of each block at the supply,
temperature and passives pairings that the locked corners leave out
(crossings/crossings.toml, never run in CI). doc/crossings.rst records them.

## Sign-off

The project needs the `signoff` command, which is installed on the chip machine
image with ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/watcds.toml` judges every row of the
specification at the typical, slow-cold and fast-hot corners. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed, with its reason, in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pixel, column, strip, bias, bus_load, level_shifter, ota, subtractor, and the channel top levels |
| layout/ | the Magic script that draws the strip |
| rtl/ | the sequencer |
| benches/ | ngspice decks, their shared includes and post-processing scripts |
| scripts/ | measurement code and the generator of the d_cosim drive includes |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run |
| tests/ | the test runner, its tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review table, design notes, crossings record and the strip's picture |
