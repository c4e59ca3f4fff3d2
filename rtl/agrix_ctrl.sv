`timescale 1ns / 1ps
// agrix_ctrl: control logic of Agrix's modes, gain select and shutdown.
//
// Drives, at VDD (1.2 V) logic levels, the analog side's run control EN_A and the
// one-hot selects of R1's three taps (SEL25, SEL50, SEL100; 1 = that tap's sense
// and force switches closed, all 0 = every tap's sense switches open; the analog
// side keeps the old tap's force switches closed until the new tap's are, so the
// current path never opens). Level shifters to VCC follow.
//
// Inputs (EN, GAIN and RST_N may change at any time, asynchronously to CLK):
//   CLK        at most 50 MHz (the counts below are in its periods)
//   RST_N      asynchronous reset, active low; its release takes effect on the
//              second rising edge after it (a two-flip-flop reset synchroniser)
//   EN         1 = run, 0 = shut down
//   GAIN[1:0]  00: 25 V/V, 01: 50 V/V, 10: 100 V/V, 11: reserved, keeps the last gain
//
// Behaviour (every output is a flip-flop, so none glitches):
//   - EN and GAIN pass two flip-flops each (agrix_sync). A synchronised GAIN is taken
//     only once it has held for two clocks: its bits are synchronised one by one, so
//     a change of both can read as a third code for one clock, and a pulse shorter
//     than a clock period selects nothing. A GAIN change reaches the selects on the
//     4th rising edge after it; EN reaches EN_A on the 3rd.
//   - Break before make: on a gain change the old select drops at once, and the new
//     one rises BBM_CLKS clocks later. A further change during that break restarts
//     it towards the newer gain. No two selects are ever high together.
//   - READY is high only while EN_A is high, a select is high, at least SETTLE_CLKS
//     clocks have passed since that select rose and at least WAKE_CLKS since EN_A
//     rose. So it drops on the edge a gain change opens the old tap, or EN_A falls,
//     and a new change or wake during a count restarts that count.
//   - While EN_A is low a gain change still goes through break before make (the
//     switches are harmless in shutdown); READY stays low.
//   - Reset: EN_A = 0, SEL25 = 1 (gain 25 V/V), SEL50 = SEL100 = 0, READY = 0.
module agrix_ctrl #(
    // Clocks that every tap's sense switches are open between the old select's fall
    // and the new one's rise: 2 = 40 ns at 50 MHz, time for the level shifters' and
    // switches' own delays, which differ between taps, to pass. At least 1 (one full
    // clock). The analog side keeps the force path closed through it (agrix_ls).
    parameter int BBM_CLKS    = 2,
    // At least the slowest 1 % settling after a gain change, with margin: 5.04 us
    // (252 clocks at 50 MHz; bench gain_change, slow_cold, rail 2.5 V, the new
    // select's rise to OUT within 1 % of its final reading); 400 = 8 us, 1.6 times.
    parameter int SETTLE_CLKS = 400,
    // At least the slowest 1 % wake after EN rises, with margin: 17.5 us (875 clocks;
    // bench shutdown, slow_cold, rail 2.5 V, gain 25); 1500 = 30 us, 1.7 times.
    parameter int WAKE_CLKS   = 1500
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [1:0] GAIN,
    output logic       READY,
    output logic       EN_A,
    output logic       SEL25,
    output logic       SEL50,
    output logic       SEL100
);
    // A break of no clock would close the new tap while the old one opens.
    if (BBM_CLKS < 1) begin : g_bbm_check
        $error("agrix_ctrl: BBM_CLKS must be at least 1");
    end
    if (SETTLE_CLKS < 0 || WAKE_CLKS < 0) begin : g_count_check
        $error("agrix_ctrl: SETTLE_CLKS and WAKE_CLKS must not be negative");
    end

    // Tap index: the GAIN code itself for the three valid codes.
    localparam logic [1:0] TAP25  = 2'd0;
    localparam logic [1:0] TAP50  = 2'd1;
    localparam logic [1:0] TAP100 = 2'd2;

    // Counter widths: enough to hold each count, at least one bit.
    localparam int BBM_W    = $clog2(BBM_CLKS + 1);
    localparam int SETTLE_W = (SETTLE_CLKS > 0) ? $clog2(SETTLE_CLKS + 1) : 1;
    localparam int WAKE_W   = (WAKE_CLKS > 0) ? $clog2(WAKE_CLKS + 1) : 1;

    // Reset: asserted at once with RST_N, released on the second rising edge after
    // RST_N rises, so that no flip-flop leaves reset close to a clock edge.
    logic rst_n_s;

    agrix_sync #(.WIDTH(1), .RESET_VALUE(1'b0)) u_sync_rst (
        .clk(CLK), .rst_n(RST_N), .d(1'b1), .q(rst_n_s)
    );

    // Synchronised inputs. GAIN resets to 00, the reset gain, so that a release of
    // reset with GAIN at 00 changes nothing.
    logic       en_s;
    logic [1:0] gain_s;

    agrix_sync #(.WIDTH(1), .RESET_VALUE(1'b0)) u_sync_en (
        .clk(CLK), .rst_n(rst_n_s), .d(EN), .q(en_s)
    );
    agrix_sync #(.WIDTH(2), .RESET_VALUE(2'b00)) u_sync_gain (
        .clk(CLK), .rst_n(rst_n_s), .d(GAIN), .q(gain_s)
    );

    // State.
    logic [1:0]          gain_q;      // gain_s one clock later: the hold filter
    logic [1:0]          tap;         // the tap selected, or to be selected after a break
    logic [2:0]          sel;         // {SEL100, SEL50, SEL25}
    logic [BBM_W-1:0]    bbm_cnt;     // clocks left in a break; 0 = no break
    logic [SETTLE_W-1:0] settle_cnt;  // clocks left before READY after a select rose
    logic [WAKE_W-1:0]   wake_cnt;    // clocks left before READY after EN_A rose
    logic                en_a;
    logic                ready;

    // Next state.
    logic [1:0]          tap_n;
    logic [2:0]          sel_n;
    logic [BBM_W-1:0]    bbm_n;
    logic [SETTLE_W-1:0] settle_n;
    logic [WAKE_W-1:0]   wake_n;
    logic                en_a_n;
    logic                ready_n;
    logic                gain_valid;  // a synchronised, held, non-reserved code
    logic                change;      // a gain other than the current tap's is asked

    always_comb begin
        gain_valid = (gain_s == gain_q) && (gain_s != 2'b11);
        change     = gain_valid && (gain_s != tap);

        tap_n    = tap;
        sel_n    = sel;
        bbm_n    = bbm_cnt;
        settle_n = (settle_cnt != '0) ? settle_cnt - 1'b1 : settle_cnt;
        wake_n   = (wake_cnt != '0) ? wake_cnt - 1'b1 : wake_cnt;

        if (change) begin
            // Open every tap now; (re)start the break towards the new gain.
            tap_n = gain_s;
            sel_n = 3'b000;
            bbm_n = BBM_W'(BBM_CLKS);
        end else if (bbm_cnt != '0) begin
            bbm_n = bbm_cnt - 1'b1;
            if (bbm_cnt == BBM_W'(1)) begin
                // The break is over: close the new tap and start its settle count.
                sel_n    = {tap == TAP100, tap == TAP50, tap == TAP25};
                settle_n = SETTLE_W'(SETTLE_CLKS);
            end
        end

        en_a_n = en_s;
        if (en_s && !en_a) begin
            wake_n = WAKE_W'(WAKE_CLKS);
        end

        ready_n = en_a_n && (sel_n != 3'b000) && (settle_n == '0) && (wake_n == '0);
    end

    always_ff @(posedge CLK or negedge rst_n_s) begin
        if (!rst_n_s) begin
            gain_q     <= 2'b00;
            tap        <= TAP25;
            sel        <= 3'b001;
            bbm_cnt    <= '0;
            settle_cnt <= '0;
            wake_cnt   <= '0;
            en_a       <= 1'b0;
            ready      <= 1'b0;
        end else begin
            gain_q     <= gain_s;
            tap        <= tap_n;
            sel        <= sel_n;
            bbm_cnt    <= bbm_n;
            settle_cnt <= settle_n;
            wake_cnt   <= wake_n;
            en_a       <= en_a_n;
            ready      <= ready_n;
        end
    end

    assign EN_A   = en_a;
    assign SEL25  = sel[0];
    assign SEL50  = sel[1];
    assign SEL100 = sel[2];
    assign READY  = ready;
endmodule
