// PRBS7 word generator

module prbs_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] seed,
    input  logic       advance,
    input  logic       restart,
    output logic [15:0] bits
);

    logic [6:0] state;
    logic [6:0] start;
    logic [6:0] next;

    // Step x^7 + x^6 + 1 sixteen times, bit 0 first in time
    always_comb begin
        start = restart ? seed : state;
        next = start;
        for (int i = 0; i < 16; i++) begin
            bits[i] = next[6] ^ next[5];
            next = {next[5:0], bits[i]};
        end
    end

    always_ff @(posedge clk)
        if (!rst_n)
            state <= 7'h7f;
        else if (advance)
            state <= next;

endmodule
