`timescale 1ns/1ps

// Self-checking testbench of lpw_control driving the behavioural model of the channel
module tb_logic;

    localparam realtime PERIOD = 125.0;
    localparam int RESET_CYCLES = 128;
    localparam int BOOST_CYCLES = 40;
    localparam int WAKE_CYCLES = 160;
    localparam int COUNT_MAX = 65535;
    localparam realtime TIME_TOLERANCE = 0.01;
    localparam realtime EDGE_MARGIN = 0.005;
    localparam real SCRIPTED_LIGHT = 5.0e-12;
    localparam real DARK_LIGHT = 5.0e-12;
    localparam real BRIGHT_LIGHT = 5.0e-6;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input realtime a, input realtime b);
        return (a - b < TIME_TOLERANCE) && (b - a < TIME_TOLERANCE);
    endfunction

    // Cases
    string case_name = "";
    int    case_checks = 0;
    int    case_failures = 0;

    task automatic end_case();
        if (case_name.len() == 0) return;
        if (checks == case_checks) begin
            failures++;
            $display("FAIL at %0t: %s: the case made no checks", $realtime, case_name);
        end
        $display("case %s: %0d checks, %0d failed", case_name, checks - case_checks, failures - case_failures);
        case_name = "";
    endtask

    task automatic begin_case(input string name);
        end_case();
        case_name = name;
        case_checks = checks;
        case_failures = failures;
    endtask

    // Clock, stopped by a latch gate while clk_req is low, as the system may do
    logic ref_clk = 1'b0;
    always #(PERIOD / 2) ref_clk = ~ref_clk;

    logic clk_req;
    bit   clock_free = 1'b0;
    logic clock_enable;

    always_latch begin
        if (!ref_clk) clock_enable = clk_req || clock_free;
    end

    wire clk = ref_clk && clock_enable;

    // The model's trip count is taken at each clock edge, ahead of the switch edges that
    // the edge sets off, so a trip that rst_sw's fall itself reports belongs to that conversion.
    int      clock_edges = 0;
    realtime clock_edge_time = -1.0;
    int      trips_at_edge = 0;

    always @(posedge clk) begin
        clock_edges++;
        clock_edge_time = $realtime;
        trips_at_edge = model.conversions;
    end

    // Controls
    logic rst_n;
    logic start = 1'b0;

    // Trip is the model's, with bench pulses laid over it
    logic model_trip;
    logic pulse_high = 1'b0;
    logic pulse_low = 1'b0;
    wire  trip = (model_trip || pulse_high) && !pulse_low;

    logic        rst_sw;
    logic        boost_sw;
    logic        sleep;
    logic [15:0] code;
    logic        valid;
    logic        timeout;
    logic        overrange;
    logic        pw;

    lpw_control #(
        .RESET_CYCLES(RESET_CYCLES), .BOOST_CYCLES(BOOST_CYCLES), .WAKE_CYCLES(WAKE_CYCLES)
    ) control (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .code(code),
        .valid(valid), .timeout(timeout), .overrange(overrange), .pw(pw), .clk_req(clk_req)
    );

    lpw_model model (.rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .trip(model_trip));

    // Unknown outputs, from the first assertion of rst_n to the end
    // Icarus reports $isunknown as true for any operand wider than 32 bits,
    // so the XOR reduction is compared with x instead.
    bit  watch_unknown = 1'b0;
    wire [23:0] outputs = {rst_sw, boost_sw, sleep, code, valid, timeout, overrange, pw, clk_req};

    always @(outputs or negedge ref_clk) begin
        if (watch_unknown && (^outputs) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN at %0t: rst_sw boost_sw sleep code valid timeout overrange pw clk_req %b %b %b %b %b %b %b %b %b",
                         $realtime, rst_sw, boost_sw, sleep, code, valid, timeout, overrange, pw, clk_req);
        end
    end

    // Switch order: rst_sw rises first, boost_sw rises for the last BOOST_CYCLES of the
    // reset, rst_sw opens at edge 0 and boost_sw falls one clock later at edge 1. Going to
    // sleep may end the boost window early, and nothing else may.
    realtime rst_sw_fall = -1.0;
    realtime rst_sw_rise = -1.0;
    realtime boost_sw_fall = -1.0;
    realtime boost_sw_rise = -1.0;
    realtime sleep_fall = -1.0;
    realtime sleep_rise = -1.0;
    int      rst_sw_falls = 0;
    int      boost_sw_falls = 0;
    int      sleep_boost_falls = 0;

    // The reset begins when rst_sw rises after a result, or at the end of a wake.
    function automatic realtime reset_begin();
        return (sleep_fall > rst_sw_rise) ? sleep_fall + WAKE_CYCLES * PERIOD : rst_sw_rise;
    endfunction

    always @(negedge rst_sw) begin
        rst_sw_fall = $realtime;
        rst_sw_falls++;
        check(boost_sw === 1'b1 && sleep === 1'b0 && near(rst_sw_fall - boost_sw_rise, BOOST_CYCLES * PERIOD),
              $sformatf("rst_sw fell %0t after boost_sw rose, with boost_sw %b and sleep %b",
                        rst_sw_fall - boost_sw_rise, boost_sw, sleep));
        #(PERIOD + 0.001);
        if (rst_sw === 1'b0)
            check(boost_sw === 1'b0 && near(boost_sw_fall - rst_sw_fall, PERIOD),
                  $sformatf("boost_sw did not fall one clock after rst_sw fell at %0t", rst_sw_fall));
    end

    // The power-up's fall from x is not counted.
    always @(negedge boost_sw) begin
        boost_sw_fall = $realtime;
        #0.001;
        if (boost_sw_rise >= 0.0 && sleep === 1'b1 && near(sleep_rise, boost_sw_fall)) begin
            sleep_boost_falls++;
            check(rst_sw === 1'b1, "boost_sw fell into sleep with the switch open");
        end else if (boost_sw_rise >= 0.0) begin
            boost_sw_falls++;
            check(rst_sw === 1'b0 && near(boost_sw_fall - rst_sw_fall, PERIOD)
                  && near(boost_sw_fall - boost_sw_rise, (BOOST_CYCLES + 1) * PERIOD),
                  $sformatf("boost_sw fell %0t after rst_sw and %0t after it rose, with rst_sw %b",
                            boost_sw_fall - rst_sw_fall, boost_sw_fall - boost_sw_rise, rst_sw));
        end
    end

    always @(posedge rst_sw) begin
        rst_sw_rise = $realtime;
        #0.001;
        check(boost_sw === 1'b0 && !near(boost_sw_rise, rst_sw_rise),
              $sformatf("rst_sw rose at %0t with boost_sw %b", rst_sw_rise, boost_sw));
    end

    always @(posedge boost_sw) begin
        boost_sw_rise = $realtime;
        #0.001;
        check(rst_sw === 1'b1 && sleep === 1'b0
              && near(boost_sw_rise - reset_begin(), (RESET_CYCLES - BOOST_CYCLES) * PERIOD),
              $sformatf("boost_sw rose %0t into the reset, with rst_sw %b and sleep %b",
                        boost_sw_rise - reset_begin(), rst_sw, sleep));
    end

    // Asleep, the switch is closed and the legs are off
    always @(posedge sleep) sleep_rise = $realtime;

    always @(negedge sleep) sleep_fall = $realtime;

    always @(sleep or rst_sw or boost_sw) begin
        #0.001;
        if (watch_unknown && sleep === 1'b1)
            check(rst_sw === 1'b1 && boost_sw === 1'b0,
                  $sformatf("asleep with rst_sw %b and boost_sw %b", rst_sw, boost_sw));
    end

    // clk_req is high while start is, while the channel is awake and while a result is out
    realtime clk_req_fall = -1.0;

    always @(negedge clk_req) clk_req_fall = $realtime;

    always @(start or sleep or valid or clk_req) begin
        #0.001;
        if (watch_unknown)
            check(clk_req === (start || !sleep || valid),
                  $sformatf("clk_req %b with start %b, sleep %b and valid %b", clk_req, start, sleep, valid));
    end

    // Event times
    realtime pw_rise = -1.0;
    realtime pw_fall = -1.0;
    realtime valid_time = -1.0;
    realtime trip_rise = -1.0;
    int      results = 0;

    always @(posedge pw) pw_rise = $realtime;
    always @(negedge pw) pw_fall = $realtime;
    always @(posedge model_trip) trip_rise = $realtime;

    always @(posedge valid) begin
        valid_time = $realtime;
        results++;
    end

    // The stopped counter holds a result until the next edge 0 clears it
    bit          hold_armed = 1'b0;
    logic [15:0] held_code;
    int          held_changes;
    int          code_changes = 0;
    realtime     code_change_time = -1.0;

    always @(code) begin
        if ($realtime != code_change_time) code_changes++;
        code_change_time = $realtime;
    end

    always @(negedge rst_n) hold_armed = 1'b0;

    // One conversion
    // edge0 is the clock edge at which rst_sw falls, and bench_delay how much later it falls.
    realtime edge0;
    realtime bench_delay;
    int      edge0_edges;
    int      trips_before;
    int      results_before;

    task automatic await_edge0(input bit full_reset, input string name);
        @(negedge rst_sw);
        edge0 = clock_edge_time;
        bench_delay = $realtime - edge0;
        edge0_edges = clock_edges;
        trips_before = trips_at_edge;
        results_before = results;
        check(bench_delay >= 0.0 && bench_delay < 1.0,
              $sformatf("%s: rst_sw fell %0t after its clock edge", name, bench_delay));
        if (full_reset)
            check(near(edge0 - rst_sw_rise, RESET_CYCLES * PERIOD),
                  $sformatf("%s: reset lasted %0t", name, edge0 - rst_sw_rise));
        else
            check(sleep_fall > rst_sw_rise && near(edge0 - sleep_fall, (WAKE_CYCLES + RESET_CYCLES) * PERIOD),
                  $sformatf("%s: edge 0 %0t after the wake began", name, edge0 - sleep_fall));
        #0.001;
        check(pw === 1'b1 && near(pw_rise, edge0), {name, ": pw rises at edge 0"});
        check(code === 16'd0, $sformatf("%s: code %0d at edge 0, expected 0", name, code));
        if (hold_armed)
            check(code_changes == held_changes + (held_code != 16'd0 ? 1 : 0),
                  $sformatf("%s: code changed %0d times from the last result (code %0d) to edge 0, expected once at edge 0",
                            name, code_changes - held_changes, held_code));
        hold_armed = 1'b0;
    endtask

    // The count runs from edge 2, so a conversion that ends at edge k shows code k - 3,
    // whether it ends in a capture, over-range or a timeout.
    task automatic await_result(input string name);
        logic [15:0] result;

        @(posedge valid);
        #1;
        result = code;
        check(near(valid_time - edge0, (result + 3) * PERIOD) && clock_edges - edge0_edges == result + 3,
              $sformatf("%s: code %0d at %0t and %0d clock edges after edge 0",
                        name, result, valid_time - edge0, clock_edges - edge0_edges));
        check(pw === 1'b0 && near(pw_fall, valid_time), {name, ": pw falls with valid"});
        if (start)
            check(rst_sw === 1'b1 && boost_sw === 1'b0 && sleep === 1'b0, {name, ": reset follows the result"});
        else
            check(rst_sw === 1'b1 && boost_sw === 1'b0 && sleep === 1'b1 && near(sleep_rise, valid_time),
                  {name, ": asleep from the result on, with start low"});
        check(clk_req === 1'b1, {name, ": clk_req high while the result is out"});

        @(posedge clk);
        #1;
        check(valid === 1'b0, {name, ": valid lasts one clock"});
        check(code === result, {name, ": code held"});
        if (start)
            check(clk_req === 1'b1, {name, ": clk_req stays high into the next reset"});
        else
            check(clk_req === 1'b0 && near(clk_req_fall, $realtime - 1.0), {name, ": clk_req falls with valid"});
        held_code = result;
        held_changes = code_changes;
        hold_armed = 1'b1;
    endtask

    // A trip t after edge 0 is first sampled high at edge m = ceil(t / PERIOD). Once the capture
    // is armed, it ends the conversion at edge m + 2 with code m - 1, which is floor(t / PERIOD).
    // Before that, m <= 7 ends as over-range at edge 10 and m = 8 at edge 11, and m > 65,536
    // ends as a timeout at edge 65,538.
    task automatic trip_outcome(input realtime t, output int result, output bit bright, output bit late);
        int first;

        if (t <= 0.0)                             first = 0;
        else if (t > (COUNT_MAX + 2) * PERIOD)    first = COUNT_MAX + 2;
        else                                      first = int'($ceil(t / PERIOD));
        bright = first <= 8;
        late = first > COUNT_MAX + 1;
        if (first <= 7)   result = 7;
        else if (bright)  result = 8;
        else if (late)    result = COUNT_MAX;
        else              result = first - 1;
    endtask

    // A trip within EDGE_MARGIN of a sample edge may be taken at that edge or the next, because
    // the bench's 1 ps steps can put both in one time step, so either outcome passes there.
    task automatic check_outcome(input realtime t, input string name);
        int    early_code;
        int    late_code;
        bit    early_bright;
        bit    late_bright;
        bit    early_timeout;
        bit    late_timeout;
        bit    ok;
        string expected;

        trip_outcome(t - EDGE_MARGIN, early_code, early_bright, early_timeout);
        trip_outcome(t + EDGE_MARGIN, late_code, late_bright, late_timeout);
        ok = (code === 16'(early_code) && overrange === early_bright && timeout === early_timeout)
          || (code === 16'(late_code) && overrange === late_bright && timeout === late_timeout);
        expected = $sformatf("code %0d overrange %b timeout %b", early_code, early_bright, early_timeout);
        if (early_code != late_code || early_bright != late_bright)
            expected = {expected, $sformatf(" or code %0d overrange %b timeout %b", late_code, late_bright, late_timeout)};
        check(ok, $sformatf("%s: code %0d overrange %b timeout %b for a trip %0.3f ns after edge 0, expected %s",
                            name, code, overrange, timeout, t, expected));
    endtask

    // Outcome against the model's own delta_t, and the latency from trip to valid
    task automatic check_code(input string name);
        realtime trip_time;
        realtime latency;

        trip_time = model.delta_t_ns + bench_delay;
        check(model.conversions == trips_before + 1, {name, ": the model tripped once"});
        if (model.delta_t_ns > 0.0)
            check(near(trip_rise - edge0, trip_time),
                  $sformatf("%s: trip rose %0t after edge 0, the model's delta_t is %0.3f ns",
                            name, trip_rise - edge0, model.delta_t_ns));
        check_outcome(trip_time, name);
        if (overrange === 1'b0 && timeout === 1'b0) begin
            latency = valid_time - edge0 - trip_time;
            check(latency >= 2.0 * PERIOD - EDGE_MARGIN && latency <= 3.0 * PERIOD + EDGE_MARGIN,
                  $sformatf("%s: valid %0t after trip, expected two to three clocks", name, latency));
        end
    endtask

    task automatic check_result(input int expected, input bit expected_overrange, input string name);
        check(code === 16'(expected) && overrange === expected_overrange && timeout === 1'b0,
              $sformatf("%s: code %0d overrange %b timeout %b, expected code %0d overrange %b timeout 0",
                        name, code, overrange, timeout, expected, expected_overrange));
    endtask

    task automatic check_dark(input string name);
        check(model.conversions == trips_before, {name, ": the model never tripped"});
        check_outcome((COUNT_MAX + 10) * PERIOD, name);
        check(near(valid_time - edge0, (COUNT_MAX + 3) * PERIOD),
              $sformatf("%s: timeout %0t after edge 0", name, valid_time - edge0));
    endtask

    // Light is changed only in reset or asleep, so every conversion sees one level
    task automatic convert(input real light, input string name);
        model.light_a = light;
        await_edge0(1'b1, name);
        await_result(name);
        check_code(name);
    endtask

    // Bench pulses on trip, timed from edge 0
    // They run in their own processes on module variables, because Icarus 13 lets a
    // later call of an automatic task overwrite the arguments that a join_none child
    // of an earlier call still reads.
    realtime pulse_begin;
    realtime pulse_end;
    bit      pulse_polarity;
    realtime scripted_delay;
    event    pulse_armed;
    event    scripted_armed;

    function automatic realtime until_time(input realtime moment);
        return moment > $realtime ? moment - $realtime : 0.0;
    endfunction

    always @(pulse_armed) begin
        #(until_time(edge0 + pulse_begin));
        if (pulse_polarity) pulse_high = 1'b1;
        else                pulse_low = 1'b1;
        #(pulse_end - pulse_begin);
        pulse_high = 1'b0;
        pulse_low = 1'b0;
    end

    always @(scripted_armed) begin
        #(until_time(edge0 + scripted_delay));
        pulse_high = 1'b1;
        @(posedge rst_sw);
        pulse_high = 1'b0;
    end

    task automatic convert_with_pulse(input real light, input realtime begin_at, input realtime end_at,
                                      input bit high, input string name);
        model.light_a = light;
        await_edge0(1'b1, name);
        pulse_begin = begin_at;
        pulse_end = end_at;
        pulse_polarity = high;
        -> pulse_armed;
        await_result(name);
    endtask

    // Scripted trip: a bench pulse from delay after edge 0 to the next reset, in light
    // too faint for the model to trip within the conversion
    task automatic convert_scripted(input realtime delay, input string name);
        model.light_a = SCRIPTED_LIGHT;
        await_edge0(1'b1, name);
        scripted_delay = delay;
        -> scripted_armed;
        await_result(name);
        check(valid_time > edge0 + delay, {name, ": no capture before the trip"});
        check(model.conversions == trips_before, {name, ": the model never tripped"});
        check_outcome(delay, name);
    endtask

    // start comes from the clock's own domain, so it changes on the free clock's falling edge
    task automatic set_start(input logic level);
        @(negedge ref_clk);
        start = level;
    endtask

    task automatic expect_stopped(input realtime duration, input string name);
        int edges;

        edges = clock_edges;
        check(clk_req === 1'b0, $sformatf("%s: clk_req %b", name, clk_req));
        #(duration);
        check(clk_req === 1'b0 && clock_edges == edges,
              $sformatf("%s: %0d clock edges in %0t with clk_req %b", name, clock_edges - edges, duration, clk_req));
    endtask

    // From sleep, start raised and the conversion awaited to its edge 0. The wake begins
    // sync_clocks late when the reset synchroniser has not yet seen a clock since rst_n.
    task automatic start_from_sleep(input int sync_clocks, input string name);
        realtime started;

        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0, {name, ": asleep before start"});
        set_start(1'b1);
        started = $realtime;
        @(posedge clk);
        check(near($realtime - started, PERIOD / 2), {name, ": the clock runs from the first edge after start"});
        #((sync_clocks + WAKE_CYCLES - 0.5) * PERIOD);
        check(sleep === 1'b0 && near(sleep_fall - started, (0.5 + sync_clocks) * PERIOD),
              $sformatf("%s: the wake began %0t after start", name, sleep_fall - started));
        check(rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0,
              $sformatf("%s: half a clock before the end of the wake, rst_sw %b boost_sw %b pw %b",
                        name, rst_sw, boost_sw, pw));
        await_edge0(1'b0, name);
        check(near(edge0 - started, (0.5 + sync_clocks + WAKE_CYCLES + RESET_CYCLES) * PERIOD),
              $sformatf("%s: edge 0 %0t after start", name, edge0 - started));
    endtask

    real     lights [14] = '{100e-12, 150e-12, 237e-12, 316e-12, 562e-12, 1e-9, 1.5e-9,
                             2.37e-9, 3.16e-9, 5.62e-9, 7.5e-9, 10e-9, 3.16e-9, 316e-12};
    real     latency_lights [5] = '{100e-12, 316e-12, 1e-9, 3.16e-9, 10e-9};
    realtime delays [17] = '{20037.0, 2001.0, 2030.0, 2062.5, 2100.0, 2124.0, 2125.0, 1300.0, 1126.0,
                             1010.0, 1000.0, 990.0, 880.0, 875.0, 870.0, 500.0, 10.0};
    realtime release_time;
    realtime stop_time;
    realtime restart_time;
    int      wrong;
    int      edges_before;
    logic [15:0] result;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        model.light_a = 1e-9;

        // Power-up with rst_n asserted
        begin_case("power-up");
        #20.0;
        rst_n = 1'b0;
        #0.001;
        watch_unknown = 1'b1;
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0, "power-up: asleep in reset");
        check(code === 16'd0 && valid === 1'b0 && timeout === 1'b0 && overrange === 1'b0 && pw === 1'b0,
              "power-up: results cleared in reset");
        #(5.0 * PERIOD);
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0, "power-up: sleep holds");
        rst_n = 1'b1;
        expect_stopped(10.0 * PERIOD, "power-up");
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0 && clock_edges == 0,
              "power-up: asleep after rst_n while start is low, and no clock yet");

        // The reset synchroniser has had no clock since rst_n, so the wake begins two clocks late
        begin_case("first conversion from a stopped clock after power-up");
        model.light_a = 1e-9;
        start_from_sleep(2, "first after power-up");
        await_result("first after power-up");
        check_code("first after power-up");

        begin_case("back-to-back conversions over the range");
        foreach (lights[i])
            convert(lights[i], $sformatf("%0.3g A", lights[i]));

        begin_case("code latency against the model's delta_t");
        foreach (latency_lights[i])
            convert(latency_lights[i], $sformatf("latency at %0.3g A", latency_lights[i]));

        // The counter stays at the last code through the reset, restarts from zero at edge 0
        // and counts from edge 2, with its upper bits on the carry of the lower ones
        begin_case("code held by the stopped counter until edge 0");
        model.light_a = 1e-9;
        #(RESET_CYCLES * PERIOD / 2);
        check(rst_sw === 1'b1 && code === held_code, $sformatf("mid-reset: code %0d, expected %0d", code, held_code));
        await_edge0(1'b1, "count from edge 0");
        wrong = 0;
        for (int edge_number = 1; edge_number <= 260; edge_number++) begin
            @(posedge clk);
            #0.001;
            if (code !== 16'(edge_number < 2 ? 0 : edge_number - 2)) begin
                wrong++;
                if (wrong <= 3) $display("count from edge 0: code %0d after edge %0d", code, edge_number);
            end
        end
        check(wrong == 0, $sformatf("count from edge 0: %0d of 260 edges off the count k - 2 after edge k", wrong));
        await_result("count from edge 0");
        check_code("count from edge 0");

        // Dark, then a normal conversion that keeps the flags until its own result
        begin_case("dark (timeout)");
        model.light_a = DARK_LIGHT;
        await_edge0(1'b1, "dark 5 pA");
        await_result("dark 5 pA");
        check_dark("dark 5 pA");
        model.light_a = 1e-9;
        await_edge0(1'b1, "1 nA after dark");
        #(20000.0);
        check(timeout === 1'b1 && overrange === 1'b0,
              "1 nA after dark: flags of the dark result held during the conversion");
        await_result("1 nA after dark");
        check_code("1 nA after dark");

        model.light_a = 2e-12;
        await_edge0(1'b1, "dark 2 pA");
        await_result("dark 2 pA");
        check_dark("dark 2 pA");
        convert(316e-12, "316 pA after dark");

        // Over-range above I_RST: trip is high from edge 0 at any fit of the model
        begin_case("over-range above I_RST");
        model.light_a = BRIGHT_LIGHT;
        await_edge0(1'b1, "5 uA");
        check(model_trip === 1'b1, "5 uA: trip high from edge 0");
        await_result("5 uA");
        check_result(7, 1'b1, "5 uA");
        check_code("5 uA");
        model.light_a = 1e-9;
        await_edge0(1'b1, "1 nA after 5 uA");
        #(20000.0);
        check(overrange === 1'b1 && timeout === 1'b0,
              "1 nA after 5 uA: flags of the over-range result held during the conversion");
        await_result("1 nA after 5 uA");
        check_code("1 nA after 5 uA");

        // Below I_RST and near the over-range boundary the outcome follows the model's trip time
        begin_case("over-range below I_RST");
        convert(200e-9, "200 nA");
        convert(3.16e-9, "3.16 nA after 200 nA");
        convert(120e-9, "120 nA");
        convert(10e-9, "10 nA after 120 nA");

        // Scripted trips at exact delays, either side of the over-range boundary and on
        // sample edges (2125, 1000 and 875 ns), then either side of the timeout
        begin_case("scripted trips");
        foreach (delays[i])
            convert_scripted(delays[i], $sformatf("scripted %0.1f ns", delays[i]));
        convert_scripted((COUNT_MAX + 0.5) * PERIOD, "scripted in the last count");
        check_result(COUNT_MAX, 1'b0, "scripted in the last count");
        convert_scripted((COUNT_MAX + 1.5) * PERIOD, "scripted after the last count");
        check(timeout === 1'b1 && code === 16'(COUNT_MAX), "scripted after the last count: timeout");
        convert(1e-9, "1 nA after scripted trips");

        // Trip high through reset and past edge 0, then the vc glitch across edge 1
        begin_case("trip high in reset and the vc glitch");
        pulse_high = 1'b1;
        convert_with_pulse(1e-9, 0.0, 100.0, 1'b1, "trip high in reset until 100 ns");
        check_code("trip high in reset until 100 ns");
        pulse_high = 1'b1;
        convert_with_pulse(1e-9, 0.0, 190.0, 1'b1, "trip high in reset until 190 ns");
        check_code("trip high in reset until 190 ns");
        convert_with_pulse(1e-9, 90.0, 170.0, 1'b1, "vc glitch 90 to 170 ns");
        check_code("vc glitch 90 to 170 ns");
        convert_with_pulse(1e-9, 300.0, 800.0, 1'b1, "glitch 300 to 800 ns");
        check_code("glitch 300 to 800 ns");

        // Single high samples before arming change nothing, two end the conversion as
        // over-range (edge 10, code 7), and after arming the first is the capture
        begin_case("glitches before and after arming");
        convert_with_pulse(1e-9, 825.0, 925.0, 1'b1, "glitch over edge 7");
        check_code("glitch over edge 7");
        convert_with_pulse(1e-9, 950.0, 1050.0, 1'b1, "glitch over edge 8");
        check_code("glitch over edge 8");
        convert_with_pulse(1e-9, 825.0, 1050.0, 1'b1, "glitch over edges 7 and 8");
        check_result(7, 1'b1, "glitch over edges 7 and 8");
        convert_with_pulse(1e-9, 1075.0, 1175.0, 1'b1, "glitch over edge 9");
        check_result(8, 1'b0, "glitch over edge 9");
        check(model.conversions == trips_before, "glitch over edge 9: the model never tripped");
        convert_with_pulse(1e-9, 1950.0, 2050.0, 1'b1, "glitch over edge 16");
        check_result(15, 1'b0, "glitch over edge 16");
        convert(1e-9, "1 nA after glitches");

        // Single low samples in over-range light do not arm the capture: the conversion
        // ends at edge 11 (code 8) and edge 12 (code 9)
        begin_case("single low samples in over-range light");
        convert_with_pulse(BRIGHT_LIGHT, 825.0, 925.0, 1'b0, "5 uA, low over edge 7");
        check_result(8, 1'b1, "5 uA, low over edge 7");
        convert_with_pulse(BRIGHT_LIGHT, 950.0, 1050.0, 1'b0, "5 uA, low over edge 8");
        check_result(9, 1'b1, "5 uA, low over edge 8");
        convert(562e-12, "562 pA after 5 uA");

        begin_case("start dropped and raised inside a conversion");
        model.light_a = 1e-9;
        await_edge0(1'b1, "start dropped and raised");
        #(40000.0);
        set_start(1'b0);
        #(30000.0);
        set_start(1'b1);
        check(pw === 1'b1 && results_before == results, "start dropped and raised: both inside the conversion");
        await_result("start dropped and raised");
        check_code("start dropped and raised");
        convert(1e-9, "after start dropped and raised");

        // start dropped mid-conversion: the conversion ends, the front end sleeps, clk_req falls
        // and the clock stops, and the code stays until the next conversion's edge 0
        begin_case("idle with the clock stopped, and a start from it");
        model.light_a = 1e-9;
        await_edge0(1'b1, "last before idle");
        #(40000.0);
        set_start(1'b0);
        check(pw === 1'b1 && results == results_before && clk_req === 1'b1,
              "last before idle: start dropped inside the conversion, clk_req still high");
        await_result("last before idle");
        check_code("last before idle");
        stop_time = $realtime;
        expect_stopped(2.0 * RESET_CYCLES * PERIOD, "idle");
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0 && code === held_code,
              "idle: asleep, with the code held");
        check(rst_sw_fall < stop_time && valid_time < stop_time && sleep_rise < stop_time,
              "idle: no wake and no conversion while start is low");
        start_from_sleep(0, "after idle");
        await_result("after idle");
        check_code("after idle");

        // Over-range light while asleep: trip is held low until the wake
        begin_case("sleep and wake");
        model.light_a = 1e-9;
        await_edge0(1'b1, "last before sleep");
        set_start(1'b0);
        await_result("last before sleep");
        check_code("last before sleep");
        model.light_a = BRIGHT_LIGHT;
        expect_stopped(10000.0, "asleep in bright light");
        check(model_trip === 1'b0, "asleep in bright light: trip held low");
        start_from_sleep(0, "5 uA from sleep");
        check(near(trip_rise, sleep_fall), "5 uA from sleep: trip rises as the wake begins");
        set_start(1'b0);
        await_result("5 uA from sleep");
        check_result(7, 1'b1, "5 uA from sleep");
        check_code("5 uA from sleep");
        expect_stopped(10000.0, "asleep after 5 uA");
        model.light_a = 1e-9;
        start_from_sleep(0, "1 nA from sleep");
        set_start(1'b0);
        await_result("1 nA from sleep");
        check_code("1 nA from sleep");

        // start dropped during the wake, and during the reset before and inside the boost window
        begin_case("start dropped in a wake or a reset");
        nap(WAKE_CYCLES / 2, "start dropped in the wake");
        nap(WAKE_CYCLES + 2, "start dropped at the start of the reset");
        nap(WAKE_CYCLES + RESET_CYCLES - BOOST_CYCLES - 1, "start dropped just before the boost window");
        nap(WAKE_CYCLES + RESET_CYCLES - BOOST_CYCLES + 1, "start dropped in the boost window");
        nap(WAKE_CYCLES + RESET_CYCLES - 1, "start dropped a clock before edge 0");

        // start low for one clock in the wake: the channel sleeps for that clock and the
        // wake begins again from its start
        set_start(1'b1);
        #((WAKE_CYCLES / 2 - 0.25) * PERIOD);
        set_start(1'b0);
        set_start(1'b1);
        restart_time = $realtime;
        await_edge0(1'b0, "start low for a clock in the wake");
        check(near(sleep_rise, restart_time - PERIOD / 2) && near(sleep_fall, restart_time + PERIOD / 2),
              $sformatf("start low for a clock in the wake: asleep from %0t to %0t, start raised again at %0t",
                        sleep_rise, sleep_fall, restart_time));
        set_start(1'b0);
        await_result("start low for a clock in the wake");
        check_code("start low for a clock in the wake");
        expect_stopped(10.0 * PERIOD, "after a clock low in the wake");

        // rst_n with the clock stopped clears the code, and the next wake waits for the synchroniser
        begin_case("rst_n during sleep, clock stopped");
        check(code === held_code && code !== 16'd0, "rst_n during sleep: a code held before rst_n");
        rst_n = 1'b0;
        #0.001;
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && clk_req === 1'b0,
              "rst_n during sleep: asleep, clk_req low");
        check(code === 16'd0 && valid === 1'b0 && timeout === 1'b0 && overrange === 1'b0 && pw === 1'b0,
              "rst_n during sleep: results cleared");
        #(10.0 * PERIOD);
        rst_n = 1'b1;
        expect_stopped(10.0 * PERIOD, "after rst_n during sleep");
        model.light_a = 3.16e-9;
        start_from_sleep(2, "after rst_n during sleep");
        set_start(1'b0);
        await_result("after rst_n during sleep");
        check_code("after rst_n during sleep");
        expect_stopped(10.0 * PERIOD, "asleep after rst_n during sleep");

        // A system that keeps the clock running: the synchroniser releases while asleep
        begin_case("rst_n during sleep, clock running");
        clock_free = 1'b1;
        #(5.0 * PERIOD);
        rst_n = 1'b0;
        #0.001;
        check(sleep === 1'b1 && rst_sw === 1'b1 && code === 16'd0 && clk_req === 1'b0,
              "rst_n during sleep, clock running: asleep and cleared");
        #(10.0 * PERIOD);
        rst_n = 1'b1;
        edges_before = clock_edges;
        #(10.0 * PERIOD);
        check(clock_edges - edges_before == 10 && sleep === 1'b1 && rst_sw === 1'b1 && clk_req === 1'b0,
              $sformatf("rst_n during sleep, clock running: %0d clock edges, sleep %b, clk_req %b",
                        clock_edges - edges_before, sleep, clk_req));
        start_from_sleep(0, "after rst_n, clock running");
        set_start(1'b0);
        await_result("after rst_n, clock running");
        check_code("after rst_n, clock running");
        #(3.0 * PERIOD);
        clock_free = 1'b0;
        expect_stopped(10.0 * PERIOD, "clock released");

        // rst_n during a wake puts the channel back to sleep, and the wake begins again in full
        begin_case("rst_n during a wake");
        set_start(1'b1);
        #((WAKE_CYCLES / 2) * PERIOD + 17.0);
        check(sleep === 1'b0 && rst_sw === 1'b1 && boost_sw === 1'b0, "rst_n during a wake: awake before");
        rst_n = 1'b0;
        #0.001;
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && clk_req === 1'b1 && code === 16'd0,
              "rst_n during a wake: asleep at once, clk_req still high with start");
        #(3.0 * PERIOD);
        rst_n = 1'b1;
        release_time = $realtime;
        convert_after_release(release_time, "after rst_n during a wake");

        // rst_n asserted mid-conversion, with an over-range result still shown
        begin_case("rst_n mid-conversion");
        model.light_a = BRIGHT_LIGHT;
        await_edge0(1'b1, "5 uA before rst_n");
        await_result("5 uA before rst_n");
        check_result(7, 1'b1, "5 uA before rst_n");
        model.light_a = 1e-9;
        await_edge0(1'b1, "rst_n mid-conversion");
        interrupt(3000.0 + 17.0, 5.0 * PERIOD, "rst_n mid-conversion");
        release_time = $realtime;
        #(3.0 * PERIOD);
        check(rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0, "rst_n: reset holds after release");
        check(model.conversions == trips_before, "rst_n: the interrupted conversion never tripped");
        convert_after_release(release_time, "after rst_n");

        // rst_n in a dark conversion after a timeout result
        begin_case("rst_n in the dark");
        model.light_a = DARK_LIGHT;
        await_edge0(1'b1, "dark before rst_n");
        await_result("dark before rst_n");
        check_dark("dark before rst_n");
        await_edge0(1'b1, "rst_n in the dark");
        interrupt(100000.0 + 40.0, 2.5 * PERIOD, "rst_n in the dark");
        model.light_a = 5.62e-9;
        await_edge0(1'b0, "5.62 nA after rst_n");
        await_result("5.62 nA after rst_n");
        check_code("5.62 nA after rst_n");
        convert(5.62e-9, "5.62 nA, second after rst_n");

        // Every opening of the switch was followed by the legs turning off, and only the
        // naps in the boost window cut it short
        begin_case("switch edges over the run");
        #(10.0 * PERIOD);
        check(rst_sw_falls > 50 && boost_sw_falls == rst_sw_falls && sleep_boost_falls == 2,
              $sformatf("%0d openings of rst_sw, %0d of boost_sw after them and %0d into sleep",
                        rst_sw_falls, boost_sw_falls, sleep_boost_falls));

        finish_run();
    end

    // After rst_n is released with start high, a full wake and reset come first; the reset
    // synchroniser takes two or three clocks to pass the release on.
    task automatic convert_after_release(input realtime released, input string name);
        await_edge0(1'b0, name);
        check(edge0 - released > (WAKE_CYCLES + RESET_CYCLES + 2) * PERIOD &&
              edge0 - released <= (WAKE_CYCLES + RESET_CYCLES + 3) * PERIOD,
              $sformatf("%s: edge 0 %0t after release", name, edge0 - released));
        await_result(name);
        check_code(name);
    endtask

    // rst_n asserted inside the conversion that has just begun, then released
    task automatic interrupt(input realtime into, input realtime held, input string name);
        #(into);
        check(pw === 1'b1 && results == results_before, {name, ": asserted inside the conversion"});
        rst_n = 1'b0;
        #0.001;
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && clk_req === start,
              {name, ": asleep at once"});
        check(code === 16'd0 && valid === 1'b0 && timeout === 1'b0 && overrange === 1'b0 && pw === 1'b0,
              {name, ": results cleared at once"});
        #(held);
        rst_n = 1'b1;
    endtask

    // From sleep, start raised for a number of clocks and dropped again before edge 0: the
    // channel wakes, goes back to sleep at the first clock without start, stops the clock and
    // never converts. start is dropped a quarter clock after the last of those clocks.
    task automatic nap(input int clocks, input string name);
        int falls_before;
        int results_before_nap;

        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0, {name, ": asleep before"});
        falls_before = rst_sw_falls;
        results_before_nap = results;
        set_start(1'b1);
        #((clocks - 0.25) * PERIOD);
        check(sleep === 1'b0 && rst_sw === 1'b1, {name, ": awake"});
        check(boost_sw === (clocks > WAKE_CYCLES + RESET_CYCLES - BOOST_CYCLES),
              $sformatf("%s: boost_sw %b after %0d clocks", name, boost_sw, clocks));
        set_start(1'b0);
        @(posedge clk);
        #1;
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && near(sleep_rise, $realtime - 1.0),
              {name, ": asleep at the first clock without start"});
        expect_stopped(2.0 * RESET_CYCLES * PERIOD, name);
        check(sleep === 1'b1 && rst_sw_falls == falls_before && results == results_before_nap && pw === 1'b0,
              {name, ": no conversion"});
    endtask

    task automatic finish_run();
        end_case();
        $display("run ended at %0t after %0d conversions", $realtime, rst_sw_falls);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    endtask

    // Watchdog, far beyond the run's own length
    initial begin
        #(200.0e6);
        check(1'b0, "watchdog: the run did not end");
        finish_run();
    end

endmodule
