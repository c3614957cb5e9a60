`timescale 1ns/1ps

// Conversion controller of lipwmfront. The channel sleeps until start rises, then
// waits WAKE_CYCLES for its mirror, holds the photodiode in reset for RESET_CYCLES
// with the boost legs on for the last BOOST_CYCLES, opens the switch (rst_sw) and
// turns the legs off (boost_sw) one clock later. The counter runs from two clocks
// after that edge, to take off the trip synchroniser's latency, and stops on the
// synchronised trip, at 65,535 (timeout) or on two early high samples (overrange);
// it holds the code until the next conversion begins. clk_req asks for the clock
// from start until the result is out, and clock gates keep every flop idle that has
// nothing to do, so in a conversion only the synchroniser and the counter's low bits
// see every clock.
module lpw_control #(
    parameter int RESET_CYCLES = 128,
    parameter int BOOST_CYCLES = 40,
    parameter int WAKE_CYCLES = 160,
    parameter int LOW_BITS = 4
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
    output logic        pw,
    output logic        clk_req
);

    // wake and reset timer
    localparam int TIMER_BITS = $clog2(WAKE_CYCLES > RESET_CYCLES ? WAKE_CYCLES : RESET_CYCLES);
    localparam logic [TIMER_BITS-1:0] WAKE_LAST = TIMER_BITS'(WAKE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] RESET_LAST = TIMER_BITS'(RESET_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] BOOST_BEFORE = TIMER_BITS'(RESET_CYCLES - BOOST_CYCLES - 1);

    // The count lags edge 0 by two clocks, so samples before edge 9 (count below 6) fall
    // in the vc glitch after edge 0 or still carry trip values from the reset, and are never used.
    localparam logic [15:0] BLANK_COUNT = 16'd6;
    localparam logic [15:0] COUNT_MAX = 16'hFFFF;
    localparam logic [LOW_BITS-1:0] LOW_MAX = '1;

    localparam logic [1:0] ASLEEP = 2'd0;
    localparam logic [1:0] WAKING = 2'd1;
    localparam logic [1:0] RESETTING = 2'd2;
    localparam logic [1:0] CONVERTING = 2'd3;

    // Gated clocks
    logic sync_reset_clk;
    logic control_clk;
    logic trip_clk;
    logic low_clk;
    logic high_clk;

    logic sync_reset_enable;
    logic control_enable;
    logic trip_enable;
    logic low_enable;
    logic high_enable;

    lpw_clock_gate sync_reset_gate (.clk(clk), .enable(sync_reset_enable), .gated_clk(sync_reset_clk));
    lpw_clock_gate control_gate (.clk(clk), .enable(control_enable), .gated_clk(control_clk));
    lpw_clock_gate trip_gate (.clk(clk), .enable(trip_enable), .gated_clk(trip_clk));
    lpw_clock_gate low_gate (.clk(clk), .enable(low_enable), .gated_clk(low_clk));
    lpw_clock_gate high_gate (.clk(clk), .enable(high_enable), .gated_clk(high_clk));

    // Reset release synchroniser, clocked until it has released
    logic [1:0] reset_sync;
    logic       reset_n;

    assign sync_reset_enable = !reset_sync[1];

    always_ff @(posedge sync_reset_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Sequencer state
    logic [1:0]            state;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0]            count_delay;
    logic [LOW_BITS-1:0]   count_low;
    logic [15:LOW_BITS]    count_high;
    logic [15:0]           count;
    logic                  trip_meta;
    logic                  trip_sync;
    logic                  low_seen;
    logic                  high_seen;
    logic                  armed;

    logic asleep;
    logic converting;
    logic begin_conversion;
    logic sample_used;
    logic capture;
    logic bright;
    logic overflow;
    logic finish;
    logic counting;

    // start must come from the clk domain, because it steers several flops at once
    assign asleep           = (state == ASLEEP);
    assign converting       = (state == CONVERTING);
    assign begin_conversion = (state == RESETTING) && start && (timer == RESET_LAST);
    assign sample_used      = converting && (count >= BLANK_COUNT);
    assign capture          = sample_used && armed && trip_sync;
    assign bright           = sample_used && !armed && high_seen && trip_sync;
    assign overflow         = converting && (count == COUNT_MAX);
    assign finish           = capture || bright || overflow;
    assign counting         = converting && count_delay[1] && !finish;

    // Clock requests and enables
    // Once armed, a conversion changes no control flop until it finishes.
    assign clk_req        = start || !asleep || valid;
    assign control_enable = valid || (asleep ? start : !(converting && armed && !finish));
    assign trip_enable    = converting || begin_conversion;
    assign low_enable     = counting || begin_conversion;
    assign high_enable    = (counting && count_low == LOW_MAX) || begin_conversion;

    // Trip synchroniser
    always_ff @(posedge trip_clk or negedge reset_n) begin
        if (!reset_n) begin
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            trip_meta <= trip;
            trip_sync <= trip_meta;
        end
    end

    // Counter, low bits on every clock of a conversion, high bits on their carry
    always_ff @(posedge low_clk or negedge reset_n) begin
        if (!reset_n)              count_low <= '0;
        else if (begin_conversion) count_low <= '0;
        else                       count_low <= count_low + 1'b1;
    end

    always_ff @(posedge high_clk or negedge reset_n) begin
        if (!reset_n)              count_high <= '0;
        else if (begin_conversion) count_high <= '0;
        else                       count_high <= count_high + 1'b1;
    end

    assign count = {count_high, count_low};
    assign code = count;

    // Sequencer
    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= ASLEEP;
            timer       <= '0;
            count_delay <= 2'b00;
            low_seen    <= 1'b0;
            high_seen   <= 1'b0;
            armed       <= 1'b0;
        end else begin
            case (state)
                ASLEEP:
                    if (start) begin
                        state <= WAKING;
                        timer <= '0;
                    end

                WAKING:
                    if (!start) begin
                        state <= ASLEEP;
                    end else if (timer == WAKE_LAST) begin
                        state <= RESETTING;
                        timer <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                RESETTING:
                    if (!start) begin
                        state <= ASLEEP;
                    end else if (begin_conversion) begin
                        state       <= CONVERTING;
                        count_delay <= 2'b00;
                        low_seen    <= 1'b0;
                        high_seen   <= 1'b0;
                        armed       <= 1'b0;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                default: begin
                    count_delay <= {count_delay[0], 1'b1};
                    if (finish) begin
                        state <= start ? RESETTING : ASLEEP;
                        timer <= '0;
                    end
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
    always_ff @(posedge control_clk or negedge reset_n) begin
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
                    end else if (timer == BOOST_BEFORE) begin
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

    // Result flags
    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            valid     <= 1'b0;
            timeout   <= 1'b0;
            overrange <= 1'b0;
            pw        <= 1'b0;
        end else begin
            valid <= finish;

            if (begin_conversion) pw <= 1'b1;
            else if (finish)      pw <= 1'b0;

            if (finish) begin
                timeout   <= !capture && !bright;
                overrange <= bright;
            end
        end
    end

endmodule
