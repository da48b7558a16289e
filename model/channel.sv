`timescale 1ns/1ps

// Real-number model of the watcds column channel, driven by the sequencer's
// controls. Each photodiode discharges from its reset level by its own charge
// law, the column line follows it down to the clamp floor, and the hold
// capacitors take the column line when shs and shr fall. The crowbar pulls both
// capacitors to their weighted mean, and the selected column's follower pair
// drives the subtractor, whose output settles with one pole. Everything is
// recomputed on control edges, and out is the real output port.
module channel_model #(
    parameter int N_COLS = 4
) (
    input  logic              rst_n_pix,
    input  logic              rsel,
    input  logic              shs,
    input  logic              shr,
    input  logic [N_COLS-1:0] sel,
    input  logic [N_COLS-1:0] cb,
    input  logic              park,
    input  logic              strobe,
    output real               out
);

    // The followers' offsets repeat with the drawn strip of four slices.
    localparam int STRIP_COLS = 4;

    // The bench photocurrent fades out near 0.3 V, where the junction would
    // take it over, so no photodiode discharges further.
    localparam real PD_LOWEST = 0.3;

    localparam int PARAMETER_COUNT = 34;

    // references
    real vrst, vref;

    // photodiode
    real pd_cap, pd_cap_rise, pd_release, pd_start_delay;

    // pixel follower and column line
    real col_dark, pixel_gain, pixel_curve, col_floor, col_knee, col_lag;

    // sampling and crowbar
    real sample_s_pedestal, sample_r_pedestal, sample_slope;
    real crowbar_weight, crowbar_shift;

    // follower pair, buses and subtractor
    real follower_s_gain, follower_r_gain, follower_s_curve, follower_r_curve;
    real follower_s_offset [STRIP_COLS];
    real follower_r_offset [STRIP_COLS];
    real bus_park_s, bus_park_r;
    real sub_gain, sub_offset, out_tau;

    bit loaded = 0;

    // per-column state, times in seconds
    real photocurrent [N_COLS];
    real charge [N_COLS];
    real charge_time [N_COLS];
    real hold_s [N_COLS];
    real hold_r [N_COLS];
    bit  in_reset = 1;

    // output pole
    real out_start, out_target, out_change_time;

    logic              last_rst_n_pix, last_shs, last_shr, last_park, last_strobe;
    logic [N_COLS-1:0] last_sel, last_cb;

    initial begin
        out = 0.0;
        out_start = 0.0;
        out_target = 0.0;
        out_change_time = 0.0;
        for (int k = 0; k < N_COLS; k++) begin
            photocurrent[k] = 0.0;
            charge[k] = 0.0;
            charge_time[k] = 0.0;
            hold_s[k] = 0.0;
            hold_r[k] = 0.0;
        end
    end

    function automatic real now_seconds();
        return $realtime * 1e-9;
    endfunction

    // Parameter file

    function automatic string parameter_name(input int index);
        case (index)
            0:  return "vrst";
            1:  return "vref";
            2:  return "pd_cap";
            3:  return "pd_cap_rise";
            4:  return "pd_release";
            5:  return "pd_start_delay";
            6:  return "col_dark";
            7:  return "pixel_gain";
            8:  return "pixel_curve";
            9:  return "col_floor";
            10: return "col_knee";
            11: return "col_lag";
            12: return "sample_s_pedestal";
            13: return "sample_r_pedestal";
            14: return "sample_slope";
            15: return "crowbar_weight";
            16: return "crowbar_shift";
            17: return "follower_s_gain";
            18: return "follower_r_gain";
            19: return "follower_s_curve";
            20: return "follower_r_curve";
            21: return "follower_s_offset0";
            22: return "follower_s_offset1";
            23: return "follower_s_offset2";
            24: return "follower_s_offset3";
            25: return "follower_r_offset0";
            26: return "follower_r_offset1";
            27: return "follower_r_offset2";
            28: return "follower_r_offset3";
            29: return "bus_park_s";
            30: return "bus_park_r";
            31: return "sub_gain";
            32: return "sub_offset";
            33: return "out_tau";
            default: return "";
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (parameter_name(i) == name)
                return i;
        return -1;
    endfunction

    task automatic set_parameter(input int index, input real value);
        case (index)
            0:  vrst = value;
            1:  vref = value;
            2:  pd_cap = value;
            3:  pd_cap_rise = value;
            4:  pd_release = value;
            5:  pd_start_delay = value;
            6:  col_dark = value;
            7:  pixel_gain = value;
            8:  pixel_curve = value;
            9:  col_floor = value;
            10: col_knee = value;
            11: col_lag = value;
            12: sample_s_pedestal = value;
            13: sample_r_pedestal = value;
            14: sample_slope = value;
            15: crowbar_weight = value;
            16: crowbar_shift = value;
            17: follower_s_gain = value;
            18: follower_r_gain = value;
            19: follower_s_curve = value;
            20: follower_r_curve = value;
            21, 22, 23, 24: follower_s_offset[index - 21] = value;
            25, 26, 27, 28: follower_r_offset[index - 25] = value;
            29: bus_park_s = value;
            30: bus_park_r = value;
            31: sub_gain = value;
            32: sub_offset = value;
            33: out_tau = value;
        endcase
    endtask

    task automatic load_parameters(input string path);
        int    file, fields, line_number, index;
        string line, name, text, extra;
        real   value;
        bit [PARAMETER_COUNT-1:0] seen;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel_model: cannot open parameter file %s", path);
        seen = '0;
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
            if (fields != 2)
                $fatal(1, "channel_model: %s:%0d: expected a name and a value", path, line_number);
            if ($sscanf(text, "%g%s", value, extra) != 1)
                $fatal(1, "channel_model: %s:%0d: %s is not a number", path, line_number, text);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "channel_model: %s:%0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "channel_model: %s:%0d: %s given twice", path, line_number, name);
            seen[index] = 1'b1;
            set_parameter(index, value);
        end
        $fclose(file);

        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (!seen[i])
                $fatal(1, "channel_model: %s: %s is missing", path, parameter_name(i));
        if (pd_cap <= 0.0 || col_knee <= 0.0 || out_tau <= 0.0)
            $fatal(1, "channel_model: %s: pd_cap, col_knee and out_tau must be positive", path);

        loaded = 1;
        out_start = vref + sub_offset;
        out_target = out_start;
        out_change_time = now_seconds();
        out = out_start;
    endtask

    // Photocurrent

    task automatic set_photocurrent(input int column, input real amps);
        real now;
        if (column < 0 || column >= N_COLS)
            $fatal(1, "channel_model: no column %0d", column);
        now = now_seconds();
        charge[column] += photocurrent[column] * (now - charge_time[column]);
        charge_time[column] = now;
        photocurrent[column] = amps;
    endtask

    // Photodiode

    // charge taken from the photodiode for a discharge depth u below VRST,
    // with the junction capacitance rising linearly as the reverse bias falls
    function automatic real pd_charge(input real depth);
        return pd_cap * (depth + 0.5 * pd_cap_rise * depth * depth);
    endfunction

    function automatic real pd_depth(input real taken);
        real scaled, root;
        scaled = taken / pd_cap;
        root = 1.0 + 2.0 * pd_cap_rise * scaled;
        if (root <= 0.0)
            return vrst - PD_LOWEST;
        return 2.0 * scaled / (1.0 + $sqrt(root));
    endfunction

    function automatic real photodiode(input int k, input real when);
        real taken, depth;
        if (in_reset)
            return vrst;
        taken = pd_charge(-pd_release) + charge[k] + photocurrent[k] * (when - charge_time[k]);
        depth = pd_depth(taken);
        if (depth > vrst - PD_LOWEST)
            depth = vrst - PD_LOWEST;
        return vrst - depth;
    endfunction

    // Column line

    // The clamp and the pixel follower share the sink, so the column line is a
    // smooth maximum of the follower level and the floor.
    function automatic real column_line(input int k, input real when);
        real depth, follow, excess;
        if (rsel !== 1'b1)
            return col_floor;
        depth = vrst - photodiode(k, when - col_lag);
        follow = col_dark - pixel_gain * depth + pixel_curve * depth * depth;
        excess = (follow - col_floor) / col_knee;
        if (excess > 40.0)
            return follow;
        return col_floor + col_knee * $ln(1.0 + $exp(excess));
    endfunction

    function automatic real sampled(input real level, input real pedestal);
        return level + pedestal + sample_slope * (level - col_dark);
    endfunction

    // Follower pair and subtractor

    function automatic real follower_s(input int k, input real hold);
        return follower_s_offset[k % STRIP_COLS] + follower_s_gain * hold
             + follower_s_curve * hold * hold;
    endfunction

    function automatic real follower_r(input int k, input real hold);
        return follower_r_offset[k % STRIP_COLS] + follower_r_gain * hold
             + follower_r_curve * hold * hold;
    endfunction

    // Two selected followers on one bus share it, so the bus takes their mean.
    function automatic real output_target();
        real bus_s, bus_r;
        int  selected;
        bus_s = 0.0;
        bus_r = 0.0;
        selected = 0;
        for (int k = 0; k < N_COLS; k++) begin
            if (sel[k] === 1'b1) begin
                bus_s += follower_s(k, hold_s[k]);
                bus_r += follower_r(k, hold_r[k]);
                selected++;
            end
        end
        if (selected > 0) begin
            bus_s /= selected;
            bus_r /= selected;
        end else if (park === 1'b1) begin
            bus_s = bus_park_s;
            bus_r = bus_park_r;
        end else begin
            // floating buses drift together
            bus_s = 0.0;
            bus_r = 0.0;
        end
        return vref + sub_gain * (bus_r - bus_s) + sub_offset;
    endfunction

    function automatic real output_at(input real when);
        return out_target + (out_start - out_target) * $exp(-(when - out_change_time) / out_tau);
    endfunction

    // Control edges

    always @(rst_n_pix, rsel, shs, shr, sel, cb, park, strobe) begin : controls
        real now, level, mean;
        bit  path_changed;
        now = now_seconds();
        path_changed = 0;

        if (strobe === 1'b1 && last_strobe !== 1'b1 && !loaded)
            $fatal(1, "channel_model: strobe before load_parameters");

        if (loaded) begin
            // pixel reset and release
            if (rst_n_pix === 1'b0 && last_rst_n_pix !== 1'b0)
                in_reset = 1;
            if (rst_n_pix === 1'b1 && last_rst_n_pix === 1'b0) begin
                in_reset = 0;
                for (int k = 0; k < N_COLS; k++) begin
                    charge[k] = -photocurrent[k] * pd_start_delay;
                    charge_time[k] = now;
                end
            end

            // samples
            if (shs === 1'b0 && last_shs === 1'b1)
                for (int k = 0; k < N_COLS; k++)
                    hold_s[k] = sampled(column_line(k, now), sample_s_pedestal);
            if (shr === 1'b0 && last_shr === 1'b1)
                for (int k = 0; k < N_COLS; k++)
                    hold_r[k] = sampled(column_line(k, now), sample_r_pedestal);

            // crowbar
            for (int k = 0; k < N_COLS; k++) begin
                if (cb[k] === 1'b1 && last_cb[k] !== 1'b1) begin
                    mean = crowbar_weight * hold_s[k] + (1.0 - crowbar_weight) * hold_r[k]
                         + crowbar_shift;
                    hold_s[k] = mean;
                    hold_r[k] = mean;
                    path_changed = 1;
                end
            end

            if (sel !== last_sel || cb !== last_cb || park !== last_park)
                path_changed = 1;
            if (path_changed) begin
                level = output_at(now);
                out_start = level;
                out_change_time = now;
                out_target = output_target();
            end
            out = output_at(now);
        end

        last_rst_n_pix = rst_n_pix;
        last_shs = shs;
        last_shr = shr;
        last_sel = sel;
        last_cb = cb;
        last_park = park;
        last_strobe = strobe;
    end

endmodule
