* watcds array of sixteen column slices
.subckt array col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 shs shs_b shr shr_b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel_b0 sel_b1 sel_b2 sel_b3
+ sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 cb_b0 cb_b1 cb_b2 cb_b3 cb_b4 cb_b5 cb_b6 cb_b7 cb_b8 cb_b9 cb_b10 cb_b11
+ cb_b12 cb_b13 cb_b14 cb_b15 vbn vbnc vclamp vbp bus_s bus_r avdd vss
XC0 col0 shs shs_b shr shr_b sel0 sel_b0 cb0 cb_b0 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC1 col1 shs shs_b shr shr_b sel1 sel_b1 cb1 cb_b1 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC2 col2 shs shs_b shr shr_b sel2 sel_b2 cb2 cb_b2 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC3 col3 shs shs_b shr shr_b sel3 sel_b3 cb3 cb_b3 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC4 col4 shs shs_b shr shr_b sel4 sel_b4 cb4 cb_b4 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC5 col5 shs shs_b shr shr_b sel5 sel_b5 cb5 cb_b5 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC6 col6 shs shs_b shr shr_b sel6 sel_b6 cb6 cb_b6 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC7 col7 shs shs_b shr shr_b sel7 sel_b7 cb7 cb_b7 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC8 col8 shs shs_b shr shr_b sel8 sel_b8 cb8 cb_b8 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC9 col9 shs shs_b shr shr_b sel9 sel_b9 cb9 cb_b9 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC10 col10 shs shs_b shr shr_b sel10 sel_b10 cb10 cb_b10 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC11 col11 shs shs_b shr shr_b sel11 sel_b11 cb11 cb_b11 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC12 col12 shs shs_b shr shr_b sel12 sel_b12 cb12 cb_b12 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC13 col13 shs shs_b shr shr_b sel13 sel_b13 cb13 cb_b13 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC14 col14 shs shs_b shr shr_b sel14 sel_b14 cb14 cb_b14 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC15 col15 shs shs_b shr shr_b sel15 sel_b15 cb15 cb_b15 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
.ends array
