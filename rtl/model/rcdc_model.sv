// Real-number model of the oscillator core for logic benches. The picked
// branch's node decays exponentially towards the driven end of its resistor,
// keeps going through the trip point for the loop delay, and then steps by
// about a·AVDD as D and E swap. Every value comes from the characterisation
// of one corner (+model_params=PATH), and the sensors from +sensor0= to
// +sensor5= or set_sensor.
//
// One half period, with V_inf the node's asymptote and tau its time constant:
//   tau_0         (R + R_E) C_total, R_E = R_up in the rising half, R_dn in the falling
//   tau           tau_0 / 2 + sqrt(tau_0^2 / 4 + R_D C_couple^2 (R + R_E)),
//                 about tau_0 + a R_D C_couple, R_D being D's driver
//   V_inf         AVDD + I_leak (R + R_up) rising, I_leak (R + R_dn) falling
//   node          v(t) = V_inf + (v0 - V_inf) exp(-(t - t0) / tau)
//   crossing      t_x = t0 + tau ln((V_inf - v0) / (V_inf - x AVDD))
//   slope there   s = |V_inf - x AVDD| / tau
//   loop delay    d = d_low + (d_high - d_low) ln(s / s_low) / ln(s_high / s_low)
//   swap          at t_x + d the node moves by a times D's jump
// with a = C_couple / C_total. D's driver carries the node's displacement
// current, so D sits off its rail by R_D C_couple dv/dt:
//   D = rail - R_D C_couple (v - V_inf) / tau
// and the swap solves v' = v + a (D'(v') - D(v)) for the node after it.
// Capacitive branch: C_couple = C + C_couple_extra, C_total = C +
// C_total_extra, R = the timing resistor. Resistive branch: C_couple and
// C_total fixed, R = the sensor.

