* strip, two slices whose follower sources reach the hold nodes unequally
.subckt strip col0 col1 shs shs_b shr shr_b sel0 sel1 sel_b0 sel_b1 cb0 cb1 cb_b0 cb_b1 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 xc1_hs shs col1 vss sg13_hv_nmos w=1u l=0.45u
X3 xc1_hr shr col1 vss sg13_hv_nmos w=1u l=0.45u
X4 vss xc0_hs xc0_fs xc0_fs sg13_hv_pmos w=10u l=0.5u
X5 vss xc0_hr xc0_fr xc0_fr sg13_hv_pmos w=10u l=0.5u
X6 vss xc1_hs xc1_fs xc1_fs sg13_hv_pmos w=10u l=0.5u
X7 vss xc1_hr xc1_fr xc1_fr sg13_hv_pmos w=10u l=0.5u
* slice 0 as extracted from the strip at 60 um: 3.331 - 3.207 fF, cross 0.106 - 0.025 fF
Cw330 xc0_fr xc0_hr 3.33096e-15
Cw331 xc0_fr xc0_hs 1.0591e-16
Cw332 xc0_fs xc0_hr 2.459e-17
Cw333 xc0_fs xc0_hs 3.20728e-15
* slice 1: fs to hs 3.0 + 0.2 fF on two pieces, fr to hr 3.2 fF, cross 0.09 fF
C1 xc1_fs__1 xc1_hs 3.0f
C2 xc1_fs xc1_hs 0.2f
C3 xc1_fr xc1_hr 3.2f
C4 xc1_fs xc1_hr 0.09f
* col0 alike to both hold nodes
C5 col0 xc0_hs 1.73899f
C6 col0 xc0_hr 1.73899f
.ends strip
