* watcds bias generator, every current from the 10 uA bench reference
.subckt bias ibias vref vrst vbnc vclamp vbp vbo vpark avdd vss

* reference input, also the column sinks' gate
* The 2/2 um unit is long for matching and output resistance; every NMOS bias copy repeats it.
* The sinks take this diode's gate directly, because each mirror stage between would add its
* noise to the sampled column line (45% of the sampling term through two stages).
XMIN ibias ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS mirror for the NMOS bias diodes, 4/2 um so the PMOS runs at a similar overdrive
XMPN pref ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPREF pref pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode gate: a quarter-width diode sits one overdrive above the sink gate; each PMOS copy repeats XMPREF
XMPBC vbnc pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBC vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OTA reference, its own diode so column kickback stays off it
XMPBO vbo pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBO vbo vbo vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clamp level
* The replica is the column clamp's own size at the sink's 10 uA, so the column floor is the
* replica's source, VREF/3 from an rhigh divider. The sink copy takes the replica's current
* back out of the tap, which leaves the divider ratio alone to set the floor.
XMPCL vclamp pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCLT vclamp vclamp nclamp vss sg13_hv_nmos w=8u l=0.5u ng=2 as=1.36p ad=2.72p ps=10.04u pd=20.08u
XMCLS nclamp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* three equal 20 kohm units, two above the tap
XRCL1 vref nclamp_mid vss rhigh w=1u l=15u b=0
XRCL2 nclamp_mid nclamp vss rhigh w=1u l=15u b=0
XRCL3 nclamp vss vss rhigh w=1u l=15u b=0

* park level: a pixel and column sink in replica, held at reset, give the dark column level
XMPKF avdd vrst npkf vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPKS npkf avdd vpark vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPKC vpark vbnc npkc vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPKK npkc ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bus load reference, 40 uA from four unit copies into a 20/1 um diode with about 0.3 V of overdrive
XMNBP vbp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBP1 vbp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBP2 vbp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBP3 vbp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP vbp vbp avdd avdd sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=6.8p ps=22.68u pd=45.36u
.ends bias
