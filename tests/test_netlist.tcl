# Liberty and netlist readers of the gate-level reset test

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]
source [file join $::tests::root flow netlist.tcl]

proc pins {name} {
    netlist::state_pins [netlist::read_file [tests::case_path $name]]
}

proc flops {name} {
    netlist::flops [netlist::read_file [tests::case_path $name]] [pins netlist_cells.lib]
}

# Liberty

test netlist-state-pins {state pins of a flop, a latch and a scan flop, no gate} -body {
    pins netlist_cells.lib
} -result {cell_flop Q cell_latch STATE cell_scan Q}

test netlist-no-state-pin {a flop whose state reaches no output must fail} -body {
    pins netlist_no_state_pin.lib
} -returnCodes error -result {cell cell_flop: 0 outputs carry its state IQ}

test netlist-no-cells {a Liberty text without cells must fail} -body {
    netlist::state_pins "library (empty) {\n}\n"
} -returnCodes error -result {no cell in the Liberty text}

test netlist-missing-liberty {a missing Liberty file must fail} -body {
    pins netlist_absent.lib
} -returnCodes error -match glob -result {missing file *netlist_absent.lib}

# netlist

test netlist-flops {flops of a netlist, in netlist order} -body {
    flops netlist_good.v
} -result {{_2_ Q {state[0]}} {{\hold_reg[1]} STATE {state[1]}} {_3_ Q q}}

test netlist-no-flop {a netlist without flops must fail} -body {
    flops netlist_no_flop.v
} -returnCodes error -result {no flop in the netlist}

test netlist-open-state {a flop without its state pin must fail} -body {
    flops netlist_open_state.v
} -returnCodes error -result {flop _0_ (cell_flop) has its state pin Q unconnected}

test netlist-truncated {a netlist cut off before endmodule must fail} -body {
    flops netlist_truncated.v
} -returnCodes error -result {no whole module in the netlist}

test netlist-include {the bench's include, first flop in bit 0} -body {
    netlist::flops_include [flops netlist_good.v] netlist_good.v
} -result {// Written by flow/gates.tcl from netlist_good.v, do not edit
wire [3-1:0] flops = {
    dut._3_.Q,  // 2: q
    dut.\hold_reg[1] .STATE,  // 1: state[1]
    dut._2_.Q  // 0: state[0]
};
}

cleanupTests
