`timescale 1ns/1ps

// Channel model driven by the 4-column sequencer, one line per column read
module model_run;

    localparam int N_COLS = 4;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;

    wire              rst_n_pix, rsel, shs, shr, park, strobe;
    wire [N_COLS-1:0] sel, cb;
    real              out;

    sequencer #(
        .N_COLS(N_COLS),
        .INT_CYCLES(300),
        .SCAN_HOLD(1)
    ) sequencer_unit (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe)
    );

    channel_model #(.N_COLS(N_COLS)) channel (
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe), .out(out)
    );

    // 100 MHz, rising every 10 ns from 10 ns, as the decks' clock
    always #5 clk = ~clk;

    // Plusargs

    localparam int MAX_FRAMES = 8;

    string params_path, photocurrent_text, starts_text;
    int    frames = 0;
    real   start_times [MAX_FRAMES];
    real   frame_currents [MAX_FRAMES][N_COLS];

    function automatic real number(input string text, input string what);
        real   value;
        string rest;
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "model_run: %s: \"%s\" is not a number", what, text);
        return value;
    endfunction

    task automatic read_plusargs();
        string item;
        int    frame_sets, column;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model_run: +params=FILE is missing");
        if (!$value$plusargs("photocurrents=%s", photocurrent_text))
            $fatal(1, "model_run: +photocurrents=I0,I1,I2,I3[;...] is missing");
        if (!$value$plusargs("starts_ns=%s", starts_text))
            $fatal(1, "model_run: +starts_ns=T0[,T1...] is missing");

        // start times
        item = "";
        for (int i = 0; i <= starts_text.len(); i++) begin
            if (i == starts_text.len() || starts_text.substr(i, i) == ",") begin
                if (frames == MAX_FRAMES)
                    $fatal(1, "model_run: more than %0d starts", MAX_FRAMES);
                start_times[frames] = number(item, "starts_ns");
                frames++;
                item = "";
            end else begin
                item = {item, starts_text.substr(i, i)};
            end
        end

        // photocurrents, a set of N_COLS for each frame
        item = "";
        frame_sets = 0;
        column = 0;
        for (int i = 0; i <= photocurrent_text.len(); i++) begin
            if (i == photocurrent_text.len() || photocurrent_text.substr(i, i) == ","
                    || photocurrent_text.substr(i, i) == ";") begin
                if (frame_sets >= frames || column >= N_COLS)
                    $fatal(1, "model_run: photocurrents do not match %0d frames of %0d columns",
                           frames, N_COLS);
                frame_currents[frame_sets][column] = number(item, "photocurrents");
                column++;
                item = "";
                if (i == photocurrent_text.len() || photocurrent_text.substr(i, i) == ";") begin
                    if (column != N_COLS)
                        $fatal(1, "model_run: frame %0d has %0d photocurrents, not %0d",
                               frame_sets + 1, column, N_COLS);
                    frame_sets++;
                    column = 0;
                end
            end else begin
                item = {item, photocurrent_text.substr(i, i)};
            end
        end
        if (frame_sets != frames)
            $fatal(1, "model_run: %0d photocurrent sets for %0d starts", frame_sets, frames);
    endtask

    // Stimulus

    // Each frame's photocurrents are set 50 ns before its start, as in the decks.
    initial begin
        read_plusargs();
        channel.load_parameters(params_path);
        for (int k = 0; k < N_COLS; k++)
            channel.set_photocurrent(k, frame_currents[0][k]);
        #20 rst_n = 1'b1;

        for (int f = 0; f < frames; f++) begin
            if (f > 0) begin
                #(start_times[f] - 50.0 - $realtime);
                for (int k = 0; k < N_COLS; k++)
                    channel.set_photocurrent(k, frame_currents[f][k]);
            end
            // 0.1 ns late, as in the decks, so that start never lands on a clock edge
            #(start_times[f] + 0.1 - $realtime);
            start = 1'b1;
            #19.9 start = 1'b0;
        end
    end

    // Reads

    int  frame = 0;
    int  reads = 0;
    real read1 [N_COLS];

    always @(posedge start)
        frame++;

    // The model updates out at the strobe edge, so it is read one step later.
    always @(posedge strobe) begin : take_read
        int column;
        #0.001;
        column = -1;
        for (int k = 0; k < N_COLS; k++)
            if (sel[k])
                column = k;
        if (column < 0)
            $fatal(1, "model_run: strobe with no column selected at %0t", $realtime);
        if (!cb[column]) begin
            read1[column] = out;
        end else begin
            $display("read frame=%0d column=%0d read1=%.6f read2=%.6f dds_mv=%.4f",
                     frame, column, read1[column], out, (read1[column] - out) * 1000.0);
            reads++;
            if (reads == N_COLS * frames)
                $finish;
        end
    end

    // Every frame ends within 6 us of its start.
    initial begin
        #1;
        #(start_times[frames - 1] + 6000.0 - $realtime);
        $fatal(1, "model_run: %0d reads of %0d by %0t", reads, N_COLS * frames, $realtime);
    end

endmodule
