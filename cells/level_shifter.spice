* VDDL to AVDD level shifter
.subckt level_shifter in out out_b vddl avdd vss

* input inverter at VDDL
* PMOS twice the NMOS for equal edges
XMINP in_b in vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives the 10 um pull-down gate
XMINN in_b in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch
* The pull-downs get only 1.08 V of gate drive at ss and -20 C, while the loads see
* up to 3.6 V. They are sized for 2.6:1 in saturation current at that pairing.
* 10 um against the loads at 1.08 V gate drive
XMPULLA latch_b in vss vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* same as XMPULLA
XMPULLB latch in_b vss vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* narrow and long, weak load
XMLOADA latch_b latch avdd avdd sg13_hv_pmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same as XMLOADA
XMLOADB latch latch_b avdd avdd sg13_hv_pmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output buffers
* The latch node rises slower than it falls. The buffers are skewed against that
* (strong NMOS first, strong PMOS last), so out and out_b cross near mid-supply.
* out driver
* small, to keep the latch node light
XMBUFOUTP drive_b latch avdd avdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* strong NMOS, pulls down while the latch node rises
XMBUFOUTN drive_b latch vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 pF rising within about 0.5 ns at 3.0 V
XMDRVOUTP out drive_b avdd avdd sg13_hv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* weaker NMOS delays the falling output to the crossing
XMDRVOUTN out drive_b vss vss sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* out_b driver
* small, to keep the latch node light
XMBUFOUTBP drive latch_b avdd avdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* strong NMOS, pulls down while the latch node rises
XMBUFOUTBN drive latch_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 pF rising within about 0.5 ns at 3.0 V
XMDRVOUTBP out_b drive avdd avdd sg13_hv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* weaker NMOS delays the falling output to the crossing
XMDRVOUTBN out_b drive vss vss sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends level_shifter
