// Thermometer decoder

module thermo #(
    parameter int CODE_BITS = 7,
    parameter int BITS = 127
) (
    input  logic [CODE_BITS-1:0] code,
    output logic [BITS-1:0]      therm
);

    // Raise bit i when the code exceeds i
    always_comb
        for (int i = 0; i < BITS; i++)
            therm[i] = 32'(code) > i;

endmodule
