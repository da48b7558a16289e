`timescale 1ns/1ps

// Transfer record of the channel model: one long row at stepped exposures
module model_transfer;

    // exposures 0 to 3 times the saturation charge in steps of 0.01
    localparam int  STEPS  = 300;
    localparam real STEP   = 0.01;
    localparam int  N_COLS = STEPS + 1;

    localparam real QSAT       = 14e-15;
    localparam real WINDOW     = 4e-6;
    localparam int  RUN_CYCLES = 8000;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              start = 1'b0;
    wire               rst_n_pix, rsel, shs, shr, park, strobe;
    wire  [N_COLS-1:0] sel, cb;
    real               out;

    sequencer #(.N_COLS(N_COLS), .INT_CYCLES(300), .SCAN_HOLD(1)) sequencer_unit (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe)
    );

    channel_model #(.N_COLS(N_COLS)) channel (
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe), .out(out)
    );

    always #5 clk = !clk;

    int  record_file = 0;
    int  pairs = 0;
    real read1 [N_COLS];
    bit  read1_taken [N_COLS];

    // The model recomputes out on the strobe edge itself, so out is read 1 ps
    // later to be sure that the model has run first.
    always @(posedge strobe) begin : read_out
        int k;
        #0.001;
        k = -1;
        for (int j = 0; j < N_COLS; j++)
            if (sel[j] === 1'b1)
                k = j;
        if (k < 0)
            $fatal(1, "model_transfer: strobe with no column selected");
        if (cb[k] !== 1'b1) begin
            read1[k] = out;
            read1_taken[k] = 1;
        end else if (read1_taken[k]) begin
            $fwrite(record_file, "%.2f %.6f\n", k * STEP, (read1[k] - out) * 1e3);
            pairs++;
        end else begin
            $fatal(1, "model_transfer: read 2 of column %0d came without read 1", k);
        end
    end

    initial begin : run
        string params_path, table_path;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model_transfer: no +params=FILE");
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "model_transfer: no +table=FILE");
        record_file = $fopen(table_path, "w");
        if (record_file == 0)
            $fatal(1, "model_transfer: cannot write %s", table_path);
        $fwrite(record_file, "# exposure (saturation charges) and delta-difference output (mV) of the channel model\n");

        // Load after time zero, so that the model's initial block cannot
        // overwrite the loaded state.
        #1;
        channel.load_parameters(params_path);
        for (int k = 0; k < N_COLS; k++)
            channel.set_photocurrent(k, k * STEP * QSAT / WINDOW);

        #19 rst_n = 1'b1;
        #20 start = 1'b1;
        #20 start = 1'b0;

        for (int cycle = 0; cycle < RUN_CYCLES && pairs < N_COLS; cycle++)
            @(posedge clk);
        $fclose(record_file);
        if (pairs != N_COLS)
            $fatal(1, "model_transfer: %0d read pairs of %0d", pairs, N_COLS);
        $display("model_transfer: %0d read pairs in %s", pairs, table_path);
        $finish(0);
    end

endmodule
