* watcds output OTA: two-stage Miller, NMOS input pair, class AB sink
.subckt ota inp inn out vbo avdd vss

* bias filter
* A 1.4 MHz low-pass on the mirror gates keeps the reference diode's noise (30 uV at the
* output) off the sink and keeps the output swing off vbo.
XRF vbo vbf vss rhigh w=1u l=40u b=0
XCF vbf vss cap_cmim w=36u l=36u

* first stage
* tail, 16 units of the 10 uA reference; saturated down to inp = 1.45 V at ss_cold
XM5 tail vbf vss vss sg13_hv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=24.68u pd=22.08u
* input pair, gm 1.3 to 1.5 mS for thermal noise; l=0.8u for gain and less flicker
XM1 o1 inp tail vss sg13_hv_nmos w=160u l=0.8u ng=32 as=31.9p ad=30.4p ps=97.76u pd=92.16u
* matches XM1
XM2 d1 inn tail vss sg13_hv_nmos w=160u l=0.8u ng=32 as=31.9p ad=30.4p ps=97.76u pd=92.16u
* load at a fifth of the pair's gm, so its noise share is small
XM3 d1 d1 avdd avdd sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=17.12u pd=11.52u
* matches XM3; its Vdsat stays below XM6's Vsg at ff_hot
XM4 o1 d1 avdd avdd sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=17.12u pd=11.52u

* output stage
* sources the load and the feedback network, up to 0.7 V steps into 5 pF
XM6 out o1 avdd avdd sg13_hv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=118.2u pd=107.6u
* sink, 18 units; carries the 122 uA feedback current of ff_hot with margin
XM7 out g7 vss vss sg13_hv_nmos w=36u l=2u ng=18 as=7.44p ad=6.84p ps=27.44u pd=24.84u

* class AB drive of the sink
* o1 pushes XM7's gate through 1 pF on a falling step, which lifts the falling slew from
* 20 to about 29 V/us; the 320 kohm return keeps XM7 a plain mirror at DC.
XRB vbf g7 vss rhigh w=0.5u l=100u b=0
XCB o1 g7 cap_cmim w=26u l=26u

* compensation
* rppd for the nulling resistor because its tempco is small, so the zero holds from -20 to 85 C.
* Sized on the real read path, whose bus pole sits near the crossing at ff_hot. A longer
* nulling resistor alone bought the margin with noise (doc/design_notes.rst).
XCC cz out cap_cmim w=60u l=60u
XRZ o1 cz vss rppd w=1u l=4.5u b=0

* wire estimates
* inp and inn run about 150 um from the resistor array to the pair's gates, o1 reaches the
* output device's 20 fingers, the nulling resistor and XCB, and cz is a short hop to the
* capacitor's top plate. About 0.2 fF/um of minimum-width Metal2 with its neighbours.
CWINP inp vss 30f
CWINN inn vss 30f
CWO1 o1 vss 30f
CWCZ cz vss 10f
.ends ota
