// ============================================================================
// seacross_gray.sv -- Gray event counter clocked by a strobe
// ============================================================================
`timescale 1ns/1ps

module seacross_gray (
    input  logic       strobe,
    input  logic       rst_n,
    output logic [2:0] count
);

    logic [2:0] binary, next;

    assign binary = {count[2], count[2] ^ count[1], count[2] ^ count[1] ^ count[0]};
    assign next   = binary + 3'd1;

    always_ff @(posedge strobe or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else
            count <= next ^ (next >> 1);

endmodule
