* watcds subtractor: out = vref + (in_r - in_s)
.subckt subtractor in_r in_s vref out vbo avdd vss
XOTA inp inn ota_out vbo avdd vss ota

* loop probe
* benches/ota_ac.sp injects through this 0 V source; elsewhere it is a wire.
Vloop ota_out out 0

* four equal rhigh, 5.0 kohm at 27 C; w=2u for the matching that sets the rejection of the bus common mode
XR1 in_s inn vss rhigh w=2u l=6.95u b=0
XR2 inn out vss rhigh w=2u l=6.95u b=0
XR3 in_r inp vss rhigh w=2u l=6.95u b=0
XR4 inp vref vss rhigh w=2u l=6.95u b=0
.ends subtractor
