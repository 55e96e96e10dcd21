// ----------------------------------------------------------------------------
// trim_controller.sv    sense-amplifier trim search and code shift-out
// ----------------------------------------------------------------------------

module trim_controller (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic [3:0]  SENSE,
    input  logic [15:0] CODE,
    output logic        TM,
    output logic [15:0] TRIM,
    output logic        DONE,
    output logic        SHIFT,
    output logic        SERIAL_OUT
);

    typedef enum logic [2:0] {
        IDLE,
        ARM,
        SIGN,
        MAGNITUDE,
        HOLD,
        UNLOAD
    } state_t;

    state_t      state;
    logic [3:0]  first_read;
    logic [2:0]  trial;
    logic [15:0] search_code;
    logic [15:0] shifter;
    logic [3:0]  count;

    // Q holds the read of the access before, so a sample at this edge judges
    // the code that was applied during the previous cycle.
    function automatic logic [15:0] judge(input logic [15:0] code, input logic [3:0] sense,
                                          input logic [3:0] reference, input logic [2:0] bit_under_test,
                                          input logic [2:0] next_bit);
        logic [15:0] result;
        result = code;
        for (int i = 0; i < 4; i++) begin
            if (sense[i] != reference[i])
                result[4*i +: 3] = result[4*i +: 3] & ~bit_under_test;
            result[4*i +: 3] = result[4*i +: 3] | next_bit;
        end
        return result;
    endfunction

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state       <= IDLE;
            TM          <= 1'b0;
            first_read  <= 4'b0;
            trial       <= 3'b0;
            search_code <= 16'b0;
            shifter     <= 16'b0;
            count       <= 4'b0;
            DONE        <= 1'b0;
            SHIFT       <= 1'b0;
            SERIAL_OUT  <= 1'b0;
        end else begin
            case (state)

                // sign test first, every magnitude at zero
                IDLE: if (START) begin
                    state       <= ARM;
                    TM          <= 1'b1;
                    search_code <= 16'b0;
                    DONE        <= 1'b0;
                end

                // the access of this edge is the sign read
                ARM: state <= SIGN;

                // Q = 1 at zero split means the toggle point is negative, so the
                // units go on the SAB side (SIGN = 1) to move it back up
                SIGN: begin
                    first_read <= SENSE;
                    for (int i = 0; i < 4; i++)
                        search_code[4*i +: 4] <= {SENSE[i], 3'b100};
                    trial <= 3'b100;
                    state <= MAGNITUDE;
                end

                // keep each trial bit unless Q toggled from the sign read
                MAGNITUDE: begin
                    search_code <= judge(search_code, SENSE, first_read, trial, trial >> 1);
                    trial       <= trial >> 1;
                    if (trial == 3'b001)
                        state <= HOLD;
                end

                // one more access with the final code, so TRIM shows it
                HOLD: begin
                    TM         <= 1'b0;
                    shifter    <= {search_code[14:0], 1'b0};
                    SERIAL_OUT <= search_code[15];
                    SHIFT      <= 1'b1;
                    count      <= 4'd15;
                    state      <= UNLOAD;
                end

                // most significant bit first, valid at each edge while SHIFT is high
                UNLOAD: begin
                    if (count == 4'd0) begin
                        SHIFT      <= 1'b0;
                        SERIAL_OUT <= 1'b0;
                        DONE       <= 1'b1;
                        state      <= IDLE;
                    end else begin
                        SERIAL_OUT <= shifter[15];
                        shifter    <= {shifter[14:0], 1'b0};
                        count      <= count - 4'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // The tester's static code reaches the macro whenever no search runs.
    assign TRIM = TM ? search_code : CODE;

endmodule

// ============================================================================
// Co-simulation top
// ============================================================================
// vlnggen orders the ports of the top module its own way, so d_cosim gets one
// input vector and one output vector, most significant bit on the first node.

module trim_controller_cosim (
    input  logic [22:0] in_vec,
    output logic [19:0] out_vec
);

    trim_controller controller (
        .CLK        (in_vec[22]),
        .RST_N      (in_vec[21]),
        .START      (in_vec[20]),
        .SENSE      (in_vec[19:16]),
        .CODE       (in_vec[15:0]),
        .TM         (out_vec[19]),
        .TRIM       (out_vec[18:3]),
        .DONE       (out_vec[2]),
        .SHIFT      (out_vec[1]),
        .SERIAL_OUT (out_vec[0])
    );

endmodule
