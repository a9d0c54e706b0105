// Conversion sequencer of the RC-to-digital converter. It takes the host's
// request with a branch code, sets sel while the macro is powered down,
// releases pd for one counter window and powers the macro down again at done,
// holding at least 10 us of sleep before every release, reset included. At
// the end of each window it judges the counts and reports a status, so that a
// broken sensor never reads as a plausible value.
//
// | status | name          | meaning                                                  |
// |--------|---------------|----------------------------------------------------------|
// | 0      | OK            | counts valid, period inside the branch's range           |
// | 1      | NO_EDGES      | fewer than three edges in the window: oscillator stopped |
// | 2      | TOO_FAST      | oscillator faster than the clock can sample              |
// | 3      | OUT_OF_RANGE  | mean period outside the branch's valid range             |
// | 4      | NO_CONVERSION | no result: code 6 or 7, a window under 500 cycles, a     |
// |        |               | conversion under way, and the value after reset          |
// | 5      | ABORTED       | power_down before the window ended, or at the request    |

`timescale 1ns / 1ps

module rcdc_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // host side
    input  logic        request,
    input  logic [2:0]  branch,
    input  logic        power_down,
    input  logic [12:0] window_cycles,
    output logic        busy,
    output logic        ready,
    output logic [2:0]  status,

    // macro side
    output logic        pd,
    output logic [2:0]  sel,

    // counter side
    output logic [12:0] window,
    input  logic        done,
    input  logic [15:0] n_periods,
    input  logic [15:0] n_clocks,

    // one pulse per eight oscillator periods, already in the clk domain
    input  logic        eighth_toggle
);

    typedef enum logic [2:0] {
        STATUS_OK            = 3'd0,
        STATUS_NO_EDGES      = 3'd1,
        STATUS_TOO_FAST      = 3'd2,
        STATUS_OUT_OF_RANGE  = 3'd3,
        STATUS_NO_CONVERSION = 3'd4,
        STATUS_ABORTED       = 3'd5
    } status_t;

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        SELECT  = 2'd1,
        CONVERT = 2'd2
    } state_t;

    // 10 us of sleep at 50 MHz
    localparam int SLEEP_CYCLES = 500;
    // sel held this long in power-down before release
    localparam int SETTLE_CYCLES = 2;
    // Least window, 10 us. The slowest valid sensor (50 pF at ss, 3364 ns,
    // first edge at 0.64 of a period) gives its third edge by cycle 447, and
    // the too-fast threshold is then 15 toggles.
    localparam int LEAST_WINDOW = 500;

    // Valid mean periods in units of 10 ns (half a clock), from the linearity
    // benches' periods at the three corners (sign-off run on commit dfa7e3d).
    // Capacitive: 5 pF runs at 522 ns (ff) to 734 ns (ss), 50 pF at 2641 ns
    // (ff) to 3364 ns (ss). An open sensor leaves Cboost alone, about 0.55
    // of the 5 pF period in R times C and 0.58 with the loop delays, so at
    // most about 424 ns (ss). The low limit of 470 ns splits that gap, a
    // factor of 1.11 from the fastest 5 pF period and from the slowest open
    // period. The high limit is 1.14 times the slowest 50 pF period.
    localparam int CAP_LOW  = 47;
    localparam int CAP_HIGH = 384;
    // Resistive: 8.2 kOhm runs at 233 ns (ff) to 307 ns (ss), 64 kOhm at
    // 1682 ns (ff) to 2055 ns (ss). The limits sit factors of 1.17 and 1.14
    // outside those ends, 200 ns (about 6.9 kOhm at ff) and 2340 ns (about
    // 73 kOhm at ss).
    localparam int RES_LOW  = 20;
    localparam int RES_HIGH = 234;

    state_t     state;
    logic [8:0] sleep_count;
    logic [1:0] settle_count;
    logic [8:0] toggles;

    logic sleep_met;
    logic settle_met;
    logic no_branch;
    logic short_window;

    // sleep_count counts clock edges since pd rose or reset was released, and
    // the release waits one edge more than 500, so that a reset released just
    // before a clock edge still leaves 10 us
    assign sleep_met  = sleep_count == 9'(SLEEP_CYCLES);
    assign settle_met = settle_count == 2'(SETTLE_CYCLES - 1);
    assign no_branch  = sel[2] & sel[1];
    assign short_window = window < 13'(LEAST_WINDOW);

    // judgement at done
    logic          capacitive;
    logic          many_periods;
    logic [10:0]   periods;
    logic [16:0]   clocks_x2;
    logic [19:0]   low_bound;
    logic [19:0]   high_bound;
    logic          too_fast;
    logic          out_of_range;
    status_t       verdict;

    assign capacitive = sel < 3'd3;

    // n_clocks never exceeds the window's 8191 cycles, so 2048 periods or
    // more is a mean period under 4 clocks, outside every range
    assign many_periods = n_periods[15:11] != 5'd0;
    assign periods      = n_periods[10:0];
    assign clocks_x2    = {n_clocks, 1'b0};

    // products by constants, shifts and adds after synthesis
    assign low_bound  = capacitive ? 20'(periods) * 20'(CAP_LOW)
                                   : 20'(periods) * 20'(RES_LOW);
    assign high_bound = capacitive ? 20'(periods) * 20'(CAP_HIGH)
                                   : 20'(periods) * 20'(RES_HIGH);

    // Eight periods a toggle: more than window / 32 toggles is a mean period
    // below 4 clocks (80 ns). Down there the shorter half of a resistive
    // period (about 30%) falls under one clock and the synchroniser can miss
    // it, so the sampled counts alias to a steady, plausible value.
    assign too_fast     = toggles > 9'(window >> 5);
    assign out_of_range = many_periods || 20'(clocks_x2) < low_bound
                          || 20'(clocks_x2) > high_bound;

    always_comb begin
        if (too_fast)
            verdict = STATUS_TOO_FAST;
        else if (n_periods == 16'd0)
            verdict = STATUS_NO_EDGES;
        else if (out_of_range)
            verdict = STATUS_OUT_OF_RANGE;
        else
            verdict = STATUS_OK;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            pd           <= 1'b1;
            sel          <= 3'd7;
            window       <= '0;
            busy         <= 1'b0;
            ready        <= 1'b0;
            status       <= STATUS_NO_CONVERSION;
            sleep_count  <= '0;
            settle_count <= '0;
            toggles      <= '0;
        end else begin
            if (pd && !sleep_met)
                sleep_count <= sleep_count + 9'd1;

            case (state)
                IDLE: begin
                    // Every request is taken, power_down or not, so ready
                    // falls and the old result is gone. A request still high
                    // when ready rises starts the next conversion at once.
                    // sel moves here only, with pd high.
                    if (request) begin
                        state        <= SELECT;
                        sel          <= branch;
                        window       <= window_cycles;
                        busy         <= 1'b1;
                        ready        <= 1'b0;
                        status       <= STATUS_NO_CONVERSION;
                        settle_count <= '0;
                    end
                end

                SELECT: begin
                    if (!settle_met)
                        settle_count <= settle_count + 2'd1;

                    if (power_down) begin
                        state  <= IDLE;
                        busy   <= 1'b0;
                        ready  <= 1'b1;
                        status <= STATUS_ABORTED;
                    end else if (no_branch || short_window) begin
                        state  <= IDLE;
                        busy   <= 1'b0;
                        ready  <= 1'b1;
                        status <= STATUS_NO_CONVERSION;
                    end else if (sleep_met && settle_met) begin
                        state   <= CONVERT;
                        pd      <= 1'b0;
                        toggles <= '0;
                    end
                end

                CONVERT: begin
                    if (eighth_toggle && toggles != '1)
                        toggles <= toggles + 9'd1;

                    // The counter keeps its last results when pd cuts a
                    // window, so an abort reports no counts.
                    if (power_down || done) begin
                        state       <= IDLE;
                        pd          <= 1'b1;
                        sleep_count <= '0;
                        busy        <= 1'b0;
                        ready       <= 1'b1;
                        status      <= power_down ? STATUS_ABORTED : verdict;
                    end
                end

                default: begin
                    state <= IDLE;
                    pd    <= 1'b1;
                end
            endcase
        end
    end

endmodule
