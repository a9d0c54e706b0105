`timescale 1ns / 1fs

// Every instance starts with all inputs unknown and makes them known in its
// own order, 100 ns apart and off the clock edges. Outputs are checked from
// 1 ns after reset asserts to the end, through a conversion, a reset in the
// middle of a window and a conversion after it.

module reset_tb;

    localparam real CLOCK_PERIOD = 20.0;
    localparam int  ORDERS = 24;
    localparam int  LOGIC_CASES = ORDERS * 4;
    localparam int  COUNTER_ORDERS = 6;
    localparam int  COUNTER_CASES = COUNTER_ORDERS * 2;

    logic clk = 1'b0;
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int unknowns = 0;
    int finished = 0;

    // slot of event e (0 to events-1) in order number order
    function automatic int slot_of(int order, int events, int e);
        int remaining[$];
        int slots[4];
        int pick;
        int radix;
        for (int i = 0; i < events; i++)
            remaining.push_back(i);
        for (int position = 0; position < events; position++) begin
            radix = events - position;
            pick = order % radix;
            order = order / radix;
            slots[remaining[pick]] = position;
            remaining.delete(pick);
        end
        return slots[e];
    endfunction

    // rcdc_logic: reset release, power_down, request and osc_out in every order
    for (genvar index = 0; index < LOGIC_CASES; index++) begin : logic_case
        localparam int  ORDER = index % ORDERS;
        localparam logic POWER_DOWN_LEVEL = (index / ORDERS) % 2;
        localparam logic REQUEST_LEVEL = (index / ORDERS / 2) % 2;

        logic        rst_n;
        logic        request;
        logic [2:0]  branch;
        logic        power_down;
        logic [12:0] window_cycles;
        logic        osc_out;
        logic        osc_known = 1'b0;
        logic        busy;
        logic        ready;
        logic [2:0]  status;
        logic [15:0] n_periods;
        logic [15:0] n_clocks;
        logic        pd;
        logic [2:0]  sel;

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

        // 1000.6 ns square while released, low in power-down
        initial begin
            osc_out = 1'bx;
            wait (osc_known);
            osc_out = 1'b0;
            forever begin
                #500.3;
                osc_out = (pd === 1'b0) ? ~osc_out : 1'b0;
            end
        end

        logic armed = 1'b0;
        logic [6:0] seen = '0;

        always @(posedge clk or negedge clk) begin
            if (armed) begin
                #1;
                if ($isunknown(pd))        seen[0] = 1'b1;
                if ($isunknown(sel))       seen[1] = 1'b1;
                if ($isunknown(busy))      seen[2] = 1'b1;
                if ($isunknown(ready))     seen[3] = 1'b1;
                if ($isunknown(status))    seen[4] = 1'b1;
                if ($isunknown(n_periods)) seen[5] = 1'b1;
                if ($isunknown(n_clocks))  seen[6] = 1'b1;
            end
        end

        initial begin
            int waited;
            rst_n = 1'bx;
            request = 1'bx;
            branch = 3'bx;
            power_down = 1'bx;
            window_cycles = 13'bx;

            #(3.7 + index * 0.41);
            rst_n = 1'b0;
            #1 armed = 1'b1;

            for (int position = 0; position < 4; position++) begin
                #100.0;
                if (slot_of(ORDER, 4, 0) == position)
                    rst_n = 1'b1;
                if (slot_of(ORDER, 4, 1) == position)
                    power_down = POWER_DOWN_LEVEL;
                if (slot_of(ORDER, 4, 2) == position) begin
                    request = REQUEST_LEVEL;
                    branch = 3'd1;
                    window_cycles = 13'd500;
                end
                if (slot_of(ORDER, 4, 3) == position)
                    osc_known = 1'b1;
            end

            // a conversion, cut by a reset in its window
            #2000.0;
            power_down = 1'b0;
            request = 1'b1;
            branch = 3'd1;
            window_cycles = 13'd500;
            wait (pd === 1'b0);
            #(1500.0 + index * 7.3);
            rst_n = 1'b0;
            #(50.0 + index * 0.7);
            rst_n = 1'b1;

            // and a whole one after it
            waited = 0;
            while (busy !== 1'b1 && waited < 100) begin
                @(posedge clk);
                waited++;
            end
            request = 1'b0;
            waited = 0;
            while (ready !== 1'b1 && waited < 2000) begin
                @(posedge clk);
                waited++;
            end
            if (ready !== 1'b1 || status !== 3'd0) begin
                $display("logic case %0d: no conversion after the reset, ready %b status %b",
                         index, ready, status);
                seen[3] = 1'b1;
            end
            #1000.0;
            armed = 1'b0;
            for (int output_index = 0; output_index < 7; output_index++) begin
                if (seen[output_index]) begin
                    unknowns++;
                    $display("logic case %0d (order %0d, power_down %b, request %b): output %0d unknown",
                             index, ORDER, POWER_DOWN_LEVEL, REQUEST_LEVEL, output_index);
                end
            end
            finished++;
        end
    end

    // rcdc_counter alone: reset release, pd and osc_out in every order
    for (genvar index = 0; index < COUNTER_CASES; index++) begin : counter_case
        localparam int   ORDER = index % COUNTER_ORDERS;
        localparam logic PD_LEVEL = index / COUNTER_ORDERS;

        logic        rst_n;
        logic        pd;
        logic        osc_out;
        logic        osc_known = 1'b0;
        logic [12:0] window_cycles;
        logic [15:0] n_periods;
        logic [15:0] n_clocks;
        logic        done;

        rcdc_counter dut (
            .clk          (clk),
            .rst_n        (rst_n),
            .pd           (pd),
            .osc_out      (osc_out),
            .window_cycles(window_cycles),
            .n_periods    (n_periods),
            .n_clocks     (n_clocks),
            .done         (done)
        );

        initial begin
            osc_out = 1'bx;
            wait (osc_known);
            osc_out = 1'b0;
            forever begin
                #500.3;
                osc_out = (pd === 1'b0) ? ~osc_out : 1'b0;
            end
        end

        logic armed = 1'b0;
        logic [2:0] seen = '0;

        always @(posedge clk or negedge clk) begin
            if (armed) begin
                #1;
                if ($isunknown(n_periods)) seen[0] = 1'b1;
                if ($isunknown(n_clocks))  seen[1] = 1'b1;
                if ($isunknown(done))      seen[2] = 1'b1;
            end
        end

        initial begin
            rst_n = 1'bx;
            pd = 1'bx;
            window_cycles = 13'bx;

            #(5.1 + index * 0.53);
            rst_n = 1'b0;
            #1 armed = 1'b1;

            for (int position = 0; position < 3; position++) begin
                #100.0;
                if (slot_of(ORDER, 3, 0) == position)
                    rst_n = 1'b1;
                if (slot_of(ORDER, 3, 1) == position) begin
                    pd = PD_LEVEL;
                    window_cycles = 13'd200;
                end
                if (slot_of(ORDER, 3, 2) == position)
                    osc_known = 1'b1;
            end

            // power-down, a window cut by reset, a whole window
            #1000.0;
            pd = 1'b1;
            #1000.0;
            pd = 1'b0;
            #(1500.0 + index * 7.3);
            rst_n = 1'b0;
            #(50.0 + index * 0.7);
            rst_n = 1'b1;
            #1000.0;
            pd = 1'b1;
            #1000.0;
            pd = 1'b0;
            #(CLOCK_PERIOD * 220);
            if (done !== 1'b1) begin
                $display("counter case %0d: no done after the reset", index);
                seen[2] = 1'b1;
            end
            armed = 1'b0;
            for (int output_index = 0; output_index < 3; output_index++) begin
                if (seen[output_index]) begin
                    unknowns++;
                    $display("counter case %0d (order %0d, pd %b): output %0d unknown",
                             index, ORDER, PD_LEVEL, output_index);
                end
            end
            finished++;
        end
    end

    initial begin
        wait (finished == LOGIC_CASES + COUNTER_CASES);
        $display("reset cases: %0d of rcdc_logic, %0d of rcdc_counter", LOGIC_CASES, COUNTER_CASES);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_tb: end");
        $finish;
    end

    initial begin
        #5_000_000;
        $display("reset_tb: time-out, %0d of %0d cases finished", finished,
                 LOGIC_CASES + COUNTER_CASES);
        $finish;
    end

endmodule
