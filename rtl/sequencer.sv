`timescale 1ns/1ps

// Column readout sequencer. A start seen high in idle runs one frame: frame
// reset, integration, the row's signal and reset samples, then a scan that
// reads every column twice, once before and once after its crowbar closes.
// The reset level is held before the row reset is released, so an overexposed
// pixel cannot droop into it, and the buses are parked outside the scan.
// Every output is a flop loaded from the next phase, so each control leaves
// on a rising clock edge with no decode glitches. SCAN_HOLD stretches only
// the column scan, which keeps exposure and reset timing the same. Every flop
// but the counter sits behind a clock gate that passes an edge only when one
// of its flops changes, because a wide sensor is mostly idle columns.
module sequencer #(
    parameter N_COLS     = 4,
    parameter INT_CYCLES = 300,
    parameter SCAN_HOLD  = 1
) (
    input               clk,
    input               rst_n,
    input               start,
    output              rst_n_pix,
    output              rsel,
    output              shs,
    output              shr,
    output [N_COLS-1:0] sel,
    output [N_COLS-1:0] cb,
    output              park,
    output              strobe
);

    // phase lengths in clocks
    // ROW_GAP holds one clock between shs falling and the row reset, so the
    // signal sample is open before the reset pulse moves the column line.
    // The row is selected through the frame reset and released RSEL_LEAD_CYCLES
    // before it, so the pixel follower's source starts from the same state at
    // every release, however long the row sat unselected.
    localparam int FRAME_RESET_CYCLES = 50;
    localparam int RSEL_LEAD_CYCLES   = 2;
    localparam int SIGNAL_CYCLES      = 100;
    // shr falls SHR_LEAD_CYCLES before the row reset ends, and rsel stays
    // RSEL_TAIL_CYCLES into the release while the slow reset edge completes.
    localparam int ROW_RESET_CYCLES   = 30;
    localparam int SHR_LEAD_CYCLES    = 2;
    localparam int RSEL_TAIL_CYCLES   = 20;
    localparam int RESET_LEVEL_CYCLES = RSEL_TAIL_CYCLES + 2;
    localparam int COLUMN_CYCLES      = 20 * SCAN_HOLD;
    localparam int READ1_CYCLE        = 9 * SCAN_HOLD;
    localparam int CROWBAR_CYCLE      = 10 * SCAN_HOLD;
    localparam int READ2_CYCLE        = 19 * SCAN_HOLD;

    localparam int LONGEST = (INT_CYCLES > SIGNAL_CYCLES)
                           ? ((INT_CYCLES > COLUMN_CYCLES) ? INT_CYCLES : COLUMN_CYCLES)
                           : ((SIGNAL_CYCLES > COLUMN_CYCLES) ? SIGNAL_CYCLES : COLUMN_CYCLES);
    localparam int COUNT_BITS  = $clog2(LONGEST + 1);
    localparam int COLUMN_BITS = (N_COLS > 1) ? $clog2(N_COLS) : 1;

    typedef enum logic [2:0] {
        IDLE,
        FRAME_RESET,
        INTEGRATE,
        ROW_SIGNAL,
        ROW_GAP,
        ROW_RESET,
        RESET_LEVEL,
        SCAN
    } phase_t;

    phase_t                 phase, phase_next;
    logic [COUNT_BITS-1:0]  count, count_next;
    logic [COLUMN_BITS-1:0] column, column_next;

    logic              rst_n_pix_q, rsel_q, shs_q, shr_q, park_q, strobe_q;
    logic [N_COLS-1:0] sel_q, cb_q, sel_d, cb_d;

    // column clock gates
    // Each group of GROUP_COLS columns has its own gate, and BLOCK_GROUPS
    // groups share a first-level gate ahead of theirs, so an idle block costs
    // one gate's clock pin.
    localparam int GROUP_COLS   = 4;
    localparam int BLOCK_GROUPS = 4;
    localparam int GROUPS       = (N_COLS + GROUP_COLS - 1) / GROUP_COLS;
    localparam int BLOCKS       = (GROUPS + BLOCK_GROUPS - 1) / BLOCK_GROUPS;

    logic [GROUPS-1:0] group_enable, group_clk;
    logic [BLOCKS-1:0] block_enable, block_clk;

    function automatic logic [COUNT_BITS-1:0] phase_length(phase_t p);
        case (p)
            FRAME_RESET: return COUNT_BITS'(FRAME_RESET_CYCLES);
            INTEGRATE:   return COUNT_BITS'(INT_CYCLES);
            ROW_SIGNAL:  return COUNT_BITS'(SIGNAL_CYCLES);
            ROW_RESET:   return COUNT_BITS'(ROW_RESET_CYCLES);
            RESET_LEVEL: return COUNT_BITS'(RESET_LEVEL_CYCLES);
            SCAN:        return COUNT_BITS'(COLUMN_CYCLES);
            default:     return COUNT_BITS'(1);
        endcase
    endfunction

    // next phase
    always_comb begin
        phase_next  = phase;
        count_next  = count + 1'b1;
        column_next = column;

        if (phase == IDLE) begin
            count_next = '0;
            if (start)
                phase_next = FRAME_RESET;
        end else if (count == phase_length(phase) - 1'b1) begin
            count_next = '0;
            case (phase)
                FRAME_RESET: phase_next = INTEGRATE;
                INTEGRATE:   phase_next = ROW_SIGNAL;
                ROW_SIGNAL:  phase_next = ROW_GAP;
                ROW_GAP:     phase_next = ROW_RESET;
                ROW_RESET:   phase_next = RESET_LEVEL;
                RESET_LEVEL: begin
                    phase_next  = SCAN;
                    column_next = '0;
                end
                SCAN: begin
                    if (column == COLUMN_BITS'(N_COLS - 1))
                        phase_next = IDLE;
                    else
                        column_next = column + 1'b1;
                end
                default:     phase_next = IDLE;
            endcase
        end
    end

    // next controls
    logic rst_n_pix_d, rsel_d, shs_d, shr_d, park_d, strobe_d;

    always_comb begin
        rst_n_pix_d = !(phase_next == FRAME_RESET || phase_next == ROW_RESET);
        rsel_d      = (phase_next == FRAME_RESET
                       && count_next < COUNT_BITS'(FRAME_RESET_CYCLES - RSEL_LEAD_CYCLES))
                   || phase_next == ROW_SIGNAL || phase_next == ROW_GAP
                   || phase_next == ROW_RESET
                   || (phase_next == RESET_LEVEL && count_next <= COUNT_BITS'(RSEL_TAIL_CYCLES));
        shs_d       = phase_next == ROW_SIGNAL;
        shr_d       = phase_next == ROW_RESET
                   && count_next < COUNT_BITS'(ROW_RESET_CYCLES - SHR_LEAD_CYCLES);
        park_d      = phase_next != SCAN;
        strobe_d    = phase_next == SCAN
                   && (count_next == COUNT_BITS'(READ1_CYCLE) || count_next == COUNT_BITS'(READ2_CYCLE));

        for (int k = 0; k < N_COLS; k++) begin
            sel_d[k] = phase_next == SCAN && column_next == COLUMN_BITS'(k);
            cb_d[k]  = sel_d[k] && count_next >= COUNT_BITS'(CROWBAR_CYCLE);
        end
    end

    // clock gates
    // A gate opens for the edge on which one of its flops would change, so a
    // closed gate leaves every flop behind it at the value it would have loaded.
    // Only the counter takes every edge.
    logic state_clk, control_clk;

    always_comb begin
        group_enable = '0;
        for (int k = 0; k < N_COLS; k++)
            group_enable[k / GROUP_COLS] |= sel_d[k] != sel_q[k] || cb_d[k] != cb_q[k];
        block_enable = '0;
        for (int g = 0; g < GROUPS; g++)
            block_enable[g / BLOCK_GROUPS] |= group_enable[g];
    end

    sequencer_clock_gate state_gate (
        .clk(clk), .enable(phase_next != phase || column_next != column), .gated(state_clk)
    );

    sequencer_clock_gate control_gate (
        .clk(clk),
        .enable({rst_n_pix_d, rsel_d, shs_d, shr_d, park_d, strobe_d}
                != {rst_n_pix_q, rsel_q, shs_q, shr_q, park_q, strobe_q}),
        .gated(control_clk)
    );

    for (genvar b = 0; b < BLOCKS; b++) begin : block
        sequencer_clock_gate gate (.clk(clk), .enable(block_enable[b]), .gated(block_clk[b]));
    end

    for (genvar g = 0; g < GROUPS; g++) begin : group
        sequencer_clock_gate gate (.clk(block_clk[g / BLOCK_GROUPS]), .enable(group_enable[g]),
                                   .gated(group_clk[g]));
    end

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else begin
            count <= count_next;
        end
    end

    always_ff @(posedge state_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= IDLE;
            column <= '0;
        end else begin
            phase  <= phase_next;
            column <= column_next;
        end
    end

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_n_pix_q <= 1'b1;
            rsel_q      <= 1'b0;
            shs_q       <= 1'b0;
            shr_q       <= 1'b0;
            park_q      <= 1'b1;
            strobe_q    <= 1'b0;
        end else begin
            rst_n_pix_q <= rst_n_pix_d;
            rsel_q      <= rsel_d;
            shs_q       <= shs_d;
            shr_q       <= shr_d;
            park_q      <= park_d;
            strobe_q    <= strobe_d;
        end
    end

    for (genvar k = 0; k < N_COLS; k++) begin : column_flops
        always_ff @(posedge group_clk[k / GROUP_COLS] or negedge rst_n) begin
            if (!rst_n) begin
                sel_q[k] <= 1'b0;
                cb_q[k]  <= 1'b0;
            end else begin
                sel_q[k] <= sel_d[k];
                cb_q[k]  <= cb_d[k];
            end
        end
    end

    assign rst_n_pix = rst_n_pix_q;
    assign rsel      = rsel_q;
    assign shs       = shs_q;
    assign shr       = shr_q;
    assign sel       = sel_q;
    assign cb        = cb_q;
    assign park      = park_q;
    assign strobe    = strobe_q;

endmodule

// Latch-based clock gate, the kit's sg13g2_lgcp_1 in synthesis. The latch is
// open while clk is low, so an enable that settles after a rising edge takes
// effect on the next one, and the gated clock cannot glitch.
module sequencer_clock_gate (
    input  clk,
    input  enable,
    output gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic open;

    always_latch
        if (!clk)
            open = enable;

    assign gated = clk && open;
`endif

endmodule
