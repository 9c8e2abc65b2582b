//----------------------------------------------------------------------
// ctrl_tb.sv  self-checking bench of ctrl around the model
//----------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_tb;

    //------------------------------------------------------------------
    // module strengths
    //------------------------------------------------------------------
    // Module 2 is the weak one, so its read must follow a discharge. Every
    // module has its own V_NL, so a swapped enable reads the wrong level.
    localparam real VNL0   = 6.00;
    localparam real VNL1   = 5.80;
    localparam real VNL2   = 5.20;
    localparam real VNL3   = 5.60;
    localparam real REQ    = 52.0e3;
    localparam real R_DIV  = 14.0e6;
    localparam real C_OUT  = 2.0e-9;

    // one module charges out with REQ * C_OUT, about 104 us
    localparam real TAU_US = REQ * C_OUT * 1.0e6;

    localparam real READ_TOLERANCE = 0.01;
    localparam real LAG_TOLERANCE  = 0.05;
    localparam real DISCHARGED_V   = 3.0;
    localparam real SETTING_V      = 4.5;
    localparam real SETTING_ERROR  = 0.03;

    // the tester's three monitor reads, 4 us apart, each a mean over 1 us
    localparam real READ_STEP_US   = 4.0;
    localparam real READ_SPAN_US   = 1.0;

    localparam real TM_HALF_NS  = 50.0;
    localparam real CLK_HALF_NS = 62.5;

    //------------------------------------------------------------------
    // nets
    //------------------------------------------------------------------
    logic       clk    = 1'b0;
    logic       tm_clk = 1'b0;
    logic       rst_n  = 1'b1;
    logic       tm_en  = 1'b0;
    logic       tm_sdi = 1'b0;
    logic [2:0] sel    = 3'd7;
    logic       force_on;
    logic [3:0] en;
    logic       monen;
    logic       bleed;
    logic       pump_on;
    real        out;
    real        mon;

    int  failures = 0;
    real last_reading;

    //------------------------------------------------------------------
    // design and model
    //------------------------------------------------------------------
    ctrl dut (
        .tm_clk (tm_clk),
        .rst_n  (rst_n),
        .tm_en  (tm_en),
        .tm_sdi (tm_sdi),
        .\force (force_on),
        .en     (en),
        .monen  (monen),
        .bleed  (bleed)
    );

    boost_model #(
        .VDD     (1.55),
        .VNL0    (VNL0), .REQ0 (REQ),
        .VNL1    (VNL1), .REQ1 (REQ),
        .VNL2    (VNL2), .REQ2 (REQ),
        .VNL3    (VNL3), .REQ3 (REQ),
        .C_OUT   (C_OUT),
        .I_LOAD  (0.0),
        .V_START (SETTING_V),
        .R_DIV   (R_DIV),
        .STEP_NS (25.0)
    ) model (
        .clk     (clk),
        .sel     (sel),
        .\force  (force_on),
        .en      (en),
        .monen   (monen),
        .bleed   (bleed),
        .pump_on (pump_on),
        .out     (out),
        .mon     (mon)
    );

    always #(CLK_HALF_NS) clk = ~clk;

    //------------------------------------------------------------------
    // checks
    //------------------------------------------------------------------
    task automatic wait_us(input real us);
        #(us * 1000.0);
    endtask

    task automatic check(input logic pass, input string what);
        if (!pass) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    function automatic string show();
        return $sformatf("force %b en %b monen %b bleed %b", force_on, en, monen, bleed);
    endfunction

    function automatic logic [6:0] outputs();
        return {force_on, en, monen, bleed};
    endfunction

    function automatic logic [6:0] mode_outputs(input int mode);
        case (mode)
            0:       return {1'b0, 4'b1111, 1'b0, 1'b0};
            1:       return {1'b1, 4'b0001, 1'b1, 1'b0};
            2:       return {1'b1, 4'b0010, 1'b1, 1'b0};
            3:       return {1'b1, 4'b0100, 1'b1, 1'b0};
            4:       return {1'b1, 4'b1000, 1'b1, 1'b0};
            5:       return {1'b1, 4'b1111, 1'b1, 1'b0};
            6:       return {1'b0, 4'b0000, 1'b1, 1'b1};
            default: return 7'bx;
        endcase
    endfunction

    task automatic expect_mode(input int mode, input string when);
        check(outputs() === mode_outputs(mode),
              $sformatf("%s: mode %0d expected, %s", when, mode, show()));
    endtask

    // mon follows out/12 through the tap's 1 MOhm and the tester's input
    // while monen is high, so it may lag out by a few percent while out
    // moves. With monen low the pin is not driven and can only decay.
    real mon_held = 0.0;
    always @(negedge monen) mon_held = mon;

    task automatic check_monitor(input real tolerance, input string when);
        if (monen === 1'b1)
            check(12.0 * mon > out * (1.0 - tolerance) && 12.0 * mon < out * (1.0 + tolerance),
                  $sformatf("%s: 12 mon %.4f V against out %.4f V", when, 12.0 * mon, out));
        else
            check(mon >= 0.0 && mon <= mon_held + 1.0e-9,
                  $sformatf("%s: undriven mon at %.6f V, above its last driven %.6f V", when, mon, mon_held));
    endtask

    // mean of 12 mon over one read
    task automatic mean_read(output real level);
        real sum = 0.0;
        repeat (100) begin
            #(READ_SPAN_US * 10.0);
            sum += 12.0 * mon;
        end
        level = sum / 100.0;
    endtask

    // Three reads, and the level that their single-pole settling points to
    // (Aitken's extrapolation), as the tester does.
    task automatic tester_read(output real level);
        real first, second, third, early, late;
        mean_read(first);
        wait_us(READ_STEP_US - READ_SPAN_US);
        mean_read(second);
        wait_us(READ_STEP_US - READ_SPAN_US);
        mean_read(third);
        early = second - first;
        late  = third - second;
        if (early * late > 0.0 && (late > 0.0 ? late : -late) < (early > 0.0 ? early : -early))
            level = third + late * late / (early - late);
        else
            level = third;
    endtask

    // Every output is registered, so it moves only just after a tm_clk edge
    // or a reset. The 10 ns allow for the cell delays of the routed netlist,
    // and the tester's inputs move 50 ns from any rising edge.
    localparam real REGISTER_DELAY_NS = 10.0;
    realtime last_edge  = -1.0e9;
    realtime last_reset = -1.0e9;
    always @(posedge tm_clk) last_edge  = $realtime;
    always @(negedge rst_n)  last_reset = $realtime;
    always @(force_on or en or monen or bleed) begin
        #0;
        if ($realtime - last_edge > REGISTER_DELAY_NS && $realtime - last_reset > REGISTER_DELAY_NS) begin
            failures++;
            $display("FAIL at %t: output moved off a tm_clk edge, %s", $realtime, show());
        end
    end

    //------------------------------------------------------------------
    // tester
    //------------------------------------------------------------------
    task automatic tm_tick();
        #(TM_HALF_NS) tm_clk = 1'b1;
        #(TM_HALF_NS) tm_clk = 1'b0;
    endtask

    task automatic shift_bits(input logic [31:0] bits, input int length);
        for (int index = length - 1; index >= 0; index--) begin
            tm_en  = 1'b1;
            tm_sdi = bits[index];
            tm_tick();
        end
    endtask

    // Shifts a frame, lowers tm_en and checks that the outputs hold until
    // the next tm_clk edge, then gives that edge.
    task automatic send(input logic [31:0] bits, input int length, input string what);
        logic [6:0] held;
        held = outputs();
        shift_bits(bits, length);
        tm_en  = 1'b0;
        tm_sdi = 1'b0;
        #(3.0 * TM_HALF_NS);
        check(outputs() === held, $sformatf("%s: outputs moved before the edge after tm_en fell", what));
        tm_tick();
    endtask

    task automatic set_mode(input int mode);
        send({24'h0, 4'hA, 4'(mode)}, 8, $sformatf("mode %0d frame", mode));
        expect_mode(mode, $sformatf("after the mode %0d frame", mode));
    endtask

    // A refused frame leaves every output as it was.
    task automatic refused(input logic [31:0] bits, input int length, input string what);
        logic [6:0] held;
        held = outputs();
        send(bits, length, what);
        repeat (3) tm_tick();
        check(outputs() === held, $sformatf("%s was obeyed, %s", what, show()));
    endtask

    // Mode 6 until twelve times mon is below 3 V, as the production test
    // does. mon lags the falling out, so out is lower still.
    task automatic discharge(input string what);
        int  polls;
        real last;
        set_mode(6);
        last = out;
        for (polls = 0; polls < 300 && 12.0 * mon >= DISCHARGED_V; polls++) begin
            wait_us(10.0);
            check(out < last, $sformatf("%s: out %.4f V did not fall in mode 6", what, out));
            last = out;
        end
        check(12.0 * mon < DISCHARGED_V && out < DISCHARGED_V,
              $sformatf("%s: out still %.3f V, 12 mon %.3f V after 3 ms of mode 6", what, out, 12.0 * mon));
        check(12.0 * mon > out, $sformatf("%s: 12 mon %.4f V does not lag out %.4f V", what, 12.0 * mon, out));
        check_monitor(LAG_TOLERANCE, what);
    endtask

    // The read waits for eight time constants of one module on out, and
    // takes V_NL from the tester's three reads of 12 mon.
    task automatic read_module(input int module_index, input real vnl, input string what);
        real reading;
        set_mode(module_index + 1);
        wait_us(8.0 * TAU_US);
        tester_read(reading);
        check_monitor(READ_TOLERANCE, what);
        $display("note: %s reads %.4f V, V_NL %.4f V", what, reading, vnl);
        check(reading > vnl * (1.0 - READ_TOLERANCE) && reading < vnl * (1.0 + READ_TOLERANCE),
              $sformatf("%s: read %.4f V against V_NL %.4f V", what, reading, vnl));
        last_reading = reading;
    endtask

    // Normal mode regulates, so out stays near its setting and pump_on
    // moves. With no load only the divider drains out between bursts, so
    // the window is 400 us long.
    task automatic check_regulating(input string what);
        int  edges = 0;
        real low = 1.0e9, high = -1.0e9;
        logic last;
        wait_us(TAU_US);
        last = pump_on;
        repeat (4000) begin
            #100;
            low  = (out < low)  ? out : low;
            high = (out > high) ? out : high;
            if (pump_on !== last) edges++;
            last = pump_on;
        end
        check_monitor(0.0, what);
        check(low > SETTING_V * (1.0 - SETTING_ERROR) && high < SETTING_V * (1.0 + SETTING_ERROR),
              $sformatf("%s: out from %.4f to %.4f V", what, low, high));
        check(edges >= 2, $sformatf("%s: pump_on moved %0d times in 400 us", what, edges));
    endtask

    //------------------------------------------------------------------
    // sequence
    //------------------------------------------------------------------
    initial begin
        logic [6:0] held;

        // reset at power-up
        $timeformat(-9, 1, " ns", 12);
        #10 rst_n = 1'b0;
        #200;
        expect_mode(0, "in reset");
        rst_n = 1'b1;
        repeat (2) tm_tick();
        expect_mode(0, "after reset");

        // mode 0: loop closed
        check_regulating("mode 0 after reset");

        // mode 5: every module forced
        set_mode(5);
        wait_us(TAU_US);
        check_monitor(LAG_TOLERANCE, "mode 5");
        check(out > 5.5, $sformatf("mode 5: out %.4f V did not rise past 5.5 V", out));
        check(pump_on === 1'b0, "mode 5: the comparator still asks for pumping above the setting");

        // modes 1 to 4, each read from a discharged output
        discharge("discharge after mode 5");
        read_module(0, VNL0, "module 0, strong");
        discharge("discharge after module 0");
        read_module(2, VNL2, "module 2, weak, after module 0");
        check(last_reading < VNL0 * (1.0 - READ_TOLERANCE), "module 2 read as the strong module 0");
        discharge("discharge after module 2");
        read_module(1, VNL1, "module 1");
        discharge("discharge after module 1");
        read_module(3, VNL3, "module 3");

        // frames of the wrong length; the last eight bits would be 0xA5
        set_mode(1);
        refused(32'h25, 7, "seven-bit frame");
        refused(32'h0A5, 9, "nine-bit frame");
        refused(32'hA5A5, 16, "sixteen-bit frame");

        // unkeyed frames: each one-bit slip of the key, and the nibbles swapped
        refused(32'h25, 8, "frame 0x25");
        refused(32'hE5, 8, "frame 0xE5");
        refused(32'h85, 8, "frame 0x85");
        refused(32'hB5, 8, "frame 0xB5");
        refused(32'h5A, 8, "frame 0x5A");

        // unknown modes
        for (int mode = 7; mode < 16; mode++)
            refused({24'h0, 4'hA, 4'(mode)}, 8, $sformatf("unknown mode %0d", mode));
        expect_mode(1, "after the refused frames");

        // tester idle with tm_en low
        held = outputs();
        repeat (8) begin
            tm_sdi = ~tm_sdi;
            tm_tick();
        end
        check(outputs() === held, "tm_sdi moved the outputs while tm_en was low");

        // reset halfway through a mode 5 frame
        shift_bits(32'hA, 4);
        #(TM_HALF_NS / 2.0) rst_n = 1'b0;
        #1;
        expect_mode(0, "at once after reset in a frame");
        #(TM_HALF_NS) rst_n = 1'b1;
        shift_bits(32'h5, 4);
        tm_en = 1'b0;
        tm_tick();
        expect_mode(0, "after the rest of the frame cut by reset");
        repeat (2) tm_tick();
        set_mode(5);

        // end of test: discharge, then normal mode regulates again
        discharge("closing discharge");
        set_mode(0);
        check_regulating("mode 0 after the test");

        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #20ms;
        failures++;
        $display("FAIL: the sequence did not end within 20 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
