watcds model comparison: the channel on transistors at six exposures over two frames and one on the knee

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/channel.spice
.include @ROOT@/cells/bank_bus.spice
.include @ROOT@/cells/subtractor.spice
.include @ROOT@/build/drives/drive4_compare.inc
.include @ROOT@/benches/include/supplies.inc
.include @ROOT@/benches/include/photodiode.inc

* exposures in units of the saturation charge over the 4 us window, frame by frame
.param qsat=14f twin=4u
.param tsecond={drive_start2} tthird={drive_start3}
@EXPOSURES@

* photodiodes; each photocurrent steps to its next frame's value 50 ns before that frame's start
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
BPH0 pd0 0 I=(time < tsecond-50n ? xa0 : (time < tthird-50n ? xb0 : xc0))*qsat/twin*(1-exp(-max(v(pd0)-0.2,0)/50m))
BPH1 pd1 0 I=(time < tsecond-50n ? xa1 : (time < tthird-50n ? xb1 : xc1))*qsat/twin*(1-exp(-max(v(pd1)-0.2,0)/50m))
BPH2 pd2 0 I=(time < tsecond-50n ? xa2 : (time < tthird-50n ? xb2 : xc2))*qsat/twin*(1-exp(-max(v(pd2)-0.2,0)/50m))
BPH3 pd3 0 I=(time < tsecond-50n ? xa3 : (time < tthird-50n ? xb3 : xc3))*qsat/twin*(1-exp(-max(v(pd3)-0.2,0)/50m))
XPIX0 pd0 col0 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX1 pd1 col1 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX2 pd2 col2 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX3 pd3 col3 pix_rst_n pix_rsel vrst avdd 0 pixel
CCOL0 col0 0 2p
CCOL1 col1 0 2p
CCOL2 col2 0 2p
CCOL3 col3 0 2p

XCH col0 col1 col2 col3 pix_rst_n pix_rsel d_rst_n_pix d_rsel d_shs d_shr
+ d_sel0 d_sel1 d_sel2 d_sel3 d_cb0 d_cb1 d_cb2 d_cb3 d_park
+ ibias vref vrst out bus_s bus_r bus_s bus_r bus_s bus_r avdd vddl 0 channel
COUT out 0 5p

.ic v(pd0)=2.5 v(pd1)=2.5 v(pd2)=2.5 v(pd3)=2.5
* The hold capacitors start empty, as after power-up, so the first row is sampled onto 0 V.
* An .ic cannot set them, because the kit's cap_cmim holds its charge on an inner node
* behind 55 mohm, which starts at 0 V under uic and pulls the hold node down at once.

.control
set num_threads=1
save v(out) v(d_strobe) v(vddl) @SAVE@
* The run ends once the third frame's first column has been read twice.
* The step follows ngspice's error control up to 1 ns. At 5 ns the pixel's reset
* feedthrough came out 0.5 mV low, within what reltol allows on a 2.5 V node.
tran 0.2n 17.3u 0 1n uic
rusage tranpoints traniter trantime
let vth = v(vddl)[0]/2

* read 1 and read 2 of every column, frame by frame
let k = 0
while k < 9
  let first = 2*k + 1
  let second = 2*k + 2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(d_strobe)=vth rise=$&first
  meas tran t2 when v(d_strobe)=vth rise=$&second
  if t1 < 0 or t2 < 0
    echo "compare: strobes $&first and $&second were not found"
    quit 1
  end
  let read1 = -1
  let read2 = -1
  meas tran read1 find v(out) at=t1
  meas tran read2 find v(out) at=t2
  if read1 < 0 or read2 < 0
    echo "compare: the output was not found at strobes $&first and $&second"
    quit 1
  end
  echo "transistor_read $&k $&read1 $&read2"
  let k = k + 1
end
@WRITE@
quit 0
.endc

.end
