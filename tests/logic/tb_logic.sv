`timescale 1ns/1ps

// Self-checking testbench of lpw_control driving the behavioural model of the channel
module tb_logic;

    localparam realtime PERIOD = 125.0;
    localparam int RESET_CYCLES = 128;
    localparam int BOOST_CYCLES = 40;
    localparam int WAKE_CYCLES = 160;
    localparam int COUNT_MAX = 65535;
    localparam realtime TIME_TOLERANCE = 0.01;
    localparam real COUNT_TOLERANCE = 1.0e-4;
    localparam real SCRIPTED_LIGHT = 5.0e-12;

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

    // Clock and controls
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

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
        .valid(valid), .timeout(timeout), .overrange(overrange), .pw(pw)
    );

    lpw_model model (.rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .trip(model_trip));

    // Unknown outputs, from the first assertion of rst_n to the end
    // Icarus reports $isunknown as true for any operand wider than 32 bits,
    // so the XOR reduction is compared with x instead.
    bit  watch_unknown = 1'b0;
    wire [22:0] outputs = {rst_sw, boost_sw, sleep, code, valid, timeout, overrange, pw};

    always @(outputs or negedge clk) begin
        if (watch_unknown && (^outputs) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN at %0t: rst_sw boost_sw sleep code valid timeout overrange pw %b %b %b %b %b %b %b %b",
                         $realtime, rst_sw, boost_sw, sleep, code, valid, timeout, overrange, pw);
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

    // Event times
    realtime pw_rise = -1.0;
    realtime pw_fall = -1.0;
    realtime valid_time = -1.0;
    int      results = 0;

    always @(posedge pw) pw_rise = $realtime;
    always @(negedge pw) pw_fall = $realtime;

    always @(posedge valid) begin
        valid_time = $realtime;
        results++;
    end

    // One conversion
    realtime edge0;
    int      trips_before;
    int      results_before;

    task automatic await_edge0(input bit full_reset, input string name);
        @(negedge rst_sw);
        edge0 = $realtime;
        trips_before = model.conversions;
        results_before = results;
        if (full_reset)
            check(near(edge0 - rst_sw_rise, RESET_CYCLES * PERIOD),
                  $sformatf("%s: reset lasted %0t", name, edge0 - rst_sw_rise));
        else
            check(sleep_fall > rst_sw_rise && near(edge0 - sleep_fall, (WAKE_CYCLES + RESET_CYCLES) * PERIOD),
                  $sformatf("%s: edge 0 %0t after the wake began", name, edge0 - sleep_fall));
        #0.001;
        check(pw === 1'b1 && near(pw_rise, edge0), {name, ": pw rises at edge 0"});
    endtask

    // A result appears exactly code + 1 clocks after edge 0, because the finish
    // is registered at the edge whose count goes into code.
    task automatic await_result(input string name);
        logic [15:0] result;

        @(posedge valid);
        #1;
        result = code;
        check(near(valid_time - edge0, (result + 1) * PERIOD),
              $sformatf("%s: code %0d at %0t after edge 0", name, result, valid_time - edge0));
        check(pw === 1'b0 && near(pw_fall, valid_time), {name, ": pw falls with valid"});
        if (start)
            check(rst_sw === 1'b1 && boost_sw === 1'b0 && sleep === 1'b0, {name, ": reset follows the result"});
        else
            check(rst_sw === 1'b1 && boost_sw === 1'b0 && sleep === 1'b1 && near(sleep_rise, valid_time),
                  {name, ": asleep from the result on, with start low"});

        @(posedge clk);
        #1;
        check(valid === 1'b0, {name, ": valid lasts one clock"});
        check(code === result, {name, ": code held"});
    endtask

    // The trip sampled first at edge m reaches trip_sync for the sample at edge m + 2,
    // which loads the count m + 1, so code = ceil(delta_t / PERIOD) + 1. The code
    // therefore exceeds delta_t * 8 MHz by more than 1 and at most 2 counts. A trip
    // that lands on an edge can fall at either end.
    task automatic check_code(input string name);
        real counts;
        real excess;

        counts = model.delta_t_ns / PERIOD;
        excess = code - counts;
        check(model.conversions == trips_before + 1, {name, ": the model tripped once"});
        check(excess >= 1.0 - COUNT_TOLERANCE && excess <= 2.0 + COUNT_TOLERANCE,
              $sformatf("%s: code %0d for delta_t %0.3f ns (%0.4f counts)",
                        name, code, model.delta_t_ns, counts));
        check(timeout === 1'b0 && overrange === 1'b0,
              $sformatf("%s: flags clear (timeout %b, overrange %b)", name, timeout, overrange));
    endtask

    task automatic check_result(input int expected, input bit expected_overrange, input string name);
        check(code === 16'(expected) && overrange === expected_overrange && timeout === 1'b0,
              $sformatf("%s: code %0d overrange %b timeout %b, expected code %0d overrange %b timeout 0",
                        name, code, overrange, timeout, expected, expected_overrange));
    endtask

    task automatic check_dark(input string name);
        check(code === 16'(COUNT_MAX) && timeout === 1'b1 && overrange === 1'b0,
              $sformatf("%s: code %0d timeout %b overrange %b", name, code, timeout, overrange));
        check(near(valid_time - edge0, (COUNT_MAX + 1) * PERIOD),
              $sformatf("%s: timeout %0t after edge 0", name, valid_time - edge0));
        check(model.conversions == trips_before, {name, ": the model never tripped"});
    endtask

    // Light is changed only in reset, so every conversion sees one level
    task automatic convert(input real light, input string name);
        model.light_a = light;
        await_edge0(1'b1, name);
        await_result(name);
        check_code(name);
    endtask

    // Samples taken before edge 9 are ignored, two low ones arm the capture,
    // two high ones before arming end the conversion as over-range.
    // Over-range light first sampled high at edge m < 9 therefore ends at
    // edge 10 with code 9 when m <= 7, and at edge 11 with code 10 when m = 8.
    task automatic check_bright(input string name);
        int first_edge;

        first_edge = int'($ceil(model.delta_t_ns / PERIOD));
        check(first_edge <= 8, $sformatf("%s: trip at %0.1f ns falls before edge 9",
                                          name, model.delta_t_ns));
        check_result(first_edge <= 7 ? 9 : 10, 1'b1, name);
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
    endtask

    task automatic set_start(input logic level);
        @(negedge clk);
        start = level;
    endtask

    real     lights [14] = '{100e-12, 150e-12, 237e-12, 316e-12, 562e-12, 1e-9, 1.5e-9,
                             2.37e-9, 3.16e-9, 5.62e-9, 7.5e-9, 10e-9, 3.16e-9, 316e-12};
    realtime delays [8] = '{20037.0, 2001.0, 2030.0, 2062.5, 2100.0, 2124.0, 1300.0, 1010.0};
    realtime release_time;
    realtime stop_time;
    realtime restart_time;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        model.light_a = 1e-9;

        // Power-up with rst_n asserted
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
        #(10.0 * PERIOD);
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0,
              "power-up: asleep after rst_n while start is low");

        // Back-to-back conversions over the range, the first one from the wake after power-up
        model.light_a = 1e-9;
        set_start(1'b1);
        restart_time = $realtime;
        await_edge0(1'b0, "first after power-up");
        check(near(sleep_fall - restart_time, PERIOD / 2) &&
              near(edge0 - restart_time, PERIOD / 2 + (WAKE_CYCLES + RESET_CYCLES) * PERIOD),
              $sformatf("power-up: edge 0 %0t after start", edge0 - restart_time));
        await_result("first after power-up");
        check_code("first after power-up");
        foreach (lights[i])
            convert(lights[i], $sformatf("%0.3g A", lights[i]));

        // Dark, then a normal conversion that keeps the flag until its own result
        model.light_a = 10e-12;
        await_edge0(1'b1, "dark 10 pA");
        await_result("dark 10 pA");
        check_dark("dark 10 pA");
        model.light_a = 1e-9;
        await_edge0(1'b1, "1 nA after dark");
        #(20000.0);
        check(timeout === 1'b1 && code === 16'(COUNT_MAX) && overrange === 1'b0,
              "1 nA after dark: flags of the dark result held during the conversion");
        await_result("1 nA after dark");
        check_code("1 nA after dark");

        model.light_a = 2e-12;
        await_edge0(1'b1, "dark 2 pA");
        await_result("dark 2 pA");
        check_dark("dark 2 pA");
        convert(316e-12, "316 pA after dark");

        // Over-range above I_RST, then a normal conversion
        model.light_a = 2e-6;
        await_edge0(1'b1, "2 uA");
        check(model_trip === 1'b1, "2 uA: trip high from edge 0");
        await_result("2 uA");
        check_result(9, 1'b1, "2 uA");
        model.light_a = 1e-9;
        await_edge0(1'b1, "1 nA after 2 uA");
        #(20000.0);
        check(overrange === 1'b1 && code === 16'd9 && timeout === 1'b0,
              "1 nA after 2 uA: flags of the over-range result held during the conversion");
        await_result("1 nA after 2 uA");
        check_code("1 nA after 2 uA");

        // Over-range below I_RST, tripping before edge 9
        model.light_a = 200e-9;
        await_edge0(1'b1, "200 nA");
        await_result("200 nA");
        check(model.conversions == trips_before + 1, "200 nA: the model tripped once");
        check_bright("200 nA");
        convert(3.16e-9, "3.16 nA after 200 nA");

        // Near the over-range boundary the outcome follows the model's trip time
        model.light_a = 120e-9;
        await_edge0(1'b1, "120 nA");
        await_result("120 nA");
        if (model.delta_t_ns <= 8 * PERIOD) check_bright("120 nA");
        else                                check_code("120 nA");
        convert(10e-9, "10 nA after 120 nA");

        // Scripted trips at exact delays, also either side of the over-range boundary
        foreach (delays[i]) begin
            convert_scripted(delays[i], $sformatf("scripted %0.1f ns", delays[i]));
            check_result(int'($ceil(delays[i] / PERIOD)) + 1, 1'b0,
                         $sformatf("scripted %0.1f ns", delays[i]));
        end
        convert_scripted(870.0, "scripted 870 ns");
        check_result(9, 1'b1, "scripted 870 ns");
        convert_scripted(880.0, "scripted 880 ns");
        check_result(10, 1'b1, "scripted 880 ns");
        convert_scripted(990.0, "scripted 990 ns");
        check_result(10, 1'b1, "scripted 990 ns");
        convert(1e-9, "1 nA after scripted trips");

        // Trip high through reset and past edge 0, then the vc glitch across edge 1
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

        // Single high samples before arming change nothing
        convert_with_pulse(1e-9, 825.0, 925.0, 1'b1, "glitch over edge 7");
        check_code("glitch over edge 7");
        convert_with_pulse(1e-9, 950.0, 1050.0, 1'b1, "glitch over edge 8");
        check_code("glitch over edge 8");

        // Two high samples before arming read as over-range
        convert_with_pulse(1e-9, 825.0, 1050.0, 1'b1, "glitch over edges 7 and 8");
        check_result(9, 1'b1, "glitch over edges 7 and 8");

        // After arming the first high sample is the capture
        convert_with_pulse(1e-9, 1075.0, 1175.0, 1'b1, "glitch over edge 9");
        check_result(10, 1'b0, "glitch over edge 9");
        check(model.conversions == trips_before, "glitch over edge 9: the model never tripped");
        convert_with_pulse(1e-9, 1950.0, 2050.0, 1'b1, "glitch over edge 16");
        check_result(17, 1'b0, "glitch over edge 16");
        convert(1e-9, "1 nA after glitches");

        // Single low samples in over-range light do not arm the capture
        convert_with_pulse(2e-6, 825.0, 925.0, 1'b0, "2 uA, low over edge 7");
        check_result(10, 1'b1, "2 uA, low over edge 7");
        convert_with_pulse(2e-6, 950.0, 1050.0, 1'b0, "2 uA, low over edge 8");
        check_result(11, 1'b1, "2 uA, low over edge 8");
        convert(562e-12, "562 pA after 2 uA");

        // start dropped and raised again inside one conversion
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

        // start dropped mid-conversion: the conversion ends, then the front end sleeps
        model.light_a = 1e-9;
        await_edge0(1'b1, "last before idle");
        #(40000.0);
        set_start(1'b0);
        check(pw === 1'b1 && results == results_before, "last before idle: start dropped inside the conversion");
        await_result("last before idle");
        check_code("last before idle");
        stop_time = $realtime;
        #(2.0 * RESET_CYCLES * PERIOD);
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0, "idle: asleep");
        check(rst_sw_fall < stop_time && valid_time < stop_time && sleep_rise < stop_time,
              "idle: no wake and no conversion while start is low");
        set_start(1'b1);
        restart_time = $realtime;
        await_edge0(1'b0, "after idle");
        check(near(sleep_fall - restart_time, PERIOD / 2) &&
              near(edge0 - restart_time, PERIOD / 2 + (WAKE_CYCLES + RESET_CYCLES) * PERIOD),
              $sformatf("after idle: edge 0 %0t after start", edge0 - restart_time));
        await_result("after idle");
        check_code("after idle");

        // start dropped during the wake, and during the reset before and inside the boost window
        model.light_a = 1e-9;
        await_edge0(1'b1, "last before naps");
        set_start(1'b0);
        await_result("last before naps");
        check_code("last before naps");
        nap(WAKE_CYCLES / 2, "start dropped in the wake");
        nap(WAKE_CYCLES + 2, "start dropped at the start of the reset");
        nap(WAKE_CYCLES + RESET_CYCLES - BOOST_CYCLES - 1, "start dropped just before the boost window");
        nap(WAKE_CYCLES + RESET_CYCLES - BOOST_CYCLES + 1, "start dropped in the boost window");
        nap(WAKE_CYCLES + RESET_CYCLES - 1, "start dropped a clock before edge 0");
        set_start(1'b1);
        restart_time = $realtime;
        await_edge0(1'b0, "after naps");
        check(near(edge0 - restart_time, PERIOD / 2 + (WAKE_CYCLES + RESET_CYCLES) * PERIOD),
              $sformatf("after naps: edge 0 %0t after start", edge0 - restart_time));
        await_result("after naps");
        check_code("after naps");

        // rst_n asserted mid-conversion, with an over-range result still shown
        model.light_a = 2e-6;
        await_edge0(1'b1, "2 uA before rst_n");
        await_result("2 uA before rst_n");
        check_result(9, 1'b1, "2 uA before rst_n");
        model.light_a = 1e-9;
        await_edge0(1'b1, "rst_n mid-conversion");
        interrupt(3000.0 + 17.0, 5.0 * PERIOD, "rst_n mid-conversion");
        release_time = $realtime;
        #(3.0 * PERIOD);
        check(rst_sw === 1'b1 && boost_sw === 1'b0 && pw === 1'b0, "rst_n: reset holds after release");
        check(model.conversions == trips_before, "rst_n: the interrupted conversion never tripped");
        await_edge0(1'b0, "after rst_n");
        check(edge0 - release_time > (WAKE_CYCLES + RESET_CYCLES + 2) * PERIOD &&
              edge0 - release_time <= (WAKE_CYCLES + RESET_CYCLES + 3) * PERIOD,
              $sformatf("after rst_n: edge 0 %0t after release", edge0 - release_time));
        await_result("after rst_n");
        check_code("after rst_n");

        // rst_n in a dark conversion after a timeout result
        model.light_a = 10e-12;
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
        #(10.0 * PERIOD);
        check(rst_sw_falls > 50 && boost_sw_falls == rst_sw_falls && sleep_boost_falls == 2,
              $sformatf("%0d openings of rst_sw, %0d of boost_sw after them and %0d into sleep",
                        rst_sw_falls, boost_sw_falls, sleep_boost_falls));

        finish_run();
    end

    // rst_n asserted inside the conversion that has just begun, then released
    task automatic interrupt(input realtime into, input realtime held, input string name);
        #(into);
        check(pw === 1'b1 && results == results_before, {name, ": asserted inside the conversion"});
        rst_n = 1'b0;
        #0.001;
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0, {name, ": asleep at once"});
        check(code === 16'd0 && valid === 1'b0 && timeout === 1'b0 && overrange === 1'b0 && pw === 1'b0,
              {name, ": results cleared at once"});
        #(held);
        rst_n = 1'b1;
    endtask

    // From sleep, start raised for a number of clocks and dropped again before edge 0: the
    // channel wakes, goes back to sleep at the first clock without start and never converts.
    task automatic nap(input int clocks, input string name);
        int falls_before;
        int results_before_nap;

        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0, {name, ": asleep before"});
        falls_before = rst_sw_falls;
        results_before_nap = results;
        set_start(1'b1);
        #(clocks * PERIOD);
        check(sleep === 1'b0 && rst_sw === 1'b1, {name, ": awake"});
        check(boost_sw === (clocks > WAKE_CYCLES + RESET_CYCLES - BOOST_CYCLES),
              $sformatf("%s: boost_sw %b after %0d clocks", name, boost_sw, clocks));
        set_start(1'b0);
        @(posedge clk);
        #1;
        check(sleep === 1'b1 && rst_sw === 1'b1 && boost_sw === 1'b0 && near(sleep_rise, $realtime - 1.0),
              {name, ": asleep at the first clock without start"});
        #(2.0 * RESET_CYCLES * PERIOD);
        check(sleep === 1'b1 && rst_sw_falls == falls_before && results == results_before_nap && pw === 1'b0,
              {name, ": no conversion"});
    endtask

    task automatic finish_run();
        $display("run ended at %0t after %0d conversions", $realtime, rst_sw_falls);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    endtask

    // Watchdog, far beyond the run's own length
    initial begin
        #(100.0e6);
        check(1'b0, "watchdog: the run did not end");
        finish_run();
    end

endmodule
