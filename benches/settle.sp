watcds settle: each read at its strobe against the same columns read with a ten times longer column scan

.include cells/channel.spice
.include cells/subtractor.spice
.include benches/include/drive4_pair.inc
.include benches/include/supplies.inc
.include benches/include/photodiode.inc
VSTART start 0 PWL(0 0 40n 0 40.1n {vdd_logic} 60n {vdd_logic} 60.1n 0)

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
tran 0.2n 13.4u uic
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

* common-mode gain of the read path, from read 2 of the saturated column 0 and the dark column 1
* With the crowbar closed both hold nodes sit at one level, so the two outputs differ by the
* common-mode gain times the level difference, plus the columns' own offsets, which makes it err high.
let cm_saturated = (dut_hs_c0_r2 + dut_hr_c0_r2)/2
let cm_dark = (dut_hs_c1_r2 + dut_hr_c1_r2)/2
let cm_span = abs(cm_saturated - cm_dark)
if cm_span < 0.1
  echo "settle: read 2 of the saturated and the dark column hold the same level, so the common-mode gain cannot be taken"
  quit 1
end
let cm_gain = abs(out_c0_r2 - out_c1_r2)/cm_span
echo "common_mode_gain = $&cm_gain"

* Each error carries the part of the two copies' hold-node difference that can reach the output.
* The read gain from a hold node to the output is below 1, so the differential part counts in full,
* and the common-mode part through the gain above.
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
