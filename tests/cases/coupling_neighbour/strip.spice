* strip, three slices coupled through their hold nodes, hand-written
.subckt strip col0 col1 col2 shs shs_b shr shr_b sel0 sel1 sel2 sel_b0 sel_b1 sel_b2
+ cb0 cb1 cb2 cb_b0 cb_b1 cb_b2 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 xc1_hs shs col1 vss sg13_hv_nmos w=1u l=0.45u
X3 xc1_hr shr col1 vss sg13_hv_nmos w=1u l=0.45u
X4 xc2_hs shs col2 vss sg13_hv_nmos w=1u l=0.45u
X5 xc2_hr shr col2 vss sg13_hv_nmos w=1u l=0.45u
X6 vss xc0_hs xc0_fs xc0_fs sg13_hv_pmos w=10u l=0.5u
X7 vss xc0_hr xc0_fr xc0_fr sg13_hv_pmos w=10u l=0.5u
X8 vss xc1_hs xc1_fs xc1_fs sg13_hv_pmos w=10u l=0.5u
X9 vss xc1_hr xc1_fr xc1_fr sg13_hv_pmos w=10u l=0.5u
X10 vss xc2_hs xc2_fs xc2_fs sg13_hv_pmos w=10u l=0.5u
X11 vss xc2_hr xc2_fr xc2_fr sg13_hv_pmos w=10u l=0.5u
* within each slice hs to hr, which the neighbour figure leaves out
C0 xc0_hs xc0_hr 2.36f
C1 xc1_hr xc1_hs 2.36f
C2 xc2_hs xc2_hr__1 2.36f
* slice 0 hr to slice 1 hs 0.12 fF
C3 xc0_hr xc1_hs 0.12f
* slice 1 hr to slice 2 hs 0.03 fF, and 0.02 fF more on a second piece of xc2_hs
C4 xc2_hs xc1_hr 3e-17
C5 xc1_hr xc2_hs__2 0.02f
* slice 0 hs to slice 2 hr, below both of the above
C6 xc0_hs xc2_hr 0.01f
* slice 0: col0 0.50 fF to hs, 0.44 fF to hr
C7 col0 xc0_hs 0.5f
C8 col0 xc0_hr 0.44f
* slice 2: shs to hs 0.40 fF, shr to hr 0.31 fF
C9 shs xc2_hs 0.4f
C10 shr xc2_hr 0.31f
.ends strip
