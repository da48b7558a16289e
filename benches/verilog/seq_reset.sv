`timescale 1ns/1ps

// Reset test of the sequencer: unknown output bits during and after reset
module seq_reset;

    localparam int N_COLS = 4;
    localparam int WIDTH  = 6 + 2 * N_COLS;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              start = 1'b0;
    logic              rst_n_pix, rsel, shs, shr, park, strobe;
    logic [N_COLS-1:0] sel, cb;

    // No flop of the sequencer has an initial value, so Icarus starts every one at X.
    sequencer #(.N_COLS(N_COLS), .INT_CYCLES(300), .SCAN_HOLD(1)) dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe)
    );

    always #5 clk = !clk;

    wire [WIDTH-1:0] outputs = {rst_n_pix, rsel, shs, shr, sel, cb, park, strobe};

    logic [WIDTH-1:0] unknown = '0;
    int               samples = 0;

    function automatic logic [WIDTH-1:0] unknown_bits(logic [WIDTH-1:0] value);
        for (int i = 0; i < WIDTH; i++)
            unknown_bits[i] = $isunknown(value[i]);
    endfunction

    task automatic sample(string where);
        logic [WIDTH-1:0] bits;
        bits = unknown_bits(outputs);
        if (bits != '0)
            $display("unknown at %0t (%s): bits %b of {rst_n_pix rsel shs shr sel cb park strobe}",
                     $time, where, bits);
        unknown |= bits;
        samples++;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // before reset
        // The outputs must be unknown here, or the test could not see a flop that
        // reset leaves alone.
        repeat (3) @(posedge clk);
        #1;
        if (unknown_bits(outputs) == '0) begin
            $display("seq_reset: the outputs were known before reset, so the test shows nothing");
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

        $display("seq_reset: %0d samples", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
