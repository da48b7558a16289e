* strip, three slices, neighbours' nets reaching one hold node more than the other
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
* every slice's own nets alike to its own hold nodes
C0 sel0 xc0_hs 0.3f
C1 sel0 xc0_hr 0.3f
C2 col1 xc1_hs 1.7f
C3 col1 xc1_hr 1.7f
C4 xc2_fs xc2_hs 3.2f
C5 xc2_fr xc2_hr 3.2f
* col1 reaches slice 0's hs with 0.07 fF and its hr with nothing
C6 col1 xc0_hs 0.07f
* cb_b2 reaches slice 1's hr with 0.04 fF
C7 cb_b2 xc1_hr 0.04f
* slice 2's follower reaches slice 1: fs to hs 0.06 fF, fr to hr 0.01 fF
C8 xc2_fs xc1_hs 0.06f
C9 xc2_fr xc1_hr 0.01f
.ends strip
