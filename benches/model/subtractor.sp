watcds model bench, subtractor: DC transfer of both inputs

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/subtractor.spice
.include @ROOT@/benches/include/supplies.inc

XBIAS ibias vref vrst vbnc vclamp vbp vbo vpark avdd 0 bias
XSUB in_r in_s vref out vbo avdd 0 subtractor
COUT out 0 5p

* bus levels through the select switches' resistance
* The fit takes the subtractor from its own input nodes, so the bank bus in front of them is
* left to the read decks, where it falls into the followers' fitted gain.
VINR inr_src 0 2.3
VINS ins_src 0 2.3
RINR inr_src in_r 250
RINS ins_src in_s 250

.control
set num_threads=1
dc vins 1.5 2.5 0.05 vinr 2.2 2.5 0.1
wrdata @DIR@/subtractor.dat v(in_r) v(in_s) v(out) v(vref)
quit 0
.endc

.end
