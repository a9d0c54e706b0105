`timescale 1ns / 1ps

module counter_tb;

    localparam real CLOCK_FIRST = 10.0;
    localparam real CLOCK_PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b1;
    logic        osc_out = 1'b0;
    logic [12:0] window_cycles = 13'd5000;
    logic [15:0] n_periods;
    logic [15:0] n_clocks;
    logic        done;

    int passed = 0;
    int failed = 0;

    rcdc_counter dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .osc_out  (osc_out),
        .window_cycles(window_cycles),
        .n_periods(n_periods),
        .n_clocks (n_clocks),
        .done     (done)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // index of the first rising clock edge after t
    function automatic int clock_after(real t);
        return $rtoi($floor((t - CLOCK_FIRST) / CLOCK_PERIOD)) + 1;
    endfunction

    function automatic real clock_time(int k);
        return CLOCK_FIRST + CLOCK_PERIOD * k;
    endfunction

    task automatic check(string name, logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    // outputs may move only on the clock edge at which done rises
    logic [15:0] periods_seen = '0;
    logic [15:0] clocks_seen = '0;
    logic        done_seen = 1'b0;
    int          output_moves = 0;

    always @(posedge clk) begin
        #1;
        if ((n_periods !== periods_seen || n_clocks !== clocks_seen) && !(done && !done_seen))
            output_moves++;
        periods_seen = n_periods;
        clocks_seen = n_clocks;
        done_seen = done;
    end

    real edges[$];

    task automatic square(real first, real period, real stop);
        edges = {};
        for (real t = first; t < stop; t += period)
            edges.push_back(t);
    endtask

    // One conversion: sleep, pd falls 17 ns before clock edge r, rising edges
    // at the times in edges after clock edge r, then compare with the counts
    // that the sampling rules give for those times. window_cycles is set to
    // window in sleep and, when change_to is given, to change_to at change_at
    // from clock edge r. A change before r sets the window, one after it not.
    task automatic conversion(string name, logic start_high, int window = 5000,
                              int change_to = -1, real change_at = 0.0);
        int   length;
        int   release_index;
        real  release_time;
        real  edge_time;
        int   cycle;
        int   count;
        int   first_cycle;
        int   last_cycle;
        int   expected_periods;
        int   expected_clocks;
        logic [15:0] held_periods;
        logic [15:0] held_clocks;

        pd = 1'b1;
        osc_out = start_high;
        window_cycles = 13'(window);
        length = (change_to >= 0 && change_at < 0.0) ? change_to : window;
        repeat (10) @(posedge clk);
        release_index = clock_after($realtime) + 10;
        release_time = clock_time(release_index) - 17.0;

        count = 0;
        first_cycle = 0;
        last_cycle = 0;
        foreach (edges[i]) begin
            edge_time = clock_time(release_index) + edges[i];
            cycle = clock_after(edge_time) + 2 - release_index;
            if (cycle >= 1 && cycle <= length) begin
                count++;
                if (count == 2)
                    first_cycle = cycle;
                last_cycle = cycle;
            end
        end
        expected_periods = (count >= 2) ? count - 2 : 0;
        expected_clocks = (count >= 2) ? last_cycle - first_cycle : 0;

        fork
            begin
                #(release_time - $realtime);
                pd = 1'b0;
            end
            begin
                if (change_to >= 0) begin
                    #(clock_time(release_index) + change_at - $realtime);
                    window_cycles = 13'(change_to);
                end
            end
            begin
                if (start_high && edges.size() > 0) begin
                    #(clock_time(release_index) + edges[0] - 30.0 - $realtime);
                    osc_out = 1'b0;
                end
                foreach (edges[i]) begin
                    #(clock_time(release_index) + edges[i] - $realtime);
                    osc_out = 1'b1;
                    #25;
                    osc_out = 1'b0;
                end
            end
            begin
                while (clock_after($realtime) <= release_index + length - 1)
                    @(posedge clk);
                #1;
                check({name, ": done low before the window's last cycle"}, !done);
                @(posedge clk);
                #1;
                check({name, ": done at the window's last cycle"}, done === 1'b1);
            end
        join

        check({name, ": n_periods"}, n_periods === 16'(expected_periods));
        check({name, ": n_clocks"}, n_clocks === 16'(expected_clocks));
        if (n_periods !== 16'(expected_periods) || n_clocks !== 16'(expected_clocks))
            $display("     %s: n_periods %0d (expected %0d), n_clocks %0d (expected %0d)",
                     name, n_periods, expected_periods, n_clocks, expected_clocks);

        // pd high clears done and keeps the counts
        held_periods = n_periods;
        held_clocks = n_clocks;
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check({name, ": done cleared in sleep"}, done === 1'b0);
        check({name, ": counts held in sleep"},
              n_periods === held_periods && n_clocks === held_clocks);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #4;
        check("reset: outputs known", (^{n_periods, n_clocks, done}) !== 1'bx);
        check("reset: outputs zero", {n_periods, n_clocks, done} === 33'b0);
        rst_n = 1'b1;

        // known square wave, 1234.5 ns, edges never on a clock edge
        square(503.5, 1234.5, 101000.0);
        conversion("square 1234.5 ns", 1'b0);

        // fast square wave, 3.1 clocks
        square(101.3, 62.0, 101000.0);
        conversion("square 62 ns", 1'b0);

        // osc_out already high at release gives no edge there
        square(503.5, 1234.5, 101000.0);
        conversion("high at release", 1'b1);

        // last edge acted on in cycle 4999, 5000 and 5001
        for (int last = 4999; last <= 5001; last++) begin
            square(503.5, 1000.0, 99000.0);
            edges.push_back(CLOCK_PERIOD * (last - 2) - 7.0);
            conversion($sformatf("last edge in cycle %0d", last), 1'b0);
        end

        // fewer than two edges, then exactly two
        edges = {};
        conversion("no edge", 1'b0);
        edges.push_back(503.5);
        conversion("one edge", 1'b0);
        edges.push_back(1737.0);
        conversion("two edges", 1'b0);

        // an edge before release is ignored
        edges.push_front(-75.0);
        edges.push_back(2971.5);
        conversion("edge before release", 1'b0);

        // 1000-cycle window
        square(503.5, 1234.5, 101000.0);
        conversion("1000 cycles, square 1234.5 ns", 1'b0, 1000);
        square(101.3, 62.0, 101000.0);
        conversion("1000 cycles, square 62 ns", 1'b0, 1000);
        for (int last = 999; last <= 1001; last++) begin
            square(503.5, 1000.0, 19000.0);
            edges.push_back(CLOCK_PERIOD * (last - 2) - 7.0);
            conversion($sformatf("1000 cycles, last edge in cycle %0d", last), 1'b0, 1000);
        end

        // window changed in sleep between conversions
        square(503.5, 1234.5, 101000.0);
        conversion("sleep change, 1000 cycles", 1'b0, 1000);
        conversion("sleep change, 3000 cycles", 1'b0, 3000);
        conversion("sleep change, 1000 cycles again", 1'b0, 1000);
        conversion("sleep change, 5000 cycles", 1'b0, 5000);

        // changed during a window: neither longer nor shorter moves its end
        conversion("raised at cycle 500", 1'b0, 1000, 5000, CLOCK_PERIOD * 500 + 3.0);
        conversion("lowered below the cycle at 500", 1'b0, 1000, 200, CLOCK_PERIOD * 500 + 3.0);
        conversion("lowered at cycle 500", 1'b0, 5000, 1000, CLOCK_PERIOD * 500 + 3.0);

        // at the release edge: 3 ns before it sets the window, 3 ns after it not
        conversion("changed 3 ns before release", 1'b0, 5000, 1000, -3.0);
        conversion("changed 3 ns after release", 1'b0, 5000, 1000, 3.0);

        check("outputs move only when done rises", output_moves == 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "counter_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
