// Code counter for the stimulator's DAC bench in d_cosim
`timescale 1us / 1us

// d_cosim ties the first node of each list to the vector's most significant
// bit, so list the nodes in the order of these comments.
//   controls: hold (unused)
//   levels:   code[4], code[3], code[2], code[1], code[0], wake, cath
// wake rises at tick 5 and cath at tick 10. The code starts at 0 and counts up
// every 20 ticks from tick 30, so that code k stands from tick 30 + 20 k, and
// stays at 31 from tick 650. The clock is a zero-width pulse at every whole
// microsecond, as in the sequencer's wrapper.
module kite_stimdac_count (
    input  logic [0:0] controls,
    output logic [6:0] levels
);

    logic clk = 1'b0;
    int   tick = 0;

    always begin
        #1 clk = 1'b1;
        #0 clk = 1'b0;
    end

    always @(posedge clk)
        tick <= tick + 1;

    // outputs
    always_comb begin
        levels[1] = tick >= 5;
        levels[0] = tick >= 10;
        if (tick < 30)
            levels[6:2] = 5'd0;
        else if (tick >= 30 + 31 * 20)
            levels[6:2] = 5'd31;
        else
            levels[6:2] = 5'((tick - 30) / 20);
    end

endmodule
