`timescale 1ns/1ps

// Sequencer against its ungated reference, with the activity run of the flow's power
module seq_compare #(
    parameter int N_COLS     = 4,
    parameter int INT_CYCLES = 300,
    parameter int SCAN_HOLD  = 1
);

    localparam int WIDTH         = 6 + 2 * N_COLS;
    localparam int COLUMN_CYCLES = 20 * SCAN_HOLD;
    localparam int SCAN_CYCLES   = N_COLS * COLUMN_CYCLES;
    localparam int FRAME_CYCLES  = 50 + INT_CYCLES + 100 + 60 + 2 + SCAN_CYCLES;

    // Inputs change at most INPUT_LATEST ns after a rising edge. The netlist
    // is held to the 2 ns input delay of its constraints, and RTL can take
    // any time between edges.
`ifdef GATES
    localparam int INPUT_LATEST = 2;
`else
    localparam int INPUT_LATEST = 9;
`endif

    // frames run back to back for the activity window
    localparam int WARM_FRAMES   = 1;
    localparam int ACTIVE_FRAMES = 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;

    wire              rst_n_pix, rsel, shs, shr, park, strobe;
    wire [N_COLS-1:0] sel, cb;
    wire              ref_rst_n_pix, ref_rsel, ref_shs, ref_shr, ref_park, ref_strobe;
    wire [N_COLS-1:0] ref_sel, ref_cb;

`ifdef GATES
    sequencer dut (
`else
    sequencer #(.N_COLS(N_COLS), .INT_CYCLES(INT_CYCLES), .SCAN_HOLD(SCAN_HOLD)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe)
    );

    sequencer_ungated #(.N_COLS(N_COLS), .INT_CYCLES(INT_CYCLES), .SCAN_HOLD(SCAN_HOLD)) reference (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(ref_rst_n_pix), .rsel(ref_rsel), .shs(ref_shs), .shr(ref_shr),
        .sel(ref_sel), .cb(ref_cb), .park(ref_park), .strobe(ref_strobe)
    );

    wire [WIDTH-1:0] outputs     = {rst_n_pix, rsel, shs, shr, sel, cb, park, strobe};
    wire [WIDTH-1:0] ref_outputs = {ref_rst_n_pix, ref_rsel, ref_shs, ref_shr, ref_sel, ref_cb, ref_park, ref_strobe};

    always #5 clk = !clk;

    // comparison
    // In RTL both must change on the same rising edge and as often. The
    // netlist's outputs come a clock-to-output delay after the edge, so gates
    // are compared once a clock, just ahead of the next rising edge.
    int compared = 0;
    int mismatches = 0;
    int changes = 0;
    int ref_changes = 0;
    bit comparing = 0;

    task automatic compare(input string where);
        compared++;
        if (outputs !== ref_outputs) begin
            mismatches++;
            if (mismatches <= 10)
                $display("mismatch at %t (%s): %b against %b", $realtime, where, outputs, ref_outputs);
        end
    endtask

    always @(negedge clk)
        if (comparing)
            #4.9 compare("clock");

`ifndef GATES
    always @(outputs)
        if (comparing)
            changes++;

    always @(ref_outputs)
        if (comparing)
            ref_changes++;

    always @(outputs or ref_outputs)
        if (comparing)
            #0.001 compare("change");
`endif

    // frame starts of the reference, at its frame reset edge
    int frame_starts = 0;

    always @(negedge ref_rst_n_pix)
        #0.001 if (reference.phase == 3'd1)
            frame_starts++;

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_idle();
        clocks(1);
        while (reference.phase != 3'd0)
            clocks(1);
    endtask

    // fixed seed, so that every run drives the same stimulus
    int seed = 17;

    function automatic int pick(input int low, input int high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    string vcd_path;
    int    first_window_frame;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        $display("seq_compare: N_COLS %0d, INT_CYCLES %0d, SCAN_HOLD %0d", N_COLS, INT_CYCLES, SCAN_HOLD);
`ifdef SDF
        begin
            string sdf_path;
            if (!$value$plusargs("sdf=%s", sdf_path))
                $fatal(1, "seq_compare: no +sdf=FILE");
            $sdf_annotate(sdf_path, dut);
        end
`endif

        // reset released between edges
        #17 rst_n = 1'b1;
        comparing = 1;

        // one frame from a short start pulse
        clocks(3);
        #1 start = 1'b1;
        clocks(2);
        #1 start = 1'b0;
        wait_idle();

        // starts of every length and spacing, some of them inside a frame
        repeat (12) begin
            clocks(pick(1, FRAME_CYCLES / 2));
            #(pick(1, INPUT_LATEST)) start = 1'b1;
            clocks(pick(1, 40));
            #(pick(1, INPUT_LATEST)) start = 1'b0;
        end
        wait_idle();

        // reset during the scan, off the clock edges
        repeat (2) begin
            #1 start = 1'b1;
            wait (!ref_park);
            #1 start = 1'b0;
            clocks(pick(1, SCAN_CYCLES - 1));
            #(pick(1, INPUT_LATEST)) rst_n = 1'b0;
            clocks(pick(1, 3));
            #(pick(1, INPUT_LATEST)) rst_n = 1'b1;
        end
        wait_idle();

        // frames back to back under a start held high
        // The window runs from one frame reset to another, so that it holds
        // whole frames, and the run ends with it.
        #1 start = 1'b1;
        first_window_frame = frame_starts + WARM_FRAMES + 1;
        wait (frame_starts == first_window_frame);
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            // OpenSTA reads activity by pin, so the dump goes down to the
            // ports of the cells.
            $dumpfile(vcd_path);
            $dumpvars(2, dut);
        end
        wait (frame_starts == first_window_frame + ACTIVE_FRAMES);
        $dumpflush;

        $display("seq_compare: window of %0d frames, %0d clocks each", ACTIVE_FRAMES, FRAME_CYCLES + 1);
`ifndef GATES
        if (changes != ref_changes) begin
            $display("mismatch: outputs changed %0d times against %0d", changes, ref_changes);
            mismatches++;
        end
`endif
        $display("compared = %0d", compared);
        $display("mismatches = %0d", mismatches);
        $finish(0);
    end

endmodule
