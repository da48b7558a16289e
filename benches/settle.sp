watcds settle: each read at its strobe against the same columns read with a ten times longer column scan

.include cells/channel.spice
.include cells/bank_bus.spice
.include cells/subtractor.spice
.include build/drives/drive4_pair.inc
.include benches/include/supplies.inc
.include benches/include/photodiode.inc
* saturated and dark columns in turn, the largest steps on the buses
.param qsat=14f twin=4u
.param isat={3*qsat/twin}

* channel under test
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
* The photocurrent fades below 0.3 V, where a forward-biased junction would take it over.
BPH0 pd0 0 I=isat*(1-exp(-max(v(pd0)-0.2,0)/50m))
BPH2 pd2 0 I=isat*(1-exp(-max(v(pd2)-0.2,0)/50m))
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

* reference copy, driven by the sequencer with the stretched column scan
* It has its own VREF, VRST and bias current, so the copy under test cannot move its
* references once it parks after its own, shorter scan.
VRREF rvref_src 0 1.5
RRVREF rvref_src rvref 50
VRRST rvrst_src 0 2.5
RRVRST rvrst_src rvrst 50
IRBIAS avdd ribias 10u
DRPD0 0 rpd0 pdjunction area=25
DRPD1 0 rpd1 pdjunction area=25
DRPD2 0 rpd2 pdjunction area=25
DRPD3 0 rpd3 pdjunction area=25
BRPH0 rpd0 0 I=isat*(1-exp(-max(v(rpd0)-0.2,0)/50m))
BRPH2 rpd2 0 I=isat*(1-exp(-max(v(rpd2)-0.2,0)/50m))
XRPIX0 rpd0 rcol0 rpix_rst_n rpix_rsel rvrst avdd 0 pixel
XRPIX1 rpd1 rcol1 rpix_rst_n rpix_rsel rvrst avdd 0 pixel
XRPIX2 rpd2 rcol2 rpix_rst_n rpix_rsel rvrst avdd 0 pixel
XRPIX3 rpd3 rcol3 rpix_rst_n rpix_rsel rvrst avdd 0 pixel
CRCOL0 rcol0 0 2p
CRCOL1 rcol1 0 2p
CRCOL2 rcol2 0 2p
CRCOL3 rcol3 0 2p
XREF rcol0 rcol1 rcol2 rcol3 rpix_rst_n rpix_rsel d_ref_rst_n_pix d_ref_rsel d_ref_shs d_ref_shr
+ d_ref_sel0 d_ref_sel1 d_ref_sel2 d_ref_sel3 d_ref_cb0 d_ref_cb1 d_ref_cb2 d_ref_cb3 d_ref_park
+ ribias rvref rvrst rout rbus_s rbus_r rbus_s rbus_r rbus_s rbus_r avdd vddl 0 channel
CROUT rout 0 5p

* static read path for the common-mode gain, with its own references so that it loads
* neither copy: column 0 selected, sample and crowbar switches open, buses not parked.
* Column 0's hold nodes sit at a saturated read 1 (signal at its own line, which with no
* pixel on it rests on the clamp floor, reset at the bias block's dark level) through 100 kohm,
* and both step up by 10 mV together at 6 us. The resistors settle them in about 0.1 us and
* move them by under 1 uV with the junction leakage at 85 C.
.subckt cmpath out avdd vss
IBIAS avdd ibias 10u
XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd vss bias
VREF vref vss 1.5
VRST vrst vss 2.5
XSTRIP floor col1 col2 col3 vss avdd vss avdd avdd vss vss vss vss avdd avdd avdd
+ vss vss vss vss avdd avdd avdd avdd ibias vbnc vclamp vbp far_s far_r avdd vss strip
VSTEPS hs_level floor PWL(0 0 6u 0 6.01u 10m)
VSTEPR hr_level vpark PWL(0 0 6u 0 6.01u 10m)
RHS0 xstrip.xc0_hs hs_level 100k
RHR0 xstrip.xc0_hr hr_level 100k
RHS1 xstrip.xc1_hs vpark 100k
RHR1 xstrip.xc1_hr vpark 100k
RHS2 xstrip.xc2_hs vpark 100k
RHR2 xstrip.xc2_hr vpark 100k
RHS3 xstrip.xc3_hs vpark 100k
RHR3 xstrip.xc3_hr vpark 100k
XBUSS bus_s far_s vpark vbp avdd vss bank_bus columns=124
XBUSR bus_r far_r vpark vbp avdd vss bank_bus columns=124
XLOAD bus_s bus_r vbp vpark vss avdd avdd vss bus_load
XSUB bus_r bus_s vref out vbo avdd vss subtractor
CLOAD out vss 5p
.ends cmpath

