//======================================================================
// boost_model.sv  real-number model of the boost supply
//======================================================================
`timescale 1ns/1ps

// force is a Verilog keyword, so the port is the escaped identifier
// \force and is connected as .\force (signal) or by position.
module boost_model #(
    // Defaults are the model bench's fit at tt_1v55_27c, and the
    // comparator's figures of comparator_block.

    // supply and pump modules, V and Ohm
    parameter real VDD          = 1.55,
    parameter real VNL0         = 5.837,
    parameter real REQ0         = 45.97e3,
    parameter real VNL1         = 5.837,
    parameter real REQ1         = 45.97e3,
    parameter real VNL2         = 5.837,
    parameter real REQ2         = 45.97e3,
    parameter real VNL3         = 5.837,
    parameter real REQ3         = 45.97e3,

    // module current over its load line, measured with out held at 0 to 4 V
    parameter real GAIN_0V      = 0.445,
    parameter real GAIN_1V      = 0.535,
    parameter real GAIN_2V      = 0.675,
    parameter real GAIN_3V      = 0.909,
    parameter real GAIN_4V      = 0.996,
    parameter real V_LINE       = 5.196,

    // output node, F, A and V
    parameter real C_OUT        = 1.0e-6,
    parameter real I_LOAD       = 0.0,
    parameter real V_START      = 0.0,

    // comparator at the tap, V and ns
    parameter real VREF         = 0.4,
    parameter real OFFSET       = 0.0,
    parameter real HYSTERESIS   = 1.75e-3,
    parameter real DELAY_NS     = 200.0,

    // divider settings and resistances, V and Ohm
    parameter real V_CODE0      = 3.8,
    parameter real V_CODE_STEP  = 0.1,
    parameter real R_DIV        = 14.0e6,
    parameter real R_BLEED      = 453.5e3,

    // monitor tap, share of R_DIV behind it, and the tester's input
    // The share is the tap's Thevenin resistance over the string's, from
    // the element lengths of the divider (369.831 um below the tap,
    // 4071.889 um above it), so the tap has about 1.07 MOhm behind it.
    parameter real TAP_SHARE    = 369.831 * 4071.889 / (4441.720 * 4441.720),
    parameter real R_TESTER     = 1.0e9,
    parameter real C_TESTER     = 10.0e-12,
    parameter real V_MON_START  = 0.0,

    // integration step, ns
    parameter real STEP_NS      = 5.0
) (
    input  logic       clk,
    input  logic [2:0] sel,
    input  logic       \force ,
    input  logic [3:0] en,
    input  logic       monen,
    input  logic       bleed,
    output logic       pump_on,
    output real        out,
    output real        mon
);

    //------------------------------------------------------------------
    // state
    //------------------------------------------------------------------
    real  v;
    real  pump_current;
    real  source;
    real  slope;
    real  settled;
    real  mon_target;
    real  mon_tau;
    logic run;
    logic want;

    localparam real R_TAP = R_DIV * TAP_SHARE;

    //------------------------------------------------------------------
    // pump current of one module
    //------------------------------------------------------------------
    // Above V_LINE the module follows its fitted load line. Below it the
    // line is scaled by the measured gain, interpolated between 0, 1, 2,
    // 3 and 4 V and up to 1 at V_LINE, because the charge switches lose
    // gate drive while out is low.
    function automatic real low_gain(input real volts);
        real g_low, g_high, v_low, v_high;
        if (volts >= V_LINE) return 1.0;
        if (volts <= 0.0) return GAIN_0V;
        if (volts < 1.0)      begin g_low = GAIN_0V; g_high = GAIN_1V; v_low = 0.0; v_high = 1.0;    end
        else if (volts < 2.0) begin g_low = GAIN_1V; g_high = GAIN_2V; v_low = 1.0; v_high = 2.0;    end
        else if (volts < 3.0) begin g_low = GAIN_2V; g_high = GAIN_3V; v_low = 2.0; v_high = 3.0;    end
        else if (volts < 4.0) begin g_low = GAIN_3V; g_high = GAIN_4V; v_low = 3.0; v_high = 4.0;    end
        else                  begin g_low = GAIN_4V; g_high = 1.0;     v_low = 4.0; v_high = V_LINE; end
        return g_low + (g_high - g_low) * (volts - v_low) / (v_high - v_low);
    endfunction

    // A module above its no-load voltage delivers nothing, because its
    // rectifier blocks.
    task automatic add_module(input real vnl, input real req);
        real gain;
        if (v >= vnl) return;
        gain          = low_gain(v);
        pump_current += gain * (vnl - v) / req;
        source       += gain * vnl / req;
        slope        += gain / req;
    endtask

    //------------------------------------------------------------------
    // tap thresholds of the selected code
    //------------------------------------------------------------------
    function automatic real tap(input real volts);
        real setting;
        setting = V_CODE0 + V_CODE_STEP * sel;
        return volts * VREF / setting;
    endfunction

    function automatic logic compare(input real volts, input logic last);
        real level;
        level = tap(volts) - VREF - OFFSET;
        if (level < -HYSTERESIS / 2.0) return 1'b1;
        if (level > HYSTERESIS / 2.0) return 1'b0;
        return last;
    endfunction

    //------------------------------------------------------------------
    // start
    //------------------------------------------------------------------
    initial begin
        if (V_LINE <= 4.0) $fatal(1, "boost_model: V_LINE %g V must lie above the last table point at 4 V", V_LINE);
        if (C_OUT <= 0.0 || STEP_NS <= 0.0) $fatal(1, "boost_model: C_OUT and STEP_NS must be positive");
        if (TAP_SHARE <= 0.0 || R_TESTER <= 0.0 || C_TESTER <= 0.0)
            $fatal(1, "boost_model: TAP_SHARE, R_TESTER and C_TESTER must be positive");
        v       = V_START;
        mon     = V_MON_START;
        run     = 1'b0;
        want    = compare(V_START, 1'b1);
        pump_on = want;
    end

    //------------------------------------------------------------------
    // clock gating
    //------------------------------------------------------------------
    // clkgen samples the request on the falling clock edge
    always @(negedge clk) run <= pump_on | \force ;

    //------------------------------------------------------------------
    // comparator with its delay
    //------------------------------------------------------------------
    always @(want) pump_on <= #(DELAY_NS) want;

    //------------------------------------------------------------------
    // output node
    //------------------------------------------------------------------
    // Each step is solved exactly for a straight line through the present
    // currents (exponential Euler), so that a step of one clock period
    // stays accurate on 1 uF.
    initial forever begin
        #(STEP_NS);

        pump_current = 0.0;
        source       = -I_LOAD;
        slope        = 1.0 / R_DIV + (bleed === 1'b1 ? 1.0 / R_BLEED : 0.0);
        if (run === 1'b1) begin
            if (en[0] === 1'b1) add_module(VNL0, REQ0);
            if (en[1] === 1'b1) add_module(VNL1, REQ1);
            if (en[2] === 1'b1) add_module(VNL2, REQ2);
            if (en[3] === 1'b1) add_module(VNL3, REQ3);
        end

        settled = source / slope;
        v       = settled + (v - settled) * $exp(-slope * STEP_NS * 1.0e-9 / C_OUT);
        want    = compare(v, want);

        // C_TESTER dmon/dt = monen (v/12 - mon)/R_TAP - mon/R_TESTER
        if (monen === 1'b1) begin
            mon_target = (v / 12.0) * R_TESTER / (R_TESTER + R_TAP);
            mon_tau    = C_TESTER * R_TAP * R_TESTER / (R_TESTER + R_TAP);
        end else begin
            mon_target = 0.0;
            mon_tau    = C_TESTER * R_TESTER;
        end
        mon = mon_target + (mon - mon_target) * $exp(-STEP_NS * 1.0e-9 / mon_tau);
    end

    //------------------------------------------------------------------
    // output
    //------------------------------------------------------------------
    always @(v) out = v;

endmodule
