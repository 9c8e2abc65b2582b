//----------------------------------------------------------------------
// ctrl.sv  production test-mode logic
//----------------------------------------------------------------------
`timescale 1ns / 1ps

// force is a reserved word in Verilog, so its port is the escaped
// identifier \force (ended by a space). Netlists and decks name it force.
module ctrl (
    input  logic       tm_clk,
    input  logic       rst_n,
    input  logic       tm_en,
    input  logic       tm_sdi,
    output logic       \force ,
    output logic [3:0] en,
    output logic       monen,
    output logic       bleed
);

    localparam logic [3:0] KEY        = 4'hA;
    localparam logic [3:0] FRAME_BITS = 4'd8;
    localparam logic [3:0] TOO_LONG   = 4'd9;

    //------------------------------------------------------------------
    // frame register
    //------------------------------------------------------------------
    logic [7:0] frame;
    logic [3:0] count;

    // The frame shifts on every edge, which saves an enable on each bit.
    // The edge that ends a frame still decodes the eight bits taken while
    // tm_en was high, and the count alone tells a whole frame.
    always_ff @(posedge tm_clk or negedge rst_n) begin
        if (!rst_n)
            frame <= 8'h00;
        else
            frame <= {frame[6:0], tm_sdi};
    end

    // count stops at TOO_LONG, so a frame of any length past 8 is refused
    always_ff @(posedge tm_clk or negedge rst_n) begin
        if (!rst_n)
            count <= 4'd0;
        else if (!tm_en)
            count <= 4'd0;
        else if (count != TOO_LONG)
            count <= count + 4'd1;
    end

    //------------------------------------------------------------------
    // mode decode
    //------------------------------------------------------------------
    wire  [3:0] mode = frame[3:0];
    logic       known;
    logic       next_force;
    logic [3:0] next_en;
    logic       next_monen;
    logic       next_bleed;

    always_comb begin
        known      = 1'b1;
        next_force = 1'b0;
        next_en    = 4'b1111;
        next_monen = 1'b0;
        next_bleed = 1'b0;
        case (mode)
            4'd0: ;
            4'd1: {next_force, next_en, next_monen} = {1'b1, 4'b0001, 1'b1};
            4'd2: {next_force, next_en, next_monen} = {1'b1, 4'b0010, 1'b1};
            4'd3: {next_force, next_en, next_monen} = {1'b1, 4'b0100, 1'b1};
            4'd4: {next_force, next_en, next_monen} = {1'b1, 4'b1000, 1'b1};
            4'd5: {next_force, next_en, next_monen} = {1'b1, 4'b1111, 1'b1};
            4'd6: {next_en, next_monen, next_bleed} = {4'b0000, 1'b1, 1'b1};
            default: known = 1'b0;
        endcase
    end

    // a frame ends on the first edge with tm_en low
    wire apply = !tm_en && count == FRAME_BITS && frame[7:4] == KEY && known;

    //------------------------------------------------------------------
    // output registers
    //------------------------------------------------------------------
    always_ff @(posedge tm_clk or negedge rst_n) begin
        if (!rst_n) begin
            \force <= 1'b0;
            en     <= 4'b1111;
            monen  <= 1'b0;
            bleed  <= 1'b0;
        end else if (apply) begin
            \force <= next_force;
            en     <= next_en;
            monen  <= next_monen;
            bleed  <= next_bleed;
        end
    end

endmodule
