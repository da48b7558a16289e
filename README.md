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

The output is out = VREF + (bus_r - bus_s). It sits at VREF (1.5 V) in the dark
and rises with light.

## Results

RESULTS_TABLE

## Running it

`make` builds the sequencer variants that the decks run through ngspice's
d_cosim. The whole channel (one strip, its sequencer, level shifters, bias, bus
loads and subtractor, all as transistors) runs at the typical corner with

    make && signoff sim signoff/watcds.toml channel --corner tt

and prints the delta-difference output of each column and the span between the
saturated and the dark pixel. The project's own tests (the measurement code in
Tcl) run with

    tclsh tests/run.tcl

and end with a line `N passed, N failed`. CI (`.ci/run`) builds everything, runs
the tests and then `signoff run` on every configuration in `signoff/`.

## Sign-off

The project needs the `signoff` command, which is installed on the chip machine
image with ngspice 45, Icarus Verilog 13 and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run signoff/watcds.toml` judges every row of the
specification at the typical, slow-cold and fast-hot corners. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed, with its reason, in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pixel, column, strip, bias, bus_load, level_shifter, ota, subtractor, and the channel top levels |
| rtl/ | the sequencer |
| benches/ | ngspice decks, their shared includes and post-processing scripts |
| scripts/ | measurement code and the generator of the d_cosim drive includes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the test runner, its tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review table and design notes |
