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

All figures are on the schematic (no block is drawn yet), from one `signoff run
signoff/watcds.toml` of this revision on 8 cores. `signoff sim
signoff/watcds.toml BENCH --corner CORNER` repeats any one of them. Mismatch rows
show the range over three fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Dark column FPN after delta-difference, 3.0 V (fpn.dds_sigma_mv) | at most 1 mV | 0.21 to 0.33 | 0.20 to 0.32 | 0.21 to 0.33 | met (schematic; the row asks for the extracted strip) |
| FPN reduction against the same columns without crowbar (fpn.reduction_db) | at least 12 dB | 16.9 to 17.5 | 17.2 to 18.1 | 16.1 to 16.8 | met, stretch 20 dB missed |
| Read-1 sigma without crowbar (fpn.read1_sigma_mv) | printed | 1.60 to 2.32 | 1.61 to 2.31 | 1.42 to 2.10 | |
| Saturation swing within 1%, 3.0 V (linearity.swing_mv) | at least 350 mV | 454 | 346 | 495 | missed at ss_cold, pending |
| Readout noise of both reads at 85 C, estimate from .noise plus kT/C (noise.total_uv) | at most 250 uV | 235 | 245 | 223 | met, stretch 200 uV missed |
| Read settling error at 90 ns (settle.error_mv) | at most 1 mV | 4.3 | 1.9 | 12.3 | missed, pending |
| OTA phase margin with subtractor and 5 pF (ota_ac.phase_margin_deg) | at least 55 deg | 72.4 | 78.0 | 63.7 | met |
| Power of one active column and the shared path, 3.3 V (power.total_mw) | at most 4 mW | 2.69 | | | met |
| Saturated minus dark delta-difference output (channel.span_mv) | at least 350 mV | 660 | 504 | 707 | met (function_typical and function) |
| Model against transistors (model.error_mv) | at most 3 mV | | | | model not built, pending |
| Sequencer bench, reset test and flow | | | | | not built, pending |

The channel bench also prints each follower's current at read 1: 142 to 146 uA
dark and 149 to 286 uA on the saturated column at tt, and 110 to 123 uA dark at
ff_hot, so every follower keeps at least 100 uA. The settle bench finds the
hold capacitors of the 200 ns scan and of its SCAN_HOLD=10 reference equal
(hold_difference_mv = 0) and prints the output drift in the 5 ns after each
strobe (0.004 mV at tt, 5.4 mV at ff_hot). The pixel at 10 times saturation
reads 150 mV below the one at 3 times at tt, which is open (see
doc/design_notes.rst).

`bash .ci/run` on a clean clone took 1211 s of wall time on 8 cores (122 minutes
of CPU), nearly all of it in `signoff run`. One fpn run (16 columns, one seed)
took 6.9 minutes while eight runs shared the cores.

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