`timescale 1ns / 1fs

module rcdc_model (
    input  logic       pd,
    input  logic [2:0] sel,
    output logic       osc_out
);

    // characterised parameters, SI units
    real avdd;
    real trip_ratio;
    real rise_slope_low, rise_delay_low, rise_slope_high, rise_delay_high;
    real fall_slope_low, fall_delay_low, fall_slope_high, fall_delay_high;
    real r_up, r_down;          // E's drivers
    real r_d_up, r_d_down;      // D's drivers
    real r_timing;
    real cap_couple_extra, cap_total_extra;
    real res_couple, res_total;
    real node_leakage;

    // C0 to C2 in farads, R0 to R2 in ohms
    real sensor [0:5];
    event sensor_changed;

    // longest single wait; a later event is waited for in parts
    localparam real LONGEST_WAIT = 1.0e-3;

    task automatic set_sensor(input int index, input real value);
        if (index < 0 || index > 5) begin
            $fatal(1, "rcdc_model: set_sensor index %0d is not 0 to 5", index);
        end
        sensor[index] = (value > 0.0) ? value : 0.0;
        ->sensor_changed;
    endtask

    // parameter file

    function automatic string without_comment(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") return line.substr(0, i - 1);
        end
        return line;
    endfunction

    function automatic bit assign_parameter(input string name, input real value);
        if (name == "avdd") avdd = value;
        else if (name == "trip_ratio") trip_ratio = value;
        else if (name == "rise_slope_low") rise_slope_low = value;
        else if (name == "rise_delay_low") rise_delay_low = value;
        else if (name == "rise_slope_high") rise_slope_high = value;
        else if (name == "rise_delay_high") rise_delay_high = value;
        else if (name == "fall_slope_low") fall_slope_low = value;
        else if (name == "fall_delay_low") fall_delay_low = value;
        else if (name == "fall_slope_high") fall_slope_high = value;
        else if (name == "fall_delay_high") fall_delay_high = value;
        else if (name == "r_up") r_up = value;
        else if (name == "r_down") r_down = value;
        else if (name == "r_d_up") r_d_up = value;
        else if (name == "r_d_down") r_d_down = value;
        else if (name == "r_timing") r_timing = value;
        else if (name == "cap_couple_extra") cap_couple_extra = value;
        else if (name == "cap_total_extra") cap_total_extra = value;
        else if (name == "res_couple") res_couple = value;
        else if (name == "res_total") res_total = value;
        else if (name == "node_leakage") node_leakage = value;
        else return 1'b0;
        return 1'b1;
    endfunction

    localparam int PARAMETER_COUNT = 20;

    task automatic load_parameters();
        string path, line, name;
        /* verilator lint_off UNUSEDSIGNAL */
        string word, extra;    // only counted
        /* verilator lint_on UNUSEDSIGNAL */
        int handle, fields, found;
        real value;
        if (!$value$plusargs("model_params=%s", path)) begin
            $fatal(1, "rcdc_model: no +model_params=PATH");
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $fatal(1, "rcdc_model: cannot open %s", path);
        end
        found = 0;
        while ($fgets(line, handle) != 0) begin
            line = without_comment(line);
            name = "";
            fields = $sscanf(line, "%s %g", name, value);
            if (name == "") continue;
            // a third field is a mistake too
            if (fields != 2 || $sscanf(line, "%s %s %s", word, word, extra) == 3) begin
                $fatal(1, "rcdc_model: %s: not a name and a value: %s", path, line);
            end
            if (!assign_parameter(name, value)) begin
                $fatal(1, "rcdc_model: %s: unknown parameter %s", path, name);
            end
            found++;
        end
        $fclose(handle);
        if (found != PARAMETER_COUNT) begin
            $fatal(1, "rcdc_model: %s holds %0d parameters, %0d needed", path, found, PARAMETER_COUNT);
        end
        if (rise_slope_low <= 0.0 || rise_slope_high <= rise_slope_low
                || fall_slope_low <= 0.0 || fall_slope_high <= fall_slope_low) begin
            $fatal(1, "rcdc_model: %s: each half needs two rising slopes, low below high", path);
        end
    endtask

    task automatic load_sensors();
        real value;
        for (int index = 0; index < 3; index++) sensor[index] = 10e-12;
        for (int index = 3; index < 6; index++) sensor[index] = 20e3;
        for (int index = 0; index < 6; index++) begin
            if ($value$plusargs($sformatf("sensor%0d=%%g", index), value)) begin
                sensor[index] = (value > 0.0) ? value : 0.0;
            end
        end
    endtask

    // branch of the present code

    real resistance;    // between E and the node, drivers excluded
    real cap_couple;
    real cap_total;

    task automatic branch_values(input logic [2:0] code);
        if (code < 3) begin
            resistance = r_timing;
            cap_couple = sensor[code] + cap_couple_extra;
            cap_total = sensor[code] + cap_total_extra;
        end else begin
            resistance = sensor[code];
            cap_couple = res_couple;
            cap_total = res_total;
        end
    endtask

    // node state

    typedef enum {PARKED, RISING, FALLING} half_t;
    half_t half;
    bit    tripped;          // crossed the trip point, the loop delay running
    real   node;             // volts at node_time
    real   node_time;        // seconds
    real   node_final;       // V_inf of the present half
    real   node_tau;         // tau of the present half
    real   d_rail;           // D's rail in the present half
    real   d_gain;           // R_D C_couple / tau: D's offset per volt of v - V_inf
    real   event_time;       // crossing or swap, seconds; negative for none
    // $realtime rounds to whole units inside an expression in Verilator, so
    // it is copied here first
    real   now;              // ns

    task automatic advance(input real time_s);
        if (node_tau > 0.0) begin
            node = node_final + (node - node_final) * $exp(-(time_s - node_time) / node_tau);
        end else begin
            node = node_final;
        end
        node_time = time_s;
    endtask

    // asymptote and time constant of the half; parked is both ends low
    task automatic start_half(input half_t next);
        real e_driver, d_driver, tau_0;
        half = next;
        tripped = 1'b0;
        e_driver = (next == RISING) ? r_up : r_down;
        d_driver = (next == FALLING) ? r_d_up : r_d_down;
        tau_0 = (resistance + e_driver) * cap_total;
        node_tau = tau_0 / 2.0 + $sqrt(tau_0 * tau_0 / 4.0
                                       + d_driver * cap_couple * cap_couple * (resistance + e_driver));
        node_final = node_leakage * (resistance + e_driver) + ((next == RISING) ? avdd : 0.0);
        d_rail = (next == FALLING) ? avdd : 0.0;
        d_gain = (node_tau > 0.0) ? d_driver * cap_couple / node_tau : 0.0;
    endtask

    // D jumps to its new rail, and the node follows by a times the jump
    task automatic change_half(input half_t next);
        real d_before, a;
        d_before = d_rail - d_gain * (node - node_final);
        start_half(next);
        a = (cap_total > 0.0) ? cap_couple / cap_total : 0.0;
        node = (node + a * (d_rail - d_before) + a * d_gain * node_final) / (1.0 + a * d_gain);
    endtask

    // linear in log slope between the two characterised slopes, and never
    // below half the shorter delay, which also bounds the edge rate
    function automatic real loop_delay(input half_t which, input real slope);
        real slope_low, slope_high, delay_low, delay_high, delay, floor;
        if (which == RISING) begin
            slope_low = rise_slope_low;   delay_low = rise_delay_low;
            slope_high = rise_slope_high; delay_high = rise_delay_high;
        end else begin
            slope_low = fall_slope_low;   delay_low = fall_delay_low;
            slope_high = fall_slope_high; delay_high = fall_delay_high;
        end
        delay = delay_low + (delay_high - delay_low)
                * $ln(slope / slope_low) / $ln(slope_high / slope_low);
        floor = 0.5 * ((delay_low < delay_high) ? delay_low : delay_high);
        return (delay > floor) ? delay : floor;
    endfunction

    // crossing time of the present half from node at node_time; negative for never
    function automatic real crossing_time();
        real trip;
        trip = trip_ratio * avdd;
        if (half == RISING) begin
            if (node >= trip) return node_time;
            if (node_final <= trip) return -1.0;
        end else begin
            if (node <= trip) return node_time;
            if (node_final >= trip) return -1.0;
        end
        return node_time + node_tau * $ln((node_final - node) / (node_final - trip));
    endfunction

    task automatic plan_event();
        if (half == PARKED) event_time = -1.0;
        else if (!tripped) event_time = crossing_time();
    endtask

    // crossing: the loop delay starts at the slope the node has there
    task automatic trip_now();
        real slope;
        advance(event_time);
        slope = ((node_final > node) ? node_final - node : node - node_final)
                / ((node_tau > 1.0e-18) ? node_tau : 1.0e-18);
        tripped = 1'b1;
        event_time = event_time + loop_delay(half, slope);
    endtask

    // swap: D and E change over
    task automatic swap_now();
        advance(event_time);
        if (half == RISING) begin
            osc_out = 1'b1;
            change_half(FALLING);
        end else begin
            osc_out = 1'b0;
            change_half(RISING);
        end
        plan_event();
    endtask

    // pd, sel and the sensors
    task automatic follow_inputs(input logic [2:0] code_before);
        logic running;
        bit keep_tripped;
        real keep_event;
        running = (pd === 1'b0) && (sel < 3'd6);
        now = $realtime;
        advance(now * 1.0e-9);
        if (sel !== code_before) begin
            // another branch, whose node sat parked at ground
            osc_out = 1'b0;
            node = 0.0;
            branch_values((sel < 3'd6) ? sel : 3'd0);
            start_half(PARKED);
        end
        if (!running) begin
            // a high D falls with pd and takes the node down with it
            osc_out = 1'b0;
            if (half != PARKED) change_half(PARKED);
        end else if (half == PARKED) begin
            // release: E rises at once
            branch_values(sel);
            change_half(RISING);
        end else begin
            // a sensor changed: the same half with new values, and a loop
            // delay already running keeps its end
            keep_tripped = tripped;
            keep_event = event_time;
            branch_values(sel);
            start_half(half);
            tripped = keep_tripped;
            if (tripped) begin
                event_time = keep_event;
                return;
            end
        end
        plan_event();
    endtask

    initial begin : oscillator
        logic [2:0] code;
        bit timed_out;
        real wait_s;
        load_parameters();
        load_sensors();
        osc_out = 1'b0;
        node = 0.0;
        node_time = 0.0;
        branch_values(3'd0);
        start_half(PARKED);
        code = sel;
        follow_inputs(code);
        forever begin
            code = sel;
            timed_out = 1'b0;
            if (event_time < 0.0) begin
                @(pd or sel or sensor_changed);
            end else begin
                now = $realtime;
                wait_s = event_time - now * 1.0e-9;
                if (wait_s > LONGEST_WAIT) wait_s = LONGEST_WAIT;
                if (wait_s < 0.0) wait_s = 0.0;
                // a crossing can be due at once
                /* verilator lint_off ZERODLY */
                fork
                    begin
                        #(wait_s * 1.0e9);
                        timed_out = 1'b1;
                    end
                    @(pd or sel or sensor_changed);
                join_any
                disable fork;
                /* verilator lint_on ZERODLY */
            end
            now = $realtime;
            if (timed_out && now * 1.0e-9 >= event_time - 1.0e-15) begin
                if (tripped) swap_now();
                else trip_now();
            end else if (!timed_out) begin
                follow_inputs(code);
            end
        end
    end

endmodule
