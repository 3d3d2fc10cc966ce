// Stimulation pulse sequencer
// The time unit is the 1 MHz clock's period.
`timescale 1us / 1ns

// Choices the timing leaves open:
// rst_n passes a two-flop synchroniser, so the sequencer leaves reset on the
// second clock edge that samples rst_n high. That edge counts as the rise of
// dis, so dis falls 20 ticks after it and blank 40 ticks later.
// The period runs from one rise of blank to the next, and blank stays low for
// a guard of 10 ticks after every tail, so a period shorter than the pulse
// repeats it as fast as the guard allows instead of holding blank high.
// wake stays high 3 ticks after the anodic phase, so that the pump drives the
// anodic phase's current back to zero as it does the cathodic one's in the gap.
// A zero width skips both phases and wake then falls 3 ticks after the gap
// ends, or 3 ticks after the phases' slot at tick 30 if the gap is zero too.
// en is sampled from the end of the guard on. en low there ends the train, and
// a pulse then starts on the first tick that samples en high again, without
// waiting for the period. After a reset's tail and guard, en high starts a
// pulse on that same tick.
// en and the parameters are not synchronised, so they must come from logic on
// the same clock or change away from its rising edge.

module kite_stimseq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  amp,
    input  logic [6:0]  width,
    input  logic [4:0]  gap,
    input  logic [13:0] period,
    output logic        cath,
    output logic        anod,
    output logic        dis,
    output logic        wake,
    output logic        az,
    output logic        blank,
    output logic [4:0]  code
);

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] LEAD    = 4'd1;
    localparam logic [3:0] WAKE    = 4'd2;
    localparam logic [3:0] NULLING = 4'd3;
    localparam logic [3:0] ARM     = 4'd4;
    localparam logic [3:0] CATH    = 4'd5;
    localparam logic [3:0] GAP     = 4'd6;
    localparam logic [3:0] ANOD    = 4'd7;
    localparam logic [3:0] SETTLE  = 4'd8;
    localparam logic [3:0] QUIET   = 4'd9;
    localparam logic [3:0] DIS     = 4'd10;
    localparam logic [3:0] TAIL    = 4'd11;
    localparam logic [3:0] GUARD   = 4'd12;
    localparam logic [3:0] WAIT    = 4'd13;

    // blank at tick 0, wake at 2, az from 10 to 28, the phases from 30
    localparam logic [6:0] LEAD_TICKS    = 7'd2;
    localparam logic [6:0] WAKE_TICKS    = 7'd8;
    localparam logic [6:0] NULLING_TICKS = 7'd18;
    localparam logic [6:0] ARM_TICKS     = 7'd2;
    localparam logic [6:0] SETTLE_TICKS  = 7'd3;
    localparam logic [6:0] QUIET_TICKS   = 7'd2;
    localparam logic [6:0] DIS_TICKS     = 7'd20;
    localparam logic [6:0] TAIL_TICKS    = 7'd40;
    localparam logic [6:0] GUARD_TICKS   = 7'd10;

    logic [1:0]  release_sync;
    logic        run_n;

    logic [3:0]  phase, phase_next;
    logic [6:0]  remain, remain_next;
    logic [13:0] elapsed, elapsed_next;
    logic [6:0]  width_q;
    logic [4:0]  gap_q;
    logic [13:0] period_q;
    logic        last_tick, period_due, start;

    // synchronise the release of reset
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign run_n = release_sync[1];

    // next phase
    assign last_tick  = remain == 7'd1;
    assign period_due = {1'b0, elapsed} + 15'd1 >= {1'b0, period_q};

    always_comb begin
        phase_next   = phase;
        remain_next  = remain - 7'd1;
        elapsed_next = elapsed + 14'd1;
        start        = 1'b0;

        case (phase)
            IDLE: begin
                remain_next  = remain;
                elapsed_next = elapsed;
                start        = en;
            end
            WAIT: begin
                remain_next = remain;
                if (!en)
                    phase_next = IDLE;
                else
                    start = period_due;
            end
            default:
                if (last_tick)
                    case (phase)
                        LEAD: begin
                            phase_next  = WAKE;
                            remain_next = WAKE_TICKS;
                        end
                        WAKE: begin
                            phase_next  = NULLING;
                            remain_next = NULLING_TICKS;
                        end
                        NULLING: begin
                            phase_next  = ARM;
                            remain_next = ARM_TICKS;
                        end
                        ARM:
                            if (width_q != 7'd0) begin
                                phase_next  = CATH;
                                remain_next = width_q;
                            end else if (gap_q != 5'd0) begin
                                phase_next  = GAP;
                                remain_next = {2'b00, gap_q};
                            end else begin
                                phase_next  = SETTLE;
                                remain_next = SETTLE_TICKS;
                            end
                        CATH:
                            if (gap_q != 5'd0) begin
                                phase_next  = GAP;
                                remain_next = {2'b00, gap_q};
                            end else begin
                                phase_next  = ANOD;
                                remain_next = width_q;
                            end
                        GAP:
                            if (width_q != 7'd0) begin
                                phase_next  = ANOD;
                                remain_next = width_q;
                            end else begin
                                phase_next  = SETTLE;
                                remain_next = SETTLE_TICKS;
                            end
                        ANOD: begin
                            phase_next  = SETTLE;
                            remain_next = SETTLE_TICKS;
                        end
                        SETTLE: begin
                            phase_next  = QUIET;
                            remain_next = QUIET_TICKS;
                        end
                        QUIET: begin
                            phase_next  = DIS;
                            remain_next = DIS_TICKS;
                        end
                        DIS: begin
                            phase_next  = TAIL;
                            remain_next = TAIL_TICKS;
                        end
                        TAIL: begin
                            phase_next  = GUARD;
                            remain_next = GUARD_TICKS;
                        end
                        default:
                            if (!en)
                                phase_next = IDLE;
                            else if (period_due)
                                start = 1'b1;
                            else
                                phase_next = WAIT;
                    endcase
        endcase

        if (start) begin
            phase_next   = LEAD;
            remain_next  = LEAD_TICKS;
            elapsed_next = 14'd0;
        end
    end

    // state and registered outputs
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            phase    <= DIS;
            remain   <= DIS_TICKS;
            elapsed  <= 14'd0;
            width_q  <= 7'd0;
            gap_q    <= 5'd0;
            period_q <= 14'd0;
            code     <= 5'd0;
            cath     <= 1'b0;
            anod     <= 1'b0;
            wake     <= 1'b0;
            az       <= 1'b0;
            dis      <= 1'b1;
            blank    <= 1'b1;
        end else begin
            phase   <= phase_next;
            remain  <= remain_next;
            elapsed <= elapsed_next;

            // latch every parameter as blank rises
            if (start) begin
                width_q  <= width;
                gap_q    <= gap;
                period_q <= period;
                code     <= amp;
            end

            cath  <= phase_next == CATH;
            anod  <= phase_next == ANOD;
            dis   <= phase_next == DIS;
            wake  <= phase_next == WAKE || phase_next == NULLING || phase_next == ARM || phase_next == CATH
                  || phase_next == GAP || phase_next == ANOD || phase_next == SETTLE;
            az    <= phase_next == NULLING;
            blank <= phase_next != IDLE && phase_next != GUARD && phase_next != WAIT;
        end

endmodule
