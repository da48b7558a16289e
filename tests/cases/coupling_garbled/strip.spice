* strip, one slice, a capacitor with no value
.subckt strip col0 shs shs_b shr shr_b sel0 sel_b0 cb0 cb_b0 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
C0 col0 xc0_hs 0.5f
C1 col0 xc0_hr
.ends strip
