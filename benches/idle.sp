watcds idle: each column read right after its neighbour and again after 20 us of idle

.include cells/channel.spice
.include cells/bank_bus.spice
.include cells/subtractor.spice
.include build/drives/drive4_idle.inc
.include benches/include/supplies.inc
.include benches/include/photodiode.inc

* The recorded drive starts three frames (40 ns, 3.2 us and 26.4 us): one to reach the
* operating state, one straight after it, and one after 20 us with no column selected.
* exposure over the 1.2 us from frame reset release to shs falling, the same in every frame
.param qsat=14f twin=1.2u
.param iph1={0.6*qsat/twin} iph2={0.3*qsat/twin}

* pixels: dark, 60%, 30% and dark, 2 pF column lines
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
* The photocurrent fades below 0.3 V, where a forward-biased junction would take it over.
BPH1 pd1 0 I=iph1*(1-exp(-max(v(pd1)-0.2,0)/50m))
BPH2 pd2 0 I=iph2*(1-exp(-max(v(pd2)-0.2,0)/50m))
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
save v(out) v(d_strobe) v(vddl)
* The step follows ngspice's error control up to 1 ns. At 5 ns the pixel's reset
* feedthrough came out 0.5 mV low, within what reltol allows on a 2.5 V node.
tran 0.2n 29.6u 0 1n uic
rusage tranpoints traniter trantime
let vth = v(vddl)[0]/2

* frame 2 holds strobes 9 to 16, frame 3 strobes 17 to 24
let worst = 0
foreach column 0 1 2 3
  foreach frame 2 3
    let first = 8*({$frame} - 1) + 2*{$column} + 1
    let second = first + 1
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(d_strobe)=vth rise=$&first
    meas tran t2 when v(d_strobe)=vth rise=$&second
    if t1 < 0 or t2 < 0
      echo "idle: strobes $&first and $&second were not found"
      quit 1
    end
    let read1 = -1
    let read2 = -1
    meas tran read1 find v(out) at=t1
    meas tran read2 find v(out) at=t2
    if read1 < 0 or read2 < 0
      echo "idle: the output was not found at strobes $&first and $&second"
      quit 1
    end
    let dds{$frame} = (read1 - read2)*1000
  end
  let difference = abs(dds3 - dds2)
  echo "dds_c{$column}_near_mv = $&dds2"
  echo "dds_c{$column}_idle_mv = $&dds3"
  if difference > worst
    let worst = difference
  end
end
echo "wait_difference_mv = $&worst"
.endc

.end
