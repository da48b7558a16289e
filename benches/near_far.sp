watcds near_far: a pixel at 0.9 of saturation read at the nearest and at the farthest column of a bank

.include cells/subtractor.spice
.include cells/bank_bus.spice
.include build/drives/drive16.inc
.include benches/include/supplies.inc
.include benches/include/photodiode.inc

* exposure over the 1.2 us from frame reset release to shs falling, as in the linearity deck
.param qsat=14f twin=1.2u
.param ipart={0.9*qsat/twin} isat={3*qsat/twin}

* The 16-column drive's first five columns read, in order: far dark, near 0.9, far dark,
* far 0.9 and far saturated. Each 0.9 read follows a dark one, so both settle from the same
* step, and the run stops after the fifth column, before any unconnected select rises.

* row controls, as in the channel
XLSRST d_rst_n_pix rst_drive rst_b vddl avdd 0 level_shifter
XRRST rst_drive pix_rst_n 0 rhigh w=0.5u l=18u b=0
XLSRSEL d_rsel pix_rsel rsel_b vddl avdd 0 level_shifter
XLSSHS d_shs shs shs_b vddl avdd 0 level_shifter
XLSSHR d_shr shr shr_b vddl avdd 0 level_shifter
XLSPARK d_park park park_b vddl avdd 0 level_shifter
CROWRST pix_rst_n 0 1p
CROWSEL pix_rsel 0 1p

* column select and crowbar of the five columns read
XLSSEL0 d_sel0 sel0 sel_b0 vddl avdd 0 level_shifter
XLSCB0 d_cb0 cb0 cb_b0 vddl avdd 0 level_shifter
XLSSEL1 d_sel1 sel1 sel_b1 vddl avdd 0 level_shifter
XLSCB1 d_cb1 cb1 cb_b1 vddl avdd 0 level_shifter
XLSSEL2 d_sel2 sel2 sel_b2 vddl avdd 0 level_shifter
XLSCB2 d_cb2 cb2 cb_b2 vddl avdd 0 level_shifter
XLSSEL3 d_sel3 sel3 sel_b3 vddl avdd 0 level_shifter
XLSCB3 d_cb3 cb3 cb_b3 vddl avdd 0 level_shifter
XLSSEL4 d_sel4 sel4 sel_b4 vddl avdd 0 level_shifter
XLSCB4 d_cb4 cb4 cb_b4 vddl avdd 0 level_shifter

XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd 0 bias

* nearest strip beside the shared path; only its column 0 is ever selected
XNEAR near0 near1 near2 near3 shs shs_b shr shr_b sel1 0 0 0 sel_b1 avdd avdd avdd
+ cb1 0 0 0 cb_b1 avdd avdd avdd ibias vbnc vclamp vbp bus_s bus_r avdd 0 strip

* farthest strip at the end of the bank buses, with the other 120 columns between
XFAR far0 far1 far2 far3 shs shs_b shr shr_b sel0 sel2 sel3 sel4 sel_b0 sel_b2 sel_b3 sel_b4
+ cb0 cb2 cb3 cb4 cb_b0 cb_b2 cb_b3 cb_b4 ibias vbnc vclamp vbp far_s far_r avdd 0 strip
XBUSS bus_s far_s vpark vbp avdd 0 bank_bus columns=120
XBUSR bus_r far_r vpark vbp avdd 0 bank_bus columns=120

* shared path
XLOAD bus_s bus_r vbp vpark park park_b avdd 0 bus_load
XSUB bus_r bus_s vref out vbo avdd 0 subtractor
COUT out 0 5p

* pixels on the columns read, 2 pF column lines
DPDN 0 pdn pdjunction area=25
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
* The photocurrent fades below 0.3 V, where a forward-biased junction would take it over.
BPHN pdn 0 I=ipart*(1-exp(-max(v(pdn)-0.2,0)/50m))
BPH2 pd2 0 I=ipart*(1-exp(-max(v(pd2)-0.2,0)/50m))
BPH3 pd3 0 I=isat*(1-exp(-max(v(pd3)-0.2,0)/50m))
XPIXN pdn near0 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX0 pd0 far0 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX1 pd1 far1 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX2 pd2 far2 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX3 pd3 far3 pix_rst_n pix_rsel vrst avdd 0 pixel
CCOLN near0 0 2p
CCOL0 far0 0 2p
CCOL1 far1 0 2p
CCOL2 far2 0 2p
CCOL3 far3 0 2p

* photodiodes start at the reset level
.ic v(pdn)=2.5 v(pd0)=2.5 v(pd1)=2.5 v(pd2)=2.5 v(pd3)=2.5

* The hold capacitors start empty, as after power-up, so the first row is sampled onto 0 V.
* An .ic cannot set them, because the kit's cap_cmim holds its charge on an inner node
* behind 55 mohm, which starts at 0 V under uic and pulls the hold node down at once.

.options klu

.control
set num_threads=1
save v(out) v(d_strobe) v(vddl)
* The step follows ngspice's error control up to 1 ns, as in the other decks on recorded drives.
tran 0.2n 3.3u 0 1n uic
rusage tranpoints traniter trantime
let vth = v(vddl)[0]/2

* delta-difference output of the five columns
let k = 0
while k < 5
  let first = 2*k + 1
  let second = 2*k + 2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(d_strobe)=vth rise=$&first
  meas tran t2 when v(d_strobe)=vth rise=$&second
  if t1 < 0 or t2 < 0
    echo "near_far: strobes $&first and $&second were not found"
    quit 1
  end
  let read1 = -1
  let read2 = -1
  meas tran read1 find v(out) at=t1
  meas tran read2 find v(out) at=t2
  if read1 < 0 or read2 < 0
    echo "near_far: the output was not found at strobes $&first and $&second"
    quit 1
  end
  let dds$&k = (read1 - read2)*1000
  let k = k + 1
end

let span = dds4 - dds2
let far_minus_near = dds3 - dds1
echo "dds_near_mv = $&dds1"
echo "dds_far_mv = $&dds3"
echo "dds_dark_mv = $&dds2"
echo "dds_sat_mv = $&dds4"
echo "span_mv = $&span"
echo "far_minus_near_mv = $&far_minus_near"

* A span far below the channel's means the reads above are not what they stand for.
if span < 200 or dds1 < 0.5*span or dds3 < 0.5*span
  echo "near_far: a span of $&span mV with reads of $&dds1 and $&dds3 mV is not a 0.9 saturation read"
  quit 1
end
let difference_pct = 100*abs(far_minus_near)/span
echo "difference_pct = $&difference_pct"
.endc

.end
