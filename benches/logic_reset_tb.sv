// ============================================================================
// logic_reset_tb.sv -- unknown outputs after reset, in Icarus
// ============================================================================
`timescale 1ns/1ps

module logic_reset_tb;

    localparam real CLOCK_NS = 100.0;

    logic        clk, rst_n, ev_up, ev_dn;
    logic [8:0]  code;
    logic [15:0] interval;
    logic        valid, inc, dec;
    int          unknowns = 0;
    int          checked = 0;
    bit          armed = 1'b0;

    seacross_logic dut (
        .clk(clk), .rst_n(rst_n), .ev_up(ev_up), .ev_dn(ev_dn),
        .code(code), .interval(interval), .valid(valid), .inc(inc), .dec(dec)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Every output on every clock from the first reset on
    always @(negedge clk)
        if (armed) begin
            checked++;
            if ($isunknown({code, interval, valid, inc, dec})) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("logic_reset_tb: %.1f ns: code %b interval %b valid %b inc %b dec %b",
                             $realtime, code, interval, valid, inc, dec);
            end
        end

    // The test means nothing if the logic does not count
    task automatic expect_code(logic [8:0] value);
        if (code !== value)
            $fatal(1, "logic_reset_tb: code %b, expected %b", code, value);
    endtask

    task automatic strobe(bit up);
        if (up) ev_up = 1'b1; else ev_dn = 1'b1;
        #60.0;
        if (up) ev_up = 1'b0; else ev_dn = 1'b0;
        #140.0;
    endtask

    // The reset arrives with every register unknown and the clock running,
    // and the strobes are unknown until the decoder's own reset holds them.
    initial begin
        rst_n = 1'bx;
        ev_up = 1'bx;
        ev_dn = 1'bx;
        #(3.3 * CLOCK_NS);
        rst_n = 1'b0;
        #(0.2 * CLOCK_NS);
        ev_up = 1'b0;
        ev_dn = 1'b0;
        @(negedge clk);
        armed = 1'b1;

        repeat (5) @(negedge clk);
        #(CLOCK_NS / 4.0);
        rst_n = 1'b1;

        // Start-up events inside the hold, then events after it
        #1.0e3;
        repeat (3) strobe(1'b0);
        #6.0e3;
        repeat (4) strobe(1'b1);
        repeat (2) strobe(1'b0);
        #2.0e3;
        expect_code(9'd2);

        // A second reset in the middle of a burst
        strobe(1'b1);
        rst_n = 1'b0;
        strobe(1'b1);
        #(3.0 * CLOCK_NS);
        rst_n = 1'b1;
        #8.0e3;
        repeat (3) strobe(1'b1);
        #2.0e3;
        expect_code(9'd3);

        $display("reset_checks = %0d", checked);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
