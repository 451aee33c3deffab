// ============================================================================
// seacross_tb.sv -- sensor stimulus and event record for the model
// ============================================================================
`timescale 1ns/1fs

module seacross_tb;

    localparam real COMMON_MODE = 0.6;

    real  vinp, vinn, vinp_slope, vinn_slope;
    logic reset_n;
    logic inc, dec, ev_up, ev_dn, rst, s1;

    seacross_model core (
        .vinp(vinp), .vinn(vinn), .vinp_slope(vinp_slope), .vinn_slope(vinn_slope), .reset_n(reset_n),
        .inc(inc), .dec(dec), .ev_up(ev_up), .ev_dn(ev_dn), .rst(rst), .s1(s1)
    );

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // A file of "pwl" followed by "time_ns volts" pairs, or one line
    // "sine amplitude frequency_hz offset start_ns", gives the differential
    // sensor voltage. Both halves move about the 0.6 V common mode.
    string kind;
    real   pwl_time [$];
    real   pwl_value [$];
    real   amplitude, frequency, offset, start;

    task automatic read_stimulus(string path);
        int file;
        real moment, value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "testbench: cannot open %s", path);
        if ($fscanf(file, "%s", kind) != 1)
            $fatal(1, "testbench: %s is empty", path);
        if (kind == "sine") begin
            if ($fscanf(file, "%f %f %f %f", amplitude, frequency, offset, start) != 4)
                $fatal(1, "testbench: %s: sine needs amplitude, frequency, offset and start", path);
        end else if (kind == "pwl") begin
            while ($fscanf(file, "%f %f", moment, value) == 2) begin
                if (pwl_time.size() > 0 && moment <= pwl_time[$])
                    $fatal(1, "testbench: %s: time %f does not increase", path, moment);
                pwl_time.push_back(moment);
                pwl_value.push_back(value);
            end
            if (!$feof(file) || pwl_time.size() < 1)
                $fatal(1, "testbench: %s: unreadable breakpoint", path);
        end else
            $fatal(1, "testbench: %s: unknown stimulus %s", path, kind);
        $fclose(file);
    endtask

    int segment = 0;

    function automatic real sensor(real now);
        if (kind == "sine")
            return now < start ? offset : offset + amplitude * $sin(6.283185307179586 * frequency * (now - start) * 1.0e-9);
        while (segment + 1 < pwl_time.size() && pwl_time[segment + 1] <= now)
            segment++;
        if (segment + 1 >= pwl_time.size() || now <= pwl_time[segment])
            return now <= pwl_time[0] ? pwl_value[0] : pwl_value[segment];
        return pwl_value[segment] + sensor_slope(now) * (now - pwl_time[segment]);
    endfunction

    // Slope in V/ns of the stretch that starts at now
    function automatic real sensor_slope(real now);
        if (kind == "sine")
            return now < start ? 0.0 : amplitude * 6.283185307179586 * frequency * 1.0e-9
                                       * $cos(6.283185307179586 * frequency * (now - start) * 1.0e-9);
        if (segment + 1 >= pwl_time.size() || now < pwl_time[segment])
            return 0.0;
        return (pwl_value[segment + 1] - pwl_value[segment]) / (pwl_time[segment + 1] - pwl_time[segment]);
    endfunction

    // Next sample time, on every PWL breakpoint
    function automatic real next_sample(real now, real step);
        real next;
        next = now + step;
        if (kind == "pwl" && segment + 1 < pwl_time.size() && pwl_time[segment + 1] > now
            && pwl_time[segment + 1] < next)
            next = pwl_time[segment + 1];
        return next;
    endfunction

    task automatic drive(real now);
        real level, slope;
        level = sensor(now);
        slope = sensor_slope(now);
        vinp = COMMON_MODE + level / 2.0;
        vinn = COMMON_MODE - level / 2.0;
        vinp_slope = slope / 2.0;
        vinn_slope = -slope / 2.0;
    endtask

    // ------------------------------------------------------------------------
    // Event record
    // ------------------------------------------------------------------------
    int record;

    always @(posedge ev_up) $fdisplay(record, "%.3f 1", $realtime);
    always @(posedge ev_dn) $fdisplay(record, "%.3f -1", $realtime);

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        string stimulus, events;
        real step, stop, release_time, now, next;
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("events=%s", events)
            || !$value$plusargs("step=%f", step) || !$value$plusargs("stop=%f", stop)
            || !$value$plusargs("release=%f", release_time))
            $fatal(1, "testbench: needs +stimulus= +events= +step= +stop= +release=");
        read_stimulus(stimulus);
        record = $fopen(events, "w");
        if (record == 0)
            $fatal(1, "testbench: cannot write %s", events);

        reset_n = 1'b0;
        now = 0.0;
        drive(now);
        while (now < stop) begin
            next = next_sample(now, step);
            if (now < release_time && next > release_time)
                next = release_time;
            #(next - now);
            now = next;
            if (now >= release_time)
                reset_n = 1'b1;
            drive(now);
        end

        $fclose(record);
        $display("late_trips = %0d", core.late_trips);
        $finish;
    end

endmodule
