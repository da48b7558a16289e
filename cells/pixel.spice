* watcds 3T photodiode pixel
.subckt pixel pd col rst_n rsel vrst avdd vss
* hard reset to VRST, so the dark level does not track AVDD
XMRST pd rst_n vrst avdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* follower: small gate keeps pd capacitance low; L above minimum for a steadier Vt
XMSF avdd pd mid vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* row select sized to drop under 20 mV at the 10 uA sink current
XMSEL mid rsel col vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pixel
