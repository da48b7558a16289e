watcds model bench, read path: one strip, bus loads and subtractor read at known column levels over three frames

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/channel.spice
.include @ROOT@/cells/bank_bus.spice
.include @ROOT@/cells/subtractor.spice
.include @ROOT@/build/drives/drive4_readout.inc
.include @ROOT@/benches/include/supplies.inc

* three frames of the short sequencer
.param tsecond={drive_start2} tthird={drive_start3}
* Each column line is driven through 5 kohm, about a pixel follower's output resistance,
* from its signal level until the row reset starts and from its reset level after that.
* While the row is not selected the source follows the line, so the clamp holds it
* as it would with no pixel on it. The handover follows rsel smoothly, because a hard
* switch in a behavioural source stalls the time step.
@LEVELS@
.func selected() {1/(1 + exp(-(v(d_rsel) - vdd_logic/2)/20m))}
BCOL0 src0 0 V=v(col0) + (v(level0) - v(col0))*selected()
BCOL1 src1 0 V=v(col1) + (v(level1) - v(col1))*selected()
BCOL2 src2 0 V=v(col2) + (v(level2) - v(col2))*selected()
BCOL3 src3 0 V=v(col3) + (v(level3) - v(col3))*selected()
RSRC0 src0 col0 5k
RSRC1 src1 col1 5k
RSRC2 src2 col2 5k
RSRC3 src3 col3 5k
CCOL0 col0 0 2p
CCOL1 col1 0 2p
CCOL2 col2 0 2p
CCOL3 col3 0 2p

XCH col0 col1 col2 col3 pix_rst_n pix_rsel d_rst_n_pix d_rsel d_shs d_shr
+ d_sel0 d_sel1 d_sel2 d_sel3 d_cb0 d_cb1 d_cb2 d_cb3 d_park
+ ibias vref vrst out bus_s bus_r bus_s bus_r bus_s bus_r avdd vddl 0 channel
COUT out 0 5p

* The hold capacitors start empty, as after power-up, so the first row is sampled onto 0 V.
* An .ic cannot set them, because the kit's cap_cmim holds its charge on an inner node
* behind 55 mohm, which starts at 0 V under uic and pulls the hold node down at once.

.control
set num_threads=1
save v(out) v(bus_s) v(bus_r) v(d_strobe) v(d_shs) v(d_shr) v(d_sel0) v(d_sel1) v(d_sel2) v(d_sel3)
+ v(vddl) v(col0) v(col1) v(col2) v(col3)
+ v(xch.xstrip0.xc0_hs) v(xch.xstrip0.xc0_hr) v(xch.xstrip0.xc1_hs) v(xch.xstrip0.xc1_hr)
+ v(xch.xstrip0.xc2_hs) v(xch.xstrip0.xc2_hr) v(xch.xstrip0.xc3_hs) v(xch.xstrip0.xc3_hr)
* The step follows ngspice's error control up to 1 ns. At 5 ns the pixel's reset
* feedthrough came out 0.5 mV low, within what reltol allows on a 2.5 V node.
tran 0.2n 9.3u 0 1n uic
rusage tranpoints traniter trantime
let vth = v(vddl)[0]/2

* column lines as the hold capacitors take them, and the parked levels 200 ns before
let f = 1
while f < 4
  let ts = -1
  let tr = -1
  meas tran ts when v(d_shs)=vth fall=$&f
  meas tran tr when v(d_shr)=vth fall=$&f
  if ts < 0 or tr < 0
    echo "readout: the samples of frame $&f were not found"
    quit 1
  end
  let tpark = ts - 200n
  let s0 = -1
  let s1 = -1
  let s2 = -1
  let s3 = -1
  let r0 = -1
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let park_s = -1
  let park_r = -1
  let park_out = -1
  meas tran s0 find v(col0) at=ts
  meas tran s1 find v(col1) at=ts
  meas tran s2 find v(col2) at=ts
  meas tran s3 find v(col3) at=ts
  meas tran r0 find v(col0) at=tr
  meas tran r1 find v(col1) at=tr
  meas tran r2 find v(col2) at=tr
  meas tran r3 find v(col3) at=tr
  meas tran park_s find v(bus_s) at=tpark
  meas tran park_r find v(bus_r) at=tpark
  meas tran park_out find v(out) at=tpark
  if s0 < 0 or s1 < 0 or s2 < 0 or s3 < 0 or r0 < 0 or r1 < 0 or r2 < 0 or r3 < 0
    echo "readout: the column lines of frame $&f were not found"
    quit 1
  end
  if park_s < 0 or park_r < 0 or park_out < 0
    echo "readout: the parked levels of frame $&f were not found"
    quit 1
  end
  echo "sample $&f $&s0 $&s1 $&s2 $&s3 $&r0 $&r1 $&r2 $&r3"
  echo "park $&f $&park_s $&park_r $&park_out"
  let f = f + 1
end

* every read: hold nodes, buses and output at the strobe
let k = 1
while k < 25
  let t = -1
  meas tran t when v(d_strobe)=vth rise=$&k
  if t < 0
    echo "readout: strobe $&k was not found"
    quit 1
  end
  let hs0 = -1
  let hr0 = -1
  let hs1 = -1
  let hr1 = -1
  let hs2 = -1
  let hr2 = -1
  let hs3 = -1
  let hr3 = -1
  let bs = -1
  let br = -1
  let o = -1
  meas tran hs0 find v(xch.xstrip0.xc0_hs) at=t
  meas tran hr0 find v(xch.xstrip0.xc0_hr) at=t
  meas tran hs1 find v(xch.xstrip0.xc1_hs) at=t
  meas tran hr1 find v(xch.xstrip0.xc1_hr) at=t
  meas tran hs2 find v(xch.xstrip0.xc2_hs) at=t
  meas tran hr2 find v(xch.xstrip0.xc2_hr) at=t
  meas tran hs3 find v(xch.xstrip0.xc3_hs) at=t
  meas tran hr3 find v(xch.xstrip0.xc3_hr) at=t
  meas tran bs find v(bus_s) at=t
  meas tran br find v(bus_r) at=t
  meas tran o find v(out) at=t
  if hs0 < 0 or hr0 < 0 or hs1 < 0 or hr1 < 0 or hs2 < 0 or hr2 < 0 or hs3 < 0 or hr3 < 0
    echo "readout: the hold nodes at strobe $&k were not found"
    quit 1
  end
  if bs < 0 or br < 0 or o < 0
    echo "readout: the buses or the output at strobe $&k were not found"
    quit 1
  end
  echo "read $&k $&t $&hs0 $&hr0 $&hs1 $&hr1 $&hs2 $&hr2 $&hs3 $&hr3 $&bs $&br $&o"
  let k = k + 1
end

linearize v(out) v(d_sel0) v(d_sel1) v(d_sel2) v(d_sel3)
wrdata @DIR@/readout.dat v(out) v(d_sel0) v(d_sel1) v(d_sel2) v(d_sel3)
quit 0
.endc

.end
