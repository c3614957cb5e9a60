`timescale 1ns/1ps

// d_cosim wrapper for lpw_control. d_cosim connects bits by position and takes
// each vector MSB first, so the bracketed lists of the instance line read in the
// same order as these concatenations:
// inputs [clk rst_n start trip], outputs [rst_sw boost_sw sleep valid timeout overrange pw clk_req code15 .. code0]
module lpw_control_cosim (
    input  wire [3:0]  inputs,
    output wire [23:0] outputs
);

    wire        clk;
    wire        rst_n;
    wire        start;
    wire        trip;
    wire        rst_sw;
    wire        boost_sw;
    wire        sleep;
    wire [15:0] code;
    wire        valid;
    wire        timeout;
    wire        overrange;
    wire        pw;
    wire        clk_req;

    assign {clk, rst_n, start, trip} = inputs;
    assign outputs = {rst_sw, boost_sw, sleep, valid, timeout, overrange, pw, clk_req, code};

    lpw_control control (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .code(code),
        .valid(valid), .timeout(timeout), .overrange(overrange), .pw(pw), .clk_req(clk_req)
    );

endmodule
