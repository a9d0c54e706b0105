// The model with C1 at 10 pF and the counter in 100 us windows. Each
// release falls at a drawn point within a clock cycle, which spreads the
// quantization as an unknown sensor value would; prints each window's counts.

`timescale 1ns / 1fs

module resolution_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic [2:0] sel = 3'd1;
    logic osc_out;
    logic [15:0] n_periods, n_clocks;
    logic done;

    rcdc_model model (.pd(pd), .sel(sel), .osc_out(osc_out));

    rcdc_counter counter (
        .clk(clk), .rst_n(rst_n), .pd(pd), .osc_out(osc_out),
        .window_cycles(13'd5000), .n_periods(n_periods), .n_clocks(n_clocks), .done(done)
    );

    // 50 MHz
    always #10 clk = ~clk;

    int conversions = 64;
    int phase_seed = 1;
    int offset_ps;

    initial begin
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("phase_seed=%d", phase_seed));
        #15 rst_n = 1'b1;
        repeat (conversions) begin
            // 12 us asleep, then pd falls somewhere in a clock cycle
            pd = 1'b1;
            #12000;
            @(posedge clk);
            offset_ps = $dist_uniform(phase_seed, 1000, 19000);
            #(offset_ps * 1ps);
            pd = 1'b0;
            @(posedge done);
            $display("conversion = %0d %0d", n_periods, n_clocks);
        end
        $finish;
    end

endmodule
