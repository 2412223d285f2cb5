// Behavioural model of the kit cell sky130_fd_sc_hd__dlclkp_1 (integrated clock gate) for the proof
// only: the kit's own Verilog view is written with UDP primitives, which Yosys does not read. The
// cell's function: a latch, transparent while CLK is low, holds GATE; GCLK = CLK and the latched GATE.
// Simulation (the bench and the analog co-simulation) uses the kit's own view (mk/seq.mk).
module sky130_fd_sc_hd__dlclkp_1 (
    output logic GCLK,
    input  logic GATE,
    input  logic CLK
);
  logic gate_l;
  always_latch begin
    if (!CLK) gate_l = GATE;
  end
  assign GCLK = CLK & gate_l;
endmodule
