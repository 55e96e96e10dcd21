// ----------------------------------------------------------------------------
// model_tb.sv    model access time of one read
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

    // block-run figures, set with iverilog -P
    parameter real DECODE_NS      = 1.0;
    parameter real WL_TO_SAE_NS   = 1.0;
    parameter real SENSE_NS       = 1.0;
    parameter real SENSE_SPLIT_MV = 60.0;
    parameter real SENSE_TAU_NS   = 0.1;
    parameter real OUTPUT_NS      = 0.5;
    parameter real CELL_UA        = 10.0;
    parameter real BITLINE_FF     = 20.0;
    parameter real STEP_MV        = 4.0;
    parameter real VDD_V          = 1.8;

    logic        clk = 1'b0;
    logic        cen = 1'b0;
    logic        wen = 1'b0;
    logic [5:0]  address = 6'd16;
    logic [3:0]  data = 4'b1111;
    logic [3:0]  q;
    real         edge_ns;
    real         latest_ns;

    gamsram_model #(
        .STEP_MV        (STEP_MV),
        .DECODE_NS      (DECODE_NS),
        .WL_TO_SAE_NS   (WL_TO_SAE_NS),
        .SENSE_NS       (SENSE_NS),
        .SENSE_SPLIT_MV (SENSE_SPLIT_MV),
        .SENSE_TAU_NS   (SENSE_TAU_NS),
        .OUTPUT_NS      (OUTPUT_NS),
        .CELL_UA        (CELL_UA),
        .BITLINE_FF     (BITLINE_FF),
        .VDD_V          (VDD_V)
    ) dut (
        .CLK  (clk),
        .CEN  (cen),
        .WEN  (wen),
        .TM   (1'b0),
        .A    (address),
        .D    (data),
        .TRIM (16'h0000),
        .Q    (q)
    );

    // ========================================================================
    // Clock, 12 ns with 8 ns high, first rise at 4 ns
    // ========================================================================
    initial begin
        #4;
        forever begin
            clk = 1'b1;
            #8 clk = 1'b0;
            #4;
        end
    end

    always @(q)
        if (edge_ns > 0.0)
            latest_ns = $realtime - edge_ns;

    // ========================================================================
    // Sequence
    // ========================================================================
    // The model's words start unknown, so address 21 is written with the
    // zeros that the transistor read starts from.
    initial begin
        edge_ns   = 0.0;
        latest_ns = -1.0;

        #12.5 data = 4'b0000; address = 6'd21;
        #12   wen = 1'b1;
        #12   address = 6'd16;
        #3.5;
        if (q !== 4'b0000) begin
            $display("Error: Q is %b after the untimed read, not 0000", q);
            $finish;
        end
        edge_ns = $realtime;

        #8;
        if (q !== 4'b1111 || latest_ns <= 0.0) begin
            $display("Error: Q is %b after the timed read, not 1111", q);
            $finish;
        end
        $display("model_access_ns = %.4f", latest_ns);
        $finish;
    end

endmodule
