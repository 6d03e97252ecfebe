// Reset test of the byte lane
`timescale 1ps/1ps

module reset_tb;

    logic          clk = 1'b0;
    logic          rst_n = 1'b0;
    logic          psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]    paddr = '0;
    logic [31:0]   pwdata = '0;
    logic          request_valid = 1'b0;
    logic [2:0]    request_bursts = '0;
    logic [63:0]   word = '0;
    logic          word_clk = 1'b0;
    logic          open = 1'b0;

    logic [31:0]   prdata;
    logic          pready, pslverr, request_ready;
    logic          data_valid, data_first, result_valid, result_complete;
    logic [127:0]  data;
    logic [1:0]    data_halves;
    logic [5:0]    result_words, status;
    logic [7:0]    result_even_error, result_odd_error;
    logic          dram_read, odt_en, rx_en, gate_en;
    logic [2:0]    dram_bursts, bursts;
    logic [7:0]    vref_code;
    logic [126:0]  strobe_therm;
    logic [1015:0] deskew_therm;
    logic [31:0]   trim_even_therm, trim_odd_therm;

    dasher_lane lane (.*);

    always #500 clk = !clk;

    // Every output of the lane, in one vector
    wire [1410:0] outputs = {prdata, pready, pslverr, request_ready, data_valid, data_first, data, data_halves,
                             result_valid, result_words, result_complete, result_even_error, result_odd_error,
                             status, dram_read, dram_bursts, odt_en, rx_en, gate_en, bursts, vref_code,
                             strobe_therm, deskew_therm, trim_even_therm, trim_odd_therm};

    logic [1410:0] unknown = '0;

    // Mark the output bits that are X or Z
    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    int count = 0;

    initial begin
        // Sample in reset and after it
        repeat (4) @(posedge clk);
        #100 sample();
        $display("sampled %0d output bits in reset", $bits(outputs));
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #100 sample();
        $display("sampled %0d output bits after reset", $bits(outputs));

        for (int i = 0; i < $bits(outputs); i++)
            count += unknown[i];
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
