* strip, one slice, extracted with no port bus_s
.subckt strip col0 shs shs_b shr shr_b sel0 sel_b0 cb0 cb_b0 bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 vss xc0_hs xc0_fs xc0_fs sg13_hv_pmos w=10u l=0.5u
X3 vss xc0_hr xc0_fr xc0_fr sg13_hv_pmos w=10u l=0.5u
X4 xc0_fr sel_b0 bus_r avdd sg13_hv_pmos w=9u l=0.4u
C0 bus_r xc0_hr 0.2f
C1 xc0_fs xc0_hs 3.2f
C2 xc0_fr xc0_hr 3.2f
.ends strip
