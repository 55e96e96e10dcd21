// ----------------------------------------------------------------------------
// trim_logic_tb.sv    trim controller searches against the macro model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_logic_tb;

    // ========================================================================
    // Cases
    // ========================================================================
    // Each lane is one controller and one model with its own offsets. Full
    // scale is 7 steps, so lane 2 lies beyond it on every amplifier, and lane 3
    // lies within one step of zero.

    localparam int CASES       = 6;
    localparam int SEARCHES    = 2;
    localparam int CYCLE_LIMIT = 40;

    function automatic real pick(input int amplifier, input real first, input real second,
                                 input real third, input real fourth);
        case (amplifier)
            0:       return first;
            1:       return second;
            2:       return third;
            default: return fourth;
        endcase
    endfunction

    function automatic real case_offset_mv(input int number, input int amplifier);
        case (number)
            0:       return pick(amplifier,  -9.3,  14.1,  2.2, -25.6);
            1:       return pick(amplifier,   0.0,   0.0,  0.0,   0.0);
            2:       return pick(amplifier,  41.0, -37.5, 28.9, -28.4);
            3:       return pick(amplifier,   0.6,  -0.6,  3.7,  -3.9);
            4:       return pick(amplifier,  13.7, -18.5,  6.1, -31.9);
            default: return pick(amplifier,   5.5, -17.0, 22.3,  -1.2);
        endcase
    endfunction

    function automatic real case_step_mv(input int number);
        case (number)
            4:       return 4.6;
            5:       return 3.8;
            default: return 4.0;
        endcase
    endfunction

    // ========================================================================
    // Reference search
    // ========================================================================
    // The sign is the zero-code read (Q = 1 when the toggle split lies below
    // zero). Each magnitude bit, MSB first, is then kept unless the read with
    // it set differs from the sign read.

    function automatic logic [3:0] expected_code(input real offset_mv, input real step_mv);
        logic       sign;
        logic [2:0] magnitude;
        logic [2:0] trial;
        real        toggle_mv;

        sign      = (offset_mv < 0.0);
        magnitude = 3'b000;
        for (int position = 2; position >= 0; position--) begin
            trial     = magnitude | (3'b001 << position);
            toggle_mv = offset_mv + (sign ? 1.0 : -1.0) * step_mv * trial;
            if ((toggle_mv < 0.0) == sign)
                magnitude = trial;
        end
        return {sign, magnitude};
    endfunction

    // ========================================================================
    // Model timing
    // ========================================================================
    // Delays follow the read-access budget at ss, not block runs. The cell
    // current and bitline load are round values whose split at SAE lies far
    // above every offset of the cases.

    localparam real DECODE_NS      = 1.3;
    localparam real WL_TO_SAE_NS   = 1.15;
    localparam real SENSE_NS       = 0.8;
    localparam real SENSE_SPLIT_MV = 60.0;
    localparam real SENSE_TAU_NS   = 0.1;
    localparam real OUTPUT_NS      = 0.6;
    localparam real CELL_UA        = 20.0;
    localparam real BITLINE_FF     = 30.0;
    localparam real VDD_V          = 1.5;

    // ========================================================================
    // Shared stimulus
    // ========================================================================

    logic       clock = 1'b0;
    logic       reset_n;
    logic       start;
    logic       cen;
    logic       wen;
    logic [5:0] address;
    logic [3:0] data;
    logic       read_due;
    logic [3:0] read_word;
    int         failures = 0;
    int         checks   = 0;
    event       search_begin;
    event       search_end;

    function automatic bit tally(input bit passed);
        checks++;
        if (!passed)
            failures++;
        return passed;
    endfunction

    // 12 ns cycle, 8 ns high
    always begin
        #4 clock = 1'b1;
        #8 clock = 1'b0;
    end

    // ========================================================================
    // Lanes
    // ========================================================================

    genvar number;
    generate
        for (number = 0; number < CASES; number++) begin : lane
            logic        tm;
            logic        done;
            logic        shift;
            logic        serial_out;
            logic [15:0] trim;
            logic [15:0] code;
            logic [15:0] applied;
            logic [15:0] shifted;
            logic [15:0] expected;
            logic [3:0]  q;
            int          shift_count;

            trim_controller controller (
                .CLK        (clock),
                .RST_N      (reset_n),
                .START      (start),
                .SENSE      (q),
                .CODE       (code),
                .TM         (tm),
                .TRIM       (trim),
                .DONE       (done),
                .SHIFT      (shift),
                .SERIAL_OUT (serial_out)
            );

            gamsram_model #(
                .OFFSET0_MV     (case_offset_mv(number, 0)),
                .OFFSET1_MV     (case_offset_mv(number, 1)),
                .OFFSET2_MV     (case_offset_mv(number, 2)),
                .OFFSET3_MV     (case_offset_mv(number, 3)),
                .STEP_MV        (case_step_mv(number)),
                .DECODE_NS      (DECODE_NS),
                .WL_TO_SAE_NS   (WL_TO_SAE_NS),
                .SENSE_NS       (SENSE_NS),
                .SENSE_SPLIT_MV (SENSE_SPLIT_MV),
                .SENSE_TAU_NS   (SENSE_TAU_NS),
                .OUTPUT_NS      (OUTPUT_NS),
                .CELL_UA        (CELL_UA),
                .BITLINE_FF     (BITLINE_FF),
                .VDD_V          (VDD_V)
            ) macro (
                .CLK  (clock),
                .CEN  (cen),
                .WEN  (wen),
                .TM   (tm),
                .A    (address),
                .D    (data),
                .TRIM (trim),
                .Q    (q)
            );

            // distinct static code on every lane until the first search ends
            initial begin
                code = 16'h5a3c ^ (16'h1111 * number);
                for (int i = 0; i < 4; i++)
                    expected[4*i +: 4] = expected_code(case_offset_mv(number, i), case_step_mv(number));
            end

            // static code outside a search, searched code inside it
            always @(negedge clock) begin
                if (reset_n === 1'b1 && tm !== 1'b1) begin
                    if (!tally(trim === code))
                        $display("lane %0d: TRIM %h with TM low, CODE %h", number, trim, code);
                end else if (tm === 1'b1) begin
                    applied = trim;
                end
            end

            // shift-out, one bit at each edge while SHIFT is high
            always @(posedge clock) begin
                if (shift === 1'b1) begin
                    shifted = {shifted[14:0], serial_out};
                    shift_count++;
                end
            end

            always @(search_begin) begin
                shift_count = 0;
                shifted     = 16'bx;
                applied     = 16'bx;
            end

            always @(search_end) begin
                for (int i = 0; i < 4; i++)
                    if (!tally(applied[4*i +: 4] === expected[4*i +: 4]))
                        $display("lane %0d amplifier %0d: searched code %b, expected %b",
                                 number, i, applied[4*i +: 4], expected[4*i +: 4]);

                if (!tally(shift_count == 16))
                    $display("lane %0d: SHIFT high for %0d edges, expected 16", number, shift_count);

                for (int position = 0; position < 16; position++)
                    if (!tally(shifted[position] === applied[position]))
                        $display("lane %0d: shifted bit %0d is %b, searched code has %b",
                                 number, position, shifted[position], applied[position]);

                // the tester drives the shifted code back on the static pins
                code = shifted;
            end

            // read-back through the model
            always @(posedge clock)
                if (read_due && !tally(q === read_word))
                    $display("lane %0d: read %b, stored %b", number, q, read_word);
        end
    endgenerate

    // ========================================================================
    // Sequence
    // ========================================================================

    // rows 3, 6, 9 and 12 at positions 0 to 3, one packed field a word
    localparam logic [23:0] ADDRESSES = {6'd51, 6'd38, 6'd25, 6'd12};
    localparam logic [15:0] WORDS     = {4'hC, 4'h3, 4'hA, 4'h5};

    function automatic bit all_done();
        return lane[0].done && lane[1].done && lane[2].done &&
               lane[3].done && lane[4].done && lane[5].done;
    endfunction

    task automatic access(input logic write_enable_n, input logic [5:0] where, input logic [3:0] value);
        @(negedge clock);
        cen     = 1'b0;
        wen     = write_enable_n;
        address = where;
        data    = value;
    endtask

    task automatic read_back();
        for (int i = 0; i < 4; i++) begin
            access(1'b1, ADDRESSES[6*i +: 6], 4'h0);
            read_due  = 1'b0;
            @(negedge clock);
            read_word = WORDS[4*i +: 4];
            read_due  = 1'b1;
            cen       = 1'b1;
            @(negedge clock);
            read_due  = 1'b0;
        end
    endtask

    initial begin
        reset_n   = 1'b0;
        start     = 1'b0;
        cen       = 1'b1;
        wen       = 1'b1;
        address   = 6'd0;
        data      = 4'h0;
        read_due  = 1'b0;
        read_word = 4'h0;

        repeat (2) @(negedge clock);
        reset_n = 1'b1;

        // stored words
        for (int i = 0; i < 4; i++)
            access(1'b0, ADDRESSES[6*i +: 6], WORDS[4*i +: 4]);

        for (int search = 0; search < SEARCHES; search++) begin
            @(negedge clock);
            -> search_begin;
            start = 1'b1;
            cen   = 1'b0;
            wen   = 1'b1;
            @(negedge clock);
            start = 1'b0;

            // trim-mode accesses walk over the stored words
            for (int cycle = 0; cycle < CYCLE_LIMIT && !all_done(); cycle++) begin
                address = ADDRESSES[6*(cycle % 4) +: 6];
                @(negedge clock);
            end
            cen = 1'b1;

            if (!tally(all_done()))
                $display("search %0d: DONE missing after %0d cycles", search, CYCLE_LIMIT);
            -> search_end;
            @(negedge clock);

            // stored words after trim mode, read with the searched codes
            read_back();
        end

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
