* watcds channel top levels: one strip, and the 16-column array for the 16-column benches

.subckt channel col0 col1 col2 col3 pix_rst_n pix_rsel d_rst_n_pix d_rsel d_shs d_shr
+ d_sel0 d_sel1 d_sel2 d_sel3
+ d_cb0 d_cb1 d_cb2 d_cb3 d_park
+ ibias vref vrst out bus_s bus_r load_s load_r sub_s sub_r avdd vddl vss

* row controls
* The row reset reaches the pixels through 50 kohm into the 1 pF row line, so its release
* ramps over about 50 ns and the reset device's channel charge drains back to VRST.
XLSRST d_rst_n_pix rst_drive rst_b vddl avdd vss level_shifter
XRRST rst_drive pix_rst_n vss rhigh w=0.5u l=18u b=0
XLSRSEL d_rsel pix_rsel rsel_b vddl avdd vss level_shifter
XLSSHS d_shs shs shs_b vddl avdd vss level_shifter
XLSSHR d_shr shr shr_b vddl avdd vss level_shifter
XLSPARK d_park park park_b vddl avdd vss level_shifter

* column select and crowbar, two shifters a column
XLSSEL0 d_sel0 sel0 sel_b0 vddl avdd vss level_shifter
XLSCB0 d_cb0 cb0 cb_b0 vddl avdd vss level_shifter
XLSSEL1 d_sel1 sel1 sel_b1 vddl avdd vss level_shifter
XLSCB1 d_cb1 cb1 cb_b1 vddl avdd vss level_shifter
XLSSEL2 d_sel2 sel2 sel_b2 vddl avdd vss level_shifter
XLSCB2 d_cb2 cb2 cb_b2 vddl avdd vss level_shifter
XLSSEL3 d_sel3 sel3 sel_b3 vddl avdd vss level_shifter
XLSCB3 d_cb3 cb3 cb_b3 vddl avdd vss level_shifter

* bias
XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd vss bias

* column strips
XSTRIP0 col0 col1 col2 col3 shs shs_b shr shr_b sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3
+ cb0 cb1 cb2 cb3 cb_b0 cb_b1 cb_b2 cb_b3 ibias vbnc vclamp vbp far_s far_r avdd vss strip

* shared path at the near end; load_* and sub_* meet bus_* through the bench's ammeters
XLOAD load_s load_r vbp vpark park park_b avdd vss bus_load
XSUB sub_r sub_s vref out vbo avdd vss subtractor

* bank buses, the strip at the far end and the bank's other 124 columns along the line
XBUSS bus_s far_s vpark vbp avdd vss bank_bus columns=124
XBUSR bus_r far_r vpark vbp avdd vss bank_bus columns=124

* wire estimates: row lines across a row of pixels
CROWRST pix_rst_n vss 1p
CROWSEL pix_rsel vss 1p
.ends channel

.subckt channel16 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 pix_rst_n pix_rsel d_rst_n_pix d_rsel d_shs d_shr
+ d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15
+ d_cb0 d_cb1 d_cb2 d_cb3 d_cb4 d_cb5 d_cb6 d_cb7 d_cb8 d_cb9 d_cb10 d_cb11 d_cb12 d_cb13 d_cb14 d_cb15 d_park
+ ibias vref vrst out bus_s bus_r load_s load_r sub_s sub_r avdd vddl vss

* row controls
* The row reset reaches the pixels through 50 kohm into the 1 pF row line, so its release
* ramps over about 50 ns and the reset device's channel charge drains back to VRST.
XLSRST d_rst_n_pix rst_drive rst_b vddl avdd vss level_shifter
XRRST rst_drive pix_rst_n vss rhigh w=0.5u l=18u b=0
XLSRSEL d_rsel pix_rsel rsel_b vddl avdd vss level_shifter
XLSSHS d_shs shs shs_b vddl avdd vss level_shifter
XLSSHR d_shr shr shr_b vddl avdd vss level_shifter
XLSPARK d_park park park_b vddl avdd vss level_shifter

