//----------------------------------------------------------------------
// model_mon_tb.sv  monitor step of the real-number model
//----------------------------------------------------------------------
`timescale 1ns / 1ps

module model_mon_tb;

    logic       clk = 1'b0;
    logic [3:0] en  = 4'b0000;
    logic       monen = 1'b0;
    logic       pump_on;
    real        out;
    real        mon;

    // out on 1 uF barely moves over the step, so mon settles towards 6 V/12
    boost_model #(
        .C_OUT   (1.0e-6),
        .V_START (6.0),
        .R_DIV   (14.0e6),
        .STEP_NS (5.0)
    ) model (
        .clk     (clk),
        .sel     (3'd7),
        .\force  (1'b0),
        .en      (en),
        .monen   (monen),
        .bleed   (1'b0),
        .pump_on (pump_on),
        .out     (out),
        .mon     (mon)
    );

    always #62.5 clk = ~clk;

    initial begin
        #1000 monen = 1'b1;
        repeat (8) begin
            #5000 $display("mon_step t_us = %.3f out = %.6f mon = %.6f", ($realtime - 1000.0) / 1000.0, out, mon);
        end
        monen = 1'b0;
        #10000 $display("mon_held t_us = %.3f out = %.6f mon = %.6f", ($realtime - 1000.0) / 1000.0, out, mon);
        $finish;
    end

endmodule
