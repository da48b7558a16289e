`timescale 1ns/1ps

// Reset test of the sequencer: unknown outputs and flops during and after reset
module seq_reset #(
    parameter int N_COLS     = 4,
    parameter int INT_CYCLES = 300,
    parameter int SCAN_HOLD  = 1
);

    localparam int WIDTH = 6 + 2 * N_COLS;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              start = 1'b0;
    logic              rst_n_pix, rsel, shs, shr, park, strobe;
    logic [N_COLS-1:0] sel, cb;

    // No flop of the sequencer has an initial value, so Icarus starts every one
    // at X, in RTL and in the cell models alike. That stands for a register that
    // powers up anywhere.
`ifdef GATES
    sequencer dut (
`else
    sequencer #(.N_COLS(N_COLS), .INT_CYCLES(INT_CYCLES), .SCAN_HOLD(SCAN_HOLD)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe)
    );

    // every flop of the sequencer
    // The gate-level list comes from the netlist, written with it by flow/gates.tcl.
`ifdef GATES
    `include "flops.svh"
`else
    wire [$bits(dut.phase) + $bits(dut.count) + $bits(dut.column) + WIDTH - 1:0] flops = {
        dut.phase, dut.count, dut.column,
        dut.rst_n_pix_q, dut.rsel_q, dut.shs_q, dut.shr_q, dut.sel_q, dut.cb_q, dut.park_q, dut.strobe_q
    };
`endif
    localparam int FLOPS = $bits(flops);

    always #5 clk = !clk;

    wire [WIDTH-1:0] outputs = {rst_n_pix, rsel, shs, shr, sel, cb, park, strobe};

    logic [WIDTH-1:0] unknown = '0;
    logic [FLOPS-1:0] unknown_flops = '0;
    int               samples = 0;

    task automatic sample(string where);
        logic [WIDTH-1:0] bits;
        logic [FLOPS-1:0] flop_bits;
        for (int i = 0; i < WIDTH; i++)
            bits[i] = $isunknown(outputs[i]);
        for (int i = 0; i < FLOPS; i++)
            flop_bits[i] = $isunknown(flops[i]);
        if (bits != '0)
            $display("unknown at %0t (%s): bits %b of {rst_n_pix rsel shs shr sel cb park strobe}",
                     $time, where, bits);
        if (flop_bits != '0)
            $display("unknown at %0t (%s): flops %b", $time, where, flop_bits);
        unknown |= bits;
        unknown_flops |= flop_bits;
        samples++;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // before reset
        // Every flop must be unknown here, or the test could not see a flop that
        // reset leaves alone.
        repeat (3) @(posedge clk);
        #1;
        for (int i = 0; i < FLOPS; i++)
            if (!$isunknown(flops[i])) begin
                $display("seq_reset: flop %0d of %0d was known before reset, so the test shows nothing", i, FLOPS);
                $fatal(1);
            end

        // reset asserted between edges, held for four clocks
        #2 rst_n = 1'b0;
        #1 sample("reset asserted");
        repeat (4) begin
            @(posedge clk);
            #1 sample("in reset");
        end

        // release between edges, start kept low
        #2 rst_n = 1'b1;
        #1 sample("released");
        repeat (6) begin
            @(posedge clk);
            #1 sample("after release");
        end

        $display("seq_reset: %0d samples of %0d outputs and %0d flops", samples, WIDTH, FLOPS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("unknown_state = %0d", $countones(unknown_flops));
        $display("flops = %0d", FLOPS);
        $finish(0);
    end

endmodule
