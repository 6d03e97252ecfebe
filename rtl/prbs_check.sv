// PRBS7 read checker

module prbs_check (
    input  logic         clk,
    input  logic         rst_n,

    // Paired words
    input  logic         in_valid,
    input  logic [127:0] in_word,
    input  logic         in_first,
    input  logic [1:0]   in_halves,

    // Reads in flight
    input  logic         issue,
    input  logic [2:0]   issue_bursts,
    input  logic         close,
    output logic [3:0]   next_seq,
    output logic         outstanding,

    // Control
    input  logic [55:0]  seeds,
    input  logic         clear,

    // Result of each read
    output logic         done,
    output logic [3:0]   done_seq,
    output logic [5:0]   done_words,
    output logic         done_complete,
    output logic [7:0]   done_even_error,
    output logic [7:0]   done_odd_error,
    output logic [7:0]   done_even_steady,
    output logic [7:0]   done_odd_steady,

    // Totals
    output logic [255:0] errors,
    output logic [31:0]  bits,
    output logic [15:0]  strays
);

    logic [15:0] expected [8];

    // Reads by sequence number
    logic [2:0] read_bursts [16];
    logic [3:0] issue_seq, start_seq, close_seq;

    // Read being received
    logic       current;
    logic [3:0] current_seq;
    logic [5:0] current_expected;
    logic [5:0] current_words;
    // Error flags of a read, each eight bits wide: {odd steady, even steady, odd, even}
    logic [31:0] current_flags;

    // Next state
    logic [3:0] start_next, close_next;
    logic       current_next;
    logic [3:0] current_seq_next;
    logic [5:0] current_expected_next, current_words_next;
    logic [31:0] current_flags_next;

    // Finished read
    logic       finish;
    logic [3:0] finish_seq;
    logic [5:0] finish_expected, finish_words, missing;
    logic [31:0] finish_flags;

    // Counter increments. Each DQ bit's wrong bits of the word are kept as a
    // vector and counted a cycle later, off the accounting path.
    logic [15:0] word_wrong [8];
    logic        count_word;
    logic [5:0]  add_missing;
    logic [7:0] word_even, word_odd;
    logic [7:0] word_even_steady, word_odd_steady;
    logic [31:0] word_flags;
    logic [5:0] word_extra;
    logic [8:0] add_bits;
    logic [1:0] add_strays;

    // Expected bits, restarted at each first word
    for (genvar k = 0; k < 8; k++) begin : gen
        prbs_gen prbs (
            .clk,
            .rst_n,
            .seed    (seeds[7*k +: 7]),
            .advance (in_valid),
            .restart (in_first),
            .bits    (expected[k])
        );
    end

    // Compare the word, counting halves past the end of the read as errors
    always_comb begin
        logic [5:0] base;
        logic [7:0] mismatch;
        base       = in_first ? 6'd0 : current_words;
        mismatch   = '0;
        word_extra = '0;
        word_even  = '0;
        word_odd   = '0;
        word_even_steady = '0;
        word_odd_steady  = '0;
        for (int k = 0; k < 8; k++)
            word_wrong[k] = '0;
        for (int h = 0; h < 2; h++)
            if (in_halves[h]) begin
                if (in_first || base + 6'(h) < current_expected)
                    for (int k = 0; k < 8; k++) begin
                        mismatch = in_word[16*k + 8*h +: 8] ^ expected[k][8*h +: 8];
                        word_wrong[k][8*h +: 8] = mismatch;
                        word_even[k] = word_even[k] | (|(mismatch & 8'h55));
                        word_odd[k]  = word_odd[k]  | (|(mismatch & 8'haa));

                        // Leave bits 0 and 1 of a read out of the steady flags
                        word_even_steady[k] = word_even_steady[k] | (|(mismatch & (in_first && h == 0 ? 8'h54 : 8'h55)));
                        word_odd_steady[k]  = word_odd_steady[k]  | (|(mismatch & (in_first && h == 0 ? 8'ha8 : 8'haa)));
                    end
                else begin
                    word_extra = word_extra + 6'd1;
                    for (int k = 0; k < 8; k++)
                        word_wrong[k][8*h +: 8] = 8'hff;
                    word_even = '1;
                    word_odd  = '1;
                    word_even_steady = '1;
                    word_odd_steady  = '1;
                end
            end
    end

    assign word_flags = {word_odd_steady, word_even_steady, word_odd, word_even};

    // Account for the word, then a count reached, then a close, then a new
    // read. At most one read finishes in a cycle: a read is closed in order,
    // and a read that became current after its close cannot exist.
    always_comb begin
        start_next            = start_seq;
        close_next            = close_seq;
        current_next          = current;
        current_seq_next      = current_seq;
        current_expected_next = current_expected;
        current_words_next    = current_words;
        current_flags_next    = current_flags;
        finish          = 1'b0;
        finish_seq      = current_seq;
        finish_expected = current_expected;
        finish_words    = current_words;
        finish_flags    = current_flags;
        add_bits    = '0;
        add_strays  = '0;
        count_word  = 1'b0;
        add_missing = '0;

        // Add a continuing word
        if (in_valid && !in_first) begin
            if (current) begin
                current_words_next = current_words + 6'($countones(in_halves));
                current_flags_next = current_flags | word_flags;
                add_bits = add_bits + {word_extra, 3'd0};
                count_word = 1'b1;
            end else
                add_strays = in_halves[1] ? 2'd2 : 2'd1;
        end

        // Finish a read whose words have all arrived
        if (current_next && current_words_next >= current_expected_next) begin
            finish       = 1'b1;
            finish_words = current_words_next;
            finish_flags = current_flags_next;
            current_next = 1'b0;
        end

        // Close the oldest read once its words are overdue
        if (close && close_seq != issue_seq) begin
            if (current_next && current_seq == close_seq) begin
                finish       = 1'b1;
                finish_words = current_words_next;
                finish_flags = current_flags_next;
                current_next = 1'b0;
            end else if (start_next == close_seq) begin
                finish          = 1'b1;
                finish_seq      = close_seq;
                finish_expected = {2'd0, read_bursts[close_seq], 1'b0} + 6'd2;
                finish_words    = '0;
                finish_flags    = '0;
                start_next      = start_next + 4'd1;
            end
            close_next = close_seq + 4'd1;
        end

        // Start the next read on a first word
        if (in_valid && in_first) begin
            if (current_next) begin
                finish       = 1'b1;
                finish_words = current_words_next;
                finish_flags = current_flags_next;
            end
            if (start_next != issue_seq) begin
                current_next          = 1'b1;
                current_seq_next      = start_next;
                current_expected_next = {2'd0, read_bursts[start_next], 1'b0} + 6'd2;
                current_words_next    = 6'($countones(in_halves));
                current_flags_next    = word_flags;
                add_bits = add_bits + {word_extra, 3'd0};
                count_word = 1'b1;
                start_next = start_next + 4'd1;
            end else begin
                current_next = 1'b0;
                add_strays   = in_halves[1] ? 2'd2 : 2'd1;
            end
        end

        // Count each missing word as eight errors of every DQ bit
        missing = finish_words < finish_expected ? finish_expected - finish_words : '0;
        if (finish) begin
            add_bits = add_bits + {finish_expected, 3'd0};
            add_missing = missing;
            if (missing != 0) begin
                finish_flags = '1;
            end
        end
    end

    always_ff @(posedge clk)
        if (!rst_n) begin
            issue_seq        <= '0;
            start_seq        <= '0;
            close_seq        <= '0;
            current          <= 1'b0;
            current_seq      <= '0;
            current_expected <= '0;
            current_words    <= '0;
            current_flags    <= '0;
            for (int i = 0; i < 16; i++)
                read_bursts[i] <= '0;
        end else begin
            start_seq        <= start_next;
            close_seq        <= close_next;
            current          <= current_next;
            current_seq      <= current_seq_next;
            current_expected <= current_expected_next;
            current_words    <= current_words_next;
            current_flags    <= current_flags_next;
            if (issue) begin
                read_bursts[issue_seq] <= issue_bursts;
                issue_seq <= issue_seq + 4'd1;
            end
        end

    // Report each finished read
    always_ff @(posedge clk)
        if (!rst_n) begin
            done            <= 1'b0;
            done_seq        <= '0;
            done_words      <= '0;
            done_complete   <= 1'b0;
            done_even_error <= '0;
            done_odd_error  <= '0;
            done_even_steady <= '0;
            done_odd_steady  <= '0;
        end else begin
            done <= finish;
            if (finish) begin
                done_seq        <= finish_seq;
                done_words      <= finish_words;
                done_complete   <= finish_words == finish_expected;
                {done_odd_steady, done_even_steady, done_odd_error, done_even_error} <= finish_flags;
            end
        end

    // Keep the totals two cycles behind the increments: the wrong bits are
    // counted in the first, and the totals added in the second
    logic [15:0] pending_wrong [8];
    logic [5:0]  pending_missing;
    logic [8:0]  pending_bits;
    logic [1:0]  pending_strays;
    logic [8:0]  staged_errors [8];
    logic [8:0]  staged_bits;
    logic [1:0]  staged_strays;

    always_ff @(posedge clk)
        if (!rst_n) begin
            errors          <= '0;
            bits            <= '0;
            strays          <= '0;
            pending_missing <= '0;
            pending_bits    <= '0;
            pending_strays  <= '0;
            staged_bits     <= '0;
            staged_strays   <= '0;
            for (int k = 0; k < 8; k++) begin
                pending_wrong[k] <= '0;
                staged_errors[k] <= '0;
            end
        end else if (clear) begin
            errors          <= '0;
            bits            <= '0;
            strays          <= '0;
            pending_missing <= '0;
            pending_bits    <= '0;
            pending_strays  <= '0;
            staged_bits     <= '0;
            staged_strays   <= '0;
            for (int k = 0; k < 8; k++) begin
                pending_wrong[k] <= '0;
                staged_errors[k] <= '0;
            end
        end else begin
            for (int k = 0; k < 8; k++) begin
                pending_wrong[k] <= count_word ? word_wrong[k] : '0;
                staged_errors[k] <= 9'($countones(pending_wrong[k])) + {pending_missing, 3'd0};
                errors[32*k +: 32] <= errors[32*k +: 32] + 32'(staged_errors[k]);
            end
            pending_missing <= add_missing;
            pending_bits    <= add_bits;
            pending_strays  <= add_strays;
            staged_bits     <= pending_bits;
            staged_strays   <= pending_strays;
            bits            <= bits + 32'(staged_bits);
            strays          <= strays + 16'(staged_strays);
        end

    assign next_seq    = issue_seq;
    assign outstanding = close_seq != issue_seq;

endmodule
