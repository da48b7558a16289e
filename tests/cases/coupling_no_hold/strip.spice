* strip, one slice whose reset hold node was lost
.subckt strip col0 shs shs_b shr shr_b sel0 sel_b0 cb0 cb_b0 bus_s bus_r avdd vss
X0 xc0_hs shs col0 vss sg13_hv_nmos w=1u l=0.45u
X1 vss xc0_hs xc0_fs xc0_fs sg13_hv_pmos w=10u l=0.5u
X2 vss vss xc0_fr xc0_fr sg13_hv_pmos w=10u l=0.5u
C0 col0 xc0_hs 0.5f
C1 shs xc0_hs 0.3f
.ends strip
