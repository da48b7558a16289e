watcds model bench, pixel: eight pixels on two strips, integrated, read with the row held selected, then reset

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/include/supplies.inc
.include @ROOT@/benches/include/photodiode.inc

* exposures in units of the saturation charge over the 4 us window
.param qsat=14f twin=4u
.param x0=0 x1=0.1 x2=0.25 x3=0.4 x4=0.55 x5=0.75 x6=0.95 x7=1.3

* controls at VDDL through 1 kohm, with the sequencer's frame timing up to the signal
* phase, which is then held for 4 us so the brighter pixels run down into the floor,
* and then the sequencer's row reset with its reset sample
* Each edge comes 0.2 ns after its clock edge, as the sequencer's through d_cosim.
.param edge=0.1n tframe=50.2n trelease=550.2n tdeselect=530.2n tselect=3550.2n
.param tsignal=7550.2n treset=7560.2n tsample=7840.2n tend=7860.2n
VRSTN rstn_src 0 PWL(0 {vdd_logic} {tframe} {vdd_logic} {tframe+edge} 0 {trelease} 0 {trelease+edge} {vdd_logic}
+ {treset} {vdd_logic} {treset+edge} 0 {tend} 0 {tend+edge} {vdd_logic})
VRSEL rsel_src 0 PWL(0 0 {tframe} 0 {tframe+edge} {vdd_logic} {tdeselect} {vdd_logic} {tdeselect+edge} 0
+ {tselect} 0 {tselect+edge} {vdd_logic})
VSHS shs_src 0 PWL(0 0 {tselect} 0 {tselect+edge} {vdd_logic} {tsignal} {vdd_logic} {tsignal+edge} 0)
VSHR shr_src 0 PWL(0 0 {treset} 0 {treset+edge} {vdd_logic} {tsample} {vdd_logic} {tsample+edge} 0)
RRSTN rstn_src d_rst_n_pix 1k
RRSEL rsel_src d_rsel 1k
RSHS shs_src d_shs 1k
RSHR shr_src d_shr 1k

* row controls as in the channel
XLSRST d_rst_n_pix rst_drive rst_b vddl avdd 0 level_shifter
XRRST rst_drive pix_rst_n 0 rhigh w=0.5u l=18u b=0
XLSRSEL d_rsel pix_rsel rsel_b vddl avdd 0 level_shifter
XLSSHS d_shs shs shs_b vddl avdd 0 level_shifter
XLSSHR d_shr shr shr_b vddl avdd 0 level_shifter
CROWRST pix_rst_n 0 1p
CROWSEL pix_rsel 0 1p

XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd 0 bias

* pixels
DPD0 0 pd0 pdjunction area=25
DPD1 0 pd1 pdjunction area=25
DPD2 0 pd2 pdjunction area=25
DPD3 0 pd3 pdjunction area=25
DPD4 0 pd4 pdjunction area=25
DPD5 0 pd5 pdjunction area=25
DPD6 0 pd6 pdjunction area=25
DPD7 0 pd7 pdjunction area=25
BPH0 pd0 0 I=x0*qsat/twin*(1-exp(-max(v(pd0)-0.2,0)/50m))
BPH1 pd1 0 I=x1*qsat/twin*(1-exp(-max(v(pd1)-0.2,0)/50m))
BPH2 pd2 0 I=x2*qsat/twin*(1-exp(-max(v(pd2)-0.2,0)/50m))
BPH3 pd3 0 I=x3*qsat/twin*(1-exp(-max(v(pd3)-0.2,0)/50m))
BPH4 pd4 0 I=x4*qsat/twin*(1-exp(-max(v(pd4)-0.2,0)/50m))
BPH5 pd5 0 I=x5*qsat/twin*(1-exp(-max(v(pd5)-0.2,0)/50m))
BPH6 pd6 0 I=x6*qsat/twin*(1-exp(-max(v(pd6)-0.2,0)/50m))
BPH7 pd7 0 I=x7*qsat/twin*(1-exp(-max(v(pd7)-0.2,0)/50m))
XPIX0 pd0 col0 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX1 pd1 col1 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX2 pd2 col2 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX3 pd3 col3 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX4 pd4 col4 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX5 pd5 col5 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX6 pd6 col6 pix_rst_n pix_rsel vrst avdd 0 pixel
XPIX7 pd7 col7 pix_rst_n pix_rsel vrst avdd 0 pixel
CCOL0 col0 0 2p
CCOL1 col1 0 2p
CCOL2 col2 0 2p
CCOL3 col3 0 2p
CCOL4 col4 0 2p
CCOL5 col5 0 2p
CCOL6 col6 0 2p
CCOL7 col7 0 2p

* columns, never selected onto the buses
* Sources hold the buses, because no column is read here, so the bank bus model has no part.
XSTRIP0 col0 col1 col2 col3 shs shs_b shr shr_b 0 0 0 0 avdd avdd avdd avdd
+ 0 0 0 0 avdd avdd avdd avdd ibias vbnc vclamp vbp bus_s bus_r avdd 0 strip
XSTRIP1 col4 col5 col6 col7 shs shs_b shr shr_b 0 0 0 0 avdd avdd avdd avdd
+ 0 0 0 0 avdd avdd avdd avdd ibias vbnc vclamp vbp bus_s bus_r avdd 0 strip
VBUSS bus_s 0 2.3
VBUSR bus_r 0 2.3

.ic v(pd0)=2.5 v(pd1)=2.5 v(pd2)=2.5 v(pd3)=2.5 v(pd4)=2.5 v(pd5)=2.5 v(pd6)=2.5 v(pd7)=2.5

* The hold capacitors start empty, as after power-up, so the first row is sampled onto 0 V.
* An .ic cannot set them, because the kit's cap_cmim holds its charge on an inner node
* behind 55 mohm, which starts at 0 V under uic and pulls the hold node down at once.

.control
set num_threads=1
save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
+ v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(vrst)
tran 1n 7.9u uic
rusage tranpoints traniter trantime
linearize
wrdata @DIR@/pixel.dat v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
+ v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(vrst)
quit 0
.endc

.end
