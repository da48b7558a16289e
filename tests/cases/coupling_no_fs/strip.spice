* strip, two slices, the second without its signal follower source
.subckt strip col0 col1 shs shs_b shr shr_b sel0 sel1 sel_b0 sel_b1 cb0 cb1 cb_b0 cb_b1 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 xc1_hs shs col1 vss sg13_hv_nmos w=1u l=0.45u
X3 xc1_hr shr col1 vss sg13_hv_nmos w=1u l=0.45u
X4 vss xc0_hs xc0_fs xc0_fs sg13_hv_pmos w=10u l=0.5u
X5 vss xc0_hr xc0_fr xc0_fr sg13_hv_pmos w=10u l=0.5u
X7 vss xc1_hr xc1_fr xc1_fr sg13_hv_pmos w=10u l=0.5u
C0 xc0_fs xc0_hs 3.2f
C1 xc0_fr xc0_hr 3.2f
C2 xc1_fr xc1_hr 3.2f
.ends strip
