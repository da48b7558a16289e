// The sequencer of commit 29eeb5a, before its column clock gates, renamed
// sequencer_ungated. benches/verilog/seq_compare.sv holds the gated one against it.
`timescale 1ns/1ps

// Column readout sequencer. A start seen high in idle runs one frame: frame
// reset, integration, the row's signal and reset samples, then a scan that
// reads every column twice, once before and once after its crowbar closes.
// The reset level is held before the row reset is released, so an overexposed
// pixel cannot droop into it, and the buses are parked outside the scan.
// Every output is a flop loaded from the next phase, so each control leaves
// on a rising clock edge with no decode glitches. SCAN_HOLD stretches only
// the column scan, which keeps exposure and reset timing the same.
module sequencer_ungated #(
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
    logic [N_COLS-1:0] sel_q, cb_q;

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

    // state and registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            count       <= '0;
            column      <= '0;
            rst_n_pix_q <= 1'b1;
            rsel_q      <= 1'b0;
            shs_q       <= 1'b0;
            shr_q       <= 1'b0;
            sel_q       <= '0;
            cb_q        <= '0;
            park_q      <= 1'b1;
            strobe_q    <= 1'b0;
        end else begin
            phase  <= phase_next;
            count  <= count_next;
            column <= column_next;

            rst_n_pix_q <= !(phase_next == FRAME_RESET || phase_next == ROW_RESET);
            rsel_q      <= (phase_next == FRAME_RESET
                            && count_next < COUNT_BITS'(FRAME_RESET_CYCLES - RSEL_LEAD_CYCLES))
                        || phase_next == ROW_SIGNAL || phase_next == ROW_GAP
                        || phase_next == ROW_RESET
                        || (phase_next == RESET_LEVEL && count_next <= COUNT_BITS'(RSEL_TAIL_CYCLES));
            shs_q       <= phase_next == ROW_SIGNAL;
            shr_q       <= phase_next == ROW_RESET
                        && count_next < COUNT_BITS'(ROW_RESET_CYCLES - SHR_LEAD_CYCLES);
            park_q      <= phase_next != SCAN;

            for (int k = 0; k < N_COLS; k++) begin
                sel_q[k] <= phase_next == SCAN && column_next == COLUMN_BITS'(k);
                cb_q[k]  <= phase_next == SCAN && column_next == COLUMN_BITS'(k)
                         && count_next >= COUNT_BITS'(CROWBAR_CYCLE);
            end
            strobe_q <= phase_next == SCAN
                     && (count_next == COUNT_BITS'(READ1_CYCLE) || count_next == COUNT_BITS'(READ2_CYCLE));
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
