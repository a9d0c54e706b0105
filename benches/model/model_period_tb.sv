// The model at the bench's corner with C1 at 10 pF, released at 100 ns as
// the whole circuit is; prints its first six rising edges.

`timescale 1ns / 1fs

module model_period_tb;

    logic pd = 1'b1;
    logic [2:0] sel = 3'd1;
    logic osc_out;

    rcdc_model model (.pd(pd), .sel(sel), .osc_out(osc_out));

    int edges = 0;
    real edge_ns;

    always @(posedge osc_out) begin
        edge_ns = $realtime;
        $display("edge_ns = %.6f", edge_ns);
        edges++;
        if (edges == 6) $finish;
    end

    initial begin
        #100.5;
        pd = 1'b0;
        #100000;
        $fatal(1, "model_period_tb: %0d edges in 100 us, 6 expected", edges);
    end

endmodule
