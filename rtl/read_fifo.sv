// Read word FIFO, word_clk to clk

module read_fifo (
    input  logic        rst_n,

    // word_clk side
    input  logic        word_clk,
    input  logic        open,
    input  logic [63:0] word,

    // clk side
    input  logic        clk,
    output logic        out_valid,
    output logic [63:0] out_word,
    output logic        out_first,
    output logic        overflow
);

    logic [64:0] entries [8];
    logic [3:0]  write_bin, write_gray, read_bin, read_gray;
    logic [3:0]  read_gray_meta, read_gray_sync, write_gray_meta, write_gray_sync;
    logic        open_toggle, seen_toggle;
    logic        dropped, dropped_meta, dropped_sync;
    logic        full, empty;

    // Write side

    // Raise the mark on every opening of the gate, and lower it with the next
    // word. Each opening sets open_toggle against the last word's copy, so
    // a read that delivers no word still leaves the mark raised, where a plain
    // toggle would flip back and leave the next read without one. The mark
    // settles at least four strobe cycles before the first word_clk of the read,
    // and the read spacing keeps the last word_clk of a read a cycle clear of
    // the next opening, so neither side needs a synchroniser.
    always_ff @(posedge open or negedge rst_n)
        if (!rst_n)
            open_toggle <= 1'b0;
        else
            open_toggle <= !seen_toggle;

    always_ff @(negedge word_clk or negedge rst_n)
        if (!rst_n) begin
            read_gray_meta <= '0;
            read_gray_sync <= '0;
        end else begin
            read_gray_meta <= read_gray;
            read_gray_sync <= read_gray_meta;
        end

    assign full = write_gray == {~read_gray_sync[3:2], read_gray_sync[1:0]};

    // Store the word and its first-word mark. A dropped word leaves the mark
    // for the next one.
    always_ff @(negedge word_clk or negedge rst_n)
        if (!rst_n) begin
            write_bin   <= '0;
            write_gray  <= '0;
            seen_toggle <= 1'b0;
            dropped     <= 1'b0;
        end else if (full) begin
            dropped <= 1'b1;
        end else begin
            write_bin   <= write_bin + 4'd1;
            write_gray  <= (write_bin + 4'd1) ^ ((write_bin + 4'd1) >> 1);
            seen_toggle <= open_toggle;
        end

    always_ff @(negedge word_clk)
        if (!full)
            entries[write_bin[2:0]] <= {open_toggle != seen_toggle, word};

    // Read side
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            write_gray_meta <= '0;
            write_gray_sync <= '0;
            dropped_meta    <= 1'b0;
            dropped_sync    <= 1'b0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_sync <= write_gray_meta;
            dropped_meta    <= dropped;
            dropped_sync    <= dropped_meta;
        end

    assign empty = read_gray == write_gray_sync;
    assign overflow = dropped_sync;

    // Drain one word a cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            read_bin  <= '0;
            read_gray <= '0;
            out_valid <= 1'b0;
            out_word  <= '0;
            out_first <= 1'b0;
        end else begin
            out_valid <= !empty;
            if (!empty) begin
                {out_first, out_word} <= entries[read_bin[2:0]];
                read_bin  <= read_bin + 4'd1;
                read_gray <= (read_bin + 4'd1) ^ ((read_bin + 4'd1) >> 1);
            end
        end

endmodule
