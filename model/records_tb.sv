`timescale 1ns/1ps

// Long records of the model with lpw_control, too long for CI on transistors:
// +record=transfer writes I*dt from 10 pA to 10 nA, +record=histogram the codes
// of 1,000 conversions at 1 nA. +model_corner names the corner file, +out the CSV.
module records_tb;

    localparam real PERIOD = 125.0;
    localparam int  CONVERSIONS = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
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

    // the model is driven by the controller, or by the bench with the counter left out
    logic direct = 1'b0;
    logic direct_rst_sw = 1'b1;
    logic direct_boost_sw = 1'b1;

    // no clock while clk_req is low; it is unknown until rst_n has reset the controller
    always begin
        #(PERIOD / 2);
        clk = (clk_req !== 1'b0);
        #(PERIOD / 2);
        clk = 1'b0;
    end

    lpw_control control (
        .clk(clk), .rst_n(rst_n), .start(start), .trip(trip),
        .rst_sw(rst_sw), .boost_sw(boost_sw), .sleep(sleep), .code(code), .valid(valid),
        .timeout(timeout), .overrange(overrange), .pw(pw), .clk_req(clk_req)
    );

    lpw_model model (
        .rst_sw(direct ? direct_rst_sw : rst_sw),
        .boost_sw(direct ? direct_boost_sw : boost_sw),
        .sleep(direct ? 1'b0 : sleep),
        .trip(trip)
    );

    string record;
    string corner;
    string out_path;
    int    out;

    // one conversion through the controller; the controller runs continuously
    task automatic next_code(output logic [15:0] result, output logic timed_out);
        do @(posedge clk); while (!valid);
        result = code;
        timed_out = timeout;
    endtask

    // one conversion with the counter left out: full reset, switch open, legs off a clock later
    task automatic direct_conversion();
        int finished;
        direct_rst_sw = 1'b1;
        direct_boost_sw = 1'b1;
        #(128 * PERIOD);
        finished = model.conversions;
        direct_rst_sw = 1'b0;
        #(PERIOD);
        direct_boost_sw = 1'b0;
        wait (model.conversions != finished);
    endtask

    task automatic transfer();
        logic [15:0] result;
        logic        timed_out;
        real         current;
        $fdisplay(out, "corner,current_a,charge_fc,counted,code");
        for (int step = 0; step <= 24; step++) begin
            current = 10.0 ** (-11.0 + step / 8.0);
            model.light_a = current;

            // a conversion that follows an earlier one and a full reset
            direct = 1'b0;
            next_code(result, timed_out);
            next_code(result, timed_out);
            if (!timed_out) begin
                $fdisplay(out, "%s,%.4e,%.4f,1,%0d", corner, current, current * model.delta_t_ns * 1e6, result);
            end else begin
                direct = 1'b1;
                direct_conversion();
                direct_conversion();
                $fdisplay(out, "%s,%.4e,%.4f,0,65535", corner, current, current * model.delta_t_ns * 1e6);
            end
        end
    endtask

    task automatic histogram();
        logic [15:0] result;
        logic        timed_out;
        $fdisplay(out, "corner,conversion,code");
        model.light_a = 1e-9;
        next_code(result, timed_out);
        for (int conversion = 1; conversion <= CONVERSIONS; conversion++) begin
            next_code(result, timed_out);
            if (timed_out) $fatal(1, "records_tb: timeout at 1 nA");
            $fdisplay(out, "%s,%0d,%0d", corner, conversion, result);
        end
    endtask

    initial begin
        if (!$value$plusargs("record=%s", record) || !$value$plusargs("corner=%s", corner)
                || !$value$plusargs("out=%s", out_path))
            $fatal(1, "records_tb: needs +record=transfer|histogram, +corner=NAME and +out=FILE");
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "records_tb: cannot write %s", out_path);

        #(3 * PERIOD);
        rst_n = 1'b1;
        start = 1'b1;
        if (record == "transfer") transfer();
        else if (record == "histogram") histogram();
        else $fatal(1, "records_tb: unknown record %s", record);

        $fclose(out);
        $display("records_tb: %s at %s written to %s", record, corner, out_path);
        $finish;
    end

endmodule
