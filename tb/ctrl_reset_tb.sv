//----------------------------------------------------------------------
// ctrl_reset_tb.sv  unknown outputs of ctrl after reset
//----------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic       tm_clk = 1'b0;
    logic       rst_n  = 1'b1;
    logic       tm_en  = 1'bx;
    logic       tm_sdi = 1'bx;
    logic       force_out;
    logic [3:0] en;
    logic       monen;
    logic       bleed;

    ctrl dut (
        .tm_clk (tm_clk),
        .rst_n  (rst_n),
        .tm_en  (tm_en),
        .tm_sdi (tm_sdi),
        .\force (force_out),
        .en     (en),
        .monen  (monen),
        .bleed  (bleed)
    );

    wire [6:0] outputs = {force_out, en, monen, bleed};
    logic [6:0] unknown = '0;

    task automatic sample();
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown[bit_index] = 1'b1;
    endtask

    task automatic clock(int edges);
        repeat (edges) begin
            #50 tm_clk = 1'b1;
            #50 tm_clk = 1'b0;
            sample();
        end
    endtask

    initial begin
        // power-up: every flop unknown, tester pins unknown
        #10 rst_n = 1'bx;
        #10 rst_n = 1'b0;
        #1  sample();

        // clock and unknown pins while reset is held
        clock(3);

        // release with the tester idle
        tm_en  = 1'b0;
        tm_sdi = 1'b0;
        #20 rst_n = 1'b1;
        sample();
        clock(4);

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
