`timescale 1ns/1ps

// Runs one sequencer build with the clock, reset and start pulses that the
// decks' d_cosim drive gives it, and prints every output edge as the drive's
// bridges would pass it on. scripts/drive_record.tcl turns the edges into
// sources, so that a deck can run without d_cosim.
module drive_record #(
    parameter N_COLS         = 4,
    parameter INT_CYCLES     = 300,
    parameter SCAN_HOLD      = 1,
    parameter PAIR           = 0,
    parameter REF_N_COLS     = 4,
    parameter REF_INT_CYCLES = 300,
    parameter REF_SCAN_HOLD  = 10
);

    // ngspice's d_osc starts high and rises every 10 ns from 10 ns on. The
    // adc_bridge passes reset and start 0.27 ns after their source edges (its
    // 200 ps delay behind the first time point past the threshold).
    localparam real PERIOD_NS   = 10.0;
    localparam real RESET_NS    = 20.27;
    localparam real INPUT_LAG_NS = 0.27;
    localparam real START_NS    = 20.0;

    localparam int WIDTH     = 2 * N_COLS + 6;
    localparam int REF_WIDTH = PAIR ? 2 * REF_N_COLS + 6 : 0;
    localparam int ALL       = WIDTH + REF_WIDTH;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    wire [ALL-1:0] controls;

    generate
        if (PAIR) begin : pair
            wire [N_COLS-1:0] sel, cb;
            wire [REF_N_COLS-1:0] ref_sel, ref_cb;
            wire rst_n_pix, rsel, shs, shr, park, strobe;
            wire ref_rst_n_pix, ref_rsel, ref_shs, ref_shr, ref_park, ref_strobe;
            sequencer_pair #(
                .N_COLS(N_COLS), .INT_CYCLES(INT_CYCLES), .SCAN_HOLD(SCAN_HOLD),
                .REF_N_COLS(REF_N_COLS), .REF_INT_CYCLES(REF_INT_CYCLES), .REF_SCAN_HOLD(REF_SCAN_HOLD)
            ) dut (
                .clk(clk), .rst_n(rst_n), .start(start),
                .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
                .sel(sel), .cb(cb), .park(park), .strobe(strobe),
                .ref_rst_n_pix(ref_rst_n_pix), .ref_rsel(ref_rsel), .ref_shs(ref_shs), .ref_shr(ref_shr),
                .ref_sel(ref_sel), .ref_cb(ref_cb), .ref_park(ref_park), .ref_strobe(ref_strobe)
            );
            assign controls = {rst_n_pix, rsel, shs, shr, sel, cb, park, strobe,
                               ref_rst_n_pix, ref_rsel, ref_shs, ref_shr, ref_sel, ref_cb, ref_park, ref_strobe};
        end else begin : single
            wire [N_COLS-1:0] sel, cb;
            wire rst_n_pix, rsel, shs, shr, park, strobe;
            sequencer #(.N_COLS(N_COLS), .INT_CYCLES(INT_CYCLES), .SCAN_HOLD(SCAN_HOLD)) dut (
                .clk(clk), .rst_n(rst_n), .start(start),
                .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
                .sel(sel), .cb(cb), .park(park), .strobe(strobe)
            );
            assign controls = {rst_n_pix, rsel, shs, shr, sel, cb, park, strobe};
        end
    endgenerate

    // clock and reset
    initial begin
        #(PERIOD_NS / 2) clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    initial #(RESET_NS) rst_n = 1'b1;

    // start pulses from +starts_ns, a list of times in ns
    string starts_text;
    real starts[$];
    real stop_ns;

    initial begin
        int position;
        string field;
        if (!$value$plusargs("starts_ns=%s", starts_text) || !$value$plusargs("stop_ns=%f", stop_ns)) begin
            $display("error: +starts_ns=T1,T2,... and +stop_ns=T are needed");
            $finish;
        end
        field = "";
        for (position = 0; position <= starts_text.len(); position++) begin
            if (position == starts_text.len() || starts_text[position] == ",") begin
                starts.push_back(field.atoreal());
                field = "";
            end else begin
                field = {field, starts_text.substr(position, position)};
            end
        end
        foreach (starts[k]) begin
            if (starts[k] <= RESET_NS || (k > 0 && starts[k] <= starts[k - 1] + START_NS)) begin
                $display("error: start %0d at %0.3f ns is out of order", k + 1, starts[k]);
                $finish;
            end
        end
        foreach (starts[k]) begin
            #(starts[k] + INPUT_LAG_NS - $realtime) start = 1'b1;
            #(START_NS) start = 1'b0;
        end
    end

    // d_cosim hands the outputs over at clock edges only, so the reset values
    // appear at the first rising edge, not at time zero
    logic [ALL-1:0] seen = '0;

    initial $display("controls %0d", ALL);

    always @(posedge clk) begin
        #0.001;
        for (int bit_index = 0; bit_index < ALL; bit_index++) begin
            if (controls[ALL - 1 - bit_index] !== seen[ALL - 1 - bit_index]) begin
                if (controls[ALL - 1 - bit_index] !== 1'b0 && controls[ALL - 1 - bit_index] !== 1'b1) begin
                    $display("error: control %0d is unknown at %0.3f ns", bit_index, $realtime);
                    $finish;
                end
                $display("edge %0.3f %0d %0d", $realtime - 0.001, bit_index, controls[ALL - 1 - bit_index]);
            end
        end
        seen = controls;
    end

    always @(posedge clk) begin
        if ($realtime > stop_ns) begin
            $display("end %0.3f", $realtime);
            $finish;
        end
    end

endmodule
