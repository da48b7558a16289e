`timescale 1ns/1ps

// Real-number model of the watcds column channel, driven by the sequencer's
// controls. Each photodiode discharges from its reset level by its own charge
// law, the column line follows it down to the clamp floor, and the hold
// capacitors take the column line when shs and shr fall; CR's step at its
// sample couples into the CS held just before. The crowbar pulls both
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

    localparam int PARAMETER_COUNT = 45;

    // references
    real vrst, vref;

    // photodiode, idle and with its row selected
    real pd_cap, pd_cap_rise, pd_selected_cap, pd_selected_cap_rise;
    real pd_release, pd_start_delay, pd_select, pd_select_slope;

    // pixel follower, clamp and column line
    real col_reset, pixel_gain, pixel_curve, pixel_cubic, pixel_overdrive;
    real col_floor, clamp_slope, col_lag, reset_residue;

    // sampling and crowbar
    real sample_s_pedestal, sample_r_pedestal, sample_slope, sample_s_coupling;
    real crowbar_weight, crowbar_shift;

    // follower pair, buses and subtractor
    real follower_s_gain, follower_r_gain, follower_s_curve, follower_r_curve;
    real follower_s_coupling;
    real follower_s_offset [STRIP_COLS];
    real follower_r_offset [STRIP_COLS];
    real bus_park_s, bus_park_r;
    real sub_gain, sub_curve, sub_offset, sub_common_gain, out_tau;

    bit loaded = 0;

    // Per-column state, with times in seconds. The charge counts from the
    // release, or from the row select once the row is selected, because the
    // photodiode changes its law there.
    real photocurrent [N_COLS];
    real charge [N_COLS];
    real charge_time [N_COLS];
    real depths [N_COLS];
    real hold_s [N_COLS];
    real hold_r [N_COLS];
    real col_before_reset [N_COLS];
    bit  in_reset = 1;
    bit  selected = 0;

    // output pole
    real out_start, out_target, out_change_time;

    logic              last_rst_n_pix, last_rsel, last_shs, last_shr, last_park, last_strobe;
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
            col_before_reset[k] = 0.0;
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
            4:  return "pd_selected_cap";
            5:  return "pd_selected_cap_rise";
            6:  return "pd_release";
            7:  return "pd_start_delay";
            8:  return "pd_select";
            9:  return "pd_select_slope";
            10: return "col_reset";
            11: return "pixel_gain";
            12: return "pixel_curve";
            13: return "pixel_cubic";
            14: return "pixel_overdrive";
            15: return "col_floor";
            16: return "clamp_slope";
            17: return "col_lag";
            18: return "reset_residue";
            19: return "sample_s_pedestal";
            20: return "sample_r_pedestal";
            21: return "sample_slope";
            22: return "crowbar_weight";
            23: return "crowbar_shift";
            24: return "follower_s_gain";
            25: return "follower_r_gain";
            26: return "follower_s_curve";
            27: return "follower_r_curve";
            28: return "follower_s_coupling";
            29: return "follower_s_offset0";
            30: return "follower_s_offset1";
            31: return "follower_s_offset2";
            32: return "follower_s_offset3";
            33: return "follower_r_offset0";
            34: return "follower_r_offset1";
            35: return "follower_r_offset2";
            36: return "follower_r_offset3";
            37: return "bus_park_s";
            38: return "bus_park_r";
            39: return "sub_gain";
            40: return "sub_curve";
            41: return "sub_offset";
            42: return "sub_common_gain";
            43: return "out_tau";
            44: return "sample_s_coupling";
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
            4:  pd_selected_cap = value;
            5:  pd_selected_cap_rise = value;
            6:  pd_release = value;
            7:  pd_start_delay = value;
            8:  pd_select = value;
            9:  pd_select_slope = value;
            10: col_reset = value;
            11: pixel_gain = value;
            12: pixel_curve = value;
            13: pixel_cubic = value;
            14: pixel_overdrive = value;
            15: col_floor = value;
            16: clamp_slope = value;
            17: col_lag = value;
            18: reset_residue = value;
            19: sample_s_pedestal = value;
            20: sample_r_pedestal = value;
            21: sample_slope = value;
            22: crowbar_weight = value;
            23: crowbar_shift = value;
            24: follower_s_gain = value;
            25: follower_r_gain = value;
            26: follower_s_curve = value;
            27: follower_r_curve = value;
            28: follower_s_coupling = value;
            29, 30, 31, 32: follower_s_offset[index - 29] = value;
            33, 34, 35, 36: follower_r_offset[index - 33] = value;
            37: bus_park_s = value;
            38: bus_park_r = value;
            39: sub_gain = value;
            40: sub_curve = value;
            41: sub_offset = value;
            42: sub_common_gain = value;
            43: out_tau = value;
            44: sample_s_coupling = value;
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
        if (pd_cap <= 0.0 || pd_selected_cap <= 0.0 || pixel_overdrive <= 0.0
                || clamp_slope <= 0.0 || out_tau <= 0.0)
            $fatal(1, "channel_model: %s: %s", path,
                   "capacitances, pixel_overdrive, clamp_slope and out_tau must be positive");

        loaded = 1;
        out_start = subtractor(bus_park_r, bus_park_s);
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

    // Charge taken from the photodiode for a depth below VRST, with the
    // capacitance rising linearly as the reverse bias falls, and its inverse.
    function automatic real law_charge(input real depth, input real cap, input real rise);
        return cap * (depth + 0.5 * rise * depth * depth);
    endfunction

    function automatic real law_depth(input real taken, input real cap, input real rise);
        real root;
        root = 1.0 + 2.0 * rise * taken / cap;
        if (root <= 0.0)
            return vrst - PD_LOWEST;
        return 2.0 * taken / cap / (1.0 + $sqrt(root));
    endfunction

    function automatic real depth_of_charge(input real taken);
        if (selected)
            return law_depth(taken, pd_selected_cap, pd_selected_cap_rise);
        return law_depth(taken, pd_cap, pd_cap_rise);
    endfunction

    function automatic real charge_of_depth(input real depth);
        if (selected)
            return law_charge(depth, pd_selected_cap, pd_selected_cap_rise);
        return law_charge(depth, pd_cap, pd_cap_rise);
    endfunction

    function automatic real pd_depth(input int k, input real when);
        real depth;
        if (in_reset)
            return 0.0;
        depth = depth_of_charge(charge[k] + photocurrent[k] * (when - charge_time[k]));
        return (depth > vrst - PD_LOWEST) ? vrst - PD_LOWEST : depth;
    endfunction

    // The law changes with the row select, so the charge restarts from the
    // depth reached, in the new law's terms.
    task automatic restart_charge(input real now);
        for (int k = 0; k < N_COLS; k++) begin
            charge[k] = charge_of_depth(depths[k]);
            charge_time[k] = now;
        end
    endtask

    // Column line

    // The clamp and the pixel follower share the sink. The follower's current
    // is square law in its overdrive and the clamp's exponential, and their
    // sum is the sink current, which sets the column line between them.
    function automatic real clamped_level(input real follow);
        real low, high, level, drive, share;
        low = ((follow < col_floor) ? follow : col_floor) - 1.0;
        high = ((follow > col_floor) ? follow : col_floor) + 1.0;
        for (int i = 0; i < 50; i++) begin
            level = 0.5 * (low + high);
            drive = (follow - level + pixel_overdrive) / pixel_overdrive;
            share = (drive > 0.0) ? drive * drive : 0.0;
            share += $exp((col_floor - level) / clamp_slope);
            if (share > 1.0)
                low = level;
            else
                high = level;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real column_line(input int k, input real when);
        real depth, follow;
        if (rsel !== 1'b1)
            return col_floor;
        depth = pd_depth(k, when - col_lag);
        follow = col_reset - pixel_gain * depth + pixel_curve * depth * depth
               + pixel_cubic * depth * depth * depth;
        return clamped_level(follow);
    endfunction

    // The line is still settling from its signal level when the reset level
    // is held, so a residue of that step remains.
    function automatic real reset_level(input int k, input real when);
        if (!in_reset || rsel !== 1'b1)
            return column_line(k, when);
        return col_reset + reset_residue * (col_before_reset[k] - col_reset);
    endfunction

    function automatic real sampled(input real level, input real pedestal);
        return level + pedestal + sample_slope * (level - col_reset);
    endfunction

    // Follower pair and subtractor

    // The subtractor holds its inverting input halfway between bus_r and VREF,
    // so bus_r sets part of the current that the s follower carries.
    function automatic real follower_s(input int k, input real hold, input real bus_r);
        return follower_s_offset[k % STRIP_COLS] + follower_s_gain * hold
             + follower_s_curve * hold * hold + follower_s_coupling * bus_r;
    endfunction

    function automatic real follower_r(input int k, input real hold);
        return follower_r_offset[k % STRIP_COLS] + follower_r_gain * hold
             + follower_r_curve * hold * hold;
    endfunction

    function automatic real subtractor(input real bus_r, input real bus_s);
        real difference;
        difference = bus_r - bus_s;
        return vref + sub_offset + sub_gain * difference + sub_curve * difference * difference
             + sub_common_gain * 0.5 * (bus_r + bus_s);
    endfunction

    // Two selected followers on one bus share it, so the bus takes their mean.
    function automatic real output_target();
        real bus_s, bus_r;
        int  count;
        bus_s = 0.0;
        bus_r = 0.0;
        count = 0;
        for (int k = 0; k < N_COLS; k++) begin
            if (sel[k] === 1'b1) begin
                bus_r += follower_r(k, hold_r[k]);
                count++;
            end
        end
        if (count > 0) begin
            bus_r /= count;
            for (int k = 0; k < N_COLS; k++)
                if (sel[k] === 1'b1)
                    bus_s += follower_s(k, hold_s[k], bus_r) / count;
        end else if (park === 1'b1) begin
            bus_s = bus_park_s;
            bus_r = bus_park_r;
        end else begin
            // floating buses drift together, taken at the parked level
            bus_s = 0.5 * (bus_park_s + bus_park_r);
            bus_r = bus_s;
        end
        return subtractor(bus_r, bus_s);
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
            // pixel reset, release and row select
            if (rst_n_pix === 1'b0 && last_rst_n_pix !== 1'b0) begin
                for (int k = 0; k < N_COLS; k++)
                    col_before_reset[k] = column_line(k, now);
                in_reset = 1;
            end
            if (rst_n_pix === 1'b1 && last_rst_n_pix === 1'b0) begin
                in_reset = 0;
                selected = (rsel === 1'b1);
                for (int k = 0; k < N_COLS; k++)
                    depths[k] = -pd_release;
                restart_charge(now);
                for (int k = 0; k < N_COLS; k++)
                    charge[k] -= photocurrent[k] * pd_start_delay;
            end
            if (rsel === 1'b1 && last_rsel !== 1'b1 && !in_reset && !selected) begin
                for (int k = 0; k < N_COLS; k++) begin
                    depths[k] = pd_depth(k, now);
                    depths[k] -= pd_select + pd_select_slope * depths[k];
                end
                selected = 1;
                restart_charge(now);
            end
            if (rsel !== 1'b1 && last_rsel === 1'b1 && !in_reset && selected) begin
                for (int k = 0; k < N_COLS; k++)
                    depths[k] = pd_depth(k, now);
                selected = 0;
                restart_charge(now);
            end

            // samples
            if (shs === 1'b0 && last_shs === 1'b1)
                for (int k = 0; k < N_COLS; k++)
                    hold_s[k] = sampled(column_line(k, now), sample_s_pedestal);
            // CR's step from its last level reaches the held CS through their coupling.
            if (shr === 1'b0 && last_shr === 1'b1)
                for (int k = 0; k < N_COLS; k++) begin
                    level = sampled(reset_level(k, now), sample_r_pedestal);
                    hold_s[k] += sample_s_coupling * (level - hold_r[k]);
                    hold_r[k] = level;
                end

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
        last_rsel = rsel;
        last_shs = shs;
        last_shr = shr;
        last_sel = sel;
        last_cb = cb;
        last_park = park;
        last_strobe = strobe;
    end

endmodule
