// Properties of the mirrortank wake-up sequencer (rtl/seq.sv) for its proof (seq.sby). A wrapper:
// the design itself carries no properties.
//
// The proof runs from any register contents: no flop of the design has an initial value, so the
// solver starts from every state, the unused state codes and orders no wake-up reaches included. clk
// and en are free inputs, so a stopped clock, en falling at any point and en glitching are all
// covered (multiclock: each time step of the proof may or may not hold a clock edge).
//
//   P1  the bank outputs do not change in a step where active is high or was high one step before
//       (so not on the edge where active rises, nor while it is high, nor as it falls); the same for
//       the nine trim lines (tf, ta, tb: the MIM trim code, band-qualified, step 5), with tune a free
//       input like band;
//   P2  drv_en implies cas_en implies bias_en, fc implies bias_en and not cas_en, active equals
//       bias_en, from the design's first register update on (a clock edge or en low): before that, the
//       output flops hold whatever they woke with;
//   P3  en low holds every enable and active low in the same step, with or without a clock edge.
// Only the wrapper's own two flags (past_valid, written) have initial values.

module seq_props (
    input logic       clk,
    input logic       en,
    input logic [1:0] band,
    input logic [2:0] tune,
    input logic [2:0] pwr,
    input logic [1:0] ramp
);

  logic bias_en, fc, cas_en, drv_en, bank_a, bank_b, active;
  logic [2:0] tf, ta, tb, lvl;

  seq dut (
      .clk(clk), .en(en), .band(band), .tune(tune), .pwr(pwr), .ramp(ramp),
      .bias_en(bias_en), .fc(fc), .cas_en(cas_en), .drv_en(drv_en),
      .bank_a(bank_a), .bank_b(bank_b), .active(active), .tf(tf), .ta(ta), .tb(tb), .lvl(lvl)
  );

  // The previous step's bank and trim outputs and active, on the proof's own time step.
  reg       past_valid = 1'b0;
  reg [1:0] bank_prev;
  reg [8:0] trim_prev;
  reg       active_prev;
  always @($global_clock) begin
    past_valid  <= 1'b1;
    bank_prev   <= {bank_a, bank_b};
    trim_prev   <= {tf, ta, tb};
    active_prev <= active;
  end

  // Set by the design's first register update: a clock edge, or en low (the asynchronous clear).
  reg written = 1'b0;
  always @(posedge clk or negedge en) begin
    if (!en) written <= 1'b1;
    else written <= 1'b1;
  end

  always @(*) begin
    if (past_valid && (active || active_prev)) p1_bank_hold: assert ({bank_a, bank_b} == bank_prev);
    if (past_valid && (active || active_prev)) p1_trim_hold: assert ({tf, ta, tb} == trim_prev);
    if (written) begin
      p2_drv_cas: assert (!drv_en || cas_en);
      p2_cas_bias: assert (!cas_en || bias_en);
      p2_fc: assert (!fc || (bias_en && !cas_en));
      p2_active: assert (active == bias_en);
    end
    if (!en) p3_en_low: assert (!bias_en && !fc && !cas_en && !drv_en && !active);
  end

endmodule
