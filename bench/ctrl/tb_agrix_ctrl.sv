`timescale 1ns / 1ps
// tb_agrix_ctrl: self-checking bench of rtl/agrix_ctrl.sv, run in Icarus (iverilog -g2012).
//
// Drives CLK at 50 MHz (20 ns), RST_N, EN and GAIN[1:0], with inputs changing off the
// clock edges. A monitor checks, on every clock after reset:
//   - no output is X or Z; at most one select is high;
//   - break before make: a select rises no sooner than BBM_CLKS clocks after the last
//     select fell, and never replaces another in the same clock;
//   - READY, clock by clock, is exactly: EN_A high, a select high, at least SETTLE_CLKS
//     clocks since that select rose and at least WAKE_CLKS since EN_A rose.
// Directed cases: reset (inputs X, outputs checked for X/Z and for their reset values,
// also a reset while running), wake, every gain change with its latency from the pin,
// the reserved code, a change during settle and during the break, EN toggles, EN low
// with a gain change, and GAIN glitches and bit skews shorter than a clock. Then STEPS
// random gain and enable steps from the fixed SEED, each ending with the selected tap
// and EN_A checked against a model of the pins.
//
// Prints "fail: ..." for each failed check (the first 40), then `failures = N` (cases
// with a failed check) and `cases = N` as its last lines. Stops with $fatal, and a
// non-zero exit, if the simulation overruns its bound of clocks.
//
// Parameters (iverilog -P tb_agrix_ctrl.NAME=VALUE): the DUT's BBM_CLKS, SETTLE_CLKS,
// WAKE_CLKS; SEED and STEPS of the random part.
module tb_agrix_ctrl;
    parameter int BBM_CLKS    = 2;
    parameter int SETTLE_CLKS = 400;
    parameter int WAKE_CLKS   = 1500;
    parameter int SEED        = 1;
    parameter int STEPS       = 400;

    localparam real PERIOD   = 20.0;  // ns, 50 MHz: the fastest clock allowed
    localparam int  LAT_GAIN = 4;     // rising edges from a GAIN pin change to the selects
    localparam int  LAT_EN   = 3;     // rising edges from an EN pin change to EN_A
    localparam int  LAT_RST  = 2;     // rising edges from RST_N's release to the logic's
    localparam longint NEVER = -64'sd1000000000;  // "long before": no rise since reset

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b0;
    logic [1:0] GAIN = 2'b00;
    wire        READY, EN_A, SEL25, SEL50, SEL100;
    wire  [2:0] sel = {SEL100, SEL50, SEL25};

    agrix_ctrl #(
        .BBM_CLKS(BBM_CLKS), .SETTLE_CLKS(SETTLE_CLKS), .WAKE_CLKS(WAKE_CLKS)
    ) dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .GAIN(GAIN),
        .READY(READY), .EN_A(EN_A), .SEL25(SEL25), .SEL50(SEL50), .SEL100(SEL100)
    );

    always #(PERIOD / 2) CLK = ~CLK;  // rising edges at 10, 30, 50 ... ns

    // ---- case bookkeeping -------------------------------------------------------
    longint cyc = 0;                // rising edges so far
    string  case_name = "power-up";
    bit     case_failed = 0;
    int     failures = 0;
    int     cases = 0;
    int     messages = 0;

    task automatic fail(input string what);
        case_failed = 1;
        if (messages < 40) $display("fail: %s, clock %0d: %s", case_name, cyc, what);
        messages++;
    endtask

    task automatic start_case(input string name);
        case_name = name;
        case_failed = 0;
    endtask

    task automatic end_case();
        cases++;
        if (case_failed) failures++;
    endtask

    function automatic logic [2:0] onehot(input logic [1:0] tap);
        return {tap == 2'd2, tap == 2'd1, tap == 2'd0};
    endfunction

    // ---- monitor ----------------------------------------------------------------
    longint     fall_cyc = NEVER;   // edge on which the selects last went all low
    longint     rise_cyc = NEVER;   // edge on which the present select rose
    longint     en_rise_cyc = NEVER;
    logic [2:0] sel_prev = 3'b001;
    logic       en_a_prev = 1'b0;
    longint     gap_min = 64'sd1000000000;  // shortest break seen, in clocks
    int         ready_rises = 0;
    logic       ready_prev = 1'b0;
    bit         started = 0;        // a reset has been applied

    task automatic forget_history();
        fall_cyc    = NEVER;
        rise_cyc    = NEVER;
        en_rise_cyc = NEVER;
        sel_prev    = 3'b001;
        en_a_prev   = 1'b0;
        ready_prev  = 1'b0;
    endtask

    task automatic check_reset_values(input string when);
        if ({READY, EN_A, SEL100, SEL50, SEL25} !== 5'b00001)
            fail($sformatf("%s: READY EN_A SEL100 SEL50 SEL25 = %b%b%b%b%b, reset wants 00001",
                           when, READY, EN_A, SEL100, SEL50, SEL25));
    endtask

    task automatic check_clock();
        logic exp_ready;
        // A reduction XOR is X when any bit is X or Z (Icarus 13's $isunknown misreads
        // a concatenation of single-bit wires as unknown).
        if ((^{READY, EN_A, sel}) === 1'bx) begin
            fail($sformatf("an output is X or Z: READY EN_A SEL100 SEL50 SEL25 = %b%b%b",
                           READY, EN_A, sel));
            return;
        end
        if ((sel & (sel - 3'd1)) != 3'd0) fail($sformatf("selects %b: more than one high", sel));
        if (sel_prev != 3'd0 && sel != 3'd0 && sel != sel_prev)
            fail($sformatf("selects %b -> %b in one clock: no break", sel_prev, sel));
        if (sel_prev != 3'd0 && sel == 3'd0) fall_cyc = cyc;
        if (sel_prev == 3'd0 && sel != 3'd0) begin
            if (cyc - fall_cyc < BBM_CLKS)
                fail($sformatf("select %b rose %0d clocks after the break began (BBM_CLKS %0d)",
                               sel, cyc - fall_cyc, BBM_CLKS));
            if (cyc - fall_cyc < gap_min) gap_min = cyc - fall_cyc;
        end
        if (sel != 3'd0 && sel != sel_prev) rise_cyc = cyc;
        if (EN_A && !en_a_prev) en_rise_cyc = cyc;
        exp_ready = EN_A && sel != 3'd0 && (cyc - rise_cyc >= SETTLE_CLKS)
                    && (cyc - en_rise_cyc >= WAKE_CLKS);
        if (READY !== exp_ready)
            fail($sformatf("READY %b, expected %b (EN_A %b, select %b up %0d clocks, EN_A up %0d)",
                           READY, exp_ready, EN_A, sel, cyc - rise_cyc, cyc - en_rise_cyc));
        if (READY && !ready_prev) ready_rises++;
        sel_prev   = sel;
        en_a_prev  = EN_A;
        ready_prev = READY;
    endtask

    always @(posedge CLK) begin
        cyc++;
        #1;
        if (started) begin
            if (RST_N !== 1'b1) begin
                check_reset_values("in reset");
                forget_history();
            end else begin
                check_clock();
            end
        end
    end

    // ---- drivers ----------------------------------------------------------------
    // Every input change lands off the clock edge: "offset" ns after a rising edge.
    task automatic after_edge(input real offset);
        @(posedge CLK);
        #(offset);
    endtask

    // Sample point of directed checks: after the monitor (edge + 1 ns).
    task automatic clocks(input int n);
        repeat (n) @(posedge CLK);
        #2;
    endtask

    task automatic expect_outputs(input logic [2:0] exp_sel, input logic exp_en_a,
                                  input logic exp_ready, input string when);
        if (sel !== exp_sel || EN_A !== exp_en_a || READY !== exp_ready)
            fail($sformatf("%s: selects %b EN_A %b READY %b, expected %b %b %b",
                           when, sel, EN_A, READY, exp_sel, exp_en_a, exp_ready));
    endtask

    // A gain change from a settled state: the old select falls within LAT_GAIN edges
    // of the pin, the new one rises BBM_CLKS later, and READY (with EN on) is back
    // SETTLE_CLKS after that.
    // A code that keeps the selects where they are (the reserved 11, or the gain
    // already held): put it on the pins, wait past a settle count, and expect the
    // selects still at sel_want with EN_A and READY high.
    task automatic hold_code(input logic [1:0] code, input logic [2:0] sel_want, input string what);
        after_edge(5.0);
        GAIN = code;
        clocks(SETTLE_CLKS + 20);
        expect_outputs(sel_want, 1'b1, 1'b1, what);
    endtask

    task automatic gain_change(input logic [1:0] to, input bit en_on);
        logic [2:0] sel_before;
        int         k, fell, rose;
        sel_before = sel;
        after_edge(7.0);
        GAIN = to;
        fell = -1;
        rose = -1;
        for (k = 1; k <= LAT_GAIN + BBM_CLKS + 2 && rose < 0; k++) begin
            clocks(1);
            if (fell < 0 && sel != sel_before) begin
                fell = k;
                if (sel !== 3'd0) fail($sformatf("selects %b -> %b without a break", sel_before, sel));
            end
            if (fell >= 0 && sel != 3'd0) rose = k;
        end
        if (fell < 0 || fell > LAT_GAIN)
            fail($sformatf("old select fell %0d edges after the pin (at most %0d)", fell, LAT_GAIN));
        if (rose < 0 || rose - fell != BBM_CLKS)
            fail($sformatf("new select rose %0d edges after the old fell (BBM_CLKS %0d)",
                           rose - fell, BBM_CLKS));
        if (sel !== onehot(to)) fail($sformatf("selects %b for gain code %b", sel, to));
        clocks(SETTLE_CLKS + 1);
        expect_outputs(onehot(to), en_on, en_on, "settled after the change");
    endtask

    // EN to a level; EN_A follows within LAT_EN edges.
    task automatic set_en(input logic level);
        int k;
        after_edge(11.0);
        EN = level;
        for (k = 1; k <= LAT_EN && EN_A !== level; k++) clocks(1);
        if (EN_A !== level) fail($sformatf("EN_A not %b %0d edges after EN", level, LAT_EN));
    endtask

    // ---- random part: a model of what the pins ask --------------------------------
    int         seed = SEED;
    logic [1:0] exp_tap = 2'd0;    // last valid code held for two clocks or more

    function automatic int pick(input int lo, input int hi);  // uniform in [lo, hi]
        int r;
        r = $random(seed);
        if (r < 0) r = -r;
        return lo + r % (hi - lo + 1);
    endfunction

    task automatic random_step(input int n);
        int         action, hold, kind;
        logic [1:0] code;
        real        offset;
        start_case($sformatf("random step %0d", n));
        action = pick(0, 7);
        offset = pick(1, 18) + 0.5;  // never on an edge
        after_edge(offset);
        case (action)
            0, 1, 2: begin  // a new code, reserved included
                code = pick(0, 3);
                GAIN = code;
                if (code != 2'b11) exp_tap = code;
            end
            3: begin        // both bits, skewed by less than a clock
                code = pick(0, 3);
                GAIN[1] = code[1];
                #(pick(1, 15));
                GAIN[0] = code[0];
                if (code != 2'b11) exp_tap = code;
            end
            4: begin        // a glitch on one bit, shorter than a clock: ignored
                kind = pick(0, 1);
                GAIN[kind] = ~GAIN[kind];
                #(pick(1, 19) + 0.25);
                GAIN[kind] = ~GAIN[kind];
            end
            5, 6: EN = ~EN;
            default: begin
                code = pick(0, 3);
                GAIN = code;
                if (code != 2'b11) exp_tap = code;
                #(pick(1, 15));
                EN = ~EN;
            end
        endcase
        kind = pick(0, 19);
        if (kind < 8)       hold = pick(2, LAT_GAIN + BBM_CLKS + 3);         // into the break
        else if (kind < 15) hold = pick(2, LAT_GAIN + BBM_CLKS + SETTLE_CLKS);  // into the settle
        else                hold = pick(1, 20) + LAT_GAIN + BBM_CLKS + SETTLE_CLKS + WAKE_CLKS;
        clocks(hold);
        if (hold > LAT_GAIN + BBM_CLKS) begin
            if (sel !== onehot(exp_tap))
                fail($sformatf("selects %b, the pins asked for gain code %b", sel, exp_tap));
            if (EN_A !== EN) fail($sformatf("EN_A %b with EN %b held", EN_A, EN));
        end
        end_case();
    endtask

    // ---- the run ------------------------------------------------------------------
    // Bound of clocks: the directed part and the longest random steps, with room.
    localparam longint MAX_CLOCKS = 64'd40 * (SETTLE_CLKS + WAKE_CLKS + 100)
                                    + 64'd1 * STEPS * (SETTLE_CLKS + WAKE_CLKS + 40);
    initial begin
        #(PERIOD * MAX_CLOCKS);
        $fatal(1, "tb_agrix_ctrl: no end after %0d clocks", MAX_CLOCKS);
    end

    initial begin
        $display("tb_agrix_ctrl: BBM_CLKS %0d, SETTLE_CLKS %0d, WAKE_CLKS %0d, SEED %0d, STEPS %0d",
                 BBM_CLKS, SETTLE_CLKS, WAKE_CLKS, SEED, STEPS);

        // Reset with unknown inputs and the clock running: outputs known at once.
        start_case("reset, inputs X");
        EN = 1'bx;
        GAIN = 2'bxx;
        #2 RST_N = 1'b0;
        started = 1;
        #1 check_reset_values("1 ns into reset, before any clock");
        clocks(5);
        check_reset_values("after 5 clocks in reset");
        after_edge(4.0);
        EN = 1'b0;
        GAIN = 2'b00;
        after_edge(9.0);
        RST_N = 1'b1;
        clocks(2 * WAKE_CLKS);
        expect_outputs(3'b001, 1'b0, 1'b0, "out of reset with EN low");
        end_case();

        start_case("wake at gain 25");
        set_en(1'b1);
        clocks(WAKE_CLKS + 1);
        expect_outputs(3'b001, 1'b1, 1'b1, "awake");
        end_case();

        // Every change between the three gains.
        start_case("gain 25 -> 50");   gain_change(2'b01, 1); end_case();
        start_case("gain 50 -> 100");  gain_change(2'b10, 1); end_case();
        start_case("gain 100 -> 25");  gain_change(2'b00, 1); end_case();
        start_case("gain 25 -> 100");  gain_change(2'b10, 1); end_case();
        start_case("gain 100 -> 50");  gain_change(2'b01, 1); end_case();
        start_case("gain 50 -> 25");   gain_change(2'b00, 1); end_case();

        start_case("reserved code keeps gain 25");
        hold_code(2'b11, 3'b001, "GAIN 11");
        end_case();

        start_case("reserved code, back to the same gain");
        hold_code(2'b00, 3'b001, "GAIN 11 -> 00");
        end_case();

        start_case("reserved code after gain 50");
        gain_change(2'b01, 1);
        hold_code(2'b11, 3'b010, "GAIN 01 -> 11");
        gain_change(2'b10, 1);
        end_case();

        // A second change once the new select is up, half way through its settle.
        start_case("gain change during settle");
        after_edge(5.0);
        GAIN = 2'b00;
        clocks(LAT_GAIN + BBM_CLKS + SETTLE_CLKS / 2);
        expect_outputs(3'b001, 1'b1, (SETTLE_CLKS / 2 <= 0), "half way through the settle");
        gain_change(2'b01, 1);
        end_case();

        // A second change accepted inside the break (the first code held two clocks).
        start_case("gain change during the break");
        after_edge(5.0);
        GAIN = 2'b10;
        clocks(2);
        after_edge(5.0);
        GAIN = 2'b00;
        clocks(LAT_GAIN + 2 * BBM_CLKS + SETTLE_CLKS + 4);
        expect_outputs(3'b001, 1'b1, 1'b1, "after two changes");
        end_case();

        start_case("EN toggles");
        set_en(1'b0);
        expect_outputs(3'b001, 1'b0, 1'b0, "EN low");
        set_en(1'b1);
        clocks(WAKE_CLKS / 2);
        set_en(1'b0);                  // off again during the wake count
        clocks(10);
        set_en(1'b1);                  // and the count restarts
        clocks(WAKE_CLKS + 1);
        expect_outputs(3'b001, 1'b1, 1'b1, "awake after toggles");
        end_case();

        start_case("EN low with gain changes");
        set_en(1'b0);
        gain_change(2'b10, 0);
        gain_change(2'b01, 0);
        set_en(1'b1);
        clocks(WAKE_CLKS + 1);
        expect_outputs(3'b010, 1'b1, 1'b1, "awake at gain 50");
        end_case();

        // GAIN at 01 (gain 50): pulses shorter than a clock change nothing.
        start_case("GAIN glitches shorter than a clock");
        after_edge(3.0);
        GAIN[1] = 1'b1;                // 01 -> 11 -> 01 between two edges
        #7 GAIN[1] = 1'b0;
        after_edge(14.0);              // 6 ns before the next edge
        GAIN = 2'b10;                  // 01 -> 10 across one edge, 15 ns
        #15 GAIN = 2'b01;
        after_edge(17.0);
        GAIN = 2'b00;                  // 01 -> 00 across one edge, 19 ns
        #19 GAIN = 2'b01;
        clocks(LAT_GAIN + BBM_CLKS + SETTLE_CLKS + 4);
        expect_outputs(3'b010, 1'b1, 1'b1, "after the glitches");
        end_case();

        // 01 -> 10 with the bits 9 ns apart: 11 or 00 for less than a clock.
        start_case("GAIN bits skewed");
        after_edge(6.0);
        GAIN[1] = 1'b1;
        #9 GAIN[0] = 1'b0;
        clocks(LAT_GAIN + BBM_CLKS + 1);
        expect_outputs(3'b100, 1'b1, (SETTLE_CLKS == 0), "01 -> 10 skewed, 00 or 11 between");
        after_edge(6.0);
        GAIN[0] = 1'b1;                // 10 -> 01 the other way round
        #9 GAIN[1] = 1'b0;
        clocks(LAT_GAIN + BBM_CLKS + SETTLE_CLKS + 2);
        expect_outputs(3'b010, 1'b1, 1'b1, "10 -> 01 skewed");
        end_case();

        start_case("reset while running");
        gain_change(2'b10, 1);
        after_edge(5.0);
        RST_N = 1'b0;
        #1 check_reset_values("1 ns after RST_N fell");
        clocks(3);
        after_edge(9.0);
        RST_N = 1'b1;                  // GAIN 10, EN 1: the change and the wake follow
        clocks(LAT_RST + LAT_EN + WAKE_CLKS + 1);
        expect_outputs(3'b100, 1'b1, 1'b1, "after reset, awake at gain 100");
        end_case();

        exp_tap = 2'd2;
        for (int n = 0; n < STEPS; n++) random_step(n);

        $display("bbm_gap_min_clks = %0d", gap_min);
        $display("ready_rises = %0d", ready_rises);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish(0);  // no message: the two lines above stay the last
    end
endmodule
