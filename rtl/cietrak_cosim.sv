// --------------------------------------------------------------------------
// cietrak_cosim.sv    Controller wrapper for ngspice d_cosim
// --------------------------------------------------------------------------

`timescale 1ns/1ps

// The ivlng shim maps the first node of each bracketed list to the most
// significant bit of the vector, so the nodes are listed in the bit order
// below, left to right:
//
//   inputs   [ clk rst_n speed order decision ]
//            in[4] = clk, in[3] = rst_n, in[2] = speed, in[1] = order,
//            in[0] = decision
//
//   outputs  [ track fire dac9 .. dac0 data9 .. data0 valid speed_q ]
//            out[23]    = track
//            out[22]    = fire
//            out[21:12] = dac_code[9:0]
//            out[11:2]  = data[9:0]
//            out[1]     = valid
//            out[0]     = speed_q
//
// The port names must also name nets in this module, because the shim
// looks them up by name.
module cietrak_cosim (
    input  wire [4:0]  in,
    output wire [23:0] out
);

    cietrak_ctrl ctrl (
        .clk      (in[4]),
        .rst_n    (in[3]),
        .speed    (in[2]),
        .order    (in[1]),
        .decision (in[0]),
        .track    (out[23]),
        .fire     (out[22]),
        .dac_code (out[21:12]),
        .data     (out[11:2]),
        .valid    (out[1]),
        .speed_q  (out[0])
    );

endmodule
