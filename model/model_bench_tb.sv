`timescale 1ns/1ps

// lpw_control with lpw_model at a constant light (+light=AMPS), two conversions
module model_bench_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b1;
    logic        trip;
    logic        rst_sw;
    logic        boost_sw;
    logic [15:0] code;
    logic        valid;
    logic        timeout;
    logic        overrange;
    logic        pw;
    logic        sleep;
    logic        clk_req;

    real light;
    int  count;

    lpw_control control (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .code(code),
        .valid(valid), .timeout(timeout), .overrange(overrange), .pw(pw), .clk_req(clk_req)
    );

    lpw_model model (.rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .trip(trip));

    // 8 MHz, rising edges at 1 ns + k*125 ns as in the channel bench, and none while
    // clk_req is low; clk_req is unknown until rst_n has reset the controller, so the
    // clock runs then
    initial begin
        #1;
        forever begin
            clk = (clk_req !== 1'b0);
            #62.5;
            clk = 1'b0;
            #62.5;
        end
    end

    initial begin
        if (!$value$plusargs("light=%f", light))
            $fatal(1, "model_bench_tb: no +light=AMPS");
        model.light_a = light;
        #201 rst_n = 1'b1;
    end

    // one result line per conversion, read on the clock edge after valid
    initial begin
        count = 0;
        while (count < 2) begin
            @(posedge clk);
            if (valid) begin
                count++;
                $display("conversion %0d code %0d timeout %0d overrange %0d delta_t_ns %.6f trips %0d",
                         count, code, timeout, overrange, model.delta_t_ns, model.conversions);
            end
        end
        $display("model bench done");
        $finish;
    end

    // two conversions take at most 2 x (16 us + 8.19 ms)
    initial begin
        #20ms;
        $fatal(1, "model_bench_tb: no two conversions in 20 ms");
    end

endmodule
