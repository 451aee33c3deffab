// ============================================================================
// logic_tb.sv -- self-checking testbench of the counter and timer
// ============================================================================
`timescale 1ns/1fs

module logic_tb;

    localparam real COMMON_MODE   = 0.6;
    localparam real FULL_SCALE    = 0.74;
    localparam real SINE_HZ       = 1100.0;
    localparam real CLOCK_NS      = 100.0;
    localparam real INPUT_STEP_NS = 20.0;
    localparam int  CODE_MAX      = 255;
    localparam int  CODE_MIN      = -256;
    localparam int  INTERVAL_MAX  = 65535;

    // Periods from the clock edge after rst_n rises to the edge that ends the
    // hold: two for the reset synchroniser, then the timer from one to 50.
    localparam int  HOLD_EDGES    = 52;

    // Pipeline from a strobe to its record is at most six periods
    localparam real SETTLE_NS     = 1000.0;

    // ------------------------------------------------------------------------
    // Converter model and logic
    // ------------------------------------------------------------------------
    real  vinp, vinn, vinp_slope, vinn_slope;
    logic clk, rst_n, reset_n;
    logic model_up, model_dn, inc_raw, dec_raw, rst, s1;
    logic drive_up, drive_dn, ev_up, ev_dn;
    logic [8:0]  code;
    logic [15:0] interval;
    logic        valid, inc, dec;

    seacross_model core (
        .vinp(vinp), .vinn(vinn), .vinp_slope(vinp_slope), .vinn_slope(vinn_slope), .reset_n(reset_n),
        .inc(inc_raw), .dec(dec_raw), .ev_up(model_up), .ev_dn(model_dn), .rst(rst), .s1(s1)
    );

    // The testbench adds its own strobes only while the model is quiet
    assign ev_up = model_up | drive_up;
    assign ev_dn = model_dn | drive_dn;

    seacross_logic dut (
        .clk(clk), .rst_n(rst_n), .ev_up(ev_up), .ev_dn(ev_dn),
        .code(code), .interval(interval), .valid(valid), .inc(inc), .dec(dec)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference count
    // ------------------------------------------------------------------------
    int      failures = 0;
    int      records = 0;
    longint  edges = 0;
    longint  hold_end = -1;
    longint  last_record = -1;
    realtime release_time = 0.0;
    realtime last_strobe = -1.0e9;
    int      expected = 0;
    int      previous_code = 0;
    int      up_events = 0, down_events = 0;
    int      overflows = 0;
    bit      counting = 1'b0;

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("logic_tb: %.1f ns: %s", $realtime, what);
    endtask

    function automatic int clamp(int value);
        return value > CODE_MAX ? CODE_MAX : value < CODE_MIN ? CODE_MIN : value;
    endfunction

    function automatic int signed_code();
        return int'(signed'(code));
    endfunction

    // Strobes in the hold after reset are not counted, and none may fall
    // near its end, where the testbench cannot tell which side it lands on.
    always @(posedge ev_up or posedge ev_dn) begin
        last_strobe = $realtime;
        if (rst_n && !counting) begin
            if ($realtime > release_time + 4.8e3 && $realtime < release_time + 5.6e3)
                fail("strobe at the end of the hold");
            if ($realtime >= release_time + 5.6e3)
                counting = 1'b1;
        end
    end

    always @(posedge ev_up)
        if (counting) begin
            expected = clamp(expected + 1);
            up_events++;
        end

    always @(posedge ev_dn)
        if (counting) begin
            expected = clamp(expected - 1);
            down_events++;
        end

    always @(posedge clk)
        edges++;

    // ------------------------------------------------------------------------
    // Checks on every record and on every quiet clock
    // ------------------------------------------------------------------------
    always @(negedge clk) begin
        if (!rst_n) begin
            if (valid || code != '0)
                fail("record or code in reset");
        end else if (hold_end >= 0 && edges <= hold_end) begin
            if (valid)
                fail("record in the hold after reset");
        end else if (hold_end >= 0) begin
            if (valid) begin
                records++;
                check_record();
                last_record = edges;
                previous_code = signed_code();
            end else if (edges - (last_record < 0 ? hold_end : last_record) > INTERVAL_MAX)
                fail($sformatf("no record for %0d periods", edges - (last_record < 0 ? hold_end : last_record)));

            if ($realtime - last_strobe > SETTLE_NS && !ev_up && !ev_dn && !valid && signed_code() != expected)
                fail($sformatf("code %0d, counted %0d", signed_code(), expected));
        end
    end

    task automatic check_record();
        longint periods;
        int     now_code;
        periods  = edges - (last_record < 0 ? hold_end : last_record);
        now_code = signed_code();
        if (interval != 16'(periods))
            fail($sformatf("interval %0d, counted %0d periods", interval, periods));
        if (!inc && !dec) begin
            overflows++;
            if (interval != 16'(INTERVAL_MAX))
                fail($sformatf("record with neither inc nor dec after %0d periods", interval));
            if (now_code != previous_code)
                fail("overflow record moved the code");
        end
        if (inc && !dec && !(now_code > previous_code || now_code == CODE_MAX))
            fail($sformatf("inc record from %0d to %0d", previous_code, now_code));
        if (dec && !inc && !(now_code < previous_code || now_code == CODE_MIN))
            fail($sformatf("dec record from %0d to %0d", previous_code, now_code));
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    real level = 0.0, slope = 0.0;

    task automatic drive_input(real value, real rate);
        vinp       = COMMON_MODE + value / 2.0;
        vinn       = COMMON_MODE - value / 2.0;
        vinp_slope = rate / 2.0;
        vinn_slope = -rate / 2.0;
    endtask

    // Released between clock edges. The model stays in reset when the
    // testbench drives the strobes itself, because its node current would
    // start events on a held input.
    task automatic reset_all(bit with_model);
        @(negedge clk);
        rst_n   = 1'b0;
        reset_n = 1'b0;
        counting = 1'b0;
        expected = 0;
        previous_code = 0;
        last_record = -1;
        hold_end = -1;
        repeat (4) @(negedge clk);
        #(CLOCK_NS / 4.0);
        rst_n   = 1'b1;
        reset_n = with_model;
        release_time = $realtime;
        hold_end = edges + HOLD_EDGES;
    endtask

    task automatic strobe(bit up, real high_ns);
        if (up) drive_up = 1'b1; else drive_dn = 1'b1;
        #(high_ns);
        if (up) drive_up = 1'b0; else drive_dn = 1'b0;
    endtask

    task automatic strobes(bit up, int count, real spacing_ns);
        repeat (count) begin
            strobe(up, 0.5 * spacing_ns);
            #(0.5 * spacing_ns);
        end
    endtask

    task automatic settle();
        #(2.0 * SETTLE_NS);
    endtask

    task automatic expect_code(int value, string where);
        if (signed_code() != value)
            fail($sformatf("%s: code %0d, expected %0d", where, signed_code(), value));
    endtask

    // A full-scale sine through the model
    task automatic model_sine(real cycles);
        real start, now, stop;
        start = $realtime;
        stop  = start + cycles * 1.0e9 / SINE_HZ;
        for (now = start; now < stop; now += INPUT_STEP_NS) begin
            level = FULL_SCALE * $sin(6.283185307179586 * SINE_HZ * (now - start) * 1.0e-9);
            slope = FULL_SCALE * 6.283185307179586 * SINE_HZ * 1.0e-9
                    * $cos(6.283185307179586 * SINE_HZ * (now - start) * 1.0e-9);
            drive_input(level, slope);
            #(INPUT_STEP_NS);
        end
        drive_input(0.0, 0.0);
    endtask

    // Bursts of strobes 40 ns apart at random phase to the clock, directions
    // at random and leaning back towards zero so that no burst reaches a
    // saturated end, where the order inside one record would matter.
    task automatic bursts(int count);
        int length, lean;
        bit up;
        repeat (count) begin
            #($urandom_range(99999) * 1.0e-3);
            length = $urandom_range(1, 6);
            repeat (length) begin
                lean = expected > 100 ? 30 : expected < -100 ? 70 : 50;
                up = $urandom_range(99) < lean;
                strobe(up, 20.0);
                #20.0;
            end
            #($urandom_range(200, 3000) * 1.0);
        end
    endtask

    initial begin
        rst_n    = 1'b0;
        reset_n  = 1'b0;
        drive_up = 1'b0;
        drive_dn = 1'b0;
        drive_input(0.0, 0.0);

        // Hold after reset, with the model's start-up events inside it and
        // one strobe of the testbench 4.7 us after release
        reset_all(1'b1);
        #4.7e3;
        strobe(1'b0, 60.0);
        #3.0e3;
        expect_code(0, "after the hold");

        // Model: one period of the full-scale 1.1 kHz sine
        model_sine(1.0);
        #20.0e3;
        if (up_events < 120 || down_events < 120)
            fail($sformatf("the sine gave only %0d up and %0d down events", up_events, down_events));
        expect_code(expected, "after the sine");

        // 141 up then 141 down, and the other order
        reset_all(1'b0);
        #6.0e3;
        strobes(1'b1, 141, 200.0);
        settle();
        expect_code(141, "141 up");
        strobes(1'b0, 141, 200.0);
        settle();
        expect_code(0, "141 up then 141 down");
        strobes(1'b0, 141, 200.0);
        settle();
        expect_code(-141, "141 down");
        strobes(1'b1, 141, 200.0);
        settle();
        expect_code(0, "141 down then 141 up");

        // Saturation at both ends
        strobes(1'b1, 300, 100.0);
        settle();
        expect_code(CODE_MAX, "300 up");
        strobes(1'b0, 600, 60.0);
        settle();
        expect_code(CODE_MIN, "600 down");
        strobes(1'b1, 256, 40.0);
        settle();
        expect_code(0, "256 up from the lower end");

        // Strobes 40 ns apart at random phase
        bursts(4000);
        settle();

        // Interval overflow: no event for longer than the timer's range,
        // then one event
        #((INTERVAL_MAX + 200) * CLOCK_NS);
        strobe(1'b1, 60.0);
        settle();
        if (overflows != 1)
            fail($sformatf("%0d overflow records, expected one", overflows));

        $display("records = %0d", records);
        $display("up_events = %0d", up_events);
        $display("down_events = %0d", down_events);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