XCM cm_out avdd 0 cmpath

* photodiodes start at the reset level
.ic v(pd0)=2.5 v(pd1)=2.5 v(pd2)=2.5 v(pd3)=2.5 v(rpd0)=2.5 v(rpd1)=2.5 v(rpd2)=2.5 v(rpd3)=2.5

* The hold capacitors start empty, as after power-up, so the first row is sampled onto 0 V.
* An .ic cannot set them, because the kit's cap_cmim holds its charge on an inner node
* behind 55 mohm, which starts at 0 V under uic and pulls the hold node down at once.

* KLU solves these transient runs 10 to 20% faster than the default solver, with the same reads.
* The noise deck keeps the default, because KLU breaks .noise.
.options klu

.control
set num_threads=1
save v(out) v(rout) v(d_strobe) v(d_ref_strobe) v(vddl) v(d_sel0) v(d_ref_sel0)
+ v(xch.xstrip0.xc0_hs) v(xch.xstrip0.xc0_hr) v(xch.xstrip0.xc1_hs) v(xch.xstrip0.xc1_hr)
+ v(xch.xstrip0.xc2_hs) v(xch.xstrip0.xc2_hr) v(xch.xstrip0.xc3_hs) v(xch.xstrip0.xc3_hr)
+ v(xref.xstrip0.xc0_hs) v(xref.xstrip0.xc0_hr) v(xref.xstrip0.xc1_hs) v(xref.xstrip0.xc1_hr)
+ v(xref.xstrip0.xc2_hs) v(xref.xstrip0.xc2_hr) v(xref.xstrip0.xc3_hs) v(xref.xstrip0.xc3_hr)
+ v(cm_out) v(xcm.xstrip.xc0_hs) v(xcm.xstrip.xc0_hr) v(xcm.floor) v(xcm.vpark)
* The step follows ngspice's error control up to 1 ns. At 5 ns the pixel's reset
* feedthrough came out 0.5 mV low, within what reltol allows on a 2.5 V node.
tran 0.2n 13.4u 0 1n uic
rusage tranpoints traniter trantime
let vth = v(vddl)[0]/2

* hold nodes of both copies, before the scan and at every read
* The first column is read after the row phase, with the buses parked for over 1 us.
let held = 0
let worst = 0
let drift = 0
let tscan = -1
let trscan = -1
meas tran tscan when v(d_sel0)=vth rise=1
meas tran trscan when v(d_ref_sel0)=vth rise=1
if tscan < 0 or trscan < 0
  echo "settle: the scan of a copy was not found"
  quit 1
end
foreach column 0 1 2 3
  foreach node hs hr
    let dut_hold = -1
    let ref_hold = -1
    meas tran dut_hold find v(xch.xstrip0.xc{$column}_{$node}) at=tscan
    meas tran ref_hold find v(xref.xstrip0.xc{$column}_{$node}) at=trscan
    if dut_hold < 0 or ref_hold < 0
      echo "settle: a hold node was not found before the scan"
      quit 1
    end
    let step = abs(dut_hold - ref_hold)
    if step > held
      let held = step
    end
  end
end
let held_scan_mv = held*1000
echo "hold_difference_scan_mv = $&held_scan_mv"

