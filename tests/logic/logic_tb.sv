`timescale 1ns / 1fs

module logic_tb;

    localparam real CLOCK_FIRST = 10.0;
    localparam real CLOCK_PERIOD = 20.0;
    localparam int  WINDOW = 5000;
    localparam int  READY_TIMEOUT = 20000;

    // status codes of the sequencer
    localparam logic [2:0] OK            = 3'd0;
    localparam logic [2:0] NO_EDGES      = 3'd1;
    localparam logic [2:0] TOO_FAST      = 3'd2;
    localparam logic [2:0] OUT_OF_RANGE  = 3'd3;
    localparam logic [2:0] NO_CONVERSION = 3'd4;
    localparam logic [2:0] ABORTED       = 3'd5;
    // any status but OK, where the model stands in for a physical stop
    localparam logic [2:0] ANY_BAD       = 3'd7;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        request = 1'b0;
    logic [2:0]  branch = 3'd0;
    logic        power_down = 1'b0;
    logic [12:0] window_cycles = 13'(WINDOW);
    logic        busy;
    logic        ready;
    logic [2:0]  status;
    logic [15:0] n_periods;
    logic [15:0] n_clocks;
    logic        pd;
    logic [2:0]  sel;

    // osc_out from the model, or from the bench where an edge must sit on a
    // given cycle or the rate must exceed what the model gives
    logic model_osc;
    logic drive_osc = 1'b0;
    logic bench_osc = 1'b0;
    logic osc_out;

    assign osc_out = drive_osc ? bench_osc : model_osc;

    rcdc_model model (
        .pd     (pd),
        .sel    (sel),
        .osc_out(model_osc)
    );

    rcdc_logic dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .request      (request),
        .branch       (branch),
        .power_down   (power_down),
        .window_cycles(window_cycles),
        .busy         (busy),
        .ready        (ready),
        .status       (status),
        .n_periods    (n_periods),
        .n_clocks     (n_clocks),
        .osc_out      (osc_out),
        .pd           (pd),
        .sel          (sel)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(string name, logic condition);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %.1f ns", name, $realtime);
        end
    endtask

    // Each case states what it checks, and a case with any failed check,
    // the monitors' included, is listed as a miss at the end.
    int    cases = 0;
    string case_name = "";
    int    case_failed_before = 0;
    string misses[$];

    task automatic case_end();
        if (case_name != "" && failed > case_failed_before)
            misses.push_back(case_name);
        case_name = "";
    endtask

    task automatic case_begin(string name, string what);
        case_end();
        cases++;
        case_name = name;
        case_failed_before = failed;
        $display("case %0d, %s: checks %s", cases, name, what);
    endtask

    function automatic string status_name(logic [2:0] code);
        case (code)
            OK:            return "OK";
            NO_EDGES:      return "NO_EDGES";
            TOO_FAST:      return "TOO_FAST";
            OUT_OF_RANGE:  return "OUT_OF_RANGE";
            NO_CONVERSION: return "NO_CONVERSION";
            ABORTED:       return "ABORTED";
            default:       return $sformatf("%b", code);
        endcase
    endfunction

    // clock edges and cycles
    function automatic int clock_after(real t);
        return $rtoi($floor((t - CLOCK_FIRST) / CLOCK_PERIOD)) + 1;
    endfunction

    function automatic int clock_at(real t);
        return $rtoi($floor((t - CLOCK_FIRST) / CLOCK_PERIOD + 0.5));
    endfunction

    function automatic real clock_time(int k);
        return CLOCK_FIRST + CLOCK_PERIOD * k;
    endfunction

    // sequencer monitors
    real pd_rise_time = 0.0;
    real pd_fall_time = 0.0;
    real sel_time = 0.0;
    int  releases = 0;

    always @(posedge pd) pd_rise_time = $realtime;
    always @(posedge rst_n) pd_rise_time = $realtime;

    always @(sel) begin
        sel_time = $realtime;
        if (rst_n === 1'b1)
            check("sel moves only in power-down", pd === 1'b1);
    end

    always @(negedge pd) begin
        releases++;
        pd_fall_time = $realtime;
        check($sformatf("release %0d: 10 us of sleep before it (%.0f ns)", releases,
                        pd_fall_time - pd_rise_time),
              pd_fall_time - pd_rise_time >= 10000.0);
        check($sformatf("release %0d: sel settled 40 ns before it", releases),
              pd_fall_time - sel_time >= 40.0);
        check($sformatf("release %0d: a branch picked", releases), sel < 3'd6);
        check($sformatf("release %0d: edge divider cleared (%0d)", releases, dut.osc_divider),
              dut.osc_divider === 4'd0);
    end

    // edges as the counter sees them
    real edges[$];

    always @(posedge osc_out) edges.push_back($realtime);

    // Counts that the counter's sampling rules give for the recorded edges:
    // the release is the clock edge after pd fell, and an edge between clock
    // edges k-1 and k is acted on at k+2.
    int expected_periods;
    int expected_clocks;
    int expected_last_cycle;

    task automatic expect_counts(int window);
        int release_index;
        int cycle;
        int count;
        int first_cycle;
        release_index = clock_at(pd_fall_time) + 1;
        count = 0;
        first_cycle = 0;
        expected_last_cycle = 0;
        foreach (edges[i]) begin
            cycle = clock_after(edges[i]) + 2 - release_index;
            if (cycle >= 1 && cycle <= window) begin
                count++;
                if (count == 2)
                    first_cycle = cycle;
                expected_last_cycle = cycle;
            end
        end
        expected_periods = (count >= 2) ? count - 2 : 0;
        expected_clocks = (count >= 2) ? expected_last_cycle - first_cycle : 0;
    endtask

    // one request, to its results
    int count_error;
    int count_error_max = 0;

    task automatic convert(string name, logic [2:0] code, logic [2:0] want, bit released = 1'b1,
                           bit own_case = 1'b1);
        int waited;
        int window;
        int releases_before;
        int period_error;
        int clock_error;

        if (own_case) begin
            string wanted;
            string counts;
            string releasing;
            wanted = status_name(want);
            if (want == ANY_BAD)
                wanted = "not OK";
            counts = "zero counts";
            if (want == OK)
                counts = "counts of the sampled edges";
            releasing = "one release";
            if (code >= 3'd6 || !released)
                releasing = "no release";
            case_begin(name, $sformatf("status %s, %s, %s", wanted, counts, releasing));
        end
        @(negedge clk);
        check({name, ": idle before the request"}, busy === 1'b0);
        branch = code;
        window = window_cycles;
        releases_before = releases;
        edges = {};
        request = 1'b1;
        @(negedge clk);
        request = 1'b0;
        check({name, ": busy after the request"}, busy === 1'b1 && ready === 1'b0);

        waited = 0;
        while (ready !== 1'b1 && waited < READY_TIMEOUT) begin
            @(negedge clk);
            waited++;
        end
        check({name, ": results within the time-out"}, ready === 1'b1);
        check({name, ": powered down with the results"}, pd === 1'b1 && busy === 1'b0);
        if (want == ANY_BAD)
            check({name, $sformatf(": status %s, expected not OK", status_name(status))},
                  status !== OK && ^status !== 1'bx);
        else
            check({name, $sformatf(": status %s, expected %s", status_name(status), status_name(want))},
                  status === want);

        count_error = 0;
        if (want == OK) begin
            expect_counts(window);
            period_error = int'(n_periods) - expected_periods;
            clock_error = int'(n_clocks) - expected_clocks;
            if (period_error < 0) period_error = -period_error;
            if (clock_error < 0) clock_error = -clock_error;
            count_error = (period_error > clock_error) ? period_error : clock_error;
            check({name, ": counts within one of the sampled edges"}, count_error <= 1);
            $display("  %s: %s, n_periods %0d (expected %0d), n_clocks %0d (expected %0d)",
                     name, status_name(status), n_periods, expected_periods,
                     n_clocks, expected_clocks);
        end else begin
            check({name, ": zero counts with a bad status"}, n_periods === 16'd0 && n_clocks === 16'd0);
            $display("  %s: %s, n_periods %0d, n_clocks %0d, %0d edges (counter read %0d, %0d)",
                     name, status_name(status), n_periods, n_clocks, edges.size(),
                     dut.counted_periods, dut.counted_clocks);
        end

        if (code >= 3'd6 || !released)
            check({name, ": no release"}, releases == releases_before);
        else
            check({name, ": one release"}, releases == releases_before + 1);
    endtask

    // bench pulses at offsets from the release clock edge, until pd rises
    real pulses[$];

    task automatic square(real first, real period, real stop);
        pulses = {};
        for (real t = first; t < stop; t += period)
            pulses.push_back(t);
    endtask

    task automatic drive_pulses(real high);
        real release_time;
        @(negedge pd);
        release_time = $realtime + CLOCK_PERIOD;
        foreach (pulses[i]) begin
            if (release_time + pulses[i] > $realtime)
                #(release_time + pulses[i] - $realtime);
            if (pd === 1'b1)
                break;
            bench_osc = 1'b1;
            #(high);
            bench_osc = 1'b0;
        end
    endtask

    task automatic convert_pulses(string name, logic [2:0] code, logic [2:0] want, real high,
                                  bit own_case = 1'b1);
        drive_osc = 1'b1;
        bench_osc = 1'b0;
        fork
            convert(name, code, want, 1'b1, own_case);
            drive_pulses(high);
        join
        drive_osc = 1'b0;
    endtask

    task automatic wait_ready_edge();
        int waited = 0;
        @(negedge clk);
        while (ready !== 1'b0 && waited < READY_TIMEOUT) begin
            @(negedge clk);
            waited++;
        end
        while (ready !== 1'b1 && waited < READY_TIMEOUT) begin
            @(negedge clk);
            waited++;
        end
        check("results within the time-out", ready === 1'b1);
    endtask

    // a hung bench prints no end line, which the run script fails
    initial begin
        #20_000_000;
        $display("logic_tb: time-out at %.1f ns", $realtime);
        $finish;
    end

    task automatic sensor(int index, real value);
        model.set_sensor(index, value);
    endtask

    task automatic capacitive_count(string name, int index, real farads);
        sensor(index, farads);
        convert(name, 3'(index), OK);
        if (count_error > count_error_max)
            count_error_max = count_error;
        sensor(index, 10e-12);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #44 rst_n = 1'b1;

        // counts at the ends and the middle of the capacitive range
        capacitive_count("C1 5 pF", 1, 5e-12);
        capacitive_count("C1 10 pF", 1, 10e-12);
        capacitive_count("C1 50 pF", 1, 50e-12);
        $display("count_error_max = %0d", count_error_max);

        // the other branches, valid
        sensor(0, 20e-12);
        convert("C0 20 pF", 3'd0, OK);
        sensor(2, 30e-12);
        convert("C2 30 pF", 3'd2, OK);
        sensor(3, 8.2e3);
        convert("R0 8.2 kOhm", 3'd3, OK);
        sensor(4, 64e3);
        convert("R1 64 kOhm", 3'd4, OK);
        sensor(5, 20e3);
        convert("R2 20 kOhm", 3'd5, OK);

        // the least window, and shorter ones, which must not release
        window_cycles = 13'd500;
        convert("C1 10 pF, least window of 500 cycles", 3'd1, OK);
        window_cycles = 13'd499;
        convert("C1 10 pF, 499 cycles", 3'd1, NO_CONVERSION, 1'b0);
        window_cycles = 13'd31;
        convert("C1 10 pF, 31 cycles", 3'd1, NO_CONVERSION, 1'b0);
        window_cycles = 13'd0;
        convert("C1 10 pF, 0 cycles", 3'd1, NO_CONVERSION, 1'b0);

        // A train at the too-fast threshold's step: 16 divider toggles read
        // TOO_FAST and 15 do not, so a divider that kept its count from the
        // last window gives a verdict that depends on history.
        window_cycles = 13'd500;
        case_begin("eight trains at the too-fast step",
                   "127 edges 70 ns apart in 500-cycle windows, eight times, read one status that is not OK");
        begin
            logic [2:0] first;
            bit same;
            same = 1'b1;
            for (int train = 1; train <= 8; train++) begin
                square(103.3, 70.0, 8960.0);
                convert_pulses($sformatf("train %0d", train), 3'd4, ANY_BAD, 21.0, 1'b0);
                if (train == 1)
                    first = status;
                else if (status !== first)
                    same = 1'b0;
            end
            check($sformatf("eight trains: every status %s", status_name(first)), same);
        end
        window_cycles = 13'(WINDOW);

        // last edge acted on in cycle 4999, 5000 and 5001
        for (int last = 4999; last <= 5001; last++) begin
            square(503.5, 1000.0, 99000.0);
            pulses.push_back(CLOCK_PERIOD * (last - 2) - 7.0);
            convert_pulses($sformatf("last edge in cycle %0d", last), 3'd0, OK, 25.0);
            if (last <= WINDOW)
                check($sformatf("last edge in cycle %0d: counted", last),
                      expected_last_cycle == last);
            else
                check($sformatf("last edge in cycle %0d: not counted", last),
                      expected_last_cycle < WINDOW && expected_last_cycle > WINDOW - 100);
        end

        // codes 6 and 7
        convert("code 6", 3'd6, NO_CONVERSION);
        convert("code 7", 3'd7, NO_CONVERSION);

        // power_down during a window, then a whole window again
        fork
            convert("power_down during a window", 3'd1, ABORTED);
            begin
                @(negedge pd);
                #50003.0;
                power_down = 1'b1;
                @(posedge clk);
                @(posedge clk);
                #1;
                check("power_down: pd high within two clock edges", pd === 1'b1);
                repeat (20) @(posedge clk);
                power_down = 1'b0;
            end
        join
        convert("C1 10 pF after an abort", 3'd1, OK);

        // power_down while the request waits out the sleep
        fork
            convert("power_down before the release", 3'd2, ABORTED, 1'b0);
            begin
                repeat (30) @(posedge clk);
                power_down = 1'b1;
            end
        join
        power_down = 1'b0;

        // a request under power_down, after a valid result
        case_begin("request under power_down",
                   "after C1's OK, a request for R1 with power_down high clears ready on the next clock, reads ABORTED with zero counts and no release, and holds that for 700 clocks after power_down falls");
        convert("C1 10 pF before power_down", 3'd1, OK, 1'b1, 1'b0);
        @(negedge clk);
        power_down = 1'b1;
        convert("R1 under power_down", 3'd4, ABORTED, 1'b0, 1'b0);
        power_down = 1'b0;
        begin
            bit held;
            held = 1'b1;
            repeat (700) begin
                @(negedge clk);
                if (!(ready === 1'b1 && busy === 1'b0 && pd === 1'b1 && status === ABORTED
                      && n_periods === 16'd0 && n_clocks === 16'd0))
                    held = 1'b0;
            end
            check("request under power_down: ABORTED and zero counts held 700 clocks after power_down fell", held);
        end

        // no edges: open and shorted sensors stop the oscillator
        sensor(3, 1e15);
        convert("R0 open", 3'd3, NO_EDGES);
        sensor(3, 20e3);
        sensor(0, 1e-6);
        convert("C0 shorted", 3'd0, NO_EDGES);
        sensor(0, 10e-12);
        // The model runs a shorted resistor at its loop delays, where the
        // circuit stops.
        sensor(3, 0.0);
        convert("R0 shorted", 3'd3, ANY_BAD);
        sensor(3, 20e3);
        pulses = {};
        convert_pulses("osc_out stuck low", 3'd4, NO_EDGES, 25.0);

        // periods count from the second edge, so two edges are no period
        case_begin("two edges in the window", "exactly two edges 1 us apart read NO_EDGES with zero counts");
        pulses = {503.5, 1503.5};
        convert_pulses("two edges", 3'd1, NO_EDGES, 25.0, 1'b0);
        case_begin("three edges in the window", "three edges 1 us apart read OK with one period of 50 clocks");
        pulses = {503.5, 1503.5, 2503.5};
        convert_pulses("three edges", 3'd1, OK, 25.0, 1'b0);
        check("three edges: one period of 50 clocks", n_periods === 16'd1 && n_clocks === 16'd50);
        drive_osc = 1'b1;
        bench_osc = 1'b1;
        convert("osc_out stuck high", 3'd4, NO_EDGES);
        drive_osc = 1'b0;

        // too fast: a near short, and a rate whose alias looks valid
        sensor(4, 300.0);
        convert("R1 300 Ohm", 3'd4, TOO_FAST);
        sensor(4, 20e3);
        square(3.3, 21.0, 101000.0);
        convert_pulses("21 ns, alias of 420 ns", 3'd4, TOO_FAST, 7.0);
        square(3.3, 70.0, 101000.0);
        convert_pulses("70 ns", 3'd5, TOO_FAST, 21.0);

        // out of range
        sensor(1, 0.0);
        convert("C1 open", 3'd1, OUT_OF_RANGE);
        sensor(1, 150e-12);
        convert("C1 150 pF", 3'd1, OUT_OF_RANGE);
        sensor(1, 10e-12);
        sensor(5, 3e3);
        convert("R2 3 kOhm", 3'd5, OUT_OF_RANGE);
        sensor(5, 150e3);
        convert("R2 150 kOhm", 3'd5, OUT_OF_RANGE);
        sensor(5, 20e3);
        square(3.3, 100.0, 101000.0);
        convert_pulses("100 ns on a resistive branch", 3'd5, OUT_OF_RANGE, 30.0);

        // a request held high: back-to-back conversions keep their sleep,
        // and ready lasts one clock
        case_begin("request held high",
                   "two back-to-back conversions of C1, each with ready for one clock at status OK with counts, then busy with status NO_CONVERSION and zero counts on the next clock");
        @(negedge clk);
        branch = 3'd1;
        request = 1'b1;
        for (int conversion = 1; conversion <= 2; conversion++) begin
            wait_ready_edge();
            check($sformatf("held request, conversion %0d: status OK with counts", conversion),
                  status === OK && n_periods !== 16'd0);
            @(negedge clk);
            check($sformatf("held request, conversion %0d: next clock busy, NO_CONVERSION, zero counts (status %s, %0d periods)",
                            conversion, status_name(status), n_periods),
                  ready === 1'b0 && busy === 1'b1 && status === NO_CONVERSION
                  && n_periods === 16'd0 && n_clocks === 16'd0);
        end
        request = 1'b0;
        repeat (2) @(negedge clk);
        if (busy === 1'b1)
            wait_ready_edge();

        case_end();
        $display("%0d cases, %0d missed", cases, misses.size());
        foreach (misses[i])
            $display("missed: %s", misses[i]);
        $display("%0d checks passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("logic_tb: end");
        $finish;
    end

endmodule
