watcds channel: one strip with its sequencer, delta-difference reads of dark, middle and saturated pixels over two frames

.include cells/channel.spice
.include cells/bank_bus.spice
.include cells/subtractor.spice
.include benches/include/drive4.inc

* exposure: multiples of the saturation charge over the 4 us from frame reset release to shs falling
.param qsat=14f twin=4u
.param x0=0 x1=0.3 x2=0.6 x3=3 x3second=10
.param iph0={x0*qsat/twin} iph1={x1*qsat/twin} iph2={x2*qsat/twin}
.param iph3={x3*qsat/twin} iph3second={x3second*qsat/twin}

.include benches/include/supplies.inc
.include benches/include/photodiode.inc

* two frames; column 3 sees 3 times the saturation charge in the first and 10 times in the second,
* and column 2 moves from 0.6 to 3 times, so the second frame holds both overexposed pixels
.param tsecond=6u
VSTART start 0 PWL(0 0 40n 0 40.1n {vdd_logic} 60n {vdd_logic} 60.1n 0
+ {tsecond} 0 {tsecond+0.1n} {vdd_logic} {tsecond+20n} {vdd_logic} {tsecond+20.1n} 0)

* pixels: junction and photocurrent as photodiode, photocurrent on in every phase, 2 pF column lines
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
* The photocurrent fades below 0.3 V, where a forward-biased junction would take it over.
BPH0 pd0 0 I=iph0*(1-exp(-max(v(pd0)-0.2,0)/50m))
BPH1 pd1 0 I=iph1*(1-exp(-max(v(pd1)-0.2,0)/50m))
BPH2 pd2 0 I=(time < tsecond-50n ? iph2 : iph3)*(1-exp(-max(v(pd2)-0.2,0)/50m))
BPH3 pd3 0 I=(time < tsecond-50n ? iph3 : iph3second)*(1-exp(-max(v(pd3)-0.2,0)/50m))
XPIX0 pd0 col0 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX1 pd1 col1 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX2 pd2 col2 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX3 pd3 col3 pix_rst_n pix_rsel vrst avdd 0 pixel
CCOL0 col0 0 2p
CCOL1 col1 0 2p
CCOL2 col2 0 2p
CCOL3 col3 0 2p

* channel, with ammeters between the buses, their loads and the subtractor
XCH col0 col1 col2 col3 pix_rst_n pix_rsel d_rst_n_pix d_rsel d_shs d_shr
+ d_sel0 d_sel1 d_sel2 d_sel3 d_cb0 d_cb1 d_cb2 d_cb3 d_park
+ ibias vref vrst out bus_s bus_r load_s load_r sub_s sub_r avdd vddl 0 channel
VLOADS load_s bus_s 0
VLOADR load_r bus_r 0
VSUBS bus_s sub_s 0
VSUBR bus_r sub_r 0

* converter input
COUT out 0 5p

* photodiodes start at the reset level
.ic v(pd0)=2.5 v(pd1)=2.5 v(pd2)=2.5 v(pd3)=2.5

* The hold capacitors start empty, as after power-up, so the first row is sampled onto 0 V.
* An .ic cannot set them, because the kit's cap_cmim holds its charge on an inner node
* behind 55 mohm, which starts at 0 V under uic and pulls the hold node down at once.

* KLU solves these transient runs 10 to 20% faster than the default solver, with the same reads.
* The noise deck keeps the default, because KLU breaks .noise.
.options klu

.control
set num_threads=1
save v(out) v(d_strobe) v(d_shs) v(vddl) v(bus_s) v(bus_r) i(vloads) i(vloadr) i(vsubs) i(vsubr) v(d_sel2) v(d_cb2)
tran 0.2n 12u uic
rusage tranpoints traniter trantime
wrdata channel_out.dat v(out) v(d_strobe) v(d_sel2) v(d_cb2)
let vth = v(vddl)[0]/2

* delta-difference output of each read pair, frame by frame
let k = 0
while k < 8
  let first = 2*k + 1
  let second = 2*k + 2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(d_strobe)=vth rise=$&first
  meas tran t2 when v(d_strobe)=vth rise=$&second
  if t1 < 0 or t2 < 0
    echo "channel: strobes $&first and $&second were not found"
    quit 1
  end
  let read1 = -1
  let read2 = -1
  meas tran read1 find v(out) at=t1
  meas tran read2 find v(out) at=t2
  if read1 < 0 or read2 < 0
    echo "channel: the output was not found at strobes $&first and $&second"
    quit 1
  end
  let dds$&k = (read1 - read2)*1000
  let k = k + 1
end
let span = dds3 - dds0
echo "dds_dark_mv = $&dds0"
echo "dds_mid1_mv = $&dds1"
echo "dds_mid2_mv = $&dds2"
echo "dds_sat3x_mv = $&dds3"

* The first frame starts from the bench's initial state and reads about 1 mV lower than every
* later one, so the overexposed pixels are compared within the second frame.
let shift = dds4 - dds0
echo "dds_dark_second_mv = $&dds4"
echo "dark_frame_shift_mv = $&shift"
echo "dds_sat3x_second_mv = $&dds6"
echo "dds_sat10x_mv = $&dds7"
let sun = dds7 - dds6
echo "sat10x_minus_sat3x_mv = $&sun"
echo "span_mv = $&span"

* follower currents at read 1 of the dark and the saturated column
meas tran tdark when v(d_strobe)=vth rise=1
meas tran tsat when v(d_strobe)=vth rise=7
meas tran ils1 find i(vloads) at=tdark
meas tran iss1 find i(vsubs) at=tdark
meas tran ilr1 find i(vloadr) at=tdark
meas tran isr1 find i(vsubr) at=tdark
meas tran ils7 find i(vloads) at=tsat
meas tran iss7 find i(vsubs) at=tsat
meas tran ilr7 find i(vloadr) at=tsat
meas tran isr7 find i(vsubr) at=tsat
let fdark_s = (ils1 - iss1)*1e6
let fdark_r = (ilr1 - isr1)*1e6
let fsat_s = (ils7 - iss7)*1e6
let fsat_r = (ilr7 - isr7)*1e6
echo "follower_s_dark_ua = $&fdark_s"
echo "follower_r_dark_ua = $&fdark_r"
echo "follower_s_sat_ua = $&fsat_s"
echo "follower_r_sat_ua = $&fsat_r"

* parked buses and output, 1 us before the first signal sample
let tsignal = -1
meas tran tsignal when v(d_shs)=vth rise=1
if tsignal < 0
  echo "channel: the signal sample was not found"
  quit 1
end
let tpark = tsignal - 1u
let park_s = -1
let park_r = -1
let park_out = -1
meas tran park_s find v(bus_s) at=tpark
meas tran park_r find v(bus_r) at=tpark
meas tran park_out find v(out) at=tpark
if park_s < 0 or park_r < 0 or park_out < 0
  echo "channel: a parked level was not found"
  quit 1
end
echo "park_bus_s_v = $&park_s"
echo "park_bus_r_v = $&park_r"
echo "park_out_v = $&park_out"
.endc

.end
