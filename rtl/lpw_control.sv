`timescale 1ns/1ps

// Conversion controller of lipwmfront. It holds the photodiode in reset for
// RESET_CYCLES clocks, opens the switch (rst_sw), turns the boost legs off
// (boost_sw) one clock later and counts clocks until the synchronised trip rises.
// The count is then loaded into code with a one-cycle valid, or code saturates at
// 65,535 with timeout set, and the next reset follows while start is high.
// Light bright enough to trip the detector before the capture is armed ends the
// conversion on two high samples in a row, with overrange set.
module lpw_control #(
    parameter int RESET_CYCLES = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        trip,
    output logic        rst_sw,
    output logic        boost_sw,
    output logic [15:0] code,
    output logic        valid,
    output logic        timeout,
    output logic        overrange,
    output logic        pw
);

    localparam int RESET_WIDTH = $clog2(RESET_CYCLES + 1);
    localparam logic [RESET_WIDTH-1:0] RESET_LAST = RESET_WIDTH'(RESET_CYCLES - 1);

    // Samples before edge 9 (count below 8) fall in the vc glitch after edge 0
    // or still carry trip values from the reset, so they are never used.
    localparam logic [15:0] BLANK_COUNT = 16'd8;
    localparam logic [15:0] COUNT_MAX = 16'hFFFF;

    // Reset release synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Trip synchroniser
    logic trip_meta;
    logic trip_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            trip_meta <= trip;
            trip_sync <= trip_meta;
        end
    end

    // Sequencer state
    logic                   converting;
    logic [RESET_WIDTH-1:0] reset_count;
    logic [15:0]            count;
    logic                   low_seen;
    logic                   high_seen;
    logic                   armed;

    logic reset_done;
    logic begin_conversion;
    logic sample_used;
    logic capture;
    logic bright;
    logic overflow;
    logic finish;

    // start must come from the clk domain, because it steers several flops at once
    assign reset_done       = (reset_count == RESET_LAST);
    assign begin_conversion = !converting && reset_done && start;
    assign sample_used      = converting && (count >= BLANK_COUNT);
    assign capture          = sample_used && armed && trip_sync;
    assign bright           = sample_used && !armed && high_seen && trip_sync;
    assign overflow         = converting && (count == COUNT_MAX);
    assign finish           = capture || bright || overflow;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            converting  <= 1'b0;
            reset_count <= '0;
            count       <= '0;
            low_seen    <= 1'b0;
            high_seen   <= 1'b0;
            armed       <= 1'b0;
        end else begin
            if (begin_conversion) begin
                converting <= 1'b1;
                count      <= '0;
                low_seen   <= 1'b0;
                high_seen  <= 1'b0;
                armed      <= 1'b0;
            end else if (finish) begin
                converting  <= 1'b0;
                reset_count <= '0;
            end else if (converting) begin
                count <= count + 16'd1;
            end else if (!reset_done) begin
                reset_count <= reset_count + 1'b1;
            end

            // Two low samples in a row arm the capture, two high ones end it as over-range
            if (sample_used && !armed) begin
                low_seen  <= !trip_sync;
                high_seen <= trip_sync;
                armed     <= low_seen && !trip_sync;
            end
        end
    end

    // Switch drives
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rst_sw   <= 1'b1;
            boost_sw <= 1'b1;
        end else begin
            if (begin_conversion) rst_sw <= 1'b0;
            else if (finish)      rst_sw <= 1'b1;

            // boost_sw rises with rst_sw but falls one clock after it
            if (finish)       boost_sw <= 1'b1;
            else if (!rst_sw) boost_sw <= 1'b0;
        end
    end

    // Result registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code      <= '0;
            valid     <= 1'b0;
            timeout   <= 1'b0;
            overrange <= 1'b0;
            pw        <= 1'b0;
        end else begin
            valid <= finish;

            if (begin_conversion) pw <= 1'b1;
            else if (finish)      pw <= 1'b0;

            if (finish) begin
                code      <= count;
                timeout   <= !capture && !bright;
                overrange <= bright;
            end
        end
    end

endmodule
