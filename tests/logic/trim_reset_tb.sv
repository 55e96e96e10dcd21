// ----------------------------------------------------------------------------
// trim_reset_tb.sv    unknown outputs of the trim controller after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_reset_tb;

    localparam int CYCLES_IN_RESET = 3;
    localparam int CYCLES_AFTER    = 8;

    logic        clock = 1'b0;
    logic        reset_n;
    logic        start;
    logic [3:0]  sense;
    logic [15:0] code;
    logic        tm;
    logic [15:0] trim;
    logic        done;
    logic        shift;
    logic        serial_out;
    logic [19:0] unknown = 20'b0;

    trim_controller controller (
        .CLK        (clock),
        .RST_N      (reset_n),
        .START      (start),
        .SENSE      (sense),
        .CODE       (code),
        .TM         (tm),
        .TRIM       (trim),
        .DONE       (done),
        .SHIFT      (shift),
        .SERIAL_OUT (serial_out)
    );

    always begin
        #4 clock = 1'b1;
        #8 clock = 1'b0;
    end

    // Each output bit is tested on its own, because Icarus 13 gives 1 from
    // $isunknown of a concatenation of known bits.
    task automatic sample();
        logic [19:0] outputs;
        outputs = {tm, trim, done, shift, serial_out};
        for (int position = 0; position < 20; position++)
            if ($isunknown(outputs[position]))
                unknown[position] = 1'b1;
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    // Reset is asserted between clock edges to test its asynchronous path
    // first, and the outputs are sampled in reset and after every edge that
    // follows the release.

    initial begin
        reset_n = 1'b1;
        start   = 1'b0;
        sense   = 4'b1010;
        code    = 16'h3c5a;

        #1 reset_n = 1'b0;
        #1 sample();

        repeat (CYCLES_IN_RESET) begin
            @(negedge clock);
            sample();
        end
        reset_n = 1'b1;
        #1 sample();

        repeat (CYCLES_AFTER) begin
            @(negedge clock);
            sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
