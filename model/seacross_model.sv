// ============================================================================
// seacross_model.sv -- real-number model of the converter core
// ============================================================================
`timescale 1ns/1fs

module seacross_model (
    input  real  vinp,
    input  real  vinn,
    input  real  vinp_slope,
    input  real  vinn_slope,
    input  logic reset_n,
    output logic inc,
    output logic dec,
    output logic ev_up,
    output logic ev_dn,
    output logic rst,
    output logic s1
);

    // ------------------------------------------------------------------------
    // Parameters, from the block benches of one corner
    // ------------------------------------------------------------------------
    // Every value is read from the file named by +params=. Units are volts,
    // nanoseconds, femtofarads and picoamperes, except servo_hz in hertz.
    real vref, vhigh, vlow;
    real offset_p, offset_n;
    real gain_p, gain_n, share_p, share_n, delta_p, delta_n;
    real cnode_p, cnode_n;
    real leak3_p, leak6_p, leak3_n, leak6_n, leak_scale;
    real servo_offset, servo_hz, servo_diff;
    real noise_v;
    real ramp_slope [];
    real ramp_delay [];
    real step_drive [];
    real step_delay [];
    real up_strobe, up_open, up_close, up_release, up_strobe_end;
    real dn_strobe, dn_open, dn_close, dn_release, dn_strobe_end;
    longint seed;

    localparam int PARAMETER_COUNT = 44;

    task automatic load_parameters();
        string path, line, name;
        real value;
        int file;
        bit seen [string];
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        ramp_slope = new[4];
        ramp_delay = new[4];
        step_drive = new[3];
        step_delay = new[3];
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "model: %s: cannot read '%s'", path, line);
            if (seen.exists(name))
                $fatal(1, "model: %s: %s given twice", path, name);
            seen[name] = 1'b1;
            case (name)
                "vref":            vref          = value;
                "vhigh":           vhigh         = value;
                "vlow":            vlow          = value;
                "offset_p":        offset_p      = value;
                "offset_n":        offset_n      = value;
                "gain_p":          gain_p        = value;
                "gain_n":          gain_n        = value;
                "share_p":         share_p       = value;
                "share_n":         share_n       = value;
                "delta_p":         delta_p       = value;
                "delta_n":         delta_n       = value;
                "cnode_p":         cnode_p       = value;
                "cnode_n":         cnode_n       = value;
                "leak3_p":         leak3_p       = value;
                "leak6_p":         leak6_p       = value;
                "leak3_n":         leak3_n       = value;
                "leak6_n":         leak6_n       = value;
                "leak_scale":      leak_scale    = value;
                "servo_offset":    servo_offset  = value;
                "servo_hz":        servo_hz      = value;
                "servo_diff":      servo_diff    = value;
                "noise":           noise_v       = value;
                "seed":            seed          = longint'(value);
                "ramp1_slope":     ramp_slope[0] = value;
                "ramp3_slope":     ramp_slope[1] = value;
                "ramp9_slope":     ramp_slope[2] = value;
                "ramp27_slope":    ramp_slope[3] = value;
                "ramp1_delay":     ramp_delay[0] = value;
                "ramp3_delay":     ramp_delay[1] = value;
                "ramp9_delay":     ramp_delay[2] = value;
                "ramp27_delay":    ramp_delay[3] = value;
                "step3_delay":     step_delay[0] = value;
                "step10_delay":    step_delay[1] = value;
                "step30_delay":    step_delay[2] = value;
                "up_strobe":       up_strobe     = value;
                "up_open":         up_open       = value;
                "up_close":        up_close      = value;
                "up_release":      up_release    = value;
                "up_strobe_end":   up_strobe_end = value;
                "dn_strobe":       dn_strobe     = value;
                "dn_open":         dn_open       = value;
                "dn_close":        dn_close      = value;
                "dn_release":      dn_release    = value;
                "dn_strobe_end":   dn_strobe_end = value;
                default: $fatal(1, "model: %s: unknown parameter %s", path, name);
            endcase
        end
        $fclose(file);
        if (seen.num() != PARAMETER_COUNT)
            $fatal(1, "model: %s holds %0d of %0d parameters", path, seen.num(), PARAMETER_COUNT);
        if (servo_hz < 0.0)
            $fatal(1, "model: %s: servo_hz %g is negative", path, servo_hz);
        step_drive[0] = 0.003;
        step_drive[1] = 0.010;
        step_drive[2] = 0.030;
    endtask

    // ------------------------------------------------------------------------
    // Comparator delay
    // ------------------------------------------------------------------------
    // The trip time on a ramp is interpolated in log slope between the
    // measured ramps. Below the slowest ramp it follows the power law of the
    // two slowest, and above the fastest it is held. The delay of a node
    // that stands past its threshold when RST falls is found likewise from
    // the overdrive steps.
    function automatic real table_delay(real drive, const ref real drives [], const ref real delays []);
        real span;
        int last;
        last = drives.size() - 1;
        if (drive <= drives[0])
            return delays[0] * $exp($ln(drive / drives[0]) * $ln(delays[1] / delays[0]) / $ln(drives[1] / drives[0]));
        for (int i = 0; i < last; i++)
            if (drive <= drives[i + 1]) begin
                span = $ln(drive / drives[i]) / $ln(drives[i + 1] / drives[i]);
                return delays[i] + span * (delays[i + 1] - delays[i]);
            end
        return delays[last];
    endfunction

    function automatic real ramp_trip(real slope);
        return table_delay(slope, ramp_slope, ramp_delay);
    endfunction

    function automatic real step_trip(real drive);
        return table_delay(drive, step_drive, step_delay);
    endfunction

    // ------------------------------------------------------------------------
    // Per-event charge error
    // ------------------------------------------------------------------------
    longint unsigned state;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // ------------------------------------------------------------------------
    // Node state
    // ------------------------------------------------------------------------
    real xp, xn, platep, platen;
    real time_state, inp_state, inn_state;
    real time_input, inp_input, inn_input;
    logic busy, up;
    logic armed_p, armed_n, pending_p, pending_n;
    int   trip_gen_p, trip_gen_n, trip_token_p, trip_token_n;
    int   event_gen, open_token, close_token, release_token, strobe_token, strobe_end_token;
    int   late_trips;

    // Current into a node, pA, from its values 3 and 6 mV below V_REF
    function automatic real leak(real node, real leak3, real leak6);
        return leak_scale * (leak3 + (leak6 - leak3) * ((vref - 0.003) - node) / 0.003);
    endfunction

    // While S1 is open a node sees only C_in and its own load, so its gain is
    // g / (1 - k).
    function automatic real node_gain(logic positive);
        if (positive)
            return s1 ? gain_p : gain_p / (1.0 - share_p);
        return s1 ? gain_n : gain_n / (1.0 - share_n);
    endfunction

    // Move both nodes to time now with the input linear from the last state
    task automatic advance(real now, real inp_now, real inn_now);
        real span, xp_old, xn_old, inflow_p, inflow_n, sink, current_p, current_n;
        span = now - time_state;
        xp_old = xp;
        xn_old = xn;

        // net node currents, pA: inflow, servo sink, sinks' difference
        inflow_p = leak(xp, leak3_p, leak6_p);
        inflow_n = leak(xn, leak3_n, leak6_n);
        sink = servo_sink(inflow_p, inflow_n);
        current_p = inflow_p - sink + servo_diff / 2.0;
        current_n = inflow_n - sink - servo_diff / 2.0;

        // input through the node gain, current over the node capacitance
        xp += node_gain(1'b1) * (inp_now - inp_state) + current_p * 1.0e-6 * span / cnode_p;
        xn += node_gain(1'b0) * (inn_now - inn_state) + current_n * 1.0e-6 * span / cnode_n;

        check_crossing(1'b1, xp_old, xp, time_state, now);
        check_crossing(1'b0, xn_old, xn, time_state, now);
        time_state = now;
        inp_state = inp_now;
        inn_state = inn_now;
    endtask

    // Bring the state up to now, the input extrapolated from its last
    // sample along the slope the source gave with it
    task automatic catch_up();
        real now;
        now = $realtime;
        if (now > time_state)
            advance(now, inp_input + vinp_slope * (now - time_input), inn_input + vinn_slope * (now - time_input));
    endtask

    // ------------------------------------------------------------------------
    // Node-sum servo
    // ------------------------------------------------------------------------
    // The servo sinks the same current from both nodes. Settled, it carries
    // the mean inflow, and around that it pulls the sum error e back at the
    // loop's unity crossing, so that d(xp + xn)/dt is -2 pi servo_hz e with
    // equal node capacitances. A servo_hz of zero stands for a core without
    // the servo.
    localparam real TWO_PI = 6.283185307179586;

    function automatic real servo_sink(real inflow_p, real inflow_n);
        real error, omega, cnode, sink, ceiling;
        if (!reset_n || servo_hz == 0.0)
            return 0.0;

        // sum error
        error = xp + xn - (vhigh + vlow) - servo_offset;
        omega = TWO_PI * servo_hz;
        cnode = (cnode_p + cnode_n) / 2.0;

        // mean inflow plus the pull, pA (1 fF times 1 V/s is 1e-3 pA)
        sink = (inflow_p + inflow_n) / 2.0 + omega * cnode * error / 2.0 * 1.0e-3;

        // The sinks only sink, and their largest current is capped at a
        // few times the inflow.
        ceiling = 4.0 * (leak3_p > leak3_n ? leak3_p : leak3_n);
        if (sink > ceiling)
            sink = ceiling;
        if (sink < 0.0)
            sink = 0.0;
        return sink;
    endfunction

    // ------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------
    // A comparator fires a delay after its node crosses its own threshold.
    // The delay follows the node's slope at the crossing. A crossing can also
    // come from the rounding between an extrapolated state and the next input
    // sample at the same moment, and it must still be seen, or the comparator
    // would stay deaf while its node stands above the threshold.
    localparam real MIN_SLOPE = 1.0e-3;

    task automatic check_crossing(logic positive, real previous, real present, real start, real now);
        real threshold, moment, slope, trip_time;
        threshold = positive ? vref + offset_p : vref + offset_n;
        if (!(positive ? armed_p && !pending_p : armed_n && !pending_n))
            return;
        if (!(previous < threshold && present >= threshold))
            return;
        if (now > start) begin
            moment = start + (threshold - previous) / (present - previous) * (now - start);
            slope = (present - previous) / (now - start) * 1.0e6;
        end else begin
            moment = now;
            slope = node_gain(positive) * (positive ? vinp_slope : vinn_slope) * 1.0e6;
        end
        trip_time = moment + ramp_trip(slope > MIN_SLOPE ? slope : MIN_SLOPE);
        schedule_trip(positive, trip_time);
    endtask

    task automatic schedule_trip(logic positive, real trip_time);
        real wait_ns;
        wait_ns = trip_time - $realtime;
        if (wait_ns < 0.0) begin
            late_trips++;
            wait_ns = 0.0;
        end
        if (positive) begin
            pending_p = 1'b1;
            trip_gen_p++;
            trip_token_p <= #(wait_ns) trip_gen_p;
        end else begin
            pending_n = 1'b1;
            trip_gen_n++;
            trip_token_n <= #(wait_ns) trip_gen_n;
        end
    endtask

    // A node that has fallen back below its threshold by the trip time
    // does not fire.
    always @(trip_token_p) if (trip_token_p == trip_gen_p && pending_p) trip(1'b1);
    always @(trip_token_n) if (trip_token_n == trip_gen_n && pending_n) trip(1'b0);

    task automatic trip(logic positive);
        catch_up();
        if (positive)
            pending_p = 1'b0;
        else
            pending_n = 1'b0;
        if (positive ? armed_p && xp >= vref + offset_p : armed_n && xn >= vref + offset_n)
            start_event(positive);
    endtask

    // ------------------------------------------------------------------------
    // Decoder
    // ------------------------------------------------------------------------
    // Both comparators are held reset from the start of an event until RST
    // falls, and the phases follow the decoder bench's delays from the
    // comparator edge.
    task automatic start_event(logic direction);
        if (busy)
            return;
        busy = 1'b1;
        up = direction;
        inc = direction;
        dec = !direction;
        rst = 1'b1;
        armed_p = 1'b0;
        armed_n = 1'b0;
        pending_p = 1'b0;
        pending_n = 1'b0;
        event_gen++;
        strobe_token     <= #(up ? up_strobe     : dn_strobe)     event_gen;
        open_token       <= #(up ? up_open       : dn_open)       event_gen;
        close_token      <= #(up ? up_close      : dn_close)      event_gen;
        release_token    <= #(up ? up_release    : dn_release)    event_gen;
        strobe_end_token <= #(up ? up_strobe_end : dn_strobe_end) event_gen;
    endtask

    always @(strobe_token) if (strobe_token == event_gen && busy) begin
        if (up)
            ev_up = 1'b1;
        else
            ev_dn = 1'b1;
    end

    always @(strobe_end_token) if (strobe_end_token == event_gen) begin
        ev_up = 1'b0;
        ev_dn = 1'b0;
    end

    // The firing half's plate goes to V_L, the other half's to V_H
    always @(open_token) if (open_token == event_gen) begin
        catch_up();
        s1 = 1'b0;
        platep = up ? vlow : vhigh;
        platen = up ? vhigh : vlow;
    end

    // Share at the node voltage of this moment, so the step carries the
    // input's movement since the crossing
    always @(close_token) if (close_token == event_gen) begin
        catch_up();
        xp += share_p * (platep - xp) + delta_p + noise_v * gauss();
        xn += share_n * (platen - xn) + delta_n + noise_v * gauss();
        s1 = 1'b1;
    end

    // A node still past its threshold fires again present the step delay
    always @(release_token) if (release_token == event_gen) begin
        catch_up();
        rst = 1'b0;
        inc = 1'b0;
        dec = 1'b0;
        busy = 1'b0;
        arm();
    end

    task automatic arm();
        armed_p = 1'b1;
        armed_n = 1'b1;
        if (xp >= vref + offset_p)
            schedule_trip(1'b1, $realtime + step_trip(xp - (vref + offset_p)));
        else if (xn >= vref + offset_n)
            schedule_trip(1'b0, $realtime + step_trip(xn - (vref + offset_n)));
    endtask

    // ------------------------------------------------------------------------
    // Input samples and start-up reset
    // ------------------------------------------------------------------------
    // RESET_N low ties X_P to V_L and X_N to V_H through S1 and the
    // precharge switches, and holds both comparators reset.
    initial begin
        load_parameters();
        state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
        if (state == 0)
            state = 1;
        xp = vlow;
        xn = vhigh;
        platep = vlow;
        platen = vhigh;
        time_state = 0.0;
        time_input = 0.0;
        inp_state = vinp;
        inn_state = vinn;
        inp_input = vinp;
        inn_input = vinn;
        {inc, dec, ev_up, ev_dn} = 4'b0;
        rst = 1'b1;
        s1 = 1'b1;
        busy = 1'b0;
        up = 1'b0;
        {armed_p, armed_n, pending_p, pending_n} = 4'b0;
        trip_gen_p = 0;
        trip_gen_n = 0;
        event_gen = 0;
        late_trips = 0;
    end

    always @(vinp, vinn, vinp_slope, vinn_slope) begin
        real now;
        now = $realtime;
        if (!reset_n) begin
            inp_state = vinp;
            inn_state = vinn;
            time_state = now;
        end else
            advance(now, vinp, vinn);
        time_input = now;
        inp_input = vinp;
        inn_input = vinn;
    end

    // The leakage drift is integrated every 50 ns even while the input holds
    always #50 if (reset_n) catch_up();

    always @(posedge reset_n) begin
        time_state = $realtime;
        inp_state = vinp;
        inn_state = vinn;
        time_input = $realtime;
        inp_input = vinp;
        inn_input = vinn;
        rst = 1'b0;
        arm();
    end

endmodule
