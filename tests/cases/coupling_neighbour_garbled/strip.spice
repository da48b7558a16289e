* strip, two slices, a hold node capacitor whose value is no number
.subckt strip col0 col1 shs shs_b shr shr_b sel0 sel1 sel_b0 sel_b1 cb0 cb1 cb_b0 cb_b1 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 xc1_hs shs col1 vss sg13_hv_nmos w=1u l=0.45u
X3 xc1_hr shr col1 vss sg13_hv_nmos w=1u l=0.45u
C0 xc0_hr xc1_hs 1.o5f
.ends strip
