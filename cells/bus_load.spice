* watcds shared bus loads
.subckt bus_load bus_s bus_r vbp avdd
* 5.75 times the 40 uA reference: 100 uA follower bias plus the worst dark resistor current
XMLS bus_s vbp avdd avdd sg13_hv_pmos w=115u l=1u ng=5 as=11.7p ad=15.6p ps=70.2u pd=93.6u
XMLR bus_r vbp avdd avdd sg13_hv_pmos w=115u l=1u ng=5 as=11.7p ad=15.6p ps=70.2u pd=93.6u
.ends bus_load
