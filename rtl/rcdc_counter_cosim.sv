// d_cosim wrapper with one input and one output vector. Built with
// EXTERNAL_CLOCK the clock comes in as inputs[2], otherwise it is made here.
// The top input bit is window_short, which picks the short window.
// The whole-circuit benches use EXTERNAL_CLOCK with COUNT_FILE, which writes
// the counts to a file instead of the output vector.

`timescale 1ns / 1ps

module rcdc_counter_cosim (
`ifdef EXTERNAL_CLOCK
    input  logic [3:0]  inputs,
`else
    input  logic [2:0]  inputs,
`endif
    output logic [31:0] outputs
);

    parameter real HALF_PERIOD = 10.0;
    parameter real RESET_START = 1.0;
    parameter real RESET_END = 5.0;
    parameter int SHORT_WINDOW_CYCLES = 500;
    parameter int LONG_WINDOW_CYCLES = 5000;

    logic        clk;
    logic        rst_n = 1'b1;
    logic [15:0] n_periods;
    logic [15:0] n_clocks;
    logic        done;
    logic        window_short;
    logic [12:0] window_cycles;

`ifdef EXTERNAL_CLOCK
    assign window_short = inputs[3];
    assign clk = inputs[2];
`else
    // first rising edge at 10 ns, then every 20 ns
    logic clock = 1'b0;
    always #(HALF_PERIOD) clock = ~clock;
    assign clk = clock;
    assign window_short = inputs[2];
`endif

    assign window_cycles = window_short ? 13'(SHORT_WINDOW_CYCLES) : 13'(LONG_WINDOW_CYCLES);

    // A reset that starts low at time 0 makes no edge, so it is pulsed.
    initial begin
        #(RESET_START) rst_n = 1'b0;
        #(RESET_END - RESET_START) rst_n = 1'b1;
    end

    rcdc_counter counter (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (inputs[1]),
        .osc_out  (inputs[0]),
        .window_cycles(window_cycles),
        .n_periods(n_periods),
        .n_clocks (n_clocks),
        .done     (done)
    );

`ifdef COUNT_FILE
    // Counts go to counts.txt in the run folder at each done, and the output
    // vector stays still. An output that changes sets an event that ngspice
    // may have to step back across, which the Icarus shim cannot do.
    integer count_file;
    initial count_file = $fopen("counts.txt", "w");
    always @(posedge done) begin
        #1;
        $fdisplay(count_file, "n_periods = %0d", n_periods);
        $fdisplay(count_file, "n_clocks = %0d", n_clocks);
        $fflush(count_file);
    end
    assign outputs = '0;
`else
    // n_clocks stays below 5000, so its top bit is left out to keep the
    // vector within the 32 bits that the Icarus shim handles.
    assign outputs = {done, n_clocks[14:0], n_periods};
`endif

endmodule
