// ----------------------------------------------------------------------------
// gamsram_model.sv    real-number model of the gamsram macro
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// The defaults are placeholders. Every bench that instantiates the model sets
// the parameters it depends on.

module gamsram_model #(
    parameter real OFFSET0_MV     = 0.0,
    parameter real OFFSET1_MV     = 0.0,
    parameter real OFFSET2_MV     = 0.0,
    parameter real OFFSET3_MV     = 0.0,
    parameter real STEP_MV        = 4.0,
    parameter real DECODE_NS      = 1.0,
    parameter real WL_TO_SAE_NS   = 1.0,
    parameter real SENSE_NS       = 1.0,
    parameter real SENSE_SPLIT_MV = 60.0,
    parameter real SENSE_TAU_NS   = 0.1,
    parameter real OUTPUT_NS      = 0.5,
    parameter real CELL_UA        = 10.0,
    parameter real BITLINE_FF     = 20.0,
    parameter real VDD_V          = 1.8
) (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic        TM,
    input  logic [5:0]  A,
    input  logic [3:0]  D,
    input  logic [15:0] TRIM,
    output logic [3:0]  Q
);

    // A zero input would take the latch an infinite time to resolve, so the
    // input of the sense delay is floored at 1 uV.
    localparam real LEAST_INPUT_MV = 1.0e-3;

    logic [3:0] memory [0:63];
    real        access_ns;

    // ========================================================================
    // Equations
    // ========================================================================

    // bitline split at SAE, SA minus SAB
    function automatic real split_mv(input logic value);
        real swing_mv;
        swing_mv = 1000.0 * CELL_UA * WL_TO_SAE_NS / BITLINE_FF;
        if (swing_mv > 1000.0 * VDD_V)
            swing_mv = 1000.0 * VDD_V;
        return value ? swing_mv : -swing_mv;
    endfunction

    // untrimmed toggle split
    function automatic real offset_mv(input int amplifier);
        case (amplifier)
            0:       return OFFSET0_MV;
            1:       return OFFSET1_MV;
            2:       return OFFSET2_MV;
            default: return OFFSET3_MV;
        endcase
    endfunction

    // Units on the SAB side (SIGN = 1) move the toggle split up.
    function automatic real correction_mv(input logic [3:0] code);
        return (code[3] ? 1.0 : -1.0) * STEP_MV * code[2:0];
    endfunction

    function automatic real toggle_mv(input int amplifier, input logic [3:0] code);
        return offset_mv(amplifier) + correction_mv(code);
    endfunction

    // latch regeneration from the input left at SAE
    function automatic real sense_ns(input real input_mv);
        real magnitude_mv, delay_ns;
        magnitude_mv = (input_mv < 0.0) ? -input_mv : input_mv;
        if (magnitude_mv < LEAST_INPUT_MV)
            magnitude_mv = LEAST_INPUT_MV;
        delay_ns = SENSE_NS + SENSE_TAU_NS * $ln(SENSE_SPLIT_MV / magnitude_mv);
        return (delay_ns > 0.0) ? delay_ns : 0.0;
    endfunction

    // clock edge to Q
    function automatic real access_time_ns(input real input_mv);
        return DECODE_NS + WL_TO_SAE_NS + sense_ns(input_mv) + OUTPUT_NS;
    endfunction

    // ========================================================================
    // Read and trim-mode access
    // ========================================================================
    // TRIM is read at SAE and not at the clock edge, because the trim
    // controller moves the code just after the edge that starts the access.

    task automatic sense(input logic [5:0] address, input logic trim_mode);
        logic [3:0] word;
        logic [3:0] code;
        real        input_mv;
        real        delay_ns;
        real        latest_ns;

        #(DECODE_NS + WL_TO_SAE_NS);
        word      = memory[address];
        latest_ns = 0.0;

        for (int i = 0; i < 4; i++) begin
            code = TRIM[4*i +: 4];

            if ($isunknown(code) || (!trim_mode && $isunknown(word[i]))) begin
                input_mv = 0.0;
                Q[i] <= #(sense_ns(input_mv) + OUTPUT_NS) 1'bx;
            end else begin
                // no wordline in trim mode, so the split is zero
                input_mv = (trim_mode ? 0.0 : split_mv(word[i])) - toggle_mv(i, code);
                Q[i] <= #(sense_ns(input_mv) + OUTPUT_NS) (input_mv > 0.0);
            end

            delay_ns = access_time_ns(input_mv);
            if (delay_ns > latest_ns)
                latest_ns = delay_ns;
        end

        access_ns = latest_ns;
    endtask

    // ========================================================================
    // Clock edge
    // ========================================================================

    always @(posedge CLK) begin
        // Icarus 13 gives 1 from $isunknown of a concatenation of known bits,
        // so each input is tested alone.
        if ($isunknown(CEN) || $isunknown(WEN) || $isunknown(TM) || (CEN === 1'b0 && $isunknown(A)))
            Q <= 4'bx;
        else if (CEN === 1'b0 && (TM || WEN))
            fork sense(A, TM); join_none
        else if (CEN === 1'b0)
            memory[A] <= D;
    end

endmodule
