// Byte lane registers

module dasher_regs (
    input  logic         clk,
    input  logic         rst_n,

    // APB
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    // Codes and settings
    output logic         odt_en,
    output logic         rx_en,
    output logic [7:0]   vref_code,
    output logic [6:0]   strobe_code,
    output logic [55:0]  deskew_code,
    output logic [4:0]   trim_even,
    output logic [4:0]   trim_odd,
    output logic [5:0]   gate_delay,
    output logic [2:0]   burst_count,
    output logic [5:0]   gate_first,
    output logic [5:0]   gate_last,
    output logic [15:0]  gate_timeout,
    output logic [7:0]   vref_first,
    output logic [7:0]   vref_last,
    output logic [3:0]   vref_step,
    output logic [55:0]  seeds,
    output logic [15:0]  run_count,

    // Commands
    output logic         start_gate,
    output logic         start_centre,
    output logic         run_start,
    output logic         counters_clear,

    // Gate training
    input  logic         gate_busy,
    input  logic         gate_found,
    input  logic [5:0]   gate_found_delay,
    input  logic         gate_timed_out,
    input  logic         gate_not_found,

    // Read centring
    input  logic         centre_busy,
    input  logic         centre_found,
    input  logic [7:0]   centre_vref,
    input  logic [6:0]   centre_strobe,
    input  logic [55:0]  centre_deskew,
    input  logic [4:0]   centre_trim_even,
    input  logic [4:0]   centre_trim_odd,
    input  logic         centre_no_window,
    input  logic         centre_code_range,

    // Checker
    input  logic         run_busy,
    input  logic [255:0] errors,
    input  logic [31:0]  bits,
    input  logic [15:0]  strays,
    input  logic         overflow,
    input  logic         result_valid,
    input  logic [5:0]   result_words,
    input  logic         result_complete,
    input  logic [7:0]   result_even_error,
    input  logic [7:0]   result_odd_error,

    output logic [5:0]   status
);

    localparam logic [7:0] ENABLE        = 8'h00;
    localparam logic [7:0] VREF          = 8'h04;
    localparam logic [7:0] STROBE        = 8'h08;
    localparam logic [7:0] TRIM          = 8'h0c;
    localparam logic [7:0] DESKEW_LOW    = 8'h10;
    localparam logic [7:0] DESKEW_HIGH   = 8'h14;
    localparam logic [7:0] GATE          = 8'h18;
    localparam logic [7:0] TRAIN_CONTROL = 8'h1c;
    localparam logic [7:0] TRAIN_STATUS  = 8'h20;
    localparam logic [7:0] GATE_SWEEP    = 8'h24;
    localparam logic [7:0] GATE_TIMEOUT  = 8'h28;
    localparam logic [7:0] VREF_SWEEP    = 8'h2c;
    localparam logic [7:0] PRBS_CONTROL  = 8'h30;
    localparam logic [7:0] RUN_COUNT     = 8'h34;
    localparam logic [7:0] SEED_LOW      = 8'h38;
    localparam logic [7:0] SEED_HIGH     = 8'h3c;
    localparam logic [7:0] ERRORS        = 8'h40;
    localparam logic [7:0] BITS          = 8'h60;
    localparam logic [7:0] STRAYS        = 8'h64;
    localparam logic [7:0] LAST_READ     = 8'h68;

    // PRBS7 states at stream bits 13, 27, 42, 62, 86, 99, 111 and 118
    localparam logic [55:0] SEED_RESET = {7'h4a, 7'h39, 7'h34, 7'h37, 7'h43, 7'h33, 7'h47, 7'h41};

    logic        write;
    logic        centre_pending, sequence_busy;
    logic        training_done, timed_out, not_found, no_window, code_range;
    logic        gate_busy_last, centre_busy_last;
    logic [22:0] last_read;
    logic        known;

    assign write  = psel && penable && pwrite;
    assign pready = 1'b1;

    // Pack seven-bit fields one a byte
    function automatic logic [31:0] bytes4(input logic [27:0] fields);
        for (int i = 0; i < 4; i++)
            bytes4[8*i +: 8] = {1'b0, fields[7*i +: 7]};
    endfunction

    function automatic logic [27:0] fields4(input logic [31:0] value);
        for (int i = 0; i < 4; i++)
            fields4[7*i +: 7] = value[8*i +: 7];
    endfunction

    // Write the settings over APB or from training
    always_ff @(posedge clk)
        if (!rst_n) begin
            odt_en       <= 1'b0;
            rx_en        <= 1'b0;
            vref_code    <= 8'd48;
            strobe_code  <= 7'd64;
            deskew_code  <= '0;
            trim_even    <= 5'd16;
            trim_odd     <= 5'd16;
            gate_delay   <= 6'd8;
            burst_count  <= 3'd7;
            gate_first   <= 6'd0;
            gate_last    <= 6'd31;
            gate_timeout <= 16'd1000;
            vref_first   <= 8'd36;
            vref_last    <= 8'd60;
            vref_step    <= 4'd1;
            seeds        <= SEED_RESET;
            run_count    <= 16'd8;
        end else begin
            if (write)
                case (paddr)
                    ENABLE:      {rx_en, odt_en} <= pwdata[1:0];
                    VREF:        vref_code <= pwdata[7:0];
                    STROBE:      strobe_code <= pwdata[6:0];
                    TRIM:        {trim_odd, trim_even} <= {pwdata[12:8], pwdata[4:0]};
                    DESKEW_LOW:  deskew_code[27:0] <= fields4(pwdata);
                    DESKEW_HIGH: deskew_code[55:28] <= fields4(pwdata);
                    GATE:        {burst_count, gate_delay} <= {pwdata[10:8], pwdata[5:0]};
                    GATE_SWEEP:  {gate_last, gate_first} <= {pwdata[13:8], pwdata[5:0]};
                    GATE_TIMEOUT: gate_timeout <= pwdata[15:0];
                    VREF_SWEEP:  {vref_step, vref_last, vref_first} <= pwdata[19:0];
                    RUN_COUNT:   run_count <= pwdata[15:0];
                    SEED_LOW:    seeds[27:0] <= fields4(pwdata);
                    SEED_HIGH:   seeds[55:28] <= fields4(pwdata);
                    default: ;
                endcase

            if (gate_found)
                gate_delay <= gate_found_delay;

            if (centre_found) begin
                vref_code   <= centre_vref;
                strobe_code <= centre_strobe;
                deskew_code <= centre_deskew;
                trim_even   <= centre_trim_even;
                trim_odd    <= centre_trim_odd;
            end
        end

    // Start training on a write, gate first and centring after it
    always_ff @(posedge clk)
        if (!rst_n) begin
            start_gate       <= 1'b0;
            start_centre     <= 1'b0;
            centre_pending   <= 1'b0;
            sequence_busy    <= 1'b0;
            training_done    <= 1'b0;
            timed_out        <= 1'b0;
            not_found        <= 1'b0;
            no_window        <= 1'b0;
            code_range       <= 1'b0;
            gate_busy_last   <= 1'b0;
            centre_busy_last <= 1'b0;
        end else begin
            start_gate       <= 1'b0;
            start_centre     <= 1'b0;
            gate_busy_last   <= gate_busy;
            centre_busy_last <= centre_busy;

            if (write && paddr == TRAIN_CONTROL && pwdata[1:0] != 0 && !sequence_busy) begin
                sequence_busy  <= 1'b1;
                training_done  <= 1'b0;
                timed_out      <= 1'b0;
                not_found      <= 1'b0;
                no_window      <= 1'b0;
                code_range     <= 1'b0;
                start_gate     <= pwdata[0];
                start_centre   <= !pwdata[0];
                centre_pending <= pwdata[0] && pwdata[1];
            end

            // Move on when gate training ends
            if (gate_busy_last && !gate_busy) begin
                timed_out <= gate_timed_out;
                not_found <= gate_not_found;
                if (centre_pending && !gate_timed_out && !gate_not_found)
                    start_centre <= 1'b1;
                else begin
                    sequence_busy <= 1'b0;
                    training_done <= 1'b1;
                end
                centre_pending <= 1'b0;
            end

            if (centre_busy_last && !centre_busy) begin
                no_window     <= centre_no_window;
                code_range    <= centre_code_range;
                sequence_busy <= 1'b0;
                training_done <= 1'b1;
            end
        end

    assign status = {code_range, no_window, not_found, timed_out, training_done, sequence_busy};

    // Pulse the commands of the PRBS run
    always_ff @(posedge clk)
        if (!rst_n) begin
            run_start      <= 1'b0;
            counters_clear <= 1'b0;
        end else begin
            run_start      <= write && paddr == PRBS_CONTROL && pwdata[0];
            counters_clear <= write && paddr == PRBS_CONTROL && pwdata[1];
        end

    // Keep the result of the last read
    always_ff @(posedge clk)
        if (!rst_n)
            last_read <= '0;
        else if (result_valid)
            last_read <= {result_odd_error, result_even_error, result_complete, result_words};

    // Read the registers back
    always_comb begin
        prdata = '0;
        known  = 1'b1;
        case (paddr)
            ENABLE:        prdata = {30'd0, rx_en, odt_en};
            VREF:          prdata = {24'd0, vref_code};
            STROBE:        prdata = {25'd0, strobe_code};
            TRIM:          prdata = {19'd0, trim_odd, 3'd0, trim_even};
            DESKEW_LOW:    prdata = bytes4(deskew_code[27:0]);
            DESKEW_HIGH:   prdata = bytes4(deskew_code[55:28]);
            GATE:          prdata = {21'd0, burst_count, 2'd0, gate_delay};
            TRAIN_CONTROL: prdata = '0;
            TRAIN_STATUS:  prdata = {26'd0, status};
            GATE_SWEEP:    prdata = {18'd0, gate_last, 2'd0, gate_first};
            GATE_TIMEOUT:  prdata = {16'd0, gate_timeout};
            VREF_SWEEP:    prdata = {12'd0, vref_step, vref_last, vref_first};
            PRBS_CONTROL:  prdata = {31'd0, run_busy};
            RUN_COUNT:     prdata = {16'd0, run_count};
            SEED_LOW:      prdata = bytes4(seeds[27:0]);
            SEED_HIGH:     prdata = bytes4(seeds[55:28]);
            BITS:          prdata = bits;
            STRAYS:        prdata = {15'd0, overflow, strays};
            LAST_READ:     prdata = {9'd0, last_read};
            default:
                if (paddr >= ERRORS && paddr < BITS && paddr[1:0] == 0)
                    prdata = errors[32*paddr[4:2] +: 32];
                else
                    known = 1'b0;
        endcase
    end

    assign pslverr = psel && penable && !known;

endmodule
