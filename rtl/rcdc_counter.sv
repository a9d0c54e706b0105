// Reciprocal counter for the RC oscillator. osc_out passes a two-flop
// synchroniser, and a rising edge seen between clock edges k-1 and k is acted on
// at edge k+2. Release is the first clock edge that samples pd low after pd was
// high (reset counts as high), and it latches window_cycles as the window's
// length W: the first edge acted on in cycles 1 to W is discarded, and periods
// and clocks are counted from the second one to the last one. At cycle W the
// counts are loaded and done rises; they hold until done at the next release,
// so a window with fewer than three edges reads n_periods = 0 and n_clocks = 0.

`timescale 1ns / 1ps

module rcdc_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        osc_out,
    input  logic [12:0] window_cycles,
    output logic [15:0] n_periods,
    output logic [15:0] n_clocks,
    output logic        done
);

    // synchroniser and edge detect
    logic sync1, sync2, sync3;
    logic rising;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            sync3 <= 1'b0;
        end else begin
            sync1 <= osc_out;
            sync2 <= sync1;
            sync3 <= sync2;
        end
    end

    assign rising = sync2 & ~sync3;

    // window state
    logic        pd_last;
    logic        active;
    logic [12:0] cycle;
    logic [12:0] window;
    logic [1:0]  edges;
    logic [12:0] start;
    logic [15:0] periods;
    logic [15:0] span;

    logic [12:0] cycle_next;
    logic [15:0] periods_next;
    logic [15:0] span_next;

    assign cycle_next = cycle + 13'd1;

    // an edge acted on in the window's last cycle still counts, so the output load
    // takes the updated values
    always_comb begin
        periods_next = periods;
        span_next    = span;
        if (rising && edges == 2'd2) begin
            periods_next = periods + 16'd1;
            span_next    = 16'(cycle_next - start);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_last   <= 1'b1;
            active    <= 1'b0;
            cycle     <= '0;
            window    <= '0;
            edges     <= '0;
            start     <= '0;
            periods   <= '0;
            span      <= '0;
            n_periods <= '0;
            n_clocks  <= '0;
            done      <= 1'b0;
        end else begin
            pd_last <= pd;

            if (pd) begin
                // A window cut short by pd keeps the previous results.
                active <= 1'b0;
                done   <= 1'b0;
            end else if (pd_last) begin
                active  <= 1'b1;
                cycle   <= '0;
                window  <= window_cycles;
                edges   <= '0;
                start   <= '0;
                periods <= '0;
                span    <= '0;
            end else if (active) begin
                cycle   <= cycle_next;
                periods <= periods_next;
                span    <= span_next;

                if (rising && edges != 2'd2) begin
                    edges <= edges + 2'd1;
                    if (edges == 2'd1)
                        start <= cycle_next;
                end

                // A window of 0 cycles ends at cycle 1, as one of 1 cycle.
                if (cycle_next >= window) begin
                    active    <= 1'b0;
                    done      <= 1'b1;
                    n_periods <= periods_next;
                    n_clocks  <= span_next;
                end
            end
        end
    end

endmodule
