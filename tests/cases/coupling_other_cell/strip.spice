* a netlist of another cell
.subckt column col shs hs hr vss
X0 hs shs col vss sg13_hv_nmos w=1u l=0.45u
C0 col hs 0.5f
C1 col hr 0.4f
.ends column
