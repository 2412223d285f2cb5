// Top level of the sequencer for ngspice's d_cosim (Icarus, simulation="ivlng"); not synthesised.
//
// d_cosim maps its input and output node lists onto the top module's ports of each direction in
// declaration order, and within a vector from the leftmost index. One input vector and one output
// vector, ascending [0:N], make element i of each node list the vector's bit i, so the port order of
// benches/inc/seq_cosim.spice is the order written here and nothing else.
//
//   din  [0] clk   [1] en   [2] band[1]  [3] band[0]  [4] tune[2]  [5] tune[1]  [6] tune[0]
//   dout [0] bias_en  [1] fc  [2] cas_en  [3] drv_en  [4] bank_a  [5] bank_b  [6] active
//        [7] tf[0]  [8] tf[1]  [9] tf[2]  [10] ta[0]  [11] ta[1]  [12] ta[2]
//        [13] tb[0]  [14] tb[1]  [15] tb[2]
// (tune enters most significant bit first, as band does; the nine trim lines leave least significant
// bit first, as the macro's pins tf0 tf1 tf2 ta0 ... tb2 are listed.)

// Icarus needs a timescale on the top module for d_cosim; 1 ps precision keeps its clock edges on the
// analog time grid rather than rounded to whole nanoseconds.
`timescale 1ns / 1ps

module seq_cosim (
    input  wire [0:6]  din,
    output wire [0:15] dout
);

  wire [2:0] tf, ta, tb;

  seq u_seq (
      .clk    (din[0]),
      .en     (din[1]),
      .band   ({din[2], din[3]}),
      .tune   ({din[4], din[5], din[6]}),
      .pwr    (3'b111),  // step 6: full power, no ramp (the analog level control does not exist yet),
      .ramp   (2'b00),   // so the port list and the co-simulated wake-up are the ones before step 6
      .bias_en(dout[0]),
      .fc     (dout[1]),
      .cas_en (dout[2]),
      .drv_en (dout[3]),
      .bank_a (dout[4]),
      .bank_b (dout[5]),
      .active (dout[6]),
      .tf     (tf),
      .ta     (ta),
      .tb     (tb),
      .lvl    ()         // the level code is not co-simulated
  );

  assign dout[7:9]   = {tf[0], tf[1], tf[2]};
  assign dout[10:12] = {ta[0], ta[1], ta[2]};
  assign dout[13:15] = {tb[0], tb[1], tb[2]};

endmodule