* column select and crowbar, two shifters a column
XLSSEL0 d_sel0 sel0 sel_b0 vddl avdd vss level_shifter
XLSCB0 d_cb0 cb0 cb_b0 vddl avdd vss level_shifter
XLSSEL1 d_sel1 sel1 sel_b1 vddl avdd vss level_shifter
XLSCB1 d_cb1 cb1 cb_b1 vddl avdd vss level_shifter
XLSSEL2 d_sel2 sel2 sel_b2 vddl avdd vss level_shifter
XLSCB2 d_cb2 cb2 cb_b2 vddl avdd vss level_shifter
XLSSEL3 d_sel3 sel3 sel_b3 vddl avdd vss level_shifter
XLSCB3 d_cb3 cb3 cb_b3 vddl avdd vss level_shifter
XLSSEL4 d_sel4 sel4 sel_b4 vddl avdd vss level_shifter
XLSCB4 d_cb4 cb4 cb_b4 vddl avdd vss level_shifter
XLSSEL5 d_sel5 sel5 sel_b5 vddl avdd vss level_shifter
XLSCB5 d_cb5 cb5 cb_b5 vddl avdd vss level_shifter
XLSSEL6 d_sel6 sel6 sel_b6 vddl avdd vss level_shifter
XLSCB6 d_cb6 cb6 cb_b6 vddl avdd vss level_shifter
XLSSEL7 d_sel7 sel7 sel_b7 vddl avdd vss level_shifter
XLSCB7 d_cb7 cb7 cb_b7 vddl avdd vss level_shifter
XLSSEL8 d_sel8 sel8 sel_b8 vddl avdd vss level_shifter
XLSCB8 d_cb8 cb8 cb_b8 vddl avdd vss level_shifter
XLSSEL9 d_sel9 sel9 sel_b9 vddl avdd vss level_shifter
XLSCB9 d_cb9 cb9 cb_b9 vddl avdd vss level_shifter
XLSSEL10 d_sel10 sel10 sel_b10 vddl avdd vss level_shifter
XLSCB10 d_cb10 cb10 cb_b10 vddl avdd vss level_shifter
XLSSEL11 d_sel11 sel11 sel_b11 vddl avdd vss level_shifter
XLSCB11 d_cb11 cb11 cb_b11 vddl avdd vss level_shifter
XLSSEL12 d_sel12 sel12 sel_b12 vddl avdd vss level_shifter
XLSCB12 d_cb12 cb12 cb_b12 vddl avdd vss level_shifter
XLSSEL13 d_sel13 sel13 sel_b13 vddl avdd vss level_shifter
XLSCB13 d_cb13 cb13 cb_b13 vddl avdd vss level_shifter
XLSSEL14 d_sel14 sel14 sel_b14 vddl avdd vss level_shifter
XLSCB14 d_cb14 cb14 cb_b14 vddl avdd vss level_shifter
XLSSEL15 d_sel15 sel15 sel_b15 vddl avdd vss level_shifter
XLSCB15 d_cb15 cb15 cb_b15 vddl avdd vss level_shifter

* bias
XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd vss bias

* column array
XARRAY col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ shs shs_b shr shr_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ cb_b0 cb_b1 cb_b2 cb_b3 cb_b4 cb_b5 cb_b6 cb_b7 cb_b8 cb_b9 cb_b10 cb_b11 cb_b12 cb_b13 cb_b14 cb_b15
+ ibias vbnc vclamp vbp far_s far_r avdd vss array

* shared path at the near end; load_* and sub_* meet bus_* through the bench's ammeters
XLOAD load_s load_r vbp vpark park park_b avdd vss bus_load
XSUB sub_r sub_s vref out vbo avdd vss subtractor

* bank buses, the array at the far end and the bank's other 112 columns along the line
XBUSS bus_s far_s vpark vbp avdd vss bank_bus columns=112
XBUSR bus_r far_r vpark vbp avdd vss bank_bus columns=112

* wire estimates: row lines across a row of pixels
CROWRST pix_rst_n vss 1p
CROWSEL pix_rsel vss 1p
.ends channel16
