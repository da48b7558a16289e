* supplies and references for the transient decks

VDD avdd 0 {vdd}
VDDL vddl 0 {vdd_logic}
VRST vrst_src 0 2.5
RVRST vrst_src vrst 50
VREF vref_src 0 1.5
RVREF vref_src vref 50
IBIAS avdd ibias 10u
