// Logic of the RC-to-digital converter: the sequencer that drives the
// macro's pd and sel, the reciprocal counter, and an edge divider that lets
// the sequencer tell an oscillator too fast to sample from a valid one. The
// host reads counts only with status OK; any other status reads zero counts.
//
// Clocks: clk is the 50 MHz conversion clock. The divider's four flops are
// clocked by osc_out itself, asynchronous to clk, and only their top bit
// crosses, through a two-flop synchroniser. That bit changes once every eight
// oscillator periods, so even a 10 ns oscillator holds it for four clocks.
// The divider is held clear while pd or reset is asserted, so each window
// counts from zero. Reset sets pd, so the clear is released only at the clk
// edge that lowers pd, while the macro still holds osc_out low.

`timescale 1ns / 1ps

module rcdc_logic (
    input  logic        clk,
    input  logic        rst_n,

    // host
    input  logic        request,
    input  logic [2:0]  branch,
    input  logic        power_down,
    input  logic [12:0] window_cycles,
    output logic        busy,
    output logic        ready,
    output logic [2:0]  status,
    output logic [15:0] n_periods,
    output logic [15:0] n_clocks,

    // macro
    input  logic        osc_out,
    output logic        pd,
    output logic [2:0]  sel
);

    // edge divider, osc_out domain, cleared through power-down
    logic [3:0] osc_divider;
    logic       divider_clear_n;

    assign divider_clear_n = rst_n & ~pd;

    always_ff @(posedge osc_out or negedge divider_clear_n) begin
        if (!divider_clear_n)
            osc_divider <= '0;
        else
            osc_divider <= osc_divider + 4'd1;
    end

    // divider's top bit into clk
    logic eighth_sync1, eighth_sync2, eighth_last;
    logic eighth_toggle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            eighth_sync1 <= 1'b0;
            eighth_sync2 <= 1'b0;
            eighth_last  <= 1'b0;
        end else begin
            eighth_sync1 <= osc_divider[3];
            eighth_sync2 <= eighth_sync1;
            eighth_last  <= eighth_sync2;
        end
    end

    assign eighth_toggle = eighth_sync2 ^ eighth_last;

    // sequencer and counter
    logic [12:0] window;
    logic [15:0] counted_periods;
    logic [15:0] counted_clocks;
    logic        done;

    rcdc_sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .request      (request),
        .branch       (branch),
        .power_down   (power_down),
        .window_cycles(window_cycles),
        .busy         (busy),
        .ready        (ready),
        .status       (status),
        .pd           (pd),
        .sel          (sel),
        .window       (window),
        .done         (done),
        .n_periods    (counted_periods),
        .n_clocks     (counted_clocks),
        .eighth_toggle(eighth_toggle)
    );

    rcdc_counter counter (
        .clk          (clk),
        .rst_n        (rst_n),
        .pd           (pd),
        .osc_out      (osc_out),
        .window_cycles(window),
        .n_periods    (counted_periods),
        .n_clocks     (counted_clocks),
        .done         (done)
    );

    // counts only with status OK (0)
    logic valid;

    assign valid     = ready && status == 3'd0;
    assign n_periods = valid ? counted_periods : 16'd0;
    assign n_clocks  = valid ? counted_clocks : 16'd0;

endmodule
