watcds power: one active column plus the shared path, averaged over one pixel period
* The three idle columns of the strip keep their sinks on, so they are counted too.

.include cells/channel.spice
.include cells/subtractor.spice
.include benches/include/drive4.inc
.include benches/include/supplies.inc
.include benches/include/photodiode.inc
VSTART start 0 PWL(0 0 40n 0 40.1n {vdd_logic} 60n {vdd_logic} 60.1n 0)

* dark pixels, 2 pF column lines
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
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

.control
set num_threads=1
save v(d_sel0) v(vddl) v(avdd) i(vdd) i(vddl)
tran 0.2n 5.8u uic
let vth = v(vddl)[0]/2
meas tran tstart when v(d_sel0)=vth rise=1
let tstop = tstart + 200n
meas tran iavdd avg i(vdd) from=tstart to=tstop
meas tran ivddl avg i(vddl) from=tstart to=tstop
let avdd_mw = -iavdd*v(avdd)[0]*1e3
let vddl_mw = -ivddl*v(vddl)[0]*1e3
let total = avdd_mw + vddl_mw
echo "avdd_mw = $&avdd_mw"
echo "vddl_mw = $&vddl_mw"
echo "total_mw = $&total"
.endc

.end
