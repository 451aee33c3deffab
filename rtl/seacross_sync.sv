// ============================================================================
// seacross_sync.sv -- two-flop synchroniser
// ============================================================================
`timescale 1ns/1ps

module seacross_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

`ifdef SYNTHESIS
    function automatic logic [WIDTH-1:0] capture(logic [WIDTH-1:0] value);
        return value;
    endfunction
`else
    // Simulation only. A bit that changed less than APERTURE before the edge
    // is taken at random as its old or its new value, as a metastable first
    // stage may resolve. The aperture is far wider than the flop's setup and
    // hold window, so that a bench with strobes at random phase reaches the
    // case often.
    localparam realtime APERTURE = 2.0;

    logic [WIDTH-1:0] previous, latest;
    realtime          changed;

    initial begin
        previous = '0;
        latest   = '0;
        changed  = -1.0e9;
    end

    always @(d) begin
        previous = latest;
        latest   = d;
        changed  = $realtime;
    end

    function automatic logic [WIDTH-1:0] capture(logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] pick;
        if ($realtime - changed >= APERTURE)
            return value;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            pick[bit_index] = 1'($urandom);
        return (value & pick) | (previous & ~pick);
    endfunction
`endif

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= capture(d);
            q    <= meta;
        end

endmodule
