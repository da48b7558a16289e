* watcds strip of four column slices
.subckt strip col0 col1 col2 col3 shs shs_b shr shr_b sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3
+ cb0 cb1 cb2 cb3 cb_b0 cb_b1 cb_b2 cb_b3 vbn vbnc vclamp vbp bus_s bus_r avdd vss
XC0 col0 shs shs_b shr shr_b sel0 sel_b0 cb0 cb_b0 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC1 col1 shs shs_b shr shr_b sel1 sel_b1 cb1 cb_b1 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC2 col2 shs shs_b shr shr_b sel2 sel_b2 cb2 cb_b2 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
XC3 col3 shs shs_b shr shr_b sel3 sel_b3 cb3 cb_b3 vbn vbnc vclamp vbp bus_s bus_r avdd vss column
.ends strip
