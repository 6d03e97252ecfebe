// Read issue and gate window

module read_issue #(
    parameter int DRAIN = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  gate_delay,

    // Training engines
    input  logic        train_request,
    input  logic [2:0]  train_bursts,
    input  logic        train_hold,
    input  logic        train_release,
    output logic        train_grant,

    // Run of PRBS reads
    input  logic        run_start,
    input  logic [15:0] run_count,
    input  logic [2:0]  run_bursts,
    output logic        run_busy,

    // Controller requests
    input  logic        ctrl_valid,
    input  logic [2:0]  ctrl_bursts,
    output logic        ctrl_ready,

    // DRAM and gate
    output logic        dram_read,
    output logic [2:0]  dram_bursts,
    output logic        gate_en,
    output logic [2:0]  bursts,

    // Checker
    output logic        issue,
    output logic [2:0]  issue_bursts,
    output logic        close
);

    logic [4:0]  space;
    logic [15:0] run_left;
    logic        allowed;
    logic        run_issue;

    logic [64:1] launch;
    logic [2:0]  launch_bursts [64:1];
    logic        tap_bursts, tap_gate;
    logic [2:0]  tap_bursts_code, tap_gate_code;

    logic        hold_arm, holding;
    logic [4:0]  gate_left;
    logic        gate_fall;
    logic [DRAIN-1:0] drain;

    // Pick the request, training first, then the run, then the controller
    assign allowed     = space == 0 && !hold_arm && !holding;
    assign train_grant = allowed && train_request;
    assign run_issue   = allowed && !train_request && run_left != 0;
    // A run written in the cycle before run_left loads must not let a
    // controller read in ahead of it
    assign ctrl_ready  = allowed && !train_request && run_left == 0 && !run_start;
    assign issue       = train_grant || run_issue || (ctrl_ready && ctrl_valid);
    assign issue_bursts = train_grant ? train_bursts : run_issue ? run_bursts : ctrl_bursts;
    assign run_busy    = run_left != 0;

    // Issue and space the reads. The next read may follow 2(b+1) + 5 cycles
    // after a read of b+1 bursts, so gate_en stays low for a cycle between.
    always_ff @(posedge clk)
        if (!rst_n) begin
            space       <= '0;
            run_left    <= '0;
            dram_read   <= 1'b0;
            dram_bursts <= '0;
        end else begin
            dram_read <= issue;
            if (issue) begin
                dram_bursts <= issue_bursts;
                space       <= {1'b0, issue_bursts, 1'b0} + 5'd6;
            end else if (space != 0)
                space <= space - 5'd1;
            if (run_start)
                run_left <= run_count;
            else if (run_issue)
                run_left <= run_left - 16'd1;
        end

    // Carry each read along the gate delay
    always_ff @(posedge clk)
        if (!rst_n) begin
            launch <= '0;
            for (int i = 1; i <= 64; i++)
                launch_bursts[i] <= '0;
        end else begin
            launch <= {launch[63:1], issue && !(train_grant && train_hold)};
            launch_bursts[1] <= issue_bursts;
            for (int i = 2; i <= 64; i++)
                launch_bursts[i] <= launch_bursts[i-1];
        end

    always_comb begin
        if (gate_delay == 0) begin
            tap_bursts      = issue && !(train_grant && train_hold);
            tap_bursts_code = issue_bursts;
        end else begin
            tap_bursts      = launch[gate_delay];
            tap_bursts_code = launch_bursts[gate_delay];
        end
        tap_gate      = launch[7'(gate_delay) + 7'd1];
        tap_gate_code = launch_bursts[7'(gate_delay) + 7'd1];
    end

    // Hold gate_en for 2(b+1) + 4 cycles, or from the next cycle until
    // released for a read that searches for the strobe
    assign gate_fall = gate_en && ((holding && train_release) || (!holding && gate_left == 0));

    always_ff @(posedge clk)
        if (!rst_n) begin
            bursts    <= '0;
            gate_en   <= 1'b0;
            gate_left <= '0;
            hold_arm  <= 1'b0;
            holding   <= 1'b0;
            drain     <= '0;
        end else begin
            if (train_grant && train_hold) begin
                bursts   <= train_bursts;
                hold_arm <= 1'b1;
            end else if (tap_bursts)
                bursts <= tap_bursts_code;

            if (hold_arm) begin
                hold_arm <= 1'b0;
                holding  <= 1'b1;
                gate_en  <= 1'b1;
            end else if (tap_gate) begin
                gate_en   <= 1'b1;
                gate_left <= {1'b0, tap_gate_code, 1'b0} + 5'd5;
            end else if (gate_fall) begin
                gate_en <= 1'b0;
                holding <= 1'b0;
            end else if (gate_en && !holding)
                gate_left <= gate_left - 5'd1;

            drain <= {drain[DRAIN-2:0], gate_fall};
        end

    assign close = drain[DRAIN-1];

endmodule
