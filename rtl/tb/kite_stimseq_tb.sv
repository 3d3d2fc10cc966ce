// Self-checking testbench for kite_stimseq
`timescale 1ns / 1ps

module kite_stimseq_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic [4:0]  amp = 5'd31;
    logic [6:0]  width = 7'd60;
    logic [4:0]  gap = 5'd20;
    logic [13:0] period = 14'd7692;

    logic       cath, anod, dis, wake, az, blank;
    logic [4:0] code;
    logic       ref_cath, ref_anod, ref_dis, ref_wake, ref_az, ref_blank;
    logic [4:0] ref_code;
    logic       stray_cath, stray_anod, stray_dis, stray_wake, stray_az, stray_blank;
    logic [4:0] stray_code;

    kite_stimseq dut (
        .clk, .rst_n, .en, .amp, .width, .gap, .period,
        .cath, .anod, .dis, .wake, .az, .blank, .code
    );

    kite_stimseq_ref expected (
        .clk, .rst_n, .en, .amp, .width, .gap, .period,
        .cath(ref_cath), .anod(ref_anod), .dis(ref_dis), .wake(ref_wake),
        .az(ref_az), .blank(ref_blank), .code(ref_code)
    );

    // never reset, so that its outputs stay unknown
    kite_stimseq stray (
        .clk(1'b0), .rst_n(1'b1), .en, .amp, .width, .gap, .period,
        .cath(stray_cath), .anod(stray_anod), .dis(stray_dis), .wake(stray_wake),
        .az(stray_az), .blank(stray_blank), .code(stray_code)
    );

    always #500 clk = ~clk;

    int    cases = 0;
    int    checks = 0;
    int    failures = 0;
    int    reported = 0;
    bit    checking = 1'b0;
    string case_name = "start";

    // short pulse used by the sweeps, blank high for 108 ticks
    localparam int SHORT_AMP    = 9;
    localparam int SHORT_WIDTH  = 5;
    localparam int SHORT_GAP    = 3;
    localparam int SHORT_PERIOD = 120;
    localparam int GUARD        = 10;

    // ticks from the rise of blank to its fall
    function automatic int pulse_ticks(int w, int g);
        return 95 + 2 * w + g;
    endfunction

    int seed;

    // uniform from 0 to top, from a seeded generator
    function automatic int pick(int top);
        return $unsigned($random(seed)) % (top + 1);
    endfunction

    function automatic int max2(int a, int b);
        return a > b ? a : b;
    endfunction

    // Reduce with ^ and compare with 1'bx, because $isunknown misreports concatenations in Icarus 13.
    function automatic bit unknown(input logic [10:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic void fail(string what);
        failures++;
        if (reported < 25) begin
            reported++;
            $display("  FAIL %s at tick %0d: %s", case_name, expected.tick, what);
        end
    endfunction

    task automatic compare();
        logic [10:0] got, want;
        got  = {code, blank, wake, az, dis, anod, cath};
        want = {ref_code, ref_blank, ref_wake, ref_az, ref_dis, ref_anod, ref_cath};
        checks++;
        if (unknown(got))
            fail($sformatf("unknown output %b", got));
        else if (got !== want)
            fail($sformatf("code blank wake az dis anod cath = %b, expected %b", got, want));
    endtask

    always @(negedge clk)
        if (checking)
            compare();

    // blank low for the guard before every rise that no reset makes, whatever the reference says
    int blank_low_ticks = 0;

    always @(negedge rst_n)
        blank_low_ticks = 0;

    always @(negedge clk)
        if (checking && rst_n) begin
            if (blank === 1'b1) begin
                if (blank_low_ticks > 0 && blank_low_ticks < GUARD) begin
                    checks++;
                    fail($sformatf("blank rose after %0d ticks low", blank_low_ticks));
                end
                blank_low_ticks = 0;
            end else begin
                blank_low_ticks++;
            end
        end

    // Stimulus changes at 250 ns after each rising edge, away from the checks.
    task automatic tick(int count = 1);
        repeat (count) begin
            @(posedge clk);
            #250;
        end
    endtask

    task automatic begin_case(string name);
        cases++;
        case_name = name;
    endtask

    task automatic set_parameters(int a, int w, int g, int p);
        amp    = a;
        width  = w;
        gap    = g;
        period = p;
    endtask

    // Assert reset off the clock, check at once, and release after hold ticks or within the tick.
    task automatic reset_for(int hold);
        rst_n = 1'b0;
        #1;
        compare();
        if (hold == 0) begin
            #149;
            rst_n = 1'b1;
        end else begin
            tick(hold);
            rst_n = 1'b1;
        end
    endtask

    task automatic wait_pulse(int limit);
        logic was_blanked;
        was_blanked = ref_blank;
        for (int n = 0; n < limit; n++) begin
            tick();
            if (!was_blanked && ref_blank)
                return;
            was_blanked = ref_blank;
        end
        fail($sformatf("no pulse within %0d ticks", limit));
    endtask

    // Reset, then wait for the first pulse of the given parameters.
    task automatic first_pulse(int a, int w, int g, int p);
        en = 1'b1;
        set_parameters(a, w, g, p);
        reset_for(2);
        wait_pulse(100);
    endtask

    task automatic report(string group, int first_case, int first_failure);
        $display("%-28s %4d cases, %0d failures", group, cases - first_case, failures - first_failure);
    endtask

    // record the edges of the second default pulse
    int edge_tick = 0;
    int blank_rises = 0;
    int blank_rise_at[2], wake_rise_at, az_rise_at, az_fall_at, cath_rise_at, cath_fall_at, anod_rise_at;
    int anod_fall_at, wake_fall_at, dis_rise_at, dis_fall_at, blank_fall_at;
    logic [5:0] last_outputs;
    bit recording = 1'b0;

    always @(posedge clk) begin
        #100;
        edge_tick++;
        if (recording) begin
            if (blank && !last_outputs[5]) begin
                if (blank_rises < 2)
                    blank_rise_at[blank_rises] = edge_tick;
                blank_rises++;
            end
            if (blank_rises == 1) begin
                if (wake && !last_outputs[3]) wake_rise_at = edge_tick;
                if (az && !last_outputs[4]) az_rise_at = edge_tick;
                if (!az && last_outputs[4]) az_fall_at = edge_tick;
                if (cath && !last_outputs[0]) cath_rise_at = edge_tick;
                if (!cath && last_outputs[0]) cath_fall_at = edge_tick;
                if (anod && !last_outputs[1]) anod_rise_at = edge_tick;
                if (!anod && last_outputs[1]) anod_fall_at = edge_tick;
                if (!wake && last_outputs[3]) wake_fall_at = edge_tick;
                if (dis && !last_outputs[2]) dis_rise_at = edge_tick;
                if (!dis && last_outputs[2]) dis_fall_at = edge_tick;
                if (!blank && last_outputs[5]) blank_fall_at = edge_tick;
            end
        end
        last_outputs = {blank, az, wake, dis, anod, cath};
    end

    task automatic expect_offset(string edge_name, int at, int want);
        checks++;
        if (at - blank_rise_at[0] != want)
            fail($sformatf("%s %0d ticks after blank rose, expected %0d", edge_name, at - blank_rise_at[0], want));
    endtask

    int    edge_widths[4] = '{0, 1, 60, 127};
    int    edge_gaps[4] = '{0, 1, 20, 31};
    string written[6] = '{"amp", "width", "gap", "period", "every parameter", "every parameter for a tick"};

    int first_case, first_failure;
    int span;

    initial begin
        $display("kite_stimseq testbench");

        // check the unknown test itself
        tick();
        checks++;
        if (!unknown({stray_code, stray_blank, stray_wake, stray_az, stray_dis, stray_anod, stray_cath}))
            fail("an output that was never reset reads as known");
        checks++;
        if (unknown({1'b0, 5'd3, 5'b00000}))
            fail("a known concatenation reads as unknown");
        $display("%-28s never-reset copy %b flagged, known values passed", "unknown test:",
                 {stray_code, stray_blank, stray_wake, stray_az, stray_dis, stray_anod, stray_cath});

        // first reset
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        compare();
        tick(3);
        rst_n = 1'b1;

        // default train
        first_case = cases;
        first_failure = failures;
        begin_case("default train");
        set_parameters(31, 60, 20, 7692);
        en = 1'b1;
        wait_pulse(100);
        recording = 1'b1;
        tick(3 * 7692 + 300);
        recording = 1'b0;
        checks++;
        if (blank_rises < 3)
            fail($sformatf("%0d pulses after the first, expected 3", blank_rises));
        expect_offset("wake rose", wake_rise_at, 2);
        expect_offset("az rose", az_rise_at, 10);
        expect_offset("az fell", az_fall_at, 28);
        expect_offset("cath rose", cath_rise_at, 30);
        expect_offset("cath fell", cath_fall_at, 90);
        expect_offset("anod rose", anod_rise_at, 110);
        expect_offset("anod fell", anod_fall_at, 170);
        expect_offset("wake fell", wake_fall_at, 173);
        expect_offset("dis rose", dis_rise_at, 175);
        expect_offset("dis fell", dis_fall_at, 195);
        expect_offset("blank fell", blank_fall_at, 235);
        expect_offset("next blank rose", blank_rise_at[1], 7692);
        report("default train:", first_case, first_failure);

        // reset in each state of a pulse and of the wait
        first_case = cases;
        first_failure = failures;
        for (int hold = 0; hold <= 4; hold += 2)
            for (int offset = 0; offset <= SHORT_PERIOD + 2; offset++) begin
                begin_case($sformatf("reset %0d ticks into a pulse, held %0d", offset, hold));
                first_pulse(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
                tick(offset);
                reset_for(hold);
                tick(65 + 2 * SHORT_PERIOD);
            end

        // reset in each tick of the tail after a reset
        for (int offset = 0; offset <= 64; offset++) begin
            begin_case($sformatf("reset %0d ticks after a release", offset));
            en = 1'b1;
            set_parameters(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
            reset_for(1);
            tick(offset);
            reset_for(1);
            tick(65 + 2 * SHORT_PERIOD);
        end

        // reset while stopped
        begin_case("reset while stopped");
        first_pulse(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
        en = 1'b0;
        tick(200);
        reset_for(3);
        tick(100);
        en = 1'b1;
        tick(2 * SHORT_PERIOD);
        report("reset in each state:", first_case, first_failure);

        // every parameter written in each state
        first_case = cases;
        first_failure = failures;
        for (int which = 0; which < 6; which++)
            for (int offset = 0; offset <= SHORT_PERIOD + 2; offset++) begin
                begin_case($sformatf("%s written %0d ticks into a pulse", written[which], offset));
                first_pulse(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
                tick(offset);
                case (which)
                    0: amp = 22;
                    1: width = 8;
                    2: gap = 7;
                    3: period = 150;
                    default: set_parameters(22, 8, 7, 150);
                endcase
                // the last kind holds the new values for one tick only
                if (which == 5) begin
                    tick();
                    set_parameters(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
                end
                tick(3 * 150 + 10);
            end
        begin_case("every parameter written while stopped");
        first_pulse(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
        en = 1'b0;
        tick(200);
        set_parameters(22, 8, 7, 150);
        tick(5);
        en = 1'b1;
        tick(3 * 150);
        for (int offset = 0; offset <= 64; offset += 4) begin
            begin_case($sformatf("every parameter written in reset or %0d ticks after", offset));
            en = 1'b1;
            set_parameters(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
            rst_n = 1'b0;
            tick(3);
            if (offset == 0)
                set_parameters(22, 8, 7, 150);
            tick(2);
            rst_n = 1'b1;
            tick(offset);
            set_parameters(22, 8, 7, 150);
            tick(3 * 150);
        end
        report("parameters in each state:", first_case, first_failure);

        // en changed in each state
        first_case = cases;
        first_failure = failures;
        for (int low = 1; low <= 201; low += 100)
            for (int offset = 0; offset <= SHORT_PERIOD + 2; offset++) begin
                begin_case($sformatf("en low %0d ticks from %0d ticks", low, offset));
                first_pulse(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
                tick(offset);
                en = 1'b0;
                tick(low);
                en = 1'b1;
                tick(3 * SHORT_PERIOD);
            end
        for (int offset = 0; offset <= 64; offset++) begin
            begin_case($sformatf("en raised %0d ticks after a release", offset));
            en = 1'b0;
            set_parameters(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
            reset_for(1);
            tick(offset);
            en = 1'b1;
            tick(2 * SHORT_PERIOD);
        end
        for (int hold = 1; hold <= 3; hold++) begin
            begin_case($sformatf("en toggled in a reset of %0d ticks", hold));
            en = 1'b1;
            rst_n = 1'b0;
            tick();
            en = 1'b0;
            tick(hold);
            en = 1'b1;
            rst_n = 1'b1;
            tick(2 * SHORT_PERIOD);
        end
        report("en in each state:", first_case, first_failure);

        // edge values of width, gap and period
        first_case = cases;
        first_failure = failures;
        foreach (edge_widths[i])
            foreach (edge_gaps[j])
                for (int kind = 0; kind < 6; kind++) begin
                    int w, g, p;
                    w = edge_widths[i];
                    g = edge_gaps[j];
                    span = pulse_ticks(w, g) + GUARD;
                    case (kind)
                        0: p = 0;
                        1: p = 1;
                        2: p = span - 11;
                        3: p = span - 1;
                        4: p = span;
                        default: p = span + 1;
                    endcase
                    begin_case($sformatf("width %0d, gap %0d, period %0d", w, g, p));
                    first_pulse(17, w, g, p);
                    tick(4 * max2(p, span) + 20);
                end
        begin_case("period 16383");
        first_pulse(31, 60, 20, 16383);
        tick(2 * 16383 + 300);
        report("edge values:", first_case, first_failure);

        // random traffic
        first_case = cases;
        first_failure = failures;
        begin_case("random traffic");
        seed = 20250101;
        en = 1'b1;
        set_parameters(SHORT_AMP, SHORT_WIDTH, SHORT_GAP, SHORT_PERIOD);
        for (int n = 0; n < 60000; n++) begin
            int roll;
            roll = pick(9999);
            if (roll < 30)
                en = ~en;
            else if (roll < 80)
                amp = $random(seed);
            else if (roll < 130)
                width = pick(12) == 0 ? $random(seed) : pick(8);
            else if (roll < 180)
                gap = pick(12) == 0 ? $random(seed) : pick(6);
            else if (roll < 230)
                period = pick(12) == 0 ? pick(16383) : pick(200);
            else if (roll < 236)
                reset_for(pick(3));
            tick();
        end
        report("random traffic:", first_case, first_failure);

        if (cases == 0 || checks == 0) begin
            $display("no case ran, so the bench counts as failed");
            failures = failures + 1;
        end
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
