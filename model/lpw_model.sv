`timescale 1ns/1ps

// Real-number model of lipwmfront, with parameters from a corner file that the model
// bench fits to block runs of lpw_core. While rst_sw is high pd sits at its reset level,
// and after rst_sw falls it discharges at (I - I_leak)/C_pd. Once it has fallen by the
// swing plus a noise sample, trip rises t_d(I) = t0 + k/sqrt(I/1 nA) later. I_leak is the
// mean leakage over the ramp (leak_ramp_pa) where the file gives it, else leak_pa.
module lpw_model #(
    parameter int SEED = 1
) (
    input  logic rst_sw,
    input  logic boost_sw,
    input  logic sleep,
    output logic trip
);

    real light_a = 1e-9;
    real delta_t_ns = 0.0;
    int  conversions = 0;

    // corner parameters
    real swing_mv;
    real trip_charge_fc;
    real t0_ns;
    real k_ns;
    real leak_pa;
    real leak_ramp_pa;
    real noise_uv;
    real i_rst_na;

    real c_pd;
    real leak_a;
    bit  loaded = 0;

    // conversion state
    int  seed_state = SEED;
    bit  integrating = 0;
    bit  crossed = 0;
    bit  swing_lost = 0;
    real start_ns;
    real drop_v;
    real target_v;
    real anchor_ns;
    real rate_v_per_ns;

    initial trip = 1'b0;

    // corner file
    task automatic take(string path, string name, real value, inout bit seen, output real parameter_value);
        if (seen) $fatal(1, "lpw_model: %s: %s is given twice", path, name);
        seen = 1;
        parameter_value = value;
    endtask

    task automatic read_corner();
        string path;
        string line;
        string name;
        string text;
        string extra;
        real   value;
        int    file;
        bit    seen [0:7];

        if (loaded) return;
        if (!$value$plusargs("model_corner=%s", path))
            $fatal(1, "lpw_model: no +model_corner=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lpw_model: cannot open %s", path);
        foreach (seen[i]) seen[i] = 0;

        while ($fgets(line, file)) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            name = "";
            text = "";
            extra = "";
            void'($sscanf(line, "%s %s %s", name, text, extra));
            if (name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (text.len() == 0 || extra.len() != 0 || $sscanf(text, "%f%s", value, extra) != 1
                    || value != value || value > 1e30 || value < -1e30)
                $fatal(1, "lpw_model: %s: cannot read the line '%s'", path, line);
            if (name == "swing_mv")            take(path, name, value, seen[0], swing_mv);
            else if (name == "trip_charge_fc") take(path, name, value, seen[1], trip_charge_fc);
            else if (name == "t0_ns")          take(path, name, value, seen[2], t0_ns);
            else if (name == "k_ns")           take(path, name, value, seen[3], k_ns);
            else if (name == "leak_pa")        take(path, name, value, seen[4], leak_pa);
            else if (name == "noise_uv")       take(path, name, value, seen[5], noise_uv);
            else if (name == "i_rst_na")       take(path, name, value, seen[6], i_rst_na);
            else if (name == "leak_ramp_pa")   take(path, name, value, seen[7], leak_ramp_pa);
        end
        $fclose(file);

        if (!(seen[0] && seen[1] && seen[2] && seen[3] && seen[4] && seen[5] && seen[6]))
            $fatal(1, "lpw_model: %s needs swing_mv, trip_charge_fc, t0_ns, k_ns, leak_pa, noise_uv and i_rst_na", path);
        if (swing_mv <= 0.0 || trip_charge_fc <= 0.0 || i_rst_na <= 0.0 || noise_uv < 0.0)
            $fatal(1, "lpw_model: %s: swing, trip charge and I_RST must be positive, noise not negative", path);
        if (t0_ns < 0.0 || k_ns < 0.0)
            $fatal(1, "lpw_model: %s: the detector delay's t0_ns and k_ns must not be negative", path);

        c_pd = trip_charge_fc * 1e-15 / (swing_mv * 1e-3);
        leak_a = (seen[7] ? leak_ramp_pa : leak_pa) * 1e-12;
        loaded = 1;
    endtask

    initial read_corner();

    // equations
    function automatic real fall_rate(real current_a);
        return (current_a - leak_a) / c_pd * 1e-9;
    endfunction

    function automatic real detector_delay_ns(real current_a);
        if (current_a <= 0.0) current_a = 1e-18;
        return t0_ns + k_ns / $sqrt(current_a / 1e-9);
    endfunction

    function automatic bit too_bright();
        return light_a > i_rst_na * 1e-9;
    endfunction

    // Planned times of the crossing and of the trip, -1 when none. Icarus shares the
    // arguments of an automatic task among the processes that it forks, so each timer
    // reads its planned time here, and a timer whose plan has moved or gone does nothing.
    real cross_at_ns = -1.0;
    real trip_at_ns = -1.0;

    function automatic real time_left(real at_ns);
        return (at_ns > $realtime) ? at_ns - $realtime : 0.0;
    endfunction

    function automatic bit is_due(real at_ns);
        return at_ns >= 0.0 && $realtime >= at_ns - 1e-3;
    endfunction

    task arm_crossing();
        fork
            begin
                #(time_left(cross_at_ns));
                if (is_due(cross_at_ns)) pass_level();
            end
        join_none
    endtask

    task arm_trip();
        fork
            begin
                #(time_left(trip_at_ns));
                if (is_due(trip_at_ns)) fire();
            end
        join_none
    endtask

    // a crossing beyond about a day of simulated time is taken as never
    task replan();
        real remaining;
        cross_at_ns = -1.0;
        if (!integrating || crossed) return;
        remaining = target_v - drop_v;
        if (remaining <= 0.0) begin
            pass_level();
        end else if (rate_v_per_ns > 0.0 && remaining / rate_v_per_ns < 1e14) begin
            cross_at_ns = $realtime + remaining / rate_v_per_ns;
            arm_crossing();
        end
    endtask

    task pass_level();
        cross_at_ns = -1.0;
        crossed = 1;
        drop_v = target_v;
        trip_at_ns = $realtime + detector_delay_ns(light_a);
        arm_trip();
    endtask

    task fire();
        trip_at_ns = -1.0;
        trip = 1'b1;
        integrating = 0;
        delta_t_ns = $realtime - start_ns;
        conversions++;
    endtask

    // asleep, the detector is held and pd is clamped near 0 V through the closed switch
    always @(sleep) begin
        if (sleep === 1'b1) begin
            cross_at_ns = -1.0;
            trip_at_ns = -1.0;
            integrating = 0;
            trip = 1'b0;
        end else if (rst_sw === 1'b1) begin
            trip = loaded && too_bright();
        end
    end

    // reset
    always @(posedge rst_sw) begin
        read_corner();
        cross_at_ns = -1.0;
        trip_at_ns = -1.0;
        integrating = 0;
        swing_lost = !boost_sw;
        trip = (sleep !== 1'b1) && too_bright();
    end

    // the I_RST legs off while the switch is closed drop the reset level by the swing
    always @(boost_sw) begin
        if (rst_sw === 1'b1) swing_lost = !boost_sw;
    end

    // integration
    always @(negedge rst_sw) begin
        read_corner();
        start_ns = $realtime;
        if (trip) begin
            // reset could not hold pd up, so trip is already high
            delta_t_ns = 0.0;
            conversions++;
        end else begin
            integrating = 1;
            crossed = 0;
            anchor_ns = $realtime;
            rate_v_per_ns = fall_rate(light_a);
            target_v = (swing_mv * 1e-3) + noise_uv * 1e-6 * $dist_normal(seed_state, 0, 1000000) / 1e6;
            drop_v = swing_lost ? target_v : 0.0;
            replan();
        end
    end

    // a new light level re-plans the crossing from pd's present level
    always @(light_a) begin
        if (loaded) begin
            if (rst_sw === 1'b1) begin
                trip = (sleep !== 1'b1) && too_bright();
            end else if (integrating && !crossed) begin
                drop_v += rate_v_per_ns * ($realtime - anchor_ns);
                anchor_ns = $realtime;
                rate_v_per_ns = fall_rate(light_a);
                replan();
            end
        end
    end

endmodule
