`timescale 1ns / 1ps

// controller for the trim bench: with hold high the trim DAC sees its zero level instead of the code found
module trim_cosim (
    input  logic [3:0]  in,
    output logic [24:0] out
);
    logic track, toprst, eq, pre, strb, search, drdy;
    logic [4:0] trim;
    logic [9:0] d, dout;

    pyrwake_ctrl ctrl (
        .clk(in[3]), .en(in[2]), .q(in[1]),
        .track, .toprst, .eq, .pre, .strb, .search, .trim, .d, .dout, .drdy
    );

    logic [4:0] trim_out;
    assign trim_out = in[0] ? 5'b1_0000 : trim;

    // outputs that reset high leave inverted, as in the macro, and the bench's inverting bridge restores them
    assign out = {toprst, !eq, pre, strb, search, !trim_out[4], trim_out[3:0], !d[9], d[8:0], trim};
endmodule
