`timescale 1ns/1ps

// Settle bench only: the sequencer under test beside one with a ten times longer
// column scan. ngspice hosts one Icarus run per deck, so both live in one top.
// The Makefile sets both parameter sets from its list of variants.
module sequencer_pair #(
    parameter N_COLS         = 4,
    parameter INT_CYCLES     = 300,
    parameter SCAN_HOLD      = 1,
    parameter REF_N_COLS     = 4,
    parameter REF_INT_CYCLES = 300,
    parameter REF_SCAN_HOLD  = 10
) (
    input                    clk,
    input                    rst_n,
    input                    start,
    output                   rst_n_pix,
    output                   rsel,
    output                   shs,
    output                   shr,
    output [N_COLS-1:0]      sel,
    output [N_COLS-1:0]      cb,
    output                   park,
    output                   strobe,
    output                   ref_rst_n_pix,
    output                   ref_rsel,
    output                   ref_shs,
    output                   ref_shr,
    output [REF_N_COLS-1:0]  ref_sel,
    output [REF_N_COLS-1:0]  ref_cb,
    output                   ref_park,
    output                   ref_strobe
);

    sequencer #(.N_COLS(N_COLS), .INT_CYCLES(INT_CYCLES), .SCAN_HOLD(SCAN_HOLD)) dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe)
    );

    sequencer #(.N_COLS(REF_N_COLS), .INT_CYCLES(REF_INT_CYCLES), .SCAN_HOLD(REF_SCAN_HOLD)) reference (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(ref_rst_n_pix), .rsel(ref_rsel), .shs(ref_shs), .shr(ref_shr),
        .sel(ref_sel), .cb(ref_cb), .park(ref_park), .strobe(ref_strobe)
    );

endmodule
