// Unit run of the real-number model: the period at 10 pF against the closed
// form of its equations, the first edge after release, no edges in
// power-down or on codes 6 and 7, and bounded edges on shorted and open
// sensors. Needs +model_params=rtl/model/unit_test.params.

`timescale 1ns / 1fs

module rcdc_model_tb;

    logic pd = 1'b1;
    logic [2:0] sel = 3'd1;
    logic osc_out;

    rcdc_model model (.pd(pd), .sel(sel), .osc_out(osc_out));

    // values of unit_test.params
    localparam real AVDD = 1.2;
    localparam real TRIP = 0.8;
    localparam real R_TIMING = 20e3, R_UP = 110.0, R_DOWN = 55.0;
    localparam real R_D_UP = 250.0, R_D_DOWN = 160.0;
    localparam real COUPLE_EXTRA = 5.2e-12, TOTAL_EXTRA = 7.55e-12;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // edges
    int edges = 0;
    real edge_times [$];
    // $realtime copied first: Verilator rounds it inside an expression
    real edge_ns;
    always @(posedge osc_out) begin
        edges++;
        edge_ns = $realtime;
        edge_times.push_back(edge_ns * 1e-9);
    end

    function automatic real delay_of(input real slope, input real slope_low, input real delay_low,
                                     input real slope_high, input real delay_high);
        return delay_low + (delay_high - delay_low) * $ln(slope / slope_low) / $ln(slope_high / slope_low);
    endfunction

    // time constant of a half with D's driver
    function automatic real tau_of(input real r_e, input real r_d, input real cap);
        real tau_0;
        tau_0 = (R_TIMING + r_e) * (cap + TOTAL_EXTRA);
        return tau_0 / 2.0 + $sqrt(tau_0 * tau_0 / 4.0
                                   + r_d * (cap + COUPLE_EXTRA) ** 2 * (R_TIMING + r_e));
    endfunction

    // steady state of the equations in closed form, no leakage
    function automatic real settled_period(input real cap);
        real trip, a, tau_rise, tau_fall, delay_rise, delay_fall, gain_rise, gain_fall;
        real swap, d_before, top, bottom;
        trip = TRIP * AVDD;
        a = (cap + COUPLE_EXTRA) / (cap + TOTAL_EXTRA);
        tau_rise = tau_of(R_UP, R_D_DOWN, cap);
        tau_fall = tau_of(R_DOWN, R_D_UP, cap);
        gain_rise = R_D_DOWN * (cap + COUPLE_EXTRA) / tau_rise;
        gain_fall = R_D_UP * (cap + COUPLE_EXTRA) / tau_fall;
        delay_rise = delay_of((AVDD - trip) / tau_rise, 2e5, 14e-9, 2e6, 10e-9);
        delay_fall = delay_of(trip / tau_fall, 8e5, 11e-9, 8e6, 8e-9);
        // node after each swap
        swap = AVDD + (trip - AVDD) * $exp(-delay_rise / tau_rise);
        d_before = -gain_rise * (swap - AVDD);
        top = (swap + a * (AVDD - d_before)) / (1.0 + a * gain_fall);
        swap = trip * $exp(-delay_fall / tau_fall);
        d_before = AVDD - gain_fall * swap;
        bottom = (swap - a * d_before + a * gain_rise * AVDD) / (1.0 + a * gain_rise);
        return tau_fall * $ln(top / trip) + delay_fall
             + tau_rise * $ln((AVDD - bottom) / (AVDD - trip)) + delay_rise;
    endfunction

    // from a node parked at ground
    function automatic real first_edge(input real cap);
        real trip, a, tau_rise, gain_rise, start;
        trip = TRIP * AVDD;
        a = (cap + COUPLE_EXTRA) / (cap + TOTAL_EXTRA);
        tau_rise = tau_of(R_UP, R_D_DOWN, cap);
        gain_rise = R_D_DOWN * (cap + COUPLE_EXTRA) / tau_rise;
        start = a * gain_rise * AVDD / (1.0 + a * gain_rise);
        return tau_rise * $ln((AVDD - start) / (AVDD - trip))
             + delay_of((AVDD - trip) / tau_rise, 2e5, 14e-9, 2e6, 10e-9);
    endfunction

    real release_time, expected, measured, worst;
    int count;

    initial begin
        // power-down
        #1000;
        check(edges == 0 && osc_out === 1'b0, "no edges and osc_out low in power-down");

        // 10 pF on C1
        release_time = $realtime;
        release_time = release_time * 1e-9;
        pd = 1'b0;
        #8000;
        check(edge_times.size() >= 7, "edges after release at 10 pF");
        expected = first_edge(10e-12);
        measured = edge_times[0] - release_time;
        check(measured > expected - 1e-12 && measured < expected + 1e-12,
              $sformatf("first edge %.4f ns after release, %.4f ns expected", measured * 1e9, expected * 1e9));
        expected = settled_period(10e-12);
        worst = 0.0;
        for (int index = 2; index < edge_times.size(); index++) begin
            measured = edge_times[index] - edge_times[index - 1];
            if (measured - expected > worst) worst = measured - expected;
            if (expected - measured > worst) worst = expected - measured;
        end
        check(worst < 1e-6 * expected,
              $sformatf("period %.4f ns within 1 ppm of %.4f ns", measured * 1e9, expected * 1e9));
        $display("period at 10 pF = %.4f ns, expected %.4f ns", measured * 1e9, expected * 1e9);

        // power-down again
        pd = 1'b1;
        #1;
        check(osc_out === 1'b0, "osc_out low at once in power-down");
        count = edges;
        #20000;
        check(edges == count, "no edges in 20 us of power-down");

        // codes 6 and 7
        for (int code = 6; code < 8; code++) begin
            sel = code[2:0];
            #100;
            pd = 1'b0;
            count = edges;
            #10000;
            check(edges == count && osc_out === 1'b0, $sformatf("no edges on code %0d", code));
            pd = 1'b1;
            #100;
        end

        // shorted capacitor on C0 and resistor on R1: fast edges, bounded
        model.set_sensor(0, 0.0);
        model.set_sensor(4, 0.0);
        for (int code = 0; code < 5; code += 4) begin
            sel = code[2:0];
            #100;
            pd = 1'b0;
            count = edges;
            #2000;
            check(edges > count && edges - count < 200,
                  $sformatf("code %0d, shorted sensor: %0d edges in 2 us", code, edges - count));
            pd = 1'b1;
            #20000;
        end

        // open resistor on R2: no edge
        model.set_sensor(5, 1e15);
        sel = 3'd5;
        #100;
        pd = 1'b0;
        count = edges;
        #10000;
        check(edges == count, "open resistor gives no edges");
        pd = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "rcdc_model_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
