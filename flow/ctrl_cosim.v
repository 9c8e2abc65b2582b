//----------------------------------------------------------------------
// ctrl_cosim.v  routed ctrl with tied supplies for d_cosim
//----------------------------------------------------------------------
`timescale 1ns / 1ps

// The routed netlist orders its ports by name and d_cosim drives no
// supply port, so the supplies are tied here and the pins keep the RTL
// order that boost_top's d_cosim instance lists.
module ctrl_cosim (
    input        tm_clk,
    input        rst_n,
    input        tm_en,
    input        tm_sdi,
    output       force_out,
    output [3:0] en,
    output       monen,
    output       bleed
);

    supply1 VDD;
    supply0 VSS;

    ctrl core (
        .tm_clk  (tm_clk),
        .rst_n   (rst_n),
        .tm_en   (tm_en),
        .tm_sdi  (tm_sdi),
        .\force  (force_out),
        .en      (en),
        .monen   (monen),
        .bleed   (bleed),
        .VDD     (VDD),
        .VSS     (VSS)
    );

endmodule
