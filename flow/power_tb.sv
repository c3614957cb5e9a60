`timescale 1ns/1ps

// Routed lpw_control and lpw_model at +light=AMPS, dumping one conversion from sleep to +vcd=FILE
module power_tb;

    localparam realtime PERIOD = 125.0;
    localparam int POWER_UP_CYCLES = 8;
    localparam int SLEEP_CYCLES = 40;

    // start falls this many clocks after edge 0, so the channel sleeps after the result
    localparam int START_CYCLES = 4;

    // a wake, a reset and a conversion up to the timeout take fewer clocks
    localparam int CLOCK_LIMIT = 160 + 128 + 65536 + 64;

    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        trip;
    logic        rst_sw;
    logic        boost_sw;
    logic        sleep;
    logic [15:0] code;
    logic        valid;
    logic        timeout;
    logic        overrange;
    logic        pw;
    logic        clk_req;

    real   light;
    string vcd_file;

    // System clock, rising edges at 1 ns + k*125 ns, stopped by a latch on its low phase while clk_req is low
    logic phase = 1'b0;
    logic power_up = 1'b1;
    logic clock_on;
    wire  clk = phase && clock_on;

    initial begin
        #1;
        forever begin
            phase = 1'b1;
            #(PERIOD / 2);
            phase = 1'b0;
            #(PERIOD / 2);
        end
    end

    always_latch begin
        if (!phase) clock_on = power_up || clk_req === 1'b1;
    end

    lpw_control dut (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .code(code),
        .valid(valid), .timeout(timeout), .overrange(overrange), .pw(pw), .clk_req(clk_req)
    );

    lpw_model model (.rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .trip(trip));

    // Clock guard
    int clocks = 0;

    always @(posedge clk) begin
        clocks++;
        if (clocks > 2 * CLOCK_LIMIT)
            $fatal(1, "power_tb: no result in %0d clocks", 2 * CLOCK_LIMIT);
    end

    // One conversion from sleep; start changes on the clock's low phase
    task automatic convert(output realtime start_time, output realtime end_time);
        @(negedge phase);
        start = 1'b1;
        start_time = $realtime;
        @(negedge rst_sw);
        repeat (START_CYCLES) @(negedge phase);
        start = 1'b0;
        @(negedge clk_req);
        end_time = $realtime;
    endtask

    task automatic check_result(input string name);
        real counts;

        counts = model.delta_t_ns / PERIOD;
        if (model.conversions < 1 || valid !== 1'b0 || timeout !== 1'b0 || overrange !== 1'b0
                || sleep !== 1'b1 || rst_sw !== 1'b1 || ^code === 1'bx
                || code < counts - 2.0 || code > counts + 2.0)
            $fatal(1, "power_tb: %s: code %0d for delta_t %0.1f ns, valid %b timeout %b overrange %b sleep %b rst_sw %b",
                   name, code, model.delta_t_ns, valid, timeout, overrange, sleep, rst_sw);
    endtask

    realtime start_time;
    realtime end_time;
    int      trips;
    int      asleep_clocks;

    initial begin
        if (!$value$plusargs("light=%f", light))
            $fatal(1, "power_tb: no +light=AMPS");
        if (!$value$plusargs("vcd=%s", vcd_file))
            $fatal(1, "power_tb: no +vcd=FILE");
        model.light_a = light;

        // Power-up: a real falling edge of rst_n, with the clock running until the
        // reset synchroniser has released
        #20;
        rst_n = 1'b0;
        repeat (POWER_UP_CYCLES) @(negedge phase);
        rst_n = 1'b1;
        repeat (POWER_UP_CYCLES) @(negedge phase);
        power_up = 1'b0;
        if (clk_req !== 1'b0 || sleep !== 1'b1)
            $fatal(1, "power_tb: after power-up clk_req is %b and sleep %b", clk_req, sleep);

        convert(start_time, end_time);
        check_result("first conversion");
        asleep_clocks = clocks;
        repeat (SLEEP_CYCLES) @(negedge phase);
        if (clocks != asleep_clocks)
            $fatal(1, "power_tb: clk ran asleep with clk_req %b", clk_req);

        // The dump opens at start's rise and closes at clk_req's fall.
        $dumpfile(vcd_file);
        trips = model.conversions;
        fork
            convert(start_time, end_time);
            begin
                @(posedge start);
                $dumpvars(0, dut);
            end
        join
        $dumpflush;
        check_result("conversion from sleep");
        if (model.conversions != trips + 1)
            $fatal(1, "power_tb: the model tripped %0d times in the window", model.conversions - trips);

        $display("code = %0d", code);
        $display("delta_t_ns = %.3f", model.delta_t_ns);
        $display("window_start_ns = %.3f", start_time);
        $display("window_end_ns = %.3f", end_time);
        $display("window_ns = %.3f", end_time - start_time);
        $finish;
    end

endmodule
