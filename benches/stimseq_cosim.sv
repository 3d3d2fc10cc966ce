// kite_stimseq wrapper for d_cosim
`timescale 1us / 1ns

// d_cosim ties the first node of each list to the vector's most significant
// bit, so list the nodes in the order of these comments.
//   controls: rst_n, en, amp[4], amp[3], amp[2], amp[1], amp[0]
//   pulses:   code[4], code[3], code[2], code[1], code[0], blank, wake, az, dis, anod, cath
// The 1 MHz clock stays inside, so that only the sequencer's edges reach the
// analog side. Width, gap and period come from +width=, +gap= and +period= in
// sim_args after the .vvp file.
// The clock is a zero-width pulse at every whole microsecond.
// The precision is 1 ns because the shim advances Icarus by whole units of
// precision, truncated: at 1 us it ran one tick behind ngspice and put each
// edge at the time point before its tick, so that phases came 0.2 us short
// (design notes, F117).
module kite_stimseq_cosim (
    input  logic [6:0] controls,
    output logic [10:0] pulses
);

    logic        clk = 1'b0;
    logic [6:0]  width = 7'd60;
    logic [4:0]  gap = 5'd20;
    logic [13:0] period = 14'd7692;

    // read the timing from sim_args
    initial begin
        int value;
        if ($value$plusargs("width=%d", value))
            width = value;
        if ($value$plusargs("gap=%d", value))
            gap = value;
        if ($value$plusargs("period=%d", value))
            period = value;
        $display("kite_stimseq_cosim: width %0d, gap %0d, period %0d", width, gap, period);
    end

    always begin
        #1 clk = 1'b1;
        #0 clk = 1'b0;
    end

    kite_stimseq sequencer (
        .clk,
        .rst_n  (controls[6]),
        .en     (controls[5]),
        .amp    (controls[4:0]),
        .width,
        .gap,
        .period,
        .cath   (pulses[0]),
        .anod   (pulses[1]),
        .dis    (pulses[2]),
        .az     (pulses[3]),
        .wake   (pulses[4]),
        .blank  (pulses[5]),
        .code   (pulses[10:6])
    );

endmodule
