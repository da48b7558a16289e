watcds noise: estimate of the readout noise from .noise of the sampling and read phases plus sampled kT/C

.include cells/subtractor.spice
.include cells/column.spice

* dark levels held through noiseless resistors; the hold poles sit near 16 kHz, where the
* double-read weight is below 1e-4, and hold-switch leakage drops under 10 mV at 85 C
.param vpd=2.5 vhold=1.4

VDD avdd 0 {vdd}
VRST vrst 0 2.5
VREF vref_src 0 1.5
RVREF vref_src vref 50
IBIAS avdd ibias 10u
XBIAS ibias vbn vbnc vclamp vbp vbo avdd 0 bias

* sampling phase: pixel selected, the column samples onto CS
* The photodiode is held quiet by 1 uF, because its dark-current noise belongs to the exposure.
VPD pdbias 0 dc {vpd} ac 1
RPD pdbias pd 1k noisy=0
CPD pd 0 1u
XPD 0 pd dantenna l=5u w=5u
XPIX pd col avdd avdd vrst avdd 0 pixel
CCOL col 0 2p
XSAMPLE col avdd 0 0 avdd 0 avdd 0 avdd vbn vbnc vclamp sbus sbus avdd 0 column
VSBUS sbus 0 2.4

* read phase: a column selected onto the buses, crowbar open, holds at the dark level
VHS hsbias 0 dc {vhold} ac 1
VHR hrbias 0 {vhold}
XREAD rcol 0 avdd 0 avdd avdd 0 0 avdd vbn vbnc vclamp bus_s bus_r avdd 0 column
RHS hsbias xread.hs 10meg noisy=0
RHR hrbias xread.hr 10meg noisy=0
XLOAD bus_s bus_r vbp avdd bus_load
CBUSS bus_s 0 3p
CBUSR bus_r 0 3p
XSUB bus_r bus_s vref out vbo avdd 0 subtractor
COUT out 0 5p

* temperature probe for the kT/C term
BTEMP tempc 0 V='temper'
RTEMP tempc 0 1k

.control
set num_threads=1
op
let tc = v(tempc)
echo "temp_c $&tc" > noise_params.dat
echo "c_hold_f 1e-12" >> noise_params.dat

* read 1 at clock 9 and read 2 at clock 19 of the column
echo "period_s 100e-9" >> noise_params.dat

* shs falls 51 clocks before shr
echo "sample_period_s 510e-9" >> noise_params.dat

tf v(out) VHS
let gain = abs(transfer_function)
echo "gain $&gain" >> noise_params.dat
echo "read_gain = $&gain"
set readgain = "$&gain"

noise v(col) VPD dec 100 1k 10g
setplot noise1
let sample = onoise_spectrum*$readgain
wrdata noise_sample.dat sample

noise v(out) VHS dec 100 1k 10g
setplot noise3
wrdata noise_read.dat onoise_spectrum
.endc

.end
