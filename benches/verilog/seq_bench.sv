`timescale 1ns/1ps

// Self-checking bench of the sequencer around the channel model, two frames
module seq_bench #(
    parameter int N_COLS     = 4,
    parameter int INT_CYCLES = 300,
    parameter int SCAN_HOLD  = 1
);

    // sequence table, in clocks
    // SCAN_HOLD stretches the column scan and nothing else.
    localparam int FRAME_RESET_CYCLES = 50;
    localparam int SIGNAL_CYCLES      = 100;
    localparam int ROW_RESET_CYCLES   = 30;
    localparam int COLUMN_CYCLES      = 20 * SCAN_HOLD;
    localparam int READ1_CLOCK        = 9 * SCAN_HOLD;
    localparam int STROBE_SPACING     = 10 * SCAN_HOLD;
    localparam real CLOCK_NS          = 10.0;

    // exposure
    // The benches scale the photocurrent to the window from frame reset release to
    // shs falling (4 us in the channel build), so the bench checks that window too.
    localparam real QSAT      = 14e-15;
    localparam real WINDOW_NS = (INT_CYCLES + SIGNAL_CYCLES) * CLOCK_NS;
    localparam real WINDOW    = WINDOW_NS * 1e-9;

    // The bench photocurrent fades out near 0.3 V, so no photodiode goes lower.
    localparam real PD_LOWEST = 0.3;

    // The model's follower offsets repeat with the four slices of the strip.
    localparam int STRIP_COLS = 4;

    // read tolerance
    // Each read is held against the settled output. The model's output pole
    // leaves exp(-90 ns / out_tau) of the last step at a read (nine clocks of
    // SCAN_HOLD), and no step exceeds the 0.7 V output range, so a read pair
    // may differ by twice that residue plus 0.01 mV of rounding. A pole slow
    // enough to take this past 1 mV fails the bench instead of widening it.
    localparam real LARGEST_STEP     = 0.7;
    localparam real SETTLE_NS        = READ1_CLOCK * CLOCK_NS;
    localparam real ROUNDING_MV      = 0.01;
    localparam real TOLERANCE_MAX_MV = 1.0;
    localparam real DARK_WINDOW_MV   = 3.0;

    // stimulus times
    // A frame takes at most FRAME_CYCLES, counting the reset level's hold as a
    // second row reset. The second frame starts on the next whole microsecond
    // after the first one's end, and the run stops a microsecond or so after
    // the second (6 us and 1300 clocks in the channel build).
    localparam int FRAME_CYCLES     = FRAME_RESET_CYCLES + INT_CYCLES + SIGNAL_CYCLES
                                    + 2 * ROW_RESET_CYCLES + 2 + N_COLS * COLUMN_CYCLES;
    localparam int RESET_RELEASE_NS = 20;
    localparam int FIRST_START_NS   = 40;
    localparam int SECOND_START_NS  = 1000 * ((FIRST_START_NS + FRAME_CYCLES * 10 + 999) / 1000);
    localparam int FRAMES           = 2;
    localparam int RUN_CYCLES       = 100 * ((SECOND_START_NS / 10 + FRAME_CYCLES + 199) / 100);

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              start = 1'b0;
    logic              rst_n_pix, rsel, shs, shr, park, strobe;
    logic [N_COLS-1:0] sel, cb;

    real               out;

    sequencer #(.N_COLS(N_COLS), .INT_CYCLES(INT_CYCLES), .SCAN_HOLD(SCAN_HOLD)) dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe)
    );

    channel_model #(.N_COLS(N_COLS)) model (
        .rst_n_pix(rst_n_pix), .rsel(rsel), .shs(shs), .shr(shr),
        .sel(sel), .cb(cb), .park(park), .strobe(strobe), .out(out)
    );

    always #5 clk = !clk;

    // check counters
    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string reason);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, reason);
        end
    endtask

    // controls, sampled once a clock between edges
    typedef struct packed {
        logic              rst_n_pix;
        logic              rsel;
        logic              shs;
        logic              shr;
        logic [N_COLS-1:0] sel;
        logic [N_COLS-1:0] cb;
        logic              park;
        logic              strobe;
    } controls_t;

    typedef enum {WAIT, FRAME_RESET, INTEGRATION, SIGNAL, GAP, ROW_RESET, RELEASE, SCAN} stage_t;

    controls_t         now, last;
    logic [N_COLS-1:0] now_sel, last_sel, now_cb, last_cb;
    stage_t            stage = WAIT;
    bit                sampling = 0;
    int                cycle = 0;
    int                frames_done = 0;
    int                strobes = 0;
    int                column = 0;
    int                column_strobes = 0;
    bit                shr_seen = 0;
    int                change_due = 0;
    bit [N_COLS-1:0]   read1_done, read2_done;
    int                frame_reset_cycle, release_cycle, shs_rise_cycle, shs_fall_cycle;
    int                row_reset_cycle, sel_rise_cycle, read1_cycle;
    realtime           release_time;
    realtime           last_rise = -1.0;

    wire controls_t controls = {rst_n_pix, rsel, shs, shr, sel, cb, park, strobe};

    function automatic int selected(logic [N_COLS-1:0] bits);
        for (int k = 0; k < N_COLS; k++)
            if (bits[k])
                return k;
        return -1;
    endfunction

    // reset and frame edges
    task automatic check_reset_edges();
        if (last.rst_n_pix && !now.rst_n_pix) begin
            if (stage == WAIT) begin
                stage = FRAME_RESET;
                frame_reset_cycle = cycle;
            end else if (stage == GAP) begin
                check(cycle > shs_fall_cycle, "the row reset began on the edge where shs fell");
                check(now.shr && !last.shr, "shr did not rise with the row reset");
                stage = ROW_RESET;
                row_reset_cycle = cycle;
                shr_seen = 0;
            end else begin
                check(0, $sformatf("rst_n_pix fell in stage %s", stage.name()));
            end
        end

        if (!last.rst_n_pix && now.rst_n_pix) begin
            if (stage == FRAME_RESET) begin
                check(cycle - frame_reset_cycle == FRAME_RESET_CYCLES,
                      $sformatf("frame reset lasted %0d clocks", cycle - frame_reset_cycle));
                check(!now.rsel && !last.rsel, "rsel was not low ahead of the frame reset release");
                stage = INTEGRATION;
                release_cycle = cycle;
                release_time = last_rise;
            end else if (stage == ROW_RESET) begin
                check(cycle - row_reset_cycle == ROW_RESET_CYCLES,
                      $sformatf("row reset lasted %0d clocks", cycle - row_reset_cycle));
                check(shr_seen, "no reset sample during the row reset");
                check(!last.shr, "shr was still high when rst_n_pix rose");
                check(now.rsel, "rsel fell with or before the row reset release");
                stage = RELEASE;
            end else begin
                check(0, $sformatf("rst_n_pix rose in stage %s", stage.name()));
            end
        end
    endtask

    // signal and reset samples
    task automatic check_sample_edges();
        if (!last.shs && now.shs) begin
            check(stage == INTEGRATION, $sformatf("shs rose in stage %s", stage.name()));
            check(cycle - release_cycle == INT_CYCLES,
                  $sformatf("integration lasted %0d clocks", cycle - release_cycle));
            stage = SIGNAL;
            shs_rise_cycle = cycle;
            read1_done = '0;
            read2_done = '0;
            column = 0;
        end

        if (last.shs && !now.shs) begin
            check(stage == SIGNAL, $sformatf("shs fell in stage %s", stage.name()));
            check(cycle - shs_rise_cycle == SIGNAL_CYCLES,
                  $sformatf("signal sample lasted %0d clocks", cycle - shs_rise_cycle));
            check(last_rise - release_time == WINDOW_NS,
                  $sformatf("exposure window of %0.1f ns", last_rise - release_time));
            stage = GAP;
            shs_fall_cycle = cycle;
        end

        if (!last.shr && now.shr)
            check(stage == ROW_RESET && cycle == row_reset_cycle, "shr rose away from the row reset edge");
        if (now.shr)
            shr_seen = 1;

        if (!last.rsel && now.rsel)
            check((stage == FRAME_RESET && cycle == frame_reset_cycle) || (stage == SIGNAL && cycle == shs_rise_cycle),
                  $sformatf("rsel rose in stage %s", stage.name()));

        if (last.rsel && !now.rsel) begin
            if (stage == RELEASE)
                check(last.rst_n_pix, "rsel fell before rst_n_pix rose");
            else
                check(stage == FRAME_RESET, $sformatf("rsel fell in stage %s", stage.name()));
        end
    endtask

    // column scan
    task automatic check_scan_edges();
        for (int k = 0; k < N_COLS; k++) begin
            if (last_sel[k] && !now_sel[k]) begin
                check(stage == SCAN && k == column, $sformatf("sel[%0d] fell out of turn", k));
                check(cycle - sel_rise_cycle == COLUMN_CYCLES,
                      $sformatf("sel[%0d] was high for %0d clocks", k, cycle - sel_rise_cycle));
                check(column_strobes == 2, $sformatf("column %0d had %0d strobes", k, column_strobes));
                check(read2_done[k], $sformatf("sel[%0d] fell before read 2", k));
                column = k + 1;
                if (k == N_COLS - 1) begin
                    stage = WAIT;
                    frames_done++;
                end
            end
        end

        for (int k = 0; k < N_COLS; k++) begin
            if (!last_sel[k] && now_sel[k]) begin
                check((stage == RELEASE && k == 0) || (stage == SCAN && k == column),
                      $sformatf("sel[%0d] rose out of order in stage %s", k, stage.name()));
                if (k == 0)
                    check(!now.rsel, "the scan began before rsel fell");
                else
                    check(last_sel[k-1] && !now_sel[k-1], $sformatf("sel[%0d] rose apart from the fall of sel[%0d]", k, k - 1));
                stage = SCAN;
                column = k;
                column_strobes = 0;
                sel_rise_cycle = cycle;
            end
        end

        for (int k = 0; k < N_COLS; k++) begin
            if (now_cb[k]) begin
                check(now_sel[k], $sformatf("cb[%0d] high without sel[%0d]", k, k));
                check(read1_done[k], $sformatf("cb[%0d] high before read 1 of its column", k));
            end
            if (last_cb[k] && !now_cb[k]) begin
                check(read2_done[k], $sformatf("cb[%0d] fell before read 2", k));
                check(!now_sel[k], $sformatf("cb[%0d] opened while sel[%0d] was high", k, k));
            end
        end
    endtask

    // strobes
    task automatic check_strobe();
        int k;

        // The switches change SCAN_HOLD clocks after each strobe and hold until then.
        if (change_due > 0) begin
            if (change_due == SCAN_HOLD)
                check(!now.strobe, "strobe longer than one clock");
            change_due--;
            if (change_due == 0)
                check(now.sel != last.sel || now.cb != last.cb,
                      $sformatf("no switch change %0d clocks after a strobe", SCAN_HOLD));
            else
                check(now.sel == last.sel && now.cb == last.cb,
                      $sformatf("switch change fewer than %0d clocks after a strobe", SCAN_HOLD));
        end

        if (now.strobe && !last.strobe) begin
            strobes++;
            column_strobes++;
            change_due = SCAN_HOLD;
            check(now.sel == last.sel && now.cb == last.cb, "sel or cb changed on the strobe edge");
            k = selected(now.sel);
            check(k >= 0, "strobe with no column selected");
            if (k >= 0) begin
                if (!now_cb[k] && !read1_done[k]) begin
                    check(cycle - sel_rise_cycle == READ1_CLOCK,
                          $sformatf("read 1 of column %0d at clock %0d of the column", k, cycle - sel_rise_cycle));
                    read1_done[k] = 1;
                    read1_cycle = cycle;
                end else if (!read1_done[k]) begin
                    check(0, $sformatf("first strobe of column %0d with its crowbar closed", k));
                end else begin
                    check(!read2_done[k], $sformatf("third strobe on column %0d", k));
                    check(now_cb[k], $sformatf("read 2 of column %0d without its crowbar", k));
                    check(cycle - read1_cycle == STROBE_SPACING,
                          $sformatf("reads of column %0d %0d clocks apart", k, cycle - read1_cycle));
                    read2_done[k] = 1;
                end
            end
        end
    endtask

    // every clock
    task automatic check_clock();
        check(!$isunknown(now), $sformatf("unknown control %b", now));
        if (now.shs)
            check(now.rsel && now.rst_n_pix, "shs high without rsel and rst_n_pix high");
        if (now.shr)
            check(now.rsel && !now.rst_n_pix, "shr high outside the row reset or without rsel");
        check($onehot0(now.sel), $sformatf("sel %b selects more than one column", now.sel));
        check(now.park == (now.sel == '0), $sformatf("park %b with sel %b", now.park, now.sel));
        if (stage == INTEGRATION || stage == WAIT || stage == SCAN)
            check(!now.rsel, $sformatf("rsel high in stage %s", stage.name()));
        if (stage != SCAN)
            check(now.park, $sformatf("buses not parked in stage %s", stage.name()));
    endtask

    always @(negedge clk) begin
        if (rst_n) begin
            now = controls;
            now_sel = now.sel;
            now_cb = now.cb;
            if (!sampling) begin
                check(now === {1'b1, 1'b0, 1'b0, 1'b0, {N_COLS{1'b0}}, {N_COLS{1'b0}}, 1'b1, 1'b0},
                      $sformatf("controls %b after reset are not the idle ones", now));
                sampling = 1;
            end else begin
                check_reset_edges();
                check_sample_edges();
                check_scan_edges();
                check_strobe();
                check_clock();
            end
            last = now;
            last_sel = now_sel;
            last_cb = now_cb;
            cycle++;
        end
    end

    // model parameters, read from the model's own file
    string parameter_names[$];
    real   parameter_values[$];

    task automatic read_parameters(input string path);
        int    file, fields, line_number;
        string line, name, text, extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "seq_bench: cannot open parameter file %s", path);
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
                $fatal(1, "seq_bench: %s:%0d: expected a name and a number", path, line_number);
            parameter_names.push_back(name);
            parameter_values.push_back(value);
        end
        $fclose(file);
    endtask

    function automatic real model_value(input string name);
        foreach (parameter_names[i])
            if (parameter_names[i] == name)
                return parameter_values[i];
        $fatal(1, "seq_bench: parameter %s is missing", name);
        return 0.0;
    endfunction

    // model equations
    // Charge taken from the photodiode for a depth below VRST, with the
    // capacitance rising linearly with the depth, and its inverse.
    function automatic real law_charge(input real depth, input real cap, input real rise);
        return cap * (depth + 0.5 * rise * depth * depth);
    endfunction

    function automatic real law_depth(input real taken, input real cap, input real rise);
        real root, depth;
        root = 1.0 + 2.0 * rise * taken / cap;
        if (root <= 0.0)
            depth = model_value("vrst") - PD_LOWEST;
        else if (rise == 0.0)
            depth = taken / cap;
        else
            depth = ($sqrt(root) - 1.0) / rise;
        return (depth < model_value("vrst") - PD_LOWEST) ? depth : model_value("vrst") - PD_LOWEST;
    endfunction

    // The pixel follower's square-law current and the clamp's exponential one
    // share the sink, which sets the column line. Their sum falls as the line
    // rises, so the level is found by bisection.
    function automatic real column_level(input real depth);
        real follow, floor_level, overdrive, slope, low, high, level, drive, share;
        follow = model_value("col_reset") - model_value("pixel_gain") * depth
               + model_value("pixel_curve") * depth ** 2 + model_value("pixel_cubic") * depth ** 3;
        floor_level = model_value("col_floor");
        overdrive = model_value("pixel_overdrive");
        slope = model_value("clamp_slope");
        low = ((follow < floor_level) ? follow : floor_level) - 1.0;
        high = ((follow > floor_level) ? follow : floor_level) + 1.0;
        repeat (60) begin
            level = 0.5 * (low + high);
            drive = (follow - level + overdrive) / overdrive;
            share = ((drive > 0.0) ? drive * drive : 0.0) + $exp((floor_level - level) / slope);
            if (share > 1.0)
                low = level;
            else
                high = level;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real held(input real level, input string side);
        return level + model_value({"sample_", side, "_pedestal"})
             + model_value("sample_slope") * (level - model_value("col_reset"));
    endfunction

    function automatic real follower(input int k, input real hold, input string side);
        return model_value($sformatf("follower_%s_offset%0d", side, k % STRIP_COLS))
             + model_value({"follower_", side, "_gain"}) * hold
             + model_value({"follower_", side, "_curve"}) * hold * hold;
    endfunction

    // The s follower shares its current with the subtractor input that bus_r sets.
    function automatic real output_of(input int k, input real hold_s, input real hold_r);
        real bus_s, bus_r, difference;
        bus_r = follower(k, hold_r, "r");
        bus_s = follower(k, hold_s, "s") + model_value("follower_s_coupling") * bus_r;
        difference = bus_r - bus_s;
        return model_value("sub_gain") * difference + model_value("sub_curve") * difference * difference
             + model_value("sub_common_gain") * 0.5 * (bus_r + bus_s);
    endfunction

    // exposures, as fractions of the saturation charge
    // Frame 1 climbs from dark to 0.9 in even steps across the row and frame 2
    // falls in odd steps to a dark last column, so no two lit columns share an
    // exposure. Four columns get 0, 0.3, 0.6, 0.9 and 0.75, 0.45, 0.15, 0.
    real exposure [FRAMES][N_COLS];

    // Charge taken by the selected photodiode at the row select. It starts
    // pd_release above VRST and its photocurrent pd_start_delay after the
    // release, and follows the idle law until the row select rises with shs,
    // where it steps by pd_select and then follows the selected law.
    function automatic real selected_charge(input real amps);
        real idle, taken, depth;
        idle = INT_CYCLES * CLOCK_NS * 1e-9;
        taken = law_charge(-model_value("pd_release"), model_value("pd_cap"), model_value("pd_cap_rise"))
              + amps * (idle - model_value("pd_start_delay"));
        depth = law_depth(taken, model_value("pd_cap"), model_value("pd_cap_rise"));
        depth -= model_value("pd_select") + model_value("pd_select_slope") * depth;
        return law_charge(depth, model_value("pd_selected_cap"), model_value("pd_selected_cap_rise"));
    endfunction

    // The column line lags the photodiode by col_lag. The row reset starts one
    // clock after shs falls, and the reset level keeps reset_residue of the
    // line's step from its level there.
    function automatic real expected_hold_r(input real exposure);
        real amps, depth;
        amps = exposure * QSAT / WINDOW;
        depth = law_depth(selected_charge(amps)
                          + amps * ((SIGNAL_CYCLES + 1) * CLOCK_NS * 1e-9 - model_value("col_lag")),
                          model_value("pd_selected_cap"), model_value("pd_selected_cap_rise"));
        return held(model_value("col_reset")
                    + model_value("reset_residue") * (column_level(depth) - model_value("col_reset")), "r");
    endfunction

    // CS, with the share of CR's step from hr_start at the reset sample
    function automatic real expected_hold_s(input real exposure, input real hr_start);
        real amps, depth;
        amps = exposure * QSAT / WINDOW;
        depth = law_depth(selected_charge(amps) + amps * (SIGNAL_CYCLES * CLOCK_NS * 1e-9 - model_value("col_lag")),
                          model_value("pd_selected_cap"), model_value("pd_selected_cap_rise"));
        return held(column_level(depth), "s")
             + model_value("sample_s_coupling") * (expected_hold_r(exposure) - hr_start);
    endfunction

    function automatic real crowbar_level(input real hold_s, input real hold_r);
        return model_value("crowbar_weight") * hold_s + (1.0 - model_value("crowbar_weight")) * hold_r
             + model_value("crowbar_shift");
    endfunction

    // CR's level before a frame's reset sample: empty at power-up, then the
    // crowbar level that the frame before left
    function automatic real hold_r_start(input int frame, input int k);
        real level;
        level = 0.0;
        for (int f = 0; f < frame; f++)
            level = crowbar_level(expected_hold_s(exposure[f][k], level), expected_hold_r(exposure[f][k]));
        return level;
    endfunction

    // settled delta-difference output of column k in a frame, in mV
    function automatic real expected_dds(input int frame, input int k, input real exposure);
        real hold_s, hold_r, mean, read1, read2;
        hold_r = expected_hold_r(exposure);
        hold_s = expected_hold_s(exposure, hold_r_start(frame, k));
        mean = crowbar_level(hold_s, hold_r);
        read1 = output_of(k, hold_s, hold_r);
        read2 = output_of(k, mean, mean);
        return (read1 - read2) * 1e3;
    endfunction

    function automatic real exposure_of(input int frame, input int k);
        int steps;
        steps = (frame == 0) ? 2 * k : 2 * (N_COLS - 1 - k) - 1;
        return (steps > 0) ? steps * 0.45 / (N_COLS - 1) : 0.0;
    endfunction

    // reads at the strobes
    real read1_level [N_COLS];
    bit  read1_taken [N_COLS];
    real dds_mv [FRAMES][N_COLS];
    bit  dds_done [FRAMES][N_COLS];
    real tolerance_mv;

    // The model recomputes out on the strobe edge itself, so out is read 1 ps
    // later to be sure that the model has run first.
    always @(posedge strobe) begin : read_out
        int  k, frame;
        real expected;
        #0.001;
        k = selected(sel);
        frame = frames_done;
        if (k >= 0 && frame < FRAMES) begin
            if (!cb[k]) begin
                read1_level[k] = out;
                read1_taken[k] = 1;
            end else if (read1_taken[k]) begin
                read1_taken[k] = 0;
                dds_mv[frame][k] = (read1_level[k] - out) * 1e3;
                dds_done[frame][k] = 1;
                expected = expected_dds(frame, k, exposure[frame][k]);
                $display("read frame %0d column %0d exposure %.2f dds_mv %.4f expected_mv %.4f",
                         frame + 1, k, exposure[frame][k], dds_mv[frame][k], expected);
                check((dds_mv[frame][k] - expected <= tolerance_mv)
                      && (expected - dds_mv[frame][k] <= tolerance_mv),
                      $sformatf("frame %0d column %0d at %.2f qsat reads %.4f mV, expected %.4f mV",
                                frame + 1, k, exposure[frame][k], dds_mv[frame][k], expected));
                if (exposure[frame][k] == 0.0)
                    check(dds_mv[frame][k] - expected_dds(frame, k, 0.0) <= DARK_WINDOW_MV
                          && expected_dds(frame, k, 0.0) - dds_mv[frame][k] <= DARK_WINDOW_MV,
                          $sformatf("dark column %0d reads %.4f mV", k, dds_mv[frame][k]));
            end
        end
    end

    // monotonic over both frames
    task automatic check_monotonic();
        for (int f = 0; f < FRAMES; f++)
            for (int k = 0; k < N_COLS; k++)
                for (int g = 0; g < FRAMES; g++)
                    for (int j = 0; j < N_COLS; j++)
                        if (dds_done[f][k] && dds_done[g][j] && exposure[f][k] < exposure[g][j])
                            check(dds_mv[f][k] < dds_mv[g][j],
                                  $sformatf("%.2f qsat reads %.4f mV, not below %.4f mV at %.2f qsat",
                                            exposure[f][k], dds_mv[f][k], dds_mv[g][j], exposure[g][j]));
    endtask

    // control edges
    always @(posedge clk)
        last_rise = $realtime;

    always @(controls)
        if (sampling)
            check(clk === 1'b1 && $realtime == last_rise, $sformatf("controls changed to %b off a rising clock edge", controls));

    // stimulus
    initial begin : stimulus
        string path;

        $timeformat(-9, 1, " ns", 0);
        $display("seq_bench: N_COLS %0d, INT_CYCLES %0d, SCAN_HOLD %0d", N_COLS, INT_CYCLES, SCAN_HOLD);
        if (N_COLS < 2)
            $fatal(1, "seq_bench: the exposures need at least two columns");
        for (int f = 0; f < FRAMES; f++)
            for (int k = 0; k < N_COLS; k++)
                exposure[f][k] = exposure_of(f, k);
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "seq_bench: no +params=FILE");
        read_parameters(path);
        tolerance_mv = 2.0 * LARGEST_STEP * 1e3 * $exp(-SETTLE_NS * 1e-9 / model_value("out_tau")) + ROUNDING_MV;
        if (!(tolerance_mv <= TOLERANCE_MAX_MV))
            $fatal(1, "seq_bench: out_tau of %g s leaves reads %.3f mV apart", model_value("out_tau"), tolerance_mv);

        // Load after time zero, so that the model's initial block cannot
        // overwrite the loaded state.
        #1;
        model.load_parameters(path);
        for (int k = 0; k < N_COLS; k++)
            model.set_photocurrent(k, exposure[0][k] * QSAT / WINDOW);

        #(RESET_RELEASE_NS - $realtime) rst_n = 1'b1;

        #(FIRST_START_NS - $realtime) start = 1'b1;
        #20 start = 1'b0;

        wait (frames_done == 1);
        check($realtime < SECOND_START_NS, "the first frame ran past the second start");
        for (int k = 0; k < N_COLS; k++)
            model.set_photocurrent(k, exposure[1][k] * QSAT / WINDOW);

        #(SECOND_START_NS - $realtime) start = 1'b1;
        #20 start = 1'b0;
    end

    // end of run
    initial begin
        repeat (RUN_CYCLES) @(posedge clk);
        check(frames_done == FRAMES, $sformatf("%0d frames completed", frames_done));
        check(strobes == 2 * N_COLS * FRAMES, $sformatf("%0d strobes", strobes));
        check(stage == WAIT, $sformatf("run ended in stage %s", stage.name()));
        for (int f = 0; f < FRAMES; f++)
            for (int k = 0; k < N_COLS; k++)
                check(dds_done[f][k], $sformatf("no read pair of frame %0d column %0d", f + 1, k));
        check_monotonic();
        $display("seq_bench: read pairs within %.3f mV of the model's settled output", tolerance_mv);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
