// Top level of the sequencer for ngspice's d_cosim (Icarus, simulation="ivlng"); not synthesised.
//
// d_cosim maps its input and output node lists onto the top module's ports of each direction in
// declaration order, and within a vector from the leftmost index. One input vector and one output
// vector, ascending [0:N], make element i of each node list the vector's bit i, so the port order of
// benches/inc/seq_cosim.spice is the order written here and nothing else.
//
//   din  [0] clk   [1] en       [2] band[1]  [3] band[0]
//   dout [0] bias_en  [1] fc  [2] cas_en  [3] drv_en  [4] bank_a  [5] bank_b  [6] active

// Icarus needs a timescale on the top module for d_cosim; 1 ps precision keeps its clock edges on the
// analog time grid rather than rounded to whole nanoseconds.
`timescale 1ns / 1ps

module seq_cosim (
    input  wire [0:3] din,
    output wire [0:6] dout
);

  seq u_seq (
      .clk    (din[0]),
      .en     (din[1]),
      .band   ({din[2], din[3]}),
      .bias_en(dout[0]),
      .fc     (dout[1]),
      .cas_en (dout[2]),
      .drv_en (dout[3]),
      .bank_a (dout[4]),
      .bank_b (dout[5]),
      .active (dout[6])
  );

endmodule