* each read at its strobe, against the reference's same read
foreach column 0 1 2 3
  foreach read 1 2
    let strobe = 2*{$column} + {$read}
    let ts = -1
    let tr = -1
    meas tran ts when v(d_strobe)=vth rise=$&strobe
    meas tran tr when v(d_ref_strobe)=vth rise=$&strobe
    if ts < 0 or tr < 0
      echo "settle: strobe $&strobe of a copy was not found"
      quit 1
    end
    let tlate = ts + 5n
    let value = -1
    let reference = -1
    let late = -1
    meas tran value find v(out) at=ts
    meas tran reference find v(rout) at=tr
    meas tran late find v(out) at=tlate
    if value < 0 or reference < 0 or late < 0
      echo "settle: an output was not found at strobe $&strobe"
      quit 1
    end
    let out_c{$column}_r{$read} = value
    let ref_c{$column}_r{$read} = reference
    let step = abs(late - value)
    if step > drift
      let drift = step
    end
    foreach node hs hr
      let dut_hold = -1
      let ref_hold = -1
      meas tran dut_hold find v(xch.xstrip0.xc{$column}_{$node}) at=ts
      meas tran ref_hold find v(xref.xstrip0.xc{$column}_{$node}) at=tr
      if dut_hold < 0 or ref_hold < 0
        echo "settle: a hold node was not found at strobe $&strobe"
        quit 1
      end
      let dut_{$node}_c{$column}_r{$read} = dut_hold
      let ref_{$node}_c{$column}_r{$read} = ref_hold
      let step = abs(dut_hold - ref_hold)
      if step > held
        let held = step
      end
    end
  end
end

* common-mode gain of the read path at read 1 of a saturated column, where the two followers
* run at their most different currents (about 280 and 150 uA), so their output resistances
* differ most
let cm_before = -1
let cm_hs = -1
let cm_hr = -1
let cm_floor = -1
let cm_dark = -1
meas tran cm_before find v(cm_out) at=5.95u
meas tran cm_hs find v(xcm.xstrip.xc0_hs) at=5.95u
meas tran cm_hr find v(xcm.xstrip.xc0_hr) at=5.95u
meas tran cm_floor find v(xcm.floor) at=5.95u
meas tran cm_dark find v(xcm.vpark) at=5.95u
if cm_before < 0 or cm_hs < 0 or cm_hr < 0 or cm_floor < 0 or cm_dark < 0
  echo "settle: the static path's levels were not found"
  quit 1
end
if abs(cm_hs - cm_floor) > 1m or abs(cm_hr - cm_dark) > 1m or cm_dark - cm_floor < 0.3
  echo "settle: the static path's hold nodes are not at a saturated read's levels"
  quit 1
end
* meas keeps six digits, so the step is taken from the output less its level before it.
let cm_shift_mv = (v(cm_out) - cm_before)*1000
let cm_step_mv = 1000
meas tran cm_step_mv find cm_shift_mv at=6.95u
if cm_step_mv > 100
  echo "settle: the static path's output step was not found"
  quit 1
end
let cm_gain = abs(cm_step_mv)/10
echo "common_mode_gain = $&cm_gain"

* Each error carries a bound for the two copies' hold-node difference at the read, which is
* not a settling error. The read gain from a hold node to the output is below 1, so the
* differential part counts in full, and the common-mode part through the gain above. The bound
* leaves out the copies' own mismatch, which the schematic and extraction do not draw.
let worst_raw = 0
let worst_bound = 0
foreach column 0 1 2 3
  foreach read 1 2
    let raw = abs(out_c{$column}_r{$read} - ref_c{$column}_r{$read})*1000
    let dut_diff = dut_hs_c{$column}_r{$read} - dut_hr_c{$column}_r{$read}
    let ref_diff = ref_hs_c{$column}_r{$read} - ref_hr_c{$column}_r{$read}
    let dut_cm = (dut_hs_c{$column}_r{$read} + dut_hr_c{$column}_r{$read})/2
    let ref_cm = (ref_hs_c{$column}_r{$read} + ref_hr_c{$column}_r{$read})/2
    let bound = (abs(dut_diff - ref_diff) + cm_gain*abs(dut_cm - ref_cm))*1000
    let error = raw + bound
    echo "raw_error_c{$column}_r{$read}_mv = $&raw"
    echo "hold_bound_c{$column}_r{$read}_mv = $&bound"
    echo "error_c{$column}_r{$read}_mv = $&error"
    if raw > worst_raw
      let worst_raw = raw
    end
    if bound > worst_bound
      let worst_bound = bound
    end
    if error > worst
      let worst = error
    end
  end
end
let held_mv = held*1000
let drift_mv = drift*1000
echo "hold_difference_mv = $&held_mv"
echo "raw_error_mv = $&worst_raw"
echo "hold_bound_mv = $&worst_bound"
echo "error_mv = $&worst"
echo "hold_drift_5ns_mv = $&drift_mv"
.endc

.end
