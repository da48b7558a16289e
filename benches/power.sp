watcds power: one active column plus the shared path and its references, worst of a dark, a saturated and a parked pixel period
* The three idle columns of the strip keep their sinks on, so they are counted too.

.include cells/channel.spice
.include cells/bank_bus.spice
.include cells/subtractor.spice
.include build/drives/drive4.inc
.include benches/include/supplies.inc
.include benches/include/photodiode.inc
* column 1 saturated (3 times its charge), the others dark, 2 pF column lines
.param qsat=14f twin=4u
.param isat={3*qsat/twin}
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
* The photocurrent fades below 0.3 V, where a forward-biased junction would take it over.
BPH1 pd1 0 I=isat*(1-exp(-max(v(pd1)-0.2,0)/50m))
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

* idle strip for the bank's total: every control at rest, the buses held at its park level,
* and no pixels, so each column line sits on its clamp. Its bias block has its own supply and
* references, so that neither the channel's terms nor the idle columns' current take it in.
VDDIDLE avdd_idle 0 {vdd}
VDDBIASIDLE avdd_bias_idle 0 {vdd}
VREFIDLE vref_idle 0 1.5
VRSTIDLE vrst_idle 0 2.5
IBIASIDLE avdd_bias_idle ibias_idle 10u
XBIASIDLE ibias_idle vref_idle vrst_idle vbnc_idle vclamp_idle vbp_idle vbo_idle vpark_idle avdd_bias_idle 0 bias
XSTRIPIDLE idle_col0 idle_col1 idle_col2 idle_col3 0 avdd_idle 0 avdd_idle 0 0 0 0 avdd_idle avdd_idle avdd_idle avdd_idle
+ 0 0 0 0 avdd_idle avdd_idle avdd_idle avdd_idle ibias_idle vbnc_idle vclamp_idle vbp_idle vpark_idle vpark_idle avdd_idle 0 strip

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
save v(d_sel0) v(d_sel1) v(d_shs) v(vddl) v(avdd) i(vdd) i(vddl) i(vref) i(vrst) v(vref_src) v(vrst_src) i(vddidle)
* The step follows ngspice's error control up to 1 ns. At 5 ns the pixel's reset
* feedthrough came out 0.5 mV low, within what reltol allows on a 2.5 V node.
tran 0.2n 5.8u 0 1n uic
rusage tranpoints traniter trantime
let vth = v(vddl)[0]/2

* column 0 dark, column 1 saturated, and the parked buses during integration
let tdark = -1
let tsat = -1
let tsignal = -1
meas tran tdark when v(d_sel0)=vth rise=1
meas tran tsat when v(d_sel1)=vth rise=1
meas tran tsignal when v(d_shs)=vth rise=1
if tdark < 0 or tsat < 0 or tsignal < 0
  echo "power: a control edge was not found"
  quit 1
end
let tpark = tsignal - 1u

* The references count at their magnitude, because current pushed into VREF or VRST must be
* taken by their drivers.
let worst = 0
foreach period dark sat park
  let tstart = t{$period}
  let tstop = tstart + 200n
  let iavdd = 1
  let ivddl = 1
  let ivref = 1
  let ivrst = 1
  meas tran iavdd avg i(vdd) from=tstart to=tstop
  meas tran ivddl avg i(vddl) from=tstart to=tstop
  meas tran ivref avg i(vref) from=tstart to=tstop
  meas tran ivrst avg i(vrst) from=tstart to=tstop
  if iavdd > 0.5 or ivddl > 0.5 or ivref > 0.5 or ivrst > 0.5
    echo "power: an average supply current over the $period period was not found"
    quit 1
  end
  let avdd_mw = -iavdd*v(avdd)[0]*1e3
  let vddl_mw = -ivddl*v(vddl)[0]*1e3
  let vref_mw = abs(ivref*v(vref_src)[0]*1e3)
  let vrst_mw = abs(ivrst*v(vrst_src)[0]*1e3)
  let sum = avdd_mw + vddl_mw + vref_mw + vrst_mw
  echo "{$period}_avdd_mw = $&avdd_mw"
  echo "{$period}_vddl_mw = $&vddl_mw"
  echo "{$period}_vref_mw = $&vref_mw"
  echo "{$period}_vrst_mw = $&vrst_mw"
  echo "{$period}_mw = $&sum"
  if sum > worst
    let worst = sum
  end
end
echo "total_mw = $&worst"

* bank of 128 columns: the worst period above, 124 more idle columns, and the sequencer
* The recorded drive draws no supply current, so the logic counts at the limit of the
* logic_power row, which holds the 128-column build's power from the flow with a simulation's
* switching activity.
let iidle = 1
meas tran iidle avg i(vddidle) from=tpark to=tpark+200n
if iidle > 0.5
  echo "power: the idle strip's supply current was not found"
  quit 1
end
let idle_column_mw = -iidle*v(avdd)[0]*1e3/4
if idle_column_mw < 0.001
  echo "power: the idle strip draws no current"
  quit 1
end
let logic_bound_mw = 0.5
let bank_total_mw = worst + 124*idle_column_mw + logic_bound_mw
echo "idle_column_mw = $&idle_column_mw"
echo "logic_bound_mw = $&logic_bound_mw"
echo "bank_total_mw = $&bank_total_mw"
.endc

.end
