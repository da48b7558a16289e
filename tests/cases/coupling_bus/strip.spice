* strip, two slices that the buses reach unequally
.subckt strip col0 col1 shs shs_b shr shr_b sel0 sel1 sel_b0 sel_b1 cb0 cb1 cb_b0 cb_b1 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 xc1_hs shs col1 vss sg13_hv_nmos w=1u l=0.45u
X3 xc1_hr shr col1 vss sg13_hv_nmos w=1u l=0.45u
X4 xc0_fs sel_b0 bus_s avdd sg13_hv_pmos w=9u l=0.4u
X5 xc0_fr sel_b0 bus_r avdd sg13_hv_pmos w=9u l=0.4u
X6 xc1_fs sel_b1 bus_s avdd sg13_hv_pmos w=9u l=0.4u
X7 xc1_fr sel_b1 bus_r avdd sg13_hv_pmos w=9u l=0.4u
* slice 1: bus_s to hs 0.30 fF, bus_r to hr 0.22 fF
C0 bus_s xc1_hs 0.3f
C1 bus_r xc1_hr__3 0.22f
* slice 0: bus_r reaches hs with 0.05 fF, bus_s reaches hr with nothing
C2 bus_r xc0_hs 0.05f
* followers alike
C3 xc0_fs xc0_hs 3.2f
C4 xc0_fr xc0_hr 3.2f
C5 xc1_fs xc1_hs 3.2f
C6 xc1_fr xc1_hr 3.2f
.ends strip
