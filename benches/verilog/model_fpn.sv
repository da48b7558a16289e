`timescale 1ns/1ps

// Column FPN record of the channel model: a dark row of 256 columns
module model_fpn;

    localparam int N_COLS     = 256;
    localparam int STRIP_COLS = 4;
    localparam int RUN_CYCLES = 6000;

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

    // column spreads
    real read1_sigma = -1.0;
    real residual_sigma = -1.0;
    int  seed = -1;

    task automatic read_spreads(input string path);
        int    file, fields, line_number;
        string line, name, text, extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_fpn: cannot open %s", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            name = "";
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2 || $sscanf(text, "%g%s", value, extra) != 1)
                $fatal(1, "model_fpn: %s:%0d: expected a name and a number", path, line_number);
            if (name == "read1_sigma")
                read1_sigma = value;
            else if (name == "residual_sigma")
                residual_sigma = value;
            else if (name == "seed")
                seed = int'(value);
            else
                $fatal(1, "model_fpn: %s:%0d: unknown name %s", path, line_number, name);
        end
        $fclose(file);
        if (!(read1_sigma > 0.0 && residual_sigma > 0.0 && seed >= 0))
            $fatal(1, "model_fpn: %s needs positive read1_sigma and residual_sigma and a seed", path);
    endtask

    // draws, in volts
    real offset_s [N_COLS];
    real offset_r [N_COLS];
    real pedestal [N_COLS];
    real nominal_s [STRIP_COLS];
    real nominal_r [STRIP_COLS];

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    // The model holds one follower offset pair per slice of the strip, so each
    // column's drawn pair is written into slot k mod 4 before its select rises.
    task automatic load_offsets(input int k);
        channel.follower_s_offset[k % STRIP_COLS] = nominal_s[k % STRIP_COLS] + offset_s[k];
        channel.follower_r_offset[k % STRIP_COLS] = nominal_r[k % STRIP_COLS] + offset_r[k];
    endtask

    // The residue stands for charge injection mismatch of the sample switches.
    // It is added to each signal hold node just after the model has taken its
    // sample.
    always @(negedge shs) begin : add_pedestals
        #0.001;
        for (int k = 0; k < N_COLS; k++)
            channel.hold_s[k] += pedestal[k];
    end

    // reads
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
            $fatal(1, "model_fpn: strobe with no column selected");
        if (cb[k] !== 1'b1) begin
            read1[k] = out;
            read1_taken[k] = 1;
        end else if (read1_taken[k]) begin
            $fwrite(record_file, "%0d %.6f %.6f %.6f %.6f %.6f\n", k, read1[k] * 1e3,
                    (read1[k] - out) * 1e3, offset_s[k] * 1e3, offset_r[k] * 1e3, pedestal[k] * 1e3);
            pairs++;
            if (k + STRIP_COLS < N_COLS)
                load_offsets(k + STRIP_COLS);
        end else begin
            $fatal(1, "model_fpn: read 2 of column %0d came without read 1", k);
        end
    end

    initial begin : run
        string params_path, spreads_path, table_path;
        real   dds_gain, offset_s_gain, offset_r_gain, unit;
        real   residue_scale, offset_s_scale, offset_r_scale;
        bit    calibrate, scaled;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model_fpn: no +params=FILE");
        if (!$value$plusargs("spreads=%s", spreads_path))
            $fatal(1, "model_fpn: no +spreads=FILE");
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "model_fpn: no +table=FILE");
        calibrate = $value$plusargs("unit=%g", unit);
        scaled = $value$plusargs("dds_gain=%g", dds_gain);
        scaled &= $value$plusargs("offset_s_gain=%g", offset_s_gain);
        scaled &= $value$plusargs("offset_r_gain=%g", offset_r_gain);
        if (calibrate == scaled)
            $fatal(1, "model_fpn: give either +unit=V or +dds_gain=G +offset_s_gain=G +offset_r_gain=G");
        if (calibrate && !(unit > 0.0))
            $fatal(1, "model_fpn: the unit step must be positive");
        if (scaled && !(dds_gain * dds_gain > 1e-4 && offset_s_gain * offset_s_gain > 1e-4
                        && offset_r_gain * offset_r_gain > 1e-4))
            $fatal(1, "model_fpn: gains of %g, %g and %g cannot scale the draws",
                   dds_gain, offset_s_gain, offset_r_gain);
        read_spreads(spreads_path);
        record_file = $fopen(table_path, "w");
        if (record_file == 0)
            $fatal(1, "model_fpn: cannot write %s", table_path);
        $fwrite(record_file, "# column, read 1 and delta-difference output of the channel model, dark,%s\n",
                " then the s and r follower offsets and the pedestal on CS as drawn (all mV)");

        // Load after time zero, so that the model's initial block cannot
        // overwrite the loaded state.
        #1;
        channel.load_parameters(params_path);
        for (int j = 0; j < STRIP_COLS; j++) begin
            nominal_s[j] = channel.follower_s_offset[j];
            nominal_r[j] = channel.follower_r_offset[j];
        end

        // The calibration row keeps the nominal offsets and steps, by one unit,
        // the pedestal on CS in the second strip of every four, the s follower's
        // offset in the third and the r follower's in the fourth, so each slice
        // is read with and without each step. The record draws the two offsets
        // of a pair apart, each for 1/sqrt(2) of the read-1 spread through its
        // measured gain, and the residue through the delta-difference gain.
        if (scaled) begin
            residue_scale = residual_sigma / ((dds_gain > 0.0) ? dds_gain : -dds_gain);
            offset_s_scale = read1_sigma / ($sqrt(2.0) * ((offset_s_gain > 0.0) ? offset_s_gain : -offset_s_gain));
            offset_r_scale = read1_sigma / ($sqrt(2.0) * ((offset_r_gain > 0.0) ? offset_r_gain : -offset_r_gain));
        end
        for (int k = 0; k < N_COLS; k++) begin
            offset_s[k] = normal() * offset_s_scale;
            offset_r[k] = normal() * offset_r_scale;
            pedestal[k] = normal() * residue_scale;
            if (calibrate) begin
                offset_s[k] = ((k / STRIP_COLS) % 4 == 2) ? unit : 0.0;
                offset_r[k] = ((k / STRIP_COLS) % 4 == 3) ? unit : 0.0;
                pedestal[k] = ((k / STRIP_COLS) % 4 == 1) ? unit : 0.0;
            end
        end
        for (int k = 0; k < STRIP_COLS; k++)
            load_offsets(k);

        #19 rst_n = 1'b1;
        #20 start = 1'b1;
        #20 start = 1'b0;

        for (int cycle = 0; cycle < RUN_CYCLES && pairs < N_COLS; cycle++)
            @(posedge clk);
        $fclose(record_file);
        if (pairs != N_COLS)
            $fatal(1, "model_fpn: %0d read pairs of %0d", pairs, N_COLS);
        $display("model_fpn: %0d read pairs in %s", pairs, table_path);
        $finish(0);
    end

endmodule
