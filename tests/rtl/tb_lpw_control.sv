`timescale 1ns/1ps

// Testbench for lpw_control
module tb_lpw_control;

    localparam realtime PERIOD = 125.0;
    localparam int RESET_CYCLES = 128;
    localparam int SHORT_RESET_CYCLES = 16;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Clock
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Main instance
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        trip = 1'b0;
    logic        rst_sw;
    logic        boost_sw;
    logic [15:0] code;
    logic        valid;
    logic        timeout;
    logic        overrange;
    logic        pw;

    lpw_control dut (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .rst_sw(rst_sw), .boost_sw(boost_sw), .code(code),
        .valid(valid), .timeout(timeout), .overrange(overrange), .pw(pw)
    );

    // Short-reset instance for the timeout case
    logic        short_rst_n = 1'b0;
    logic        short_start = 1'b0;
    logic        short_trip = 1'b0;
    logic        short_rst_sw;
    logic        short_boost_sw;
    logic [15:0] short_code;
    logic        short_valid;
    logic        short_timeout;
    logic        short_overrange;
    logic        short_pw;

    lpw_control #(.RESET_CYCLES(SHORT_RESET_CYCLES)) short_dut (
        .clk(clk), .rst_n(short_rst_n), .start(short_start), .trip(short_trip),
        .rst_sw(short_rst_sw), .boost_sw(short_boost_sw), .code(short_code),
        .valid(short_valid), .timeout(short_timeout), .overrange(short_overrange), .pw(short_pw)
    );

    // Known outputs once rst_n has been applied
    // Icarus reports $isunknown as true for any operand wider than 32 bits,
    // so the XOR reduction is compared with x instead.
    bit watch_unknown = 1'b0;
    int unknown_samples = 0;

    always @(negedge clk) begin
        if (watch_unknown && (^{rst_sw, boost_sw, code, valid, timeout, pw,
                                short_rst_sw, short_boost_sw, short_code,
                                short_valid, short_timeout, short_pw}) === 1'bx)
            unknown_samples++;
    end

    // Edge order
    realtime rst_sw_fall = 0.0;
    int order_errors = 0;
    int order_checks = 0;

    always @(negedge rst_sw) rst_sw_fall = $realtime;

    always @(negedge boost_sw) begin
        order_checks++;
        if (rst_sw !== 1'b0 || $realtime - rst_sw_fall != PERIOD) begin
            order_errors++;
            $display("FAIL at %0t: boost_sw fell %0t after rst_sw",
                     $realtime, $realtime - rst_sw_fall);
        end
    end

    always @(posedge rst_sw) begin
        #1;
        if (boost_sw !== 1'b1) begin
            order_errors++;
            $display("FAIL at %0t: rst_sw rose without boost_sw", $realtime);
        end
    end

    // Expected code for a trip rising delay after edge 0. Two flops of synchroniser
    // and the registered capture put code between 1 and 2 counts above delay / PERIOD.
    function automatic int expected_code(input realtime delay);
        int edges;
        edges = int'($ceil(delay / PERIOD));
        return edges + 1;
    endfunction

    // One conversion with a scripted trip
    realtime edge0;
    realtime valid_time;
    realtime pw_rise;
    realtime pw_fall;
    realtime rst_sw_rise;
    bit      full_reset = 1'b0;

    always @(posedge pw) pw_rise = $realtime;
    always @(negedge pw) pw_fall = $realtime;
    always @(posedge rst_sw) rst_sw_rise = $realtime;
    always @(posedge valid) valid_time = $realtime;

    task automatic convert(input realtime delay, input bit reset_level,
                           input realtime glitch_start, input realtime glitch_end,
                           input string name);
        int expected;
        expected = expected_code(delay);

        trip = reset_level;
        @(negedge rst_sw);
        edge0 = $realtime;
        if (full_reset)
            check(edge0 - rst_sw_rise == RESET_CYCLES * PERIOD,
                  $sformatf("%s: reset lasted %0t", name, edge0 - rst_sw_rise));

        // Detector model after the switch opens
        fork
            begin
                if (reset_level) begin
                    #(glitch_end) trip = 1'b0;
                end else if (glitch_end > glitch_start) begin
                    #(glitch_start) trip = 1'b1;
                    #(glitch_end - glitch_start) trip = 1'b0;
                end
            end
        join_none
        #(delay) trip = 1'b1;
        check(valid_time < edge0, {name, ": no capture before trip"});

        @(posedge valid);
        #1;
        check(code == expected, $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(timeout == 1'b0, {name, ": timeout clear"});
        check(pw_rise == edge0, {name, ": pw rises at edge 0"});
        check(pw == 1'b0 && pw_fall == valid_time, {name, ": pw falls with valid"});
        @(posedge clk);
        #1;
        check(valid == 1'b0, {name, ": valid lasts one cycle"});
        check(code == expected, {name, ": code held"});
    endtask

    realtime delays [8] = '{20037.0, 2001.0, 2030.0, 2062.5, 2100.0, 2124.0, 1300.0, 1010.0};
    realtime release_time;
    realtime stop_time;
    realtime restart_time;
    realtime short_edge0;
    realtime short_valid_time;

    always @(posedge short_valid) short_valid_time = $realtime;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power-on reset
        #(3.3 * PERIOD);
        watch_unknown = 1'b1;
        #(2.1 * PERIOD);
        check(rst_sw === 1'b1 && boost_sw === 1'b1, "switches closed in reset");
        check(code === 16'd0 && valid === 1'b0 && timeout === 1'b0 && pw === 1'b0,
              "results cleared in reset");
        rst_n = 1'b1;
        start = 1'b1;

        // Normal conversions with trip low through reset
        convert(delays[0], 1'b0, 0.0, 0.0, "first after rst_n");
        full_reset = 1'b1;
        foreach (delays[i])
            convert(delays[i], 1'b0, 0.0, 0.0, $sformatf("delay %0.1f ns", delays[i]));

        // Trip high through reset and for 100 ns after edge 0
        convert(5061.0, 1'b1, 0.0, 100.0, "trip high in reset");

        // Trip high through reset and across edge 1
        convert(5061.0, 1'b1, 0.0, 190.0, "trip high until 190 ns");

        // Glitch on vc between edges 0 and 1
        convert(5061.0, 1'b0, 90.0, 170.0, "glitch 90 to 170 ns");

        // Late glitch still inside the blanking
        convert(5061.0, 1'b0, 300.0, 800.0, "glitch 300 to 800 ns");

        // One low sample must not arm the capture
        convert(5061.0, 1'b0, 950.0, 1050.0, "glitch 950 to 1050 ns");

        // rst_n asserted mid-conversion, away from a clock edge
        trip = 1'b0;
        @(negedge rst_sw);
        #(3000.0 + 17.0);
        rst_n = 1'b0;
        #1;
        check(rst_sw === 1'b1 && boost_sw === 1'b1, "rst_n closes the switches at once");
        check(code === 16'd0 && valid === 1'b0 && timeout === 1'b0 && pw === 1'b0,
              "rst_n clears the results at once");
        #(5.0 * PERIOD);
        rst_n = 1'b1;
        release_time = $realtime;
        #(3.0 * PERIOD);
        check(rst_sw === 1'b1 && pw === 1'b0, "reset holds after rst_n release");
        full_reset = 1'b0;
        convert(3003.0, 1'b0, 0.0, 0.0, "after rst_n");

        // Reset release passes two flops before the reset count starts
        check(edge0 - release_time > (RESET_CYCLES + 1) * PERIOD &&
              edge0 - release_time <= (RESET_CYCLES + 2) * PERIOD,
              $sformatf("edge 0 %0t after rst_n release", edge0 - release_time));

        // start low keeps the front end in reset
        full_reset = 1'b1;
        fork
            convert(4000.0, 1'b0, 0.0, 0.0, "last with start high");
            begin
                @(negedge rst_sw);
                #(1000.0) start = 1'b0;
            end
        join
        stop_time = $realtime;
        #(2.0 * RESET_CYCLES * PERIOD);
        check(rst_sw === 1'b1 && boost_sw === 1'b1 && pw === 1'b0, "idle while start is low");
        check(valid_time < stop_time, "no result while idle");
        full_reset = 1'b0;
        start = 1'b1;
        restart_time = $realtime;
        fork
            convert(4000.0, 1'b0, 0.0, 0.0, "after idle");
            begin
                @(negedge rst_sw);
                check($realtime - restart_time <= PERIOD,
                      "conversion starts one clock after start");
            end
        join

        // Timeout with trip never rising
        short_trip = 1'b0;
        short_rst_n = 1'b1;
        short_start = 1'b1;
        @(negedge short_rst_sw);
        short_edge0 = $realtime;
        @(posedge short_valid);
        #1;
        check(short_timeout === 1'b1, "timeout set");
        check(short_code === 16'hFFFF, $sformatf("timeout code %0d", short_code));
        check(short_valid_time - short_edge0 == 65536 * PERIOD,
              $sformatf("timeout after %0t", short_valid_time - short_edge0));
        check(short_rst_sw === 1'b1 && short_pw === 1'b0, "timeout ends the conversion");

        // Timeout holds until the next result
        @(negedge short_rst_sw);
        #(1010.0) short_trip = 1'b1;
        #(200.0);
        check(short_timeout === 1'b1 && short_code === 16'hFFFF, "timeout held during next conversion");
        @(posedge short_valid);
        #1;
        check(short_timeout === 1'b0, "timeout cleared by next result");
        check(short_code == expected_code(1010.0), $sformatf("code after timeout %0d", short_code));

        #(10.0 * PERIOD);
        check(order_checks > 10 && order_errors == 0,
              $sformatf("boost_sw falls one clock after rst_sw (%0d checks)", order_checks));
        check(unknown_samples == 0, $sformatf("outputs known (%0d unknown samples)", unknown_samples));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

    // Watchdog
    initial begin
        #20ms;
        $display("FAIL: watchdog");
        failed++;
        $display("%0d passed, %0d failed", passed, failed);
        $fatal(1);
    end

endmodule
