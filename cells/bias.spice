* watcds bias generator, every current from the 10 uA bench reference
.subckt bias ibias vbn vbnc vclamp vbp vbo avdd vss

* reference input
* The 2/2 um unit is long for matching and output resistance; every NMOS bias copy repeats it.
XMIN ibias ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS mirror for the NMOS bias diodes, 4/2 um so the PMOS runs at a similar overdrive
XMPN pref ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPREF pref pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sink gate, the same unit device as the column sinks
XMPBN vbn pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBN vbn vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gate: a quarter-width diode sits one overdrive above vbn; each PMOS copy repeats XMPREF
XMPBC vbnc pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBC vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OTA reference, its own diode so column kickback stays off it
XMPBO vbo pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBO vbo vbo vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clamp level: a copy of the clamp device over 40 kohm, so the column floor sits near 0.5 V
* The clamp turns on softly over about 250 mV, so its floor must sit that far below the
* lowest column level of a linear read.
XMPCL vclamp pref avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCLT vclamp vclamp nclamp vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRCL nclamp vss vss rhigh w=1u l=29u b=0

* bus load reference, 40 uA from four unit copies into a 20/1 um diode with about 0.3 V of overdrive
XMNBP vbp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBP1 vbp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBP2 vbp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBP3 vbp ibias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP vbp vbp avdd avdd sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=6.8p ps=22.68u pd=45.36u
.ends bias
