// ============================================================================
// seacross_gray.sv -- Gray event counter clocked by a strobe
// ============================================================================
`timescale 1ns/1ps

module seacross_gray
    import seacross_gray_code::*;
(
    input  logic       strobe,
    input  logic       rst_n,
    output logic [2:0] count
);

    logic [2:0] binary, next;

    assign binary = gray_to_binary(count);
    assign next   = binary + 3'd1;

    always_ff @(posedge strobe or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else
            count <= binary_to_gray(next);

endmodule
