//======================================================================
// boost_model_tb.sv  model runs for the model bench
//======================================================================
`timescale 1ns/1ps

module boost_model_tb #(
    // model parameters, passed through
    parameter real VDD          = 1.55,
    parameter real VNL0         = 6.0,
    parameter real REQ0         = 60.0e3,
    parameter real VNL1         = 6.0,
    parameter real REQ1         = 60.0e3,
    parameter real VNL2         = 6.0,
    parameter real REQ2         = 60.0e3,
    parameter real VNL3         = 6.0,
    parameter real REQ3         = 60.0e3,
    parameter real GAIN_0V      = 1.0,
    parameter real GAIN_1V      = 1.0,
    parameter real GAIN_2V      = 1.0,
    parameter real GAIN_3V      = 1.0,
    parameter real GAIN_4V      = 1.0,
    parameter real V_LINE       = 4.5,
    parameter real C_OUT        = 1.0e-6,
    parameter real I_LOAD       = 0.0,
    parameter real V_START      = 0.0,
    parameter real R_DIV        = 14.0e6,
    parameter real R_BLEED      = 450.0e3,
    parameter real STEP_NS      = 5.0,

    // run
    parameter int  CODE         = 7,
    parameter int  FORCE_LEVEL  = 0,
    parameter real TARGET       = 0.0,
    parameter real WINDOW_FROM  = 1000.0,
    parameter real WINDOW_TO    = 5000.0,
    parameter real PERIOD       = 500.0,
    parameter real STOP_NS      = 5000.0
);

    logic       clk = 1'b0;
    logic [2:0] sel = CODE[2:0];
    logic       forced = FORCE_LEVEL[0];
    logic [3:0] en = 4'b1111;
    logic       pump_on;
    real        out;
    real        mon;

    boost_model #(
        .VDD(VDD), .VNL0(VNL0), .REQ0(REQ0), .VNL1(VNL1), .REQ1(REQ1),
        .VNL2(VNL2), .REQ2(REQ2), .VNL3(VNL3), .REQ3(REQ3),
        .GAIN_0V(GAIN_0V), .GAIN_1V(GAIN_1V), .GAIN_2V(GAIN_2V), .GAIN_3V(GAIN_3V), .GAIN_4V(GAIN_4V),
        .V_LINE(V_LINE), .C_OUT(C_OUT), .I_LOAD(I_LOAD), .V_START(V_START),
        .R_DIV(R_DIV), .R_BLEED(R_BLEED), .STEP_NS(STEP_NS)
    ) dut (
        .clk(clk), .sel(sel), .\force (forced), .en(en), .monen(1'b0), .bleed(1'b0),
        .pump_on(pump_on), .out(out), .mon(mon)
    );

    //------------------------------------------------------------------
    // 8 MHz clock
    //------------------------------------------------------------------
    always #62.5 clk = ~clk;

    //------------------------------------------------------------------
    // time to the target
    //------------------------------------------------------------------
    initial if (TARGET > 0.0) begin
        wait (out >= TARGET);
        $display("t_target_ns = %.6e", $realtime);
        $finish;
    end

    //------------------------------------------------------------------
    // averages over the window and its first and last periods
    //------------------------------------------------------------------
    real sum, first_sum, last_sum;
    int  count, first_count, last_count;

    initial begin
        sum = 0.0; first_sum = 0.0; last_sum = 0.0;
        count = 0; first_count = 0; last_count = 0;
        #(WINDOW_FROM);
        while ($realtime < WINDOW_TO) begin
            #(STEP_NS / 2.0);
            sum += out; count++;
            if ($realtime <= WINDOW_FROM + PERIOD) begin first_sum += out; first_count++; end
            if ($realtime > WINDOW_TO - PERIOD)    begin last_sum  += out; last_count++;  end
        end
    end

    initial begin
        #(STOP_NS);
        if (TARGET > 0.0) begin
            $display("boost_model_tb: out never reached %g V within %g ns", TARGET, STOP_NS);
            $fatal(1);
        end
        if (count == 0 || first_count == 0 || last_count == 0) $fatal(1, "boost_model_tb: empty window");
        $display("mean_v = %.9f", sum / count);
        $display("first_v = %.9f", first_sum / first_count);
        $display("last_v = %.9f", last_sum / last_count);
        $finish;
    end

endmodule
