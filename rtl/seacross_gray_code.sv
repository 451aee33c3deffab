// ============================================================================
// seacross_gray_code.sv -- 3-bit Gray code conversions
// ============================================================================
// One definition for the strobe counters, which count in Gray code, and the
// event domain, which differences their synchronised counts in binary.

package seacross_gray_code;

    function automatic logic [2:0] gray_to_binary(logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    function automatic logic [2:0] binary_to_gray(logic [2:0] binary);
        return binary ^ (binary >> 1);
    endfunction

endpackage
