`timescale 1ns/1ps

// Conversion controller of lipwmfront. The channel sleeps until start rises, then
// waits WAKE_CYCLES for its mirror, holds the photodiode in reset for RESET_CYCLES
// with the boost legs on for the last BOOST_CYCLES, opens the switch (rst_sw) and
// turns the legs off (boost_sw) one clock later. It counts clocks until the
// synchronised trip rises and loads the count into code with a one-cycle valid, or
// saturates at 65,535 with timeout set, or ends on two early high samples with
// overrange set. The next reset follows while start is high, otherwise the channel sleeps.
module lpw_control #(
    parameter int RESET_CYCLES = 128,
    parameter int BOOST_CYCLES = 40,
    parameter int WAKE_CYCLES = 160
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        trip,
    output logic        rst_sw,
    output logic        boost_sw,
    output logic        sleep,
    output logic [15:0] code,
    output logic        valid,
    output logic        timeout,
    output logic        overrange,
    output logic        pw
);

    // The wake and the reset are timed by the conversion counter, which is idle then.
    localparam logic [15:0] WAKE_LAST = 16'(WAKE_CYCLES - 1);
    localparam logic [15:0] RESET_LAST = 16'(RESET_CYCLES - 1);
    localparam logic [15:0] BOOST_BEFORE = 16'(RESET_CYCLES - BOOST_CYCLES - 1);

    // Samples before edge 9 (count below 8) fall in the vc glitch after edge 0
    // or still carry trip values from the reset, so they are never used.
    localparam logic [15:0] BLANK_COUNT = 16'd8;
    localparam logic [15:0] COUNT_MAX = 16'hFFFF;

    localparam logic [1:0] ASLEEP = 2'd0;
    localparam logic [1:0] WAKING = 2'd1;
    localparam logic [1:0] RESETTING = 2'd2;
    localparam logic [1:0] CONVERTING = 2'd3;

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
    logic [1:0]  state;
    logic [15:0] count;
    logic        low_seen;
    logic        high_seen;
    logic        armed;

    logic converting;
    logic begin_conversion;
    logic sample_used;
    logic capture;
    logic bright;
    logic overflow;
    logic finish;

    // start must come from the clk domain, because it steers several flops at once
    assign converting       = (state == CONVERTING);
    assign begin_conversion = (state == RESETTING) && start && (count == RESET_LAST);
    assign sample_used      = converting && (count >= BLANK_COUNT);
    assign capture          = sample_used && armed && trip_sync;
    assign bright           = sample_used && !armed && high_seen && trip_sync;
    assign overflow         = converting && (count == COUNT_MAX);
    assign finish           = capture || bright || overflow;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= ASLEEP;
            count     <= '0;
            low_seen  <= 1'b0;
            high_seen <= 1'b0;
            armed     <= 1'b0;
        end else begin
            case (state)
                ASLEEP:
                    if (start) begin
                        state <= WAKING;
                        count <= '0;
                    end

                WAKING:
                    if (!start) begin
                        state <= ASLEEP;
                    end else if (count == WAKE_LAST) begin
                        state <= RESETTING;
                        count <= '0;
                    end else begin
                        count <= count + 16'd1;
                    end

                RESETTING:
                    if (!start) begin
                        state <= ASLEEP;
                    end else if (begin_conversion) begin
                        state     <= CONVERTING;
                        count     <= '0;
                        low_seen  <= 1'b0;
                        high_seen <= 1'b0;
                        armed     <= 1'b0;
                    end else begin
                        count <= count + 16'd1;
                    end

                default:
                    if (finish) begin
                        state <= start ? RESETTING : ASLEEP;
                        count <= '0;
                    end else begin
                        count <= count + 16'd1;
                    end
            endcase

            // Two low samples in a row arm the capture, two high ones end it as over-range
            if (sample_used && !armed) begin
                low_seen  <= !trip_sync;
                high_seen <= trip_sync;
                armed     <= low_seen && !trip_sync;
            end
        end
    end

    // Switch and sleep drives
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sleep    <= 1'b1;
            rst_sw   <= 1'b1;
            boost_sw <= 1'b0;
        end else begin
            case (state)
                ASLEEP:
                    sleep <= !start;

                WAKING:
                    sleep <= !start;

                // boost_sw rises BOOST_CYCLES before edge 0
                RESETTING:
                    if (!start) begin
                        sleep    <= 1'b1;
                        boost_sw <= 1'b0;
                    end else if (begin_conversion) begin
                        rst_sw <= 1'b0;
                    end else if (count == BOOST_BEFORE) begin
                        boost_sw <= 1'b1;
                    end

                // boost_sw falls at edge 1, one clock after rst_sw
                default: begin
                    boost_sw <= 1'b0;
                    if (finish) begin
                        rst_sw <= 1'b1;
                        sleep  <= !start;
                    end
                end
            endcase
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
