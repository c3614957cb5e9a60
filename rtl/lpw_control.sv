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
// see every clock, and in the wake and the reset only the timer's low bits.
module lpw_control #(
    parameter int RESET_CYCLES = 128,
    parameter int BOOST_CYCLES = 40,
    parameter int WAKE_CYCLES = 160,
    parameter int TIMER_LOW_BITS = 3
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

    // The count's delay is taken from boost_sw, which must be high at edge 0.
    if (BOOST_CYCLES < 1 || BOOST_CYCLES >= RESET_CYCLES) begin : boost_check
        $error("lpw_control: BOOST_CYCLES must lie between 1 and RESET_CYCLES - 1");
    end

    // wake and reset timer
    localparam int TIMER_BITS = $clog2(WAKE_CYCLES > RESET_CYCLES ? WAKE_CYCLES : RESET_CYCLES);
    localparam logic [TIMER_BITS-1:0] WAKE_LAST = TIMER_BITS'(WAKE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] RESET_LAST = TIMER_BITS'(RESET_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] BOOST_BEFORE = TIMER_BITS'(RESET_CYCLES - BOOST_CYCLES - 1);
    localparam logic [TIMER_LOW_BITS-1:0] TIMER_LOW_MAX = '1;

    // The count lags edge 0 by two clocks, so samples before edge 9 (count below 6) fall
    // in the vc glitch after edge 0 or still carry trip values from the reset, and are never used.
    localparam logic [15:0] BLANK_COUNT = 16'd6;
    localparam logic [15:0] COUNT_MAX = 16'hFFFF;

    // Counter stages from the least significant bit; each clock gate drives at most eight flops.
    localparam int STAGES = 4;

    function automatic int stage_lsb(int stage);
        case (stage)
            0:       return 0;
            1:       return 2;
            2:       return 5;
            3:       return 8;
            default: return 16;
        endcase
    endfunction

    // Gated clocks
    // A gate below another takes its gated clock, so its cell sees no clock while the one above stops.
    logic               control_clk;
    logic               result_clk;
    logic               timer_low_clk;
    logic               timer_high_clk;
    logic [STAGES-1:0]  stage_clk;

    logic               control_enable;
    logic               result_enable;
    logic               timer_low_enable;
    logic               timer_high_enable;
    logic [STAGES-1:0]  stage_enable;

    lpw_clock_gate control_gate (.clk(clk), .enable(control_enable), .gated_clk(control_clk));
    lpw_clock_gate result_gate (.clk(control_clk), .enable(result_enable), .gated_clk(result_clk));
    lpw_clock_gate timer_low_gate (.clk(clk), .enable(timer_low_enable), .gated_clk(timer_low_clk));
    lpw_clock_gate timer_high_gate (.clk(timer_low_clk), .enable(timer_high_enable), .gated_clk(timer_high_clk));

    // Reset release synchroniser, on a clock that runs until it has released
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge result_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Sequencer state, one flop a state: sleep, waking, resetting and pw
    logic                               waking;
    logic                               resetting;
    logic [TIMER_BITS-1:0]              timer;
    logic [TIMER_LOW_BITS-1:0]          timer_low;
    logic [TIMER_BITS-1:TIMER_LOW_BITS] timer_high;
    logic                               count_started;
    logic [15:0]                        count;
    logic                               trip_meta;
    logic                               trip_sync;
    logic                               last_high;
    logic                               armed;

    logic begin_conversion;
    logic sample_used;
    logic first_sample;
    logic capture;
    logic bright;
    logic overflow;
    logic finish;
    logic counting;
    logic clear_timer;

    // start must come from the clk domain, because it steers several flops at once
    assign begin_conversion = resetting && start && (timer == RESET_LAST);
    assign sample_used      = pw && (count >= BLANK_COUNT);
    assign first_sample     = (count == BLANK_COUNT);
    assign capture          = sample_used && armed && trip_sync;
    assign bright           = sample_used && !armed && !first_sample && last_high && trip_sync;
    assign overflow         = pw && (count == COUNT_MAX);
    assign finish           = capture || bright || overflow;
    assign counting         = pw && count_started && !finish;
    assign clear_timer      = !(waking && timer != WAKE_LAST) && !resetting;

    // Clock requests and enables
    // The control flops change only on these events, and the timer runs through the
    // wake and the reset; it is cleared as the wake begins and as a result ends.
    assign clk_req           = start || !sleep || valid;
    assign control_enable    = !reset_n || valid || finish || (sleep && start)
                               || (waking && (!start || timer == WAKE_LAST))
                               || (resetting && (!start || timer == BOOST_BEFORE || timer == RESET_LAST))
                               || (pw && !armed);
    assign timer_low_enable  = waking || resetting || (sleep && start) || finish;
    assign timer_high_enable = (timer_low == TIMER_LOW_MAX) || clear_timer;
    assign result_enable     = !reset_n || begin_conversion || (pw && (!armed || finish));

    // Trip synchroniser; it is sampled only while the counter runs
    always_ff @(posedge stage_clk[0] or negedge reset_n) begin
        if (!reset_n) begin
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            trip_meta <= trip;
            trip_sync <= trip_meta;
        end
    end

    // Counter, the first stage on every clock of a conversion, each further stage on the
    // carry of the ones below
    for (genvar i = 0; i < STAGES; i++) begin : stage
        localparam int LSB = stage_lsb(i);
        localparam int MSB = stage_lsb(i + 1) - 1;

        logic [MSB:LSB] bits;

        if (i == 0) begin : first
            assign stage_enable[i] = counting || begin_conversion;
            lpw_clock_gate gate (.clk(clk), .enable(stage_enable[i]), .gated_clk(stage_clk[i]));
        end else begin : carried
            assign stage_enable[i] = (&count[LSB-1:stage_lsb(i - 1)]) || begin_conversion;
            lpw_clock_gate gate (.clk(stage_clk[i-1]), .enable(stage_enable[i]), .gated_clk(stage_clk[i]));
        end

        always_ff @(posedge stage_clk[i] or negedge reset_n) begin
            if (!reset_n)              bits <= '0;
            else if (begin_conversion) bits <= '0;
            else                       bits <= bits + 1'b1;
        end

        assign count[MSB:LSB] = bits;
    end

    assign code = count;

    // Timer, low bits on every clock of the wake and the reset, high bits on their carry
    always_ff @(posedge timer_low_clk or negedge reset_n) begin
        if (!reset_n)         timer_low <= '0;
        else if (clear_timer) timer_low <= '0;
        else                  timer_low <= timer_low + 1'b1;
    end

    always_ff @(posedge timer_high_clk or negedge reset_n) begin
        if (!reset_n)         timer_high <= '0;
        else if (clear_timer) timer_high <= '0;
        else                  timer_high <= timer_high + 1'b1;
    end

    assign timer = {timer_high, timer_low};

    // Sequencer
    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            sleep     <= 1'b1;
            waking    <= 1'b0;
            resetting <= 1'b0;
            pw        <= 1'b0;
            boost_sw  <= 1'b0;
            valid     <= 1'b0;
        end else begin
            valid <= finish;

            if (sleep) begin
                if (start) begin
                    sleep  <= 1'b0;
                    waking <= 1'b1;
                end
            end

            if (waking) begin
                if (!start) begin
                    sleep  <= 1'b1;
                    waking <= 1'b0;
                end else if (timer == WAKE_LAST) begin
                    waking    <= 1'b0;
                    resetting <= 1'b1;
                end
            end

            // boost_sw rises BOOST_CYCLES before edge 0
            if (resetting) begin
                if (!start) begin
                    sleep     <= 1'b1;
                    resetting <= 1'b0;
                    boost_sw  <= 1'b0;
                end else if (begin_conversion) begin
                    resetting <= 1'b0;
                    pw        <= 1'b1;
                end else if (timer == BOOST_BEFORE) begin
                    boost_sw <= 1'b1;
                end
            end

            // boost_sw falls at edge 1, one clock after rst_sw
            if (pw) begin
                boost_sw <= 1'b0;
                if (finish) begin
                    pw        <= 1'b0;
                    sleep     <= !start;
                    resetting <= start;
                end
            end
        end
    end

    // Samples and result
    always_ff @(posedge result_clk or negedge reset_n) begin
        if (!reset_n) begin
            count_started <= 1'b0;
            last_high     <= 1'b0;
            armed         <= 1'b0;
            timeout       <= 1'b0;
            overrange     <= 1'b0;
        end else begin
            if (begin_conversion) begin
                count_started <= 1'b0;
                armed         <= 1'b0;
            end

            // The count starts one clock after boost_sw falls.
            if (pw) begin
                count_started <= !boost_sw;
                if (finish) begin
                    timeout   <= !capture && !bright;
                    overrange <= bright;
                end
            end

            // Two low samples in a row arm the capture, two high ones end it as over-range.
            // last_high keeps the previous sample, and the first sample has none.
            if (sample_used && !armed) begin
                last_high <= trip_sync;
                armed     <= !first_sample && !last_high && !trip_sync;
            end
        end
    end

    // The switch is open exactly while pw is high.
    assign rst_sw = !pw;

endmodule
