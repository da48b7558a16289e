* watcds subtractor: out = vref + (in_r - in_s)
.subckt subtractor in_r in_s vref out vbo avdd vss
XOTA inp inn out vbo avdd vss ota

* four equal rhigh, 5.0 kohm at 27 C; w=2u for the matching that sets the rejection of the bus common mode
* benches/ota_ac.sp repeats these four sizes around its loop probe and must follow any change here.
XR1 in_s inn vss rhigh w=2u l=6.95u b=0
XR2 inn out vss rhigh w=2u l=6.95u b=0
XR3 in_r inp vss rhigh w=2u l=6.95u b=0
XR4 inp vref vss rhigh w=2u l=6.95u b=0
.ends subtractor
