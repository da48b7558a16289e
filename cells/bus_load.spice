* watcds shared bus loads and park path
.subckt bus_load bus_s bus_r vbp vpark park park_b avdd vss

* loads
* 5.75 times the 40 uA reference: 100 uA follower bias plus the worst dark resistor current
XMLS bus_s vbp avdd avdd sg13_hv_pmos w=115u l=1u ng=5 as=11.7p ad=15.6p ps=70.2u pd=93.6u
XMLR bus_r vbp avdd avdd sg13_hv_pmos w=115u l=1u ng=5 as=11.7p ad=15.6p ps=70.2u pd=93.6u

* park followers, copies of a column's pair with both gates at the dark column level
* With no column selected they hold both buses at the dark bus level, so the subtractor
* current stays that of a dark read and the output waits at VREF.
XMPFS vss vpark ps ps sg13_hv_pmos w=40u l=0.5u ng=4 as=3.4p ad=4.76p ps=20.68u pd=28.56u
XMPFR vss vpark pr pr sg13_hv_pmos w=40u l=0.5u ng=4 as=3.4p ad=4.76p ps=20.68u pd=28.56u

* park follower source hold, the column's 1.5 uA copy
* With park off, a source with no current drifts on leakage alone, so the park kick would
* depend on how long the row ran, and ota_ac's operating point did not converge.
XMHPS ps vbp avdd avdd sg13_hv_pmos w=0.75u l=1u as=0.26p ad=0.26p ps=2.18u pd=2.18u
XMHPR pr vbp avdd avdd sg13_hv_pmos w=0.75u l=1u as=0.26p ad=0.26p ps=2.18u pd=2.18u

* park switches, copies of a column's select switches
XMPSSP ps park_b bus_s avdd sg13_hv_pmos w=36u l=0.4u ng=4 as=5.1p ad=6.84p ps=30.7u pd=41.04u
XMPSSN ps park bus_s vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=2.72p ps=10.04u pd=20.08u
XMPSRP pr park_b bus_r avdd sg13_hv_pmos w=36u l=0.4u ng=4 as=5.1p ad=6.84p ps=30.7u pd=41.04u
XMPSRN pr park bus_r vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=2.72p ps=10.04u pd=20.08u
.ends bus_load
