// Read centring over Vref and DQS code

module read_centre (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    // Vref sweep
    input  logic [7:0]  vref_first,
    input  logic [7:0]  vref_last,
    input  logic [3:0]  vref_step,

    // Reads
    output logic        request,
    input  logic        grant,
    input  logic [3:0]  grant_seq,
    input  logic        done,
    input  logic [3:0]  done_seq,
    input  logic        done_complete,
    input  logic [7:0]  done_even_error,
    input  logic [7:0]  done_odd_error,
    input  logic [7:0]  done_even_steady,
    input  logic [7:0]  done_odd_steady,

    // Codes during the sweep
    output logic        busy,
    output logic [7:0]  vref,
    output logic [6:0]  strobe,
    output logic [6:0]  sweep_deskew,

    // Result
    output logic        found,
    output logic [7:0]  found_vref,
    output logic [6:0]  found_strobe,
    output logic [55:0] found_deskew,
    output logic [4:0]  found_trim_even,
    output logic [4:0]  found_trim_odd,
    output logic        no_window,
    output logic        code_range
);

    // Cycles for Vref to settle through 2 kohm into 1 pF
    localparam logic [5:0] SETTLE = 6'd32;
    localparam logic [7:0] STROBE_FLOOR = 8'd16;
    localparam logic [7:0] STROBE_LIMIT = 8'd111;

    // The Vref scan steps the strobe code by two, and its windows count those
    // steps. The final sweep at the chosen Vref steps by one for the centres.

    // The Vref scan leaves bits 0 and 1 of each read out of its windows. The
    // first strobe edges after the static preamble are displaced, and a Vref
    // chosen to offset them would suit only reads that start with a one. The
    // final sweep takes every bit, so the DQS code keeps bits 0 and 1 inside.

    // Every bit sweeps behind 24 deskew codes. At deskew 0 the windows of the
    // earliest bits, 60 ps ahead of the latest, ran below strobe code 0 and were
    // cut short there, and the cut decided the Vref choice.
    localparam logic [7:0] SWEEP_DESKEW = 8'd24;

    typedef enum logic [3:0] {
        IDLE,
        SETTLING,
        REQUEST,
        WAIT,
        SCORE,
        PLATEAU,
        CHOOSE,
        CENTRES,
        LATEST,
        SET
    } state_t;

    state_t     state;
    logic [5:0] settle;
    logic       final_sweep;
    logic [3:0] seq;
    logic       seq_done, seq_complete;
    logic [7:0] seq_even, seq_odd;
    logic [3:0] step;

    // Runs of passing codes, even and odd sampler of each DQ bit
    logic [7:0] run_length [16];
    logic [6:0] run_start [16];
    logic [7:0] best_length [16];
    logic [6:0] best_start [16];

    logic [15:0] pass;
    logic [7:0]  extended [16];
    logic [6:0]  extended_start [16];

    // Vref plateau
    logic       first_vref;
    logic [11:0] best_score, score;
    logic [3:0]  scored;
    logic [7:0] plateau_first, plateau_count;
    logic       on_plateau;
    logic [8:0] next_vref;

    // Result arithmetic, one stage a state
    logic [8:0]  twice_centre [16];
    logic [7:0]  centre_next [8];
    logic [7:0]  centre [8];
    logic signed [12:0] difference_next, difference;
    logic        missing_next, missing_window;
    logic        cut_next, cut_window, trim_range;
    logic [7:0]  latest;
    logic signed [12:0] half;
    logic [7:0]  strobe_code;
    logic [4:0]  trim_even_code, trim_odd_code;
    logic [7:0]  deskew [8];
    logic        out_of_range;

    assign busy         = state != IDLE;
    assign sweep_deskew = SWEEP_DESKEW[6:0];
    assign request = state == REQUEST;
    assign step    = vref_step == 0 ? 4'd1 : vref_step;
    assign next_vref = {1'b0, vref} + {5'd0, step};

    // Latch the result of the read in hand
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            seq_done     <= 1'b0;
            seq_complete <= 1'b0;
            seq_even     <= '0;
            seq_odd      <= '0;
        end else if (grant)
            seq_done <= 1'b0;
        else if (done && done_seq == seq) begin
            seq_done     <= 1'b1;
            seq_complete <= done_complete;
            seq_even     <= final_sweep ? done_even_error : done_even_steady;
            seq_odd      <= final_sweep ? done_odd_error : done_odd_steady;
        end

    function automatic logic [7:0] larger(input logic [7:0] a, input logic [7:0] b);
        return a > b ? a : b;
    endfunction

    // Pass a sampler on a complete read with no error in its bits
    always_comb
        for (int i = 0; i < 16; i++) begin
            pass[i]           = seq_complete && !(i < 8 ? seq_even[i % 8] : seq_odd[i % 8]);
            extended[i]       = run_length[i] + 8'd1;
            extended_start[i] = run_length[i] == 0 ? strobe : run_start[i];
        end

    // Find each bit's centre and the mean odd-to-even offset. Windows 0 to 7
    // are the even samplers, 8 to 15 the odd ones.
    always_comb begin
        missing_next = 1'b0;
        cut_next = 1'b0;
        for (int i = 0; i < 16; i++) begin
            twice_centre[i] = {1'b0, best_start[i], 1'b0} + {1'b0, best_length[i]} - 9'd1;
            if (best_length[i] == 0)
                missing_next = 1'b1;

            // A window that runs into either end of the sweep has no known centre
            else if (best_start[i] == 0 || {1'b0, best_start[i]} + best_length[i] == 8'd128)
                cut_next = 1'b1;
        end
        difference_next = '0;
        for (int k = 0; k < 8; k++) begin
            difference_next = difference_next + 13'(twice_centre[k+8]) - 13'(twice_centre[k]);
            centre_next[k] = 8'((10'(twice_centre[k]) + 10'(twice_centre[k+8]) + 10'd2) >> 2);
        end
    end

    // Find the latest bit, a tree of pairwise maxima
    always_comb begin
        logic [7:0] four [4];
        logic [7:0] two [2];
        for (int k = 0; k < 4; k++)
            four[k] = larger(centre[2*k], centre[2*k+1]);
        for (int k = 0; k < 2; k++)
            two[k] = larger(four[2*k], four[2*k+1]);
        latest = larger(two[0], two[1]);
        half = (difference + 13'sd16) >>> 5;
    end

    // Give each bit the delay that brings it to the latest one
    always_comb begin
        out_of_range = strobe_code > STROBE_LIMIT;
        for (int k = 0; k < 8; k++) begin
            deskew[k] = strobe_code + SWEEP_DESKEW - centre[k];
            if (deskew[k] > 8'd127)
                out_of_range = 1'b1;
        end
    end

    // Clamp a trim to its five bits
    function automatic logic [4:0] clamp_trim(input logic signed [12:0] value);
        if (value < 0)
            return 5'd0;
        else if (value > 13'sd31)
            return 5'd31;
        else
            return value[4:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            settle          <= '0;
            final_sweep     <= 1'b0;
            seq             <= '0;
            vref            <= '0;
            strobe          <= '0;
            first_vref      <= 1'b0;
            best_score      <= '0;
            plateau_first   <= '0;
            plateau_count   <= '0;
            on_plateau      <= 1'b0;
            found           <= 1'b0;
            found_vref      <= '0;
            found_strobe    <= '0;
            found_deskew    <= '0;
            found_trim_even <= '0;
            found_trim_odd  <= '0;
            no_window       <= 1'b0;
            code_range      <= 1'b0;
            score           <= '0;
            scored          <= '0;
            difference      <= '0;
            missing_window  <= 1'b0;
            cut_window      <= 1'b0;
            trim_range      <= 1'b0;
            strobe_code     <= '0;
            trim_even_code  <= '0;
            trim_odd_code   <= '0;
            for (int k = 0; k < 8; k++)
                centre[k] <= '0;
            for (int i = 0; i < 16; i++) begin
                run_length[i]  <= '0;
                run_start[i]   <= '0;
                best_length[i] <= '0;
                best_start[i]  <= '0;
            end
        end else begin
            found <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        vref        <= vref_first;
                        final_sweep <= 1'b0;
                        first_vref  <= 1'b1;
                        on_plateau  <= 1'b0;
                        no_window   <= 1'b0;
                        code_range  <= 1'b0;
                        settle      <= '0;
                        state       <= SETTLING;
                    end

                // Clear the windows and let Vref settle
                SETTLING: begin
                    for (int i = 0; i < 16; i++) begin
                        run_length[i]  <= '0;
                        best_length[i] <= '0;
                    end
                    strobe <= '0;
                    settle <= settle + 6'd1;
                    if (settle == SETTLE)
                        state <= REQUEST;
                end

                REQUEST:
                    if (grant) begin
                        seq   <= grant_seq;
                        state <= WAIT;
                    end

                // Extend or break the run of each sampler
                WAIT:
                    if (seq_done) begin
                        for (int i = 0; i < 16; i++)
                            if (pass[i]) begin
                                run_length[i] <= extended[i];
                                run_start[i]  <= extended_start[i];
                                if (extended[i] > best_length[i]) begin
                                    best_length[i] <= extended[i];
                                    best_start[i]  <= extended_start[i];
                                end
                            end else
                                run_length[i] <= '0;
                        if (final_sweep && strobe == 7'd127)
                            state <= CENTRES;
                        else if (!final_sweep && strobe >= 7'd126) begin
                            score  <= '0;
                            scored <= '0;
                            state  <= SCORE;
                        end
                        else begin
                            strobe <= strobe + (final_sweep ? 7'd1 : 7'd2);
                            state  <= REQUEST;
                        end
                    end

                // Score a Vref by the sum of its sixteen windows, one a cycle.
                // The narrowest window hardly moves with Vref, because the
                // displaced first strobe edge sets it on every even sampler.
                SCORE: begin
                    score  <= score + 12'(best_length[scored]);
                    scored <= scored + 4'd1;
                    if (scored == 4'd15)
                        state <= PLATEAU;
                end

                // Keep the first widest plateau of equal scores
                PLATEAU: begin
                    first_vref <= 1'b0;
                    if (first_vref || score > best_score) begin
                        best_score    <= score;
                        plateau_first <= vref;
                        plateau_count <= 8'd1;
                        on_plateau    <= 1'b1;
                    end else if (score == best_score && on_plateau)
                        plateau_count <= plateau_count + 8'd1;
                    else
                        on_plateau <= 1'b0;

                    if (next_vref > {1'b0, vref_last})
                        state <= CHOOSE;
                    else begin
                        vref   <= next_vref[7:0];
                        settle <= '0;
                        state  <= SETTLING;
                    end
                end

                // Sweep again in the middle of the plateau
                CHOOSE:
                    if (best_score == 0) begin
                        no_window <= 1'b1;
                        state     <= IDLE;
                    end else begin
                        vref        <= plateau_first + 8'(((plateau_count - 8'd1) >> 1) * step);
                        final_sweep <= 1'b1;
                        settle      <= '0;
                        state       <= SETTLING;
                    end

                CENTRES: begin
                    for (int k = 0; k < 8; k++)
                        centre[k] <= centre_next[k];
                    difference     <= difference_next;
                    missing_window <= missing_next;
                    cut_window     <= cut_next;
                    state          <= LATEST;
                end

                // Split the offset between the trims, take back the sweep's deskew, and keep the strobe code off the floor
                LATEST: begin
                    strobe_code    <= latest < STROBE_FLOOR + SWEEP_DESKEW ? STROBE_FLOOR : latest - SWEEP_DESKEW;
                    trim_odd_code  <= clamp_trim(13'sd16 + half);
                    trim_even_code <= clamp_trim(13'sd16 - half);
                    trim_range     <= half > 13'sd15 || half < -13'sd15;
                    state          <= SET;
                end

                SET: begin
                    if (missing_window)
                        no_window <= 1'b1;
                    else if (out_of_range || cut_window || trim_range)
                        code_range <= 1'b1;
                    else begin
                        found           <= 1'b1;
                        found_vref      <= vref;
                        found_strobe    <= strobe_code[6:0];
                        for (int k = 0; k < 8; k++)
                            found_deskew[7*k +: 7] <= deskew[k][6:0];
                        found_trim_even <= trim_even_code;
                        found_trim_odd  <= trim_odd_code;
                    end
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
