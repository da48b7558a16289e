* watcds column slice
.subckt column col shs shs_b shr shr_b sel sel_b cb cb_b vbn vbnc vclamp vbp bus_s bus_r avdd vss

* cascoded sink, 10 uA from the bias unit device; the 2/0.5 um cascode keeps the floor near 0.45 V
* Sink, cascode and clamp are drawn as mirrored halves, one on each side of the axis.
XMSINK ncas vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMCAS col vbnc ncas vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=5.36u pd=5.36u

* column clamp, the same 8/0.5 um as its replica in the bias block, so the floor is the replica's source
* Wide enough to stay near weak inversion at the 10 uA sink current, which keeps its knee short.
XMCLAMP avdd vclamp col vss sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* signal sample switch, minimum size for the least charge, and half-size dummies that take
* back the hold side's share when the switch opens
XMSSN col shs hs vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSSP col shs_b hs avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSDN hs shs_b hs vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSDP hs shs hs avdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset sample switch, a copy of the signal one
XMRSN col shr hr vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSP col shr_b hr avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRDN hr shr_b hr vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRDP hr shr hr avdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold capacitors, 1 pF each as two devices, narrow enough for the 22 um pitch
XCS1 hs vss cap_cmim w=17u l=19.55u
XCS2 hs vss cap_cmim w=17u l=19.55u
XCR1 hr vss cap_cmim w=17u l=19.55u
XCR2 hr vss cap_cmim w=17u l=19.55u

* crowbar, about 3.3 kohm at the dark hold level and 85 C, so CS and CR equalise with 1.7 ns
XMCBN hs cb hr vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCBP hs cb_b hr avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCDNS hs cb_b hs vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCDNR hr cb_b hr vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* follower pair, 20 um2 of gate each for gm and matching, as four halves in common
* centroid (FS1 FR1 over FR2 FS2), each in its own well with the body on its source
XMFS1 vss hs fs fs sg13_hv_pmos w=20u l=0.5u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u
XMFS2 vss hs fs fs sg13_hv_pmos w=20u l=0.5u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u
XMFR1 vss hr fr fr sg13_hv_pmos w=20u l=0.5u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u
XMFR2 vss hr fr fr sg13_hv_pmos w=20u l=0.5u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u

* follower source hold, about 1.5 uA from the bus-load gate (a 0.75/20 copy of its 40 uA diode)
* An idle follower source would otherwise float down with its subthreshold current, so the
* select kick would depend on how long the column waited.
XMHS fs vbp avdd avdd sg13_hv_pmos w=0.75u l=1u as=0.26p ad=0.26p ps=2.18u pd=2.18u
XMHR fr vbp avdd avdd sg13_hv_pmos w=0.75u l=1u as=0.26p ad=0.26p ps=2.18u pd=2.18u

* column select onto the buses, about 250 ohm at the dark bus level and 85 C
* The NMOS half helps only on bright reads, where the bus sits low.
XMSELSP fs sel_b bus_s avdd sg13_hv_pmos w=36u l=0.4u ng=4 as=6.84p ad=9.54p ps=37.52u pd=56.12u
XMSELSN fs sel bus_s vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
XMSELRP fr sel_b bus_r avdd sg13_hv_pmos w=36u l=0.4u ng=4 as=6.84p ad=9.54p ps=37.52u pd=56.12u
XMSELRN fr sel bus_r vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
.ends column
