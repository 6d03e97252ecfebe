// 8:16 word pairing

module word_8to16 #(
    parameter int AGE_LIMIT = 4
) (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         in_valid,
    input  logic [63:0]  in_word,
    input  logic         in_first,

    output logic         out_valid,
    output logic [127:0] out_word,
    output logic         out_first,
    output logic [1:0]   out_halves
);

    logic        pending;
    logic [63:0] pending_word;
    logic        pending_first;
    logic [2:0]  age;

    // Interleave two 8-bit words of each DQ bit, the earlier one low
    function automatic logic [127:0] pair(input logic [63:0] early, input logic [63:0] late);
        for (int k = 0; k < 8; k++)
            pair[16*k +: 16] = {late[8*k +: 8], early[8*k +: 8]};
    endfunction

    // A first-word mark restarts the pairing, and a lone word left over at
    // the end of a read leaves as a half word once no partner can follow.
    always_ff @(posedge clk)
        if (!rst_n) begin
            pending       <= 1'b0;
            pending_word  <= '0;
            pending_first <= 1'b0;
            age           <= '0;
            out_valid     <= 1'b0;
            out_word      <= '0;
            out_first     <= 1'b0;
            out_halves    <= '0;
        end else begin
            out_valid <= 1'b0;

            if (in_valid && pending && !in_first) begin
                out_valid    <= 1'b1;
                out_word     <= pair(pending_word, in_word);
                out_first    <= pending_first;
                out_halves   <= 2'b11;
                pending      <= 1'b0;
            end else if (in_valid) begin
                if (pending) begin
                    out_valid  <= 1'b1;
                    out_word   <= pair(pending_word, '0);
                    out_first  <= pending_first;
                    out_halves <= 2'b01;
                end
                pending       <= 1'b1;
                pending_word  <= in_word;
                pending_first <= in_first;
                age           <= '0;
            end else if (pending) begin
                age <= age + 3'd1;
                if (32'(age) == AGE_LIMIT - 1) begin
                    out_valid  <= 1'b1;
                    out_word   <= pair(pending_word, '0);
                    out_first  <= pending_first;
                    out_halves <= 2'b01;
                    pending    <= 1'b0;
                end
            end
        end

endmodule
