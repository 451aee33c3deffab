// ============================================================================
// seacross_logic.sv -- up/down code and interval timer
// ============================================================================
`timescale 1ns/1ps

module seacross_logic
    import seacross_gray_code::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ev_up,
    input  logic        ev_dn,
    output logic [8:0]  code,
    output logic [15:0] interval,
    output logic        valid,
    output logic        inc,
    output logic        dec
);

    // 5 us at 10 MHz
    localparam logic [15:0] HOLD_PERIODS = 16'd50;

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    // Asserted at once, released on the clock.
    logic reset_n;

    seacross_sync #(.WIDTH(1)) reset_sync (
        .clk(clk), .rst_n(rst_n), .d(1'b1), .q(reset_n)
    );

    // ------------------------------------------------------------------------
    // Strobe counters
    // ------------------------------------------------------------------------
    // The strobes clock their own counters, so two events of one direction
    // inside one clock period are both counted.
    logic [2:0] gray_up, gray_dn;

    seacross_gray up_counter (.strobe(ev_up), .rst_n(rst_n), .count(gray_up));
    seacross_gray dn_counter (.strobe(ev_dn), .rst_n(rst_n), .count(gray_dn));

    // ------------------------------------------------------------------------
    // Wake-up
    // ------------------------------------------------------------------------
    // A count that differs from the one last taken is pending until the gated
    // domain has taken it. The compare is asynchronous and reaches the clock
    // gates only through the wake-up synchroniser.
    logic [2:0] seen_up, seen_dn;
    logic       pending, wake;

    assign pending = (gray_up != seen_up) || (gray_dn != seen_dn);

    seacross_sync #(.WIDTH(1)) wake_sync (
        .clk(clk), .rst_n(reset_n), .d(pending), .q(wake)
    );

    // ------------------------------------------------------------------------
    // Interval timer
    // ------------------------------------------------------------------------
    // The prescaler is the only free-running counter. The upper twelve bits
    // are clocked on its carry, or when the timer restarts. A record restarts
    // the timer only on an edge that the event gate passes, because the two
    // synchronisers can resolve one strobe on different edges.
    logic [3:0]  prescale;
    logic [11:0] periods;
    logic [15:0] timer;
    logic        carry, restart, overflow, hold, hold_end, record;
    logic        timer_gate, clk_timer, event_gate;

    assign timer    = {periods, prescale};
    assign carry    = &prescale;
    assign overflow = &timer;
    assign hold_end = hold && timer == HOLD_PERIODS;
    assign restart  = (record && event_gate) || hold_end;

    // A restart loads one, so the timer reads the periods since the last record
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            prescale <= 4'd1;
        else if (restart)
            prescale <= 4'd1;
        else
            prescale <= prescale + 4'd1;

    assign timer_gate = carry || restart;

    sg13g2_lgcp_1 timer_clock_gate (.CLK(clk), .GATE(timer_gate), .GCLK(clk_timer));

    always_ff @(posedge clk_timer or negedge reset_n)
        if (!reset_n)
            periods <= '0;
        else if (restart)
            periods <= '0;
        else
            periods <= periods + 12'd1;

    // ------------------------------------------------------------------------
    // Event domain
    // ------------------------------------------------------------------------
    // Clocked only around a record: while a count is pending, while valid is
    // high, at the timer's overflow and through the hold after reset.
    logic       clk_event;
    logic [2:0] sync_up, sync_dn, ups, downs;
    logic       moved;
    logic [8:0] next_code;

    assign event_gate = wake || valid || overflow || hold;

    sg13g2_lgcp_1 event_clock_gate (.CLK(clk), .GATE(event_gate), .GCLK(clk_event));

    seacross_sync #(.WIDTH(6)) strobe_sync (
        .clk(clk_event), .rst_n(reset_n), .d({gray_up, gray_dn}), .q({sync_up, sync_dn})
    );

    // Events since the last clock, modulo 8
    assign ups    = gray_to_binary(sync_up) - gray_to_binary(seen_up);
    assign downs  = gray_to_binary(sync_dn) - gray_to_binary(seen_dn);
    assign moved  = ups != 3'd0 || downs != 3'd0;
    assign record = !hold && (moved || overflow);

    // Saturating code, -256 to 255
    always_comb begin
        logic signed [10:0] sum;
        sum = 11'(signed'(code)) + 11'(ups) - 11'(downs);
        if (sum > 11'sd255)
            next_code = 9'h0ff;
        else if (sum < -11'sd256)
            next_code = 9'h100;
        else
            next_code = sum[8:0];
    end

    always_ff @(posedge clk_event or negedge reset_n)
        if (!reset_n) begin
            seen_up  <= '0;
            seen_dn  <= '0;
            hold     <= 1'b1;
            code     <= '0;
            interval <= '0;
            valid    <= 1'b0;
            inc      <= 1'b0;
            dec      <= 1'b0;
        end else begin
            seen_up <= sync_up;
            seen_dn <= sync_dn;
            valid   <= record;
            inc     <= record && ups != 3'd0;
            dec     <= record && downs != 3'd0;
            if (hold_end)
                hold <= 1'b0;
            if (record) begin
                code     <= next_code;
                interval <= timer;
            end
        end

endmodule
