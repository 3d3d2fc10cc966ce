// kite_stimseq wrapper for the DAC bench in d_cosim
`timescale 1us / 1us

// The controls and pulses keep the order of the sequencer's wrapper
// (benches/stimseq_cosim.sv), which holds the clock and takes width, gap and
// period from sim_args. The amp bits of the controls are not used: the code
// counts up by one at each fall of cath instead, so that the sequencer latches
// code k at the rise of blank of pulse k, from code 0.
module kite_stimdac_cosim (
    input  logic [6:0] controls,
    output logic [10:0] pulses
);

    logic [4:0] amp = 5'd0;
    logic       cath_was = 1'b0;

    // count falls of cath only, not its first step from unknown to low
    always @(pulses[0]) begin
        if (cath_was === 1'b1 && pulses[0] === 1'b0)
            amp <= amp + 5'd1;
        cath_was = pulses[0];
    end

    kite_stimseq_cosim wrapper (
        .controls ({controls[6:5], amp}),
        .pulses
    );

endmodule
