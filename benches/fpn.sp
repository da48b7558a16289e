watcds fpn: dark column fixed-pattern noise of 16 Monte Carlo columns, read with and without the crowbar step

.include cells/channel.spice
.include cells/bank_bus.spice
.include cells/subtractor.spice
.include build/drives/drive16.inc
.include benches/include/supplies.inc
.include benches/include/photodiode.inc
* dark pixels, 2 pF column lines
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
DPD4 0 pd4 pdjunction area=25
DPD5 0 pd5 pdjunction area=25
DPD6 0 pd6 pdjunction area=25
DPD7 0 pd7 pdjunction area=25
DPD8 0 pd8 pdjunction area=25
DPD9 0 pd9 pdjunction area=25
DPD10 0 pd10 pdjunction area=25
DPD11 0 pd11 pdjunction area=25
DPD12 0 pd12 pdjunction area=25
DPD13 0 pd13 pdjunction area=25
DPD14 0 pd14 pdjunction area=25
DPD15 0 pd15 pdjunction area=25
XPIX0 pd0 col0 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX1 pd1 col1 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX2 pd2 col2 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX3 pd3 col3 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX4 pd4 col4 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX5 pd5 col5 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX6 pd6 col6 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX7 pd7 col7 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX8 pd8 col8 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX9 pd9 col9 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX10 pd10 col10 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX11 pd11 col11 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX12 pd12 col12 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX13 pd13 col13 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX14 pd14 col14 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX15 pd15 col15 pix_rst_n pix_rsel vrst avdd 0 pixel
CCOL0 col0 0 2p
CCOL1 col1 0 2p
CCOL2 col2 0 2p
CCOL3 col3 0 2p
CCOL4 col4 0 2p
CCOL5 col5 0 2p
CCOL6 col6 0 2p
CCOL7 col7 0 2p
CCOL8 col8 0 2p
CCOL9 col9 0 2p
CCOL10 col10 0 2p
CCOL11 col11 0 2p
CCOL12 col12 0 2p
CCOL13 col13 0 2p
CCOL14 col14 0 2p
CCOL15 col15 0 2p

* four strips, buses tied straight to their loads and the subtractor
XCH col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ pix_rst_n pix_rsel d_rst_n_pix d_rsel d_shs d_shr
+ d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15
+ d_cb0 d_cb1 d_cb2 d_cb3 d_cb4 d_cb5 d_cb6 d_cb7 d_cb8 d_cb9 d_cb10 d_cb11 d_cb12 d_cb13 d_cb14 d_cb15 d_park
+ ibias vref vrst out bus_s bus_r bus_s bus_r bus_s bus_r avdd vddl 0 channel16
COUT out 0 5p

* photodiodes start at the reset level
.ic v(pd0)=2.5 v(pd1)=2.5 v(pd2)=2.5 v(pd3)=2.5 v(pd4)=2.5 v(pd5)=2.5 v(pd6)=2.5 v(pd7)=2.5
+ v(pd8)=2.5 v(pd9)=2.5 v(pd10)=2.5 v(pd11)=2.5 v(pd12)=2.5 v(pd13)=2.5 v(pd14)=2.5 v(pd15)=2.5

* The hold capacitors start empty, as after power-up, so the first row is sampled onto 0 V.
* An .ic cannot set them, because the kit's cap_cmim holds its charge on an inner node
* behind 55 mohm, which starts at 0 V under uic and pulls the hold node down at once.

* KLU solves these transient runs 10 to 20% faster than the default solver, with the same reads.
* The noise deck keeps the default, because KLU breaks .noise.
.options klu

.control
set num_threads=1
save v(out) v(d_strobe) v(vddl)
* The step follows ngspice's error control up to 1 ns. At 5 ns the pixel's reset
* feedthrough came out 0.5 mV low, within what reltol allows on a 2.5 V node.
tran 0.2n 5.6u 0 1n uic
rusage tranpoints traniter trantime
let vth = v(vddl)[0]/2
let k = 0
while k < 16
  let first = 2*k + 1
  let second = 2*k + 2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(d_strobe)=vth rise=$&first
  meas tran t2 when v(d_strobe)=vth rise=$&second
  if t1 < 0 or t2 < 0
    echo "fpn: strobes $&first and $&second were not found"
    quit 1
  end
  let read1 = -1
  let read2 = -1
  meas tran read1 find v(out) at=t1
  meas tran read2 find v(out) at=t2
  if read1 < 0 or read2 < 0
    echo "fpn: the output was not found at strobes $&first and $&second"
    quit 1
  end
  echo "$&k $&read1 $&read2" >> fpn.dat
  let k = k + 1
end
.endc

.end
