// Timing reference for kite_stimseq
`timescale 1ns / 1ps

// Each pulse is held as its start tick and the edge times computed from the
// values latched 10 ticks later. Ticks count the rising edges of clk, and
// every output is the value expected just after the edge.
module kite_stimseq_ref (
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
    output logic        blank,
    output logic [4:0]  code
);

    localparam int RESETTING = 0;
    localparam int PULSE     = 1;
    localparam int WAITING   = 2;
    localparam int STOPPED   = 3;

    int tick = 0;
    int mode = RESETTING;
    int high_edges = 0;
    logic after_reset = 1'b0;

    // times of the current pulse
    int start = 0;
    int latched_period = 0;
    int blank_rise, cath_rise, cath_fall, anod_rise, anod_fall;
    int wake_fall, dis_rise, dis_fall, blank_fall;

    function automatic void set_reset_outputs();
        cath  = 1'b0;
        anod  = 1'b0;
        wake  = 1'b0;
        dis   = 1'b1;
        blank = 1'b1;
        code  = 5'd0;
    endfunction

    // start a pulse; its edges are known once the parameters are latched
    function automatic void begin_pulse(int at);
        mode       = PULSE;
        start      = at;
        blank_rise = at + 10;
        cath_rise  = at + 1_000_000_000;
        cath_fall  = cath_rise;
        anod_rise  = cath_rise;
        anod_fall  = cath_rise;
        wake_fall  = cath_rise;
        dis_rise   = cath_rise;
        dis_fall   = cath_rise;
        blank_fall = cath_rise;
    endfunction

    function automatic void latch(int at);
        int w, g;
        w = width;
        g = gap;
        latched_period = period;
        code      = amp;
        cath_rise = at + 10;
        cath_fall = cath_rise + w;
        anod_rise = cath_fall + g;
        anod_fall = anod_rise + w;
        wake_fall = anod_fall + 3;
        dis_rise  = wake_fall + 2;
        dis_fall  = dis_rise + 20;
        blank_fall = dis_fall + 40;
    endfunction

    // decide what follows the end of a tail
    function automatic void tail_end(int at, logic timed);
        if (!en)
            mode = STOPPED;
        else if (!timed || at - start >= latched_period)
            begin_pulse(at);
        else
            mode = WAITING;
    endfunction

    always @(negedge rst_n) begin
        mode = RESETTING;
        high_edges = 0;
        set_reset_outputs();
    end

    initial set_reset_outputs();

    always @(posedge clk) begin
        tick = tick + 1;
        high_edges = rst_n ? high_edges + 1 : 0;

        if (mode == RESETTING) begin
            if (high_edges >= 2) begin
                // the release counts as the rise of dis
                mode        = PULSE;
                after_reset = 1'b1;
                start       = tick - 1_000_000;
                blank_rise  = start;
                cath_rise   = start;
                cath_fall   = start;
                anod_rise   = start;
                anod_fall   = start;
                wake_fall   = start;
                dis_rise    = tick;
                dis_fall    = tick + 20;
                blank_fall  = tick + 60;
            end
        end else if (mode == PULSE) begin
            if (tick == blank_rise && !after_reset)
                latch(tick);
            if (tick == blank_fall) begin
                tail_end(tick, !after_reset);
                after_reset = 1'b0;
            end
        end else if (mode == WAITING) begin
            if (!en)
                mode = STOPPED;
            else if (tick - start >= latched_period)
                begin_pulse(tick);
        end else if (en) begin
            begin_pulse(tick);
        end

        if (mode == PULSE) begin
            wake  = tick >= start && tick < wake_fall && !after_reset;
            blank = tick >= blank_rise && tick < blank_fall;
            cath  = tick >= cath_rise && tick < cath_fall;
            anod  = tick >= anod_rise && tick < anod_fall;
            dis   = tick >= dis_rise && tick < dis_fall;
        end else if (mode != RESETTING) begin
            wake  = 1'b0;
            blank = 1'b0;
            cath  = 1'b0;
            anod  = 1'b0;
            dis   = 1'b0;
        end
    end

endmodule
