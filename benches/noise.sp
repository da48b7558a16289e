watcds noise: estimate of the readout noise from .noise of the sampling and read phases plus sampled kT/C

.include cells/subtractor.spice
.include cells/column.spice
.include cells/bank_bus.spice
.include benches/include/photodiode.inc

* dark levels; the photodiode and the hold capacitors are held by sources, which short their
* own noise, and their sampled noise is counted apart as kT/C
.param vpd=2.5 vhold=1.4

VDD avdd 0 {vdd}
VRST vrst 0 2.5
VREF vref_src 0 1.5
RVREF vref_src vref 50
IBIAS avdd ibias 10u
XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd 0 bias

* sampling phase: pixel selected, the column samples onto CS
* The photodiode's dark-current noise belongs to the exposure, so a source holds pd.
VPD pd 0 dc {vpd} ac 1
DPD 0 pd pdjunction area=25
XPIX pd col avdd avdd vrst avdd 0 pixel
CCOL col 0 2p
XSAMPLE col avdd 0 0 avdd 0 avdd 0 avdd ibias vbnc vclamp vbp sbus sbus avdd 0 column
VSBUS sbus 0 2.4
* CR floats behind its open switch; a noiseless 1 Gohm gives it a DC level
RHRDC col xsample.hr 1g noisy=0

* read phase: a column at the far end of the bank buses, selected, crowbar open, holds at the dark level
VHS xread.hs 0 dc {vhold} ac 1
VHR xread.hr 0 {vhold}
XREAD rcol 0 avdd 0 avdd avdd 0 0 avdd ibias vbnc vclamp vbp far_s far_r avdd 0 column
XBUSS bus_s far_s vpark vbp avdd 0 bank_bus columns=127
XBUSR bus_r far_r vpark vbp avdd 0 bank_bus columns=127
XLOAD bus_s bus_r vbp vpark 0 avdd avdd 0 bus_load
XSUB bus_r bus_s vref out vbo avdd 0 subtractor
COUT out 0 5p

* read 2: a copy of the read path with the crowbar closed (cb high, cb_b low)
* The holds float on CS and CR, so the crowbar's noise reaches the followers, and noiseless
* 1 Gohm set their DC level. The copy has its own bias and VREF, so the figures of the
* other runs stay exactly as they were.
VCBREF cbref_src 0 1.5
RCBREF cbref_src cbref 50
ICBBIAS avdd cbibias 10u
XCBBIAS cbibias cbref vrst cbvbnc cbvclamp cbvbp cbvbo cbvpark avdd 0 bias
VCBHOLD cbhold 0 dc {vhold} ac 1
RCBHS cbhold xcrowbar.hs 1g noisy=0
RCBHR cbhold xcrowbar.hr 1g noisy=0
XCROWBAR cbcol 0 avdd 0 avdd avdd 0 avdd 0 cbibias cbvbnc cbvclamp cbvbp cbfar_s cbfar_r avdd 0 column
XCBBUSS cbbus_s cbfar_s cbvpark cbvbp avdd 0 bank_bus columns=127
XCBBUSR cbbus_r cbfar_r cbvpark cbvbp avdd 0 bank_bus columns=127
XCBLOAD cbbus_s cbbus_r cbvbp cbvpark 0 avdd avdd 0 bus_load
XCBSUB cbbus_r cbbus_s cbref cbout cbvbo avdd 0 subtractor
CCBOUT cbout 0 5p

* starting guesses; the operating point with both columns and the class AB OTA
* otherwise fell back to a transient start that left the read path off
.nodeset v(bus_s)=2.35 v(bus_r)=2.35 v(out)=1.5 v(col)=1.35
+ v(xsub.inp)=1.92 v(xsub.inn)=1.92
+ v(cbbus_s)=2.35 v(cbbus_r)=2.35 v(cbout)=1.5

* temperature and hold capacitance for the kT/C term
* A lone copy of CS gives the MIM value at the corner. The switch and follower add a few
* tens of fF to the real hold node, which we leave out, so the term errs high.
BTEMP tempc 0 V='temper'
RTEMP tempc 0 1k
VCHOLD chold 0 dc 0 ac 1
XCHOLD chold 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
op
let crowbar_out = v(cbout)
if abs(crowbar_out - 1.5) < 0.1
  echo "crowbar_read_out_v = $&crowbar_out"
else
  echo "noise: the closed read's output sits at $&crowbar_out V instead of near VREF, so its operating point is wrong"
  quit 1
end
let tc = v(tempc)
echo "temp_c $&tc" > noise_params.dat

* read 1 at clock 9 and read 2 at clock 19 of the column
echo "period_s 100e-9" >> noise_params.dat

* shs falls 29 clocks before shr
echo "sample_period_s 290e-9" >> noise_params.dat

* read gain from the hold capacitor to the output; tf crashes on a source at an inner node
ac lin 1 1k 1k
let gain = abs(v(out))
if gain > 0.4
else
  echo "noise: read gain $&gain is far below the follower and subtractor's, so the operating point is wrong"
  quit 1
end
echo "gain $&gain" >> noise_params.dat
let hold_f = abs(i(vchold))/(2*pi*1e3)
if hold_f > 0.5e-12 and hold_f < 2e-12
  echo "c_hold_f $&hold_f" >> noise_params.dat
  let hold_pf = hold_f*1e12
  echo "hold_pf = $&hold_pf"
else
  echo "noise: the hold capacitor measures $&hold_f F, far from its 1 pF"
  quit 1
end
echo "read_gain = $&gain"
set readgain = "$&gain"

noise v(col) VPD dec 100 1k 10g
setplot noise1
let sample = onoise_spectrum*$readgain
wrdata noise_sample.dat sample

noise v(out) VHS dec 100 1k 10g
setplot noise3
wrdata noise_read.dat onoise_spectrum

* crowbar, from its two devices' own shares of the closed read's output noise
* The trailing 1 keeps every device's own spectrum in the plot.
noise v(cbout) VCBHOLD dec 100 1k 10g 1
setplot noise5
let crowbar = sqrt(onoise_n.xcrowbar.xmcbn.nsg13_hv_nmos^2 + onoise_n.xcrowbar.xmcbp.nsg13_hv_pmos^2)
let crowbar_peak = vecmax(crowbar)
if crowbar_peak > 0
  wrdata noise_crowbar.dat crowbar
else
  echo "noise: no crowbar share in the closed read's output noise"
  quit 1
end

* rhigh noise check
* R2's thermal noise gives about 9 nV/rtHz at out, so a silent resistor model shows here.
* Point 300 is 1 MHz, above the resistor's flicker corner.
let resistor_density = onoise_n.xcbsub.xr2.nr1[300] / 1e-9
if resistor_density > 3
  echo "feedback_resistor_nv = $&resistor_density"
else
  echo "noise: the feedback resistor makes no noise in .noise"
  quit 1
end
.endc

.end
