// ------------------------------------------------------------------------------
// ad_inv_1.v    functional model of the minimum inverter
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module ad_inv_1 (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
