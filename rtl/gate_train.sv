// DQS gate training

module gate_train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    // Settings
    input  logic [15:0] timeout,
    input  logic [5:0]  sweep_first,
    input  logic [5:0]  sweep_last,

    // Reads
    output logic        request,
    output logic        hold,
    output logic        release_gate,
    output logic [5:0]  delay,
    input  logic        grant,
    input  logic [3:0]  grant_seq,
    input  logic        word_seen,
    input  logic        done,
    input  logic [3:0]  done_seq,
    input  logic        done_complete,

    // Result
    output logic        busy,
    output logic        found,
    output logic [5:0]  found_delay,
    output logic        timed_out,
    output logic        not_found
);

    // Reads of one burst need two words, and two complete reads must come
    // before the first late one, so a stray incomplete read cannot end the sweep.
    localparam logic [5:0] RUN = 6'd2;

    typedef enum logic [2:0] {
        IDLE,
        SEARCH,
        LISTEN,
        DRAIN,
        SWEEP,
        WAIT
    } state_t;

    state_t      state;
    logic [15:0] waited;
    logic [3:0]  seq;
    logic        seq_done, seq_complete;
    logic [5:0]  run;

    assign busy         = state != IDLE;
    assign request      = state == SEARCH || state == SWEEP;
    assign hold         = state == SEARCH;
    assign release_gate = state == LISTEN && (word_seen || waited == timeout);

    // Note when the read in hand finishes, whenever it does
    always_ff @(posedge clk)
        if (!rst_n) begin
            seq_done     <= 1'b0;
            seq_complete <= 1'b0;
        end else if (grant)
            seq_done <= 1'b0;
        else if (done && done_seq == seq) begin
            seq_done     <= 1'b1;
            seq_complete <= done_complete;
        end

    always_ff @(posedge clk)
        if (!rst_n) begin
            state       <= IDLE;
            waited      <= '0;
            seq         <= '0;
            run         <= '0;
            delay       <= '0;
            found       <= 1'b0;
            found_delay <= '0;
            timed_out   <= 1'b0;
            not_found   <= 1'b0;
        end else begin
            found <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        timed_out <= 1'b0;
                        not_found <= 1'b0;
                        state     <= SEARCH;
                    end

                // Hold the gate open until a word arrives or the count expires
                SEARCH:
                    if (grant) begin
                        seq    <= grant_seq;
                        waited <= '0;
                        state  <= LISTEN;
                    end

                LISTEN:
                    if (word_seen)
                        state <= DRAIN;
                    else if (waited == timeout) begin
                        timed_out <= 1'b1;
                        state     <= IDLE;
                    end else
                        waited <= waited + 16'd1;

                DRAIN:
                    if (seq_done) begin
                        delay <= sweep_first;
                        run   <= '0;
                        state <= SWEEP;
                    end

                // Step the gate delay one read at a time
                SWEEP:
                    if (grant) begin
                        seq   <= grant_seq;
                        state <= WAIT;
                    end

                WAIT:
                    if (seq_done) begin
                        if (seq_complete) begin
                            if (run != 6'h3f)
                                run <= run + 6'd1;
                        end else
                            run <= '0;

                        if (!seq_complete && run >= RUN) begin
                            found       <= 1'b1;
                            found_delay <= delay - 6'd2;
                            state       <= IDLE;
                        end else if (delay == sweep_last) begin
                            not_found <= 1'b1;
                            state     <= IDLE;
                        end else begin
                            delay <= delay + 6'd1;
                            state <= SWEEP;
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
