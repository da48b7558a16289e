* a column slice, a strip of two and an array of four in one netlist
.subckt column col shs shs_b shr shr_b sel sel_b cb cb_b bus_s bus_r avdd vss
X0 hs shs col vss sg13_hv_nmos w=1u l=0.45u
C0 col hs 9f
.ends column
.subckt strip col0 col1 shs shs_b shr shr_b sel0 sel1 sel_b0 sel_b1 cb0 cb1 cb_b0 cb_b1 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 xc1_hs shs col1 vss sg13_hv_nmos w=1u l=0.45u
X3 xc1_hr shr col1 vss sg13_hv_nmos w=1u l=0.45u
X4 vss xc0_hs xc0_fs xc0_fs sg13_hv_pmos w=10u l=0.5u
X5 vss xc0_hr xc0_fr xc0_fr sg13_hv_pmos w=10u l=0.5u
X6 vss xc1_hs xc1_fs xc1_fs sg13_hv_pmos w=10u l=0.5u
X7 vss xc1_hr xc1_fr xc1_fr sg13_hv_pmos w=10u l=0.5u
* col0 to hs 0.02 fF only
C0 col0 xc0_hs 0.02f
.ends strip
.subckt array col0 col1 col2 col3 shs shs_b shr shr_b
+ sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 cb0 cb1 cb2 cb3
+cb_b0 cb_b1 cb_b2 cb_b3 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 xc0_hr shr col0 vss sg13_hv_nmos w=1u l=0.45u
X2 xc1_hs shs col1 vss sg13_hv_nmos w=1u l=0.45u
X3 xc1_hr shr col1 vss sg13_hv_nmos w=1u l=0.45u
X4 xc2_hs shs col2 vss sg13_hv_nmos w=1u l=0.45u
X5 xc2_hr shr col2 vss sg13_hv_nmos w=1u l=0.45u
X6 xc3_hs shs col3 vss sg13_hv_nmos w=1u l=0.45u
X7 xc3_hr shr col3 vss sg13_hv_nmos w=1u l=0.45u
X8 vss xc0_hs xc0_fs xc0_fs sg13_hv_pmos w=10u l=0.5u
X9 vss xc0_hr xc0_fr xc0_fr sg13_hv_pmos w=10u l=0.5u
X10 vss xc1_hs xc1_fs xc1_fs sg13_hv_pmos w=10u l=0.5u
X11 vss xc1_hr xc1_fr xc1_fr sg13_hv_pmos w=10u l=0.5u
X12 vss xc2_hs xc2_fs xc2_fs sg13_hv_pmos w=10u l=0.5u
X13 vss xc2_hr xc2_fr xc2_fr sg13_hv_pmos w=10u l=0.5u
X14 vss xc3_hs xc3_fs xc3_fs sg13_hv_pmos w=10u l=0.5u
X15 vss xc3_hr xc3_fr xc3_fr sg13_hv_pmos w=10u l=0.5u
* slice 3: fs to hs 0.50 fF, fr to hr 0.45 fF, the first value on a continuation line
C0 xc3_fs xc3_hs
+ 0.5f
C1 xc3_fr xc3_hr 0.45f
* slice 0 hr to slice 1 hs 0.03 fF
C2 xc0_hr xc1_hs 0.03f
.ends array
