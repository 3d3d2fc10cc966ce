// Timing reference for kite_stimseq
`timescale 1ns / 1ps

// Each pulse is held as its start tick, the rise of blank, and the edge times
// computed from the values latched then. Ticks count the rising edges of clk,
// and every output is the value expected just after the edge.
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
    output logic        az,
    output logic        blank,
    output logic [4:0]  code
);

    localparam int RESETTING = 0;
    localparam int PULSE     = 1;
    localparam int WAITING   = 2;
    localparam int STOPPED   = 3;
    localparam int NEVER     = 1_000_000_000;

    int tick = 0;
    int mode = RESETTING;
    int high_edges = 0;
    logic after_reset = 1'b0;

    // times of the current pulse
    int start = 0;
    int latched_period = 0;
    int blank_rise, wake_rise, az_rise, az_fall, cath_rise, cath_fall, anod_rise, anod_fall;
    int wake_fall, dis_rise, dis_fall, blank_fall, guard_end;

    function automatic void set_reset_outputs();
        cath  = 1'b0;
        anod  = 1'b0;
        wake  = 1'b0;
        az    = 1'b0;
        dis   = 1'b1;
        blank = 1'b1;
        code  = 5'd0;
    endfunction

    // start a pulse and latch its parameters as blank rises
    function automatic void begin_pulse(int at);
        int w, g;
        w = width;
        g = gap;
        mode           = PULSE;
        start          = at;
        latched_period = period;
        code           = amp;
        blank_rise = at;
        wake_rise  = at + 2;
        az_rise    = at + 10;
        az_fall    = at + 28;
        cath_rise  = at + 30;
        cath_fall  = cath_rise + w;
        anod_rise  = cath_fall + g;
        anod_fall  = anod_rise + w;
        wake_fall  = anod_fall + 3;
        dis_rise   = wake_fall + 2;
        dis_fall   = dis_rise + 20;
        blank_fall = dis_fall + 40;
        guard_end  = blank_fall + 10;
    endfunction

    // decide what follows the end of a guard
    function automatic void guard_over(int at, logic timed);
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
                start       = tick - NEVER;
                blank_rise  = start;
                wake_rise   = NEVER;
                az_rise     = NEVER;
                cath_rise   = NEVER;
                anod_rise   = NEVER;
                wake_fall   = NEVER;
                az_fall     = NEVER;
                cath_fall   = NEVER;
                anod_fall   = NEVER;
                dis_rise    = tick;
                dis_fall    = tick + 20;
                blank_fall  = tick + 60;
                guard_end   = tick + 70;
            end
        end else if (mode == PULSE) begin
            if (tick == guard_end) begin
                guard_over(tick, !after_reset);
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
            blank = tick >= blank_rise && tick < blank_fall;
            wake  = tick >= wake_rise && tick < wake_fall;
            az    = tick >= az_rise && tick < az_fall;
            cath  = tick >= cath_rise && tick < cath_fall;
            anod  = tick >= anod_rise && tick < anod_fall;
            dis   = tick >= dis_rise && tick < dis_fall;
        end else if (mode != RESETTING) begin
            blank = 1'b0;
            wake  = 1'b0;
            az    = 1'b0;
            cath  = 1'b0;
            anod  = 1'b0;
            dis   = 1'b0;
        end
    end

endmodule
