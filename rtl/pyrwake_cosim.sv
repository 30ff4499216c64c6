`timescale 1ns / 1ps

// ngspice d_cosim shell: one input vector and one output vector, most significant bit first in the netlist.
// d_cosim with Icarus hangs beyond 32 output bits, so PHI is made from CLK and EN by a kit gate instead.
module pyrwake_cosim (
    input  logic [2:0]  in,
    output logic [31:0] out
);
    logic eq;
    logic [4:0] trim;
    logic [9:0] d;

    pyrwake_ctrl ctrl (
        .clk(in[2]), .en(in[1]), .q(in[0]),
        .track(out[31]), .toprst(out[30]), .eq, .pre(out[28]), .strb(out[27]),
        .search(out[26]), .trim, .d, .dout(out[10:1]), .drdy(out[0])
    );

    // the three outputs that reset high leave inverted and pass an inverting kit cell, so that every
    // output is low both in reset and in the operating point, where the bridges read unknown as low
    assign out[29] = !eq;
    assign out[25:21] = {!trim[4], trim[3:0]};
    assign out[20:11] = {!d[9], d[8:0]};
endmodule
