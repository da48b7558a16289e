* strip, two slices, hand-written
.subckt strip col0 col1 shs shs_b shr shr_b sel0 sel1 sel_b0 sel_b1 cb0 cb1 cb_b0 cb_b1 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 xc1_hs shs col1 vss sg13_hv_nmos w=1u l=0.45u
X3 xc1_hr shr col1 vss sg13_hv_nmos w=1u l=0.45u
X4 vss xc0_hs xc0_fs xc0_fs sg13_hv_pmos w=10u l=0.5u
X5 vss xc0_hr xc0_fr xc0_fr sg13_hv_pmos w=10u l=0.5u
X6 vss xc1_hs xc1_fs xc1_fs sg13_hv_pmos w=10u l=0.5u
X7 vss xc1_hr xc1_fr xc1_fr sg13_hv_pmos w=10u l=0.5u
* slice 0: col0 0.50 fF to hs, 0.48 fF to hr, the second piece of col0 adds 0.01 fF to hr
C0 col0 xc0_hs 0.5f
C1 xc0_hr col0 4.8e-16
C2 col0__1 xc0_hr 0.01f
* slice 0: shs to hs 0.30 fF, shr to hr 0.28 fF
C3 shs xc0_hs 3e-16
C4 shr xc0_hr 0.28f
* slice 1: cb_b1 0.20 fF to hs, 0.25 fF to hr
C5 cb_b1 xc1_hs 0.2f
C6 cb_b1 xc1_hr__2 0.25f
* slice 1: shs_b reaches hr with 0.07 fF, shr_b reaches hs with 0.03 fF
C7 shs_b xc1_hr 0.07f
C8 xc1_hs shr_b 0.03f
* followers alike in both slices, the buses alike
C9 xc0_fs xc0_hs 3.2f
C10 xc0_fr xc0_hr 3.2f
C11 xc1_fs xc1_hs 3.2f
C12 xc1_fr__1 xc1_hr 3.2f
C13 bus_s xc1_hs 0.15f
C14 bus_r xc1_hr 0.15f
* col1 reaches slice 0's hs with 0.011 fF only
C15 col1 xc0_hs 0.011f
C16 xc0_hs vss 1p
.ends strip
