// Closed-loop byte lane testbench
`timescale 1ps/1ps

module lane_tb;

    // Registers
    localparam logic [7:0] ENABLE        = 8'h00;
    localparam logic [7:0] VREF          = 8'h04;
    localparam logic [7:0] STROBE        = 8'h08;
    localparam logic [7:0] TRIM          = 8'h0c;
    localparam logic [7:0] DESKEW_LOW    = 8'h10;
    localparam logic [7:0] DESKEW_HIGH   = 8'h14;
    localparam logic [7:0] GATE          = 8'h18;
    localparam logic [7:0] TRAIN_CONTROL = 8'h1c;
    localparam logic [7:0] TRAIN_STATUS  = 8'h20;
    localparam logic [7:0] VREF_SWEEP    = 8'h2c;
    localparam logic [7:0] PRBS_CONTROL  = 8'h30;
    localparam logic [7:0] RUN_COUNT     = 8'h34;
    localparam logic [7:0] ERRORS        = 8'h40;
    localparam logic [7:0] BITS          = 8'h60;
    localparam logic [7:0] STRAYS        = 8'h64;

    // Status bits
    localparam int BUSY = 0, DONE = 1, TIMEOUT = 2, NOT_FOUND = 3, NO_WINDOW = 4, CODE_RANGE = 5;

    // Cycle bounds
    localparam longint TRAIN_BOUND   = 400_000;
    localparam longint TIMEOUT_BOUND = 5_000;
    localparam longint READ_BOUND    = 200;

    logic          clk = 1'b0;
    logic          rst_n = 1'b0;
    logic          psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]    paddr = '0;
    logic [31:0]   pwdata = '0;
    logic [31:0]   prdata;
    logic          pready, pslverr;
    logic          request_valid = 1'b0;
    logic [2:0]    request_bursts = '0;
    logic          request_ready;
    logic          data_valid, data_first;
    logic [127:0]  data;
    logic [1:0]    data_halves;
    logic          result_valid, result_complete;
    logic [5:0]    result_words;
    logic [7:0]    result_even_error, result_odd_error;
    logic [5:0]    status;
    logic          dram_read, odt_en, rx_en, gate_en, word_clk, open;
    logic [2:0]    dram_bursts, bursts;
    logic [7:0]    vref_code;
    logic [126:0]  strobe_therm;
    logic [1015:0] deskew_therm;
    logic [31:0]   trim_even_therm, trim_odd_therm;
    logic [63:0]   word;

    dasher_lane lane (.*);

    byte_model model (
        .clk,
        .dram_read,
        .dram_bursts,
        .odt_en,
        .rx_en,
        .gate_en,
        .bursts,
        .vref_code,
        .strobe_therm,
        .deskew_therm,
        .trim_even_therm,
        .trim_odd_therm,
        .word,
        .word_clk,
        .open
    );

    always #500 clk = !clk;

    longint cycle = 0;
    always @(posedge clk)
        cycle <= cycle + 1;

    // Cases that need the trained codes
    localparam string DEPENDENT [4] = '{"prbs", "late_gate", "spacing", "bursts"};

    int failures = 0;
    int cases = 0;
    int latency_ps = 12000;
    int trace = 0;

    // Trained codes
    int trained_gate, trained_vref, trained_strobe, trained_trim_even, trained_trim_odd;
    int trained_deskew [8];

    // Results of reads, in order
    typedef struct packed {
        logic [5:0] words;
        logic       complete;
        logic [7:0] even_error;
        logic [7:0] odd_error;
    } result_t;
    result_t results [$];

    // Issue cycle of every read
    longint issues [$];

    always @(posedge clk) begin
        if (result_valid)
            results.push_back({result_words, result_complete, result_even_error, result_odd_error});
        if (dram_read)
            issues.push_back(cycle);
    end

    // APB transfers, driven on the falling edge
    task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
        @(negedge clk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value; penable = 1'b0;
        @(negedge clk);
        penable = 1'b1;
        @(negedge clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] value);
        @(negedge clk);
        psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
        @(negedge clk);
        penable = 1'b1;
        #1 value = prdata;
        @(negedge clk);
        psel = 1'b0; penable = 1'b0;
    endtask

    // Count a case and report it
    task automatic verdict(input string name, input bit pass, input longint start, input string detail);
        cases++;
        if (!pass)
            failures++;
        $display("case %s: %s after %0d cycles%s%s", name, pass ? "pass" : "FAIL", cycle - start,
                 detail.len() != 0 ? ", " : "", detail);
    endtask

    // Poll the training status until done or the bound
    task automatic wait_training(input longint bound, output logic [31:0] value, output bit in_time);
        longint start = cycle;
        in_time = 1'b0;
        forever begin
            apb_read(TRAIN_STATUS, value);
            if (value[DONE] && !value[BUSY]) begin
                in_time = 1'b1;
                break;
            end
            if (cycle - start > bound)
                break;
            repeat (64) @(posedge clk);
        end
    endtask

    // Wait for a number of results, or the bound
    task automatic wait_results(input int count, input longint bound, output bit in_time);
        longint start = cycle;
        while (results.size() < count && cycle - start <= bound)
            @(posedge clk);
        in_time = results.size() >= count;
    endtask

    // Issue one controller read
    task automatic request_read(input logic [2:0] code);
        @(negedge clk);
        request_valid = 1'b1;
        request_bursts = code;
        do @(posedge clk); while (!request_ready);
        @(negedge clk);
        request_valid = 1'b0;
    endtask

    task automatic clear_counters();
        apb_write(PRBS_CONTROL, 32'h2);
    endtask

    // Sum the error counters and read the bits compared per DQ bit
    task automatic read_counters(output longint errors, output longint bits, output longint strays);
        logic [31:0] value;
        errors = 0;
        for (int k = 0; k < 8; k++) begin
            apb_read(ERRORS + 8'(4 * k), value);
            errors += longint'(value);
        end
        apb_read(BITS, value);
        bits = 8 * longint'(value);
        apb_read(STRAYS, value);
        strays = longint'(value);
    endtask

    function automatic string status_word(input logic [31:0] value);
        if (value[BUSY] || !value[DONE])
            return "busy";
        if (value[TIMEOUT])
            return "timeout";
        if (value[NOT_FOUND])
            return "no_gate";
        if (value[NO_WINDOW])
            return "no_window";
        if (value[CODE_RANGE])
            return "code_range";
        return "ok";
    endfunction

    // Write a line of the training trace for every training read. The first
    // read of gate training is the search for the strobe.
    bit searching = 1'b0;
    bit gate_was_busy = 1'b0;
    always @(posedge clk) begin
        gate_was_busy <= lane.gate_busy;
        if (lane.gate_busy && !gate_was_busy)
            searching <= 1'b1;
        if (trace != 0 && result_valid) begin
            if (lane.gate_busy && (searching || !gate_was_busy)) begin
                $fdisplay(trace, "search %0d %0d", result_words, result_complete);
                searching <= 1'b0;
            end else if (lane.gate_busy)
                $fdisplay(trace, "gate %0d %0d %0d", lane.gate_sweep_delay, result_words, result_complete);
            // Trace the flags that centring scores: the Vref scan leaves bits 0 and 1 out
            else if (lane.centre_busy && lane.centring.final_sweep)
                for (int k = 0; k < 8; k++)
                    $fdisplay(trace, "%0d %0d %0d %0d %0d", vref_code, $countones(strobe_therm), k,
                              result_complete && !result_even_error[k], result_complete && !result_odd_error[k]);
            else if (lane.centre_busy)
                for (int k = 0; k < 8; k++)
                    $fdisplay(trace, "%0d %0d %0d %0d %0d", vref_code, $countones(strobe_therm), k,
                              result_complete && !lane.result_even_steady[k],
                              result_complete && !lane.result_odd_steady[k]);
        end
    end

    // Train the gate, then Vref, the strobe, the trims and the deskew codes
    task automatic train_case(input string name, output bit trained);
        logic [31:0] value;
        bit in_time;
        longint start = cycle;
        apb_write(ENABLE, 32'h3);
        apb_write(TRAIN_CONTROL, 32'h3);
        wait_training(TRAIN_BOUND, value, in_time);
        trained = in_time && status_word(value) == "ok";

        apb_read(GATE, value);
        trained_gate = int'(value[5:0]);
        apb_read(VREF, value);
        trained_vref = int'(value[7:0]);
        apb_read(STROBE, value);
        trained_strobe = int'(value[6:0]);
        apb_read(TRIM, value);
        trained_trim_even = int'(value[4:0]);
        trained_trim_odd = int'(value[12:8]);
        apb_read(DESKEW_LOW, value);
        for (int k = 0; k < 4; k++)
            trained_deskew[k] = int'(value[8*k +: 7]);
        apb_read(DESKEW_HIGH, value);
        for (int k = 0; k < 4; k++)
            trained_deskew[k+4] = int'(value[8*k +: 7]);
        apb_read(TRAIN_STATUS, value);

        $display("gate_delay = %0d", trained_gate);
        if (latency_ps % 1000 == 0)
            $display("gate_lead = %0d", latency_ps / 1000 - trained_gate);
        else
            $display("gate_lead = %.3f", real'(latency_ps) / 1000.0 - trained_gate);
        $display("vref_code = %0d", trained_vref);
        $display("strobe_code = %0d", trained_strobe);
        $display("deskew_codes = %0d %0d %0d %0d %0d %0d %0d %0d", trained_deskew[0], trained_deskew[1],
                 trained_deskew[2], trained_deskew[3], trained_deskew[4], trained_deskew[5],
                 trained_deskew[6], trained_deskew[7]);
        $display("trim_even = %0d", trained_trim_even);
        $display("trim_odd = %0d", trained_trim_odd);
        $display("train_status = %s", in_time ? status_word(value) : "bound");
        verdict(name, trained, start, in_time ? status_word(value) : "cycle bound reached");
    endtask

    // Check a run of PRBS reads of eight bursts on the trained codes
    task automatic prbs_case(input string name, input int reads);
        logic [31:0] value;
        longint errors, bits, strays;
        longint start = cycle;
        longint bound = 64 + 32 * longint'(reads);
        longint undecided = longint'(model.undecided);
        bit in_time = 1'b0;
        apb_write(GATE, {21'd0, 3'd7, 2'd0, 6'(trained_gate)});
        apb_write(RUN_COUNT, 32'(reads));
        clear_counters();
        apb_write(PRBS_CONTROL, 32'h1);
        repeat (4) @(posedge clk);
        forever begin
            apb_read(PRBS_CONTROL, value);
            if (!value[0]) begin
                in_time = 1'b1;
                break;
            end
            if (cycle - start > bound)
                break;
            repeat (16) @(posedge clk);
        end
        read_counters(errors, bits, strays);
        $display("prbs_bits = %0d", bits);
        $display("prbs_errors = %0d", errors);
        $display("undecided = %0d", longint'(model.undecided) - undecided);
        verdict(name, in_time && errors == 0 && strays == 0 && bits == 128 * 8 * longint'(reads), start,
                $sformatf("%0d errors in %0d bits", errors, bits));
    endtask

    // Open the gate at the first late step of the sweep on a one-burst read, then read normally
    task automatic late_gate_case();
        longint start = cycle;
        longint errors, bits, strays;
        bit in_time;
        result_t late, normal;
        result_t empty;
        results.delete();

        // a read that loses a word, then one that loses both
        apb_write(GATE, {21'd0, 3'd0, 2'd0, 6'(trained_gate + 2)});
        request_read(3'd0);
        wait_results(1, READ_BOUND, in_time);
        apb_write(GATE, {21'd0, 3'd0, 2'd0, 6'(trained_gate + 3)});
        request_read(3'd0);
        wait_results(2, READ_BOUND, in_time);
        apb_write(GATE, {21'd0, 3'd0, 2'd0, 6'(trained_gate)});
        clear_counters();
        request_read(3'd0);
        wait_results(3, READ_BOUND, in_time);
        read_counters(errors, bits, strays);
        if (in_time) begin
            late = results[0];
            empty = results[1];
            normal = results[2];
        end
        verdict("late_gate", in_time && !late.complete && empty.words == 0 && normal.complete
                && normal.even_error == 0 && normal.odd_error == 0 && errors == 0 && strays == 0 && bits == 8 * 16,
                start, $sformatf("late reads %0d and %0d words, next read %0d words and %0d errors", late.words,
                empty.words, normal.words, errors));
    endtask

    // Request three reads back to back: 8 bursts, 1 burst, 4 bursts
    task automatic spacing_case();
        longint start = cycle;
        longint errors, bits, strays;
        longint first_gap, second_gap;
        bit in_time, clean = 1'b1;
        results.delete();
        issues.delete();
        clear_counters();
        request_read(3'd7);
        request_read(3'd0);
        repeat (2) @(posedge clk);
        request_read(3'd3);
        wait_results(3, READ_BOUND, in_time);
        read_counters(errors, bits, strays);
        first_gap = issues.size() >= 2 ? issues[1] - issues[0] : 0;
        second_gap = issues.size() >= 3 ? issues[2] - issues[1] : 0;
        foreach (results[i])
            clean &= results[i].complete && results[i].even_error == 0 && results[i].odd_error == 0;
        verdict("spacing", in_time && clean && issues.size() == 3 && first_gap == 21 && second_gap == 7
                && errors == 0 && strays == 0 && bits == 8 * 16 * (8 + 1 + 4), start,
                $sformatf("issues %0d and %0d cycles apart, %0d errors", first_gap, second_gap, errors));
    endtask

    // Read every burst count back to back
    task automatic bursts_case();
        longint start = cycle;
        longint errors, bits, strays;
        bit in_time, clean = 1'b1;
        results.delete();
        clear_counters();
        for (int b = 0; b < 8; b++)
            request_read(3'(b));
        wait_results(8, 8 * READ_BOUND, in_time);
        read_counters(errors, bits, strays);
        foreach (results[i])
            clean &= results[i].complete && 32'(results[i].words) == 2 * (i + 1)
                     && results[i].even_error == 0 && results[i].odd_error == 0;
        verdict("bursts", in_time && clean && errors == 0 && strays == 0 && bits == 8 * 16 * 36, start,
                $sformatf("%0d reads, %0d errors in %0d bits", results.size(), errors, bits));
    endtask

    // Expect a flagged time-out when no strobe arrives
    task automatic no_strobe_case();
        logic [31:0] value;
        bit in_time;
        longint start = cycle;
        apb_write(ENABLE, 32'h3);
        apb_write(TRAIN_CONTROL, 32'h3);
        wait_training(TIMEOUT_BOUND, value, in_time);
        $display("train_status = %s", in_time ? status_word(value) : "bound");
        verdict("no_strobe", in_time && value[TIMEOUT], start, in_time ? status_word(value) : "cycle bound reached");
    endtask

    // Train over three Vref codes from low in steps of 4, which is enough to
    // show a flagged failure and keeps the case short. The case passes when
    // training ends in time with every bit of flagged set and none of cleared.
    task automatic flagged_training_case(input string name, input logic [7:0] low,
                                         input logic [31:0] flagged, input logic [31:0] cleared);
        logic [31:0] value;
        bit in_time;
        longint start = cycle;
        apb_write(VREF_SWEEP, {12'd0, 4'd4, low + 8'd8, low});
        apb_write(ENABLE, 32'h3);
        apb_write(TRAIN_CONTROL, 32'h3);
        wait_training(TRAIN_BOUND, value, in_time);
        $display("train_status = %s", in_time ? status_word(value) : "bound");
        verdict(name, in_time && (value & flagged) == flagged && (value & cleared) == 0, start,
                in_time ? status_word(value) : "cycle bound reached");
    endtask

    // Expect a flagged failure when one DQ bit never toggles
    task automatic stuck_bit_case();
        flagged_training_case("stuck_bit", 8'd40, 32'(1) << NO_WINDOW, 32'd0);
    endtask

    // Check that the trims took out the duty error with the right sign and size
    task automatic trim_step_case(input bit trained, input int low, input int high);
        int step = trained_trim_even - trained_trim_odd;
        verdict("duty_trims", trained && step >= low && step <= high, cycle,
                $sformatf("even trim %0d codes above the odd trim, expected %0d to %0d", step, low, high));
    endtask

    // Expect the trims to be flagged out of range when the model's odd clock
    // lies further from the even one than they can take
    task automatic duty_beyond_case();
        flagged_training_case("duty_beyond", 8'd44, 32'(1) << CODE_RANGE, 32'(1) << NO_WINDOW);
    endtask

    initial begin
        automatic string path;
        automatic int reads = 0;
        automatic int stuck;
        automatic bit trained;

        void'($value$plusargs("latency_ps=%d", latency_ps));
        if ($value$plusargs("trace=%s", path)) begin
            trace = $fopen(path, "w");
            if (trace == 0)
                $fatal(1, "cannot write the training trace %s", path);
        end

        // Release reset
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Run the cases of this model setting
        if ($test$plusargs("no_strobe"))
            no_strobe_case();
        else if ($value$plusargs("stuck_bit=%d", stuck))
            stuck_bit_case();
        else if ($test$plusargs("duty_beyond"))
            duty_beyond_case();
        else if ($test$plusargs("duty_trim")) begin
            train_case("duty_train", trained);

            // The odd clock is 45 ps late, about 24 trim codes at tt, less the
            // few codes by which it leads without the error
            trim_step_case(trained, 14, 28);
            if (trained)
                prbs_case("duty_prbs", 8);
            else
                verdict("duty_prbs", 1'b0, cycle, "not run, training failed");
        end else if ($value$plusargs("prbs_reads=%d", reads)) begin
            train_case("train", trained);
            if (trained)
                prbs_case("prbs", reads);
            else
                verdict("prbs", 1'b0, cycle, "not run, training failed");
        end else begin
            train_case("train", trained);
            if (trained) begin
                prbs_case("prbs", 8);
                late_gate_case();
                spacing_case();
                bursts_case();
            end else
                foreach (DEPENDENT[i])
                    verdict(DEPENDENT[i], 1'b0, cycle, "not run, training failed");
        end

        if (trace != 0)
            $fclose(trace);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
