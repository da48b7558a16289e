* supplies, references and sequencer reset for the transient decks

VDD avdd 0 {vdd}
VDDL vddl 0 {vdd_logic}
VRST vrst_src 0 2.5
RVRST vrst_src vrst 50
VREF vref_src 0 1.5
RVREF vref_src vref 50
IBIAS avdd ibias 10u

* VDDL reset with a 100 ps edge; the clock is in the drive, the start pulse in each deck
VSRST seq_rst_n 0 PWL(0 0 20n 0 20.1n {vdd_logic})
