// Properties of the mirrortank wake-up sequencer (rtl/seq.sv) for its proof (seq.sby). A wrapper:
// the design itself carries no properties.
//
// The proof runs from any register contents: no flop of the design has an initial value, so the
// solver starts from every state, the unused state codes and orders no wake-up reaches included. clk,
// en, band, tune, pwr and ramp are free inputs, so a stopped clock, en falling at any point and en
// glitching are all covered (multiclock: each time step of the proof may or may not hold a clock edge).
//
//   P1  the bank outputs do not change in a step where active is high or was high one step before
//       (so not on the edge where active rises, nor while it is high, nor as it falls); the same for
//       the nine trim lines (tf, ta, tb: the MIM trim code, band-qualified, step 5), with tune a free
//       input like band; and for the latched pwr and ramp (step 6). Each also in a step where hold_q
//       (step 6: CASC, ON and RDN with a ramp latched) is high or was high one step before;
//   P2  drv_en implies cas_en implies bias_en, fc implies bias_en and not cas_en, active equals
//       bias_en, from the design's first register update on (a clock edge, or the state register's
//       asynchronous clear): before that, the output flops hold whatever they woke with;
//   P3  en low with hold_q low (no ramp latched, or not in CASC, ON or RDN), and in particular en low
//       with ramp at 00 (the pins alone: the power-down without a ramp, and the abort), holds every
//       enable and active low in the same step, with or without a clock edge;
//   P4  (step 6) lvl never exceeds the latched pwr, from the design's first register update on;
//   P5  (step 6) with a ramp latched, bias_en never falls while lvl is above 0 unless ramp is at 00
//       with en low (the abort), and lvl moves by one code at most a step while hold_q stays set,
//       from the first time en is low with ramp at 00 (the condition of use: vddd comes up so). The
//       invariants the design keeps from then on are asserted beside them (P5a-P5e), so that
//       k-induction can use them: a legal state code, the enables as the state gives them, hold_q set
//       exactly in CASC, ON and RDN with a ramp latched, RDN only with a ramp latched, lvl 0 outside ON
//       and RDN with a ramp latched;
//   P5f (step 6, also from the first time en is low with ramp at 00) drv_en high implies hold_q high or
//       ramp latched 00, and drv_en rising with a ramp latched finds hold_q already set in the step
//       before: hold_q does not change on the edge where the drive comes on (the runt of rtl/seq.sv's
//       rst_n comment can then occur only where drv_en is low).
// Only the wrapper's own flags (past_valid, written, legal) have initial values.
//
// The design's internal signals that P1, P3, P4 and P5 read (dut_*) are driven by seq.sby's script,
// which connects them to the flattened design's nets (connect -set): Yosys reads no hierarchical
// references. They are inputs of nothing here, so an unconnected one would leave the solver free to
// choose it; the script fails instead if a name is missing.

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

  // The design's internals, connected by seq.sby's script (see above).
  (* keep *) wire [2:0] dut_state_q;
  (* keep *) wire [2:0] dut_pwr_q;
  (* keep *) wire [1:0] dut_ramp_q;
  (* keep *) wire       dut_hold_q;
  (* keep *) wire       dut_rst_n;

  // State codes of rtl/seq.sv.
  localparam logic [2:0] S_BIAS = 3'd2, S_CASC = 3'd3, S_ON = 3'd4, S_RDN = 3'd5;

  // The previous step's bank and trim outputs, active, and step 6's flops, on the proof's own time step.
  reg       past_valid = 1'b0;
  reg [1:0] bank_prev;
  reg [8:0] trim_prev;
  reg       active_prev;
  reg [4:0] pr_prev;  // {pwr_q, ramp_q}
  reg       hold_prev, bias_prev, drv_prev;
  reg [2:0] lvl_prev;
  reg [1:0] ramp_q_prev;
  always @($global_clock) begin
    past_valid  <= 1'b1;
    bank_prev   <= {bank_a, bank_b};
    trim_prev   <= {tf, ta, tb};
    active_prev <= active;
    pr_prev     <= {dut_pwr_q, dut_ramp_q};
    hold_prev   <= dut_hold_q;
    bias_prev   <= bias_en;
    drv_prev    <= drv_en;
    lvl_prev    <= lvl;
    ramp_q_prev <= dut_ramp_q;
  end

  // Set by the design's first register update: a clock edge, or the state register's clear (rst_n
  // low: en low with hold_q low).
  reg written = 1'b0;
  always @(posedge clk or negedge dut_rst_n) begin
    if (!dut_rst_n) written <= 1'b1;
    else written <= 1'b1;
  end

  // Set the first time en is low with ramp at 00: hold_q and through it the state register are then
  // cleared, and the design's legal sequence starts.
  reg legal = 1'b0;
  always @($global_clock) begin
    if (!en && (ramp == 2'b00)) legal <= 1'b1;
  end
  wire legal_now = legal || (!en && (ramp == 2'b00));

  wire in_on_rdn = (dut_state_q == S_ON) || (dut_state_q == S_RDN);
  wire in_held   = (dut_state_q == S_CASC) || in_on_rdn;  // hold_q's states with a ramp latched
  wire ramped    = (dut_ramp_q != 2'b00);

  always @(*) begin
    if (past_valid && (active || active_prev || dut_hold_q || hold_prev)) begin
      p1_bank_hold: assert ({bank_a, bank_b} == bank_prev);
      p1_trim_hold: assert ({tf, ta, tb} == trim_prev);
      p1_pwr_ramp_hold: assert ({dut_pwr_q, dut_ramp_q} == pr_prev);
    end
    if (written) begin
      p2_drv_cas: assert (!drv_en || cas_en);
      p2_cas_bias: assert (!cas_en || bias_en);
      p2_fc: assert (!fc || (bias_en && !cas_en));
      p2_active: assert (active == bias_en);
      p4_lvl_max: assert (lvl <= dut_pwr_q);
    end
    if (!en && !dut_hold_q) p3_en_low: assert (!bias_en && !fc && !cas_en && !drv_en && !active);
    if (!en && (ramp == 2'b00)) p3_en_low_ramp00: assert (!bias_en && !fc && !cas_en && !drv_en && !active && !dut_hold_q);
    if (legal_now) begin
      p5_written: assert (written);
      p5a_state_legal: assert (dut_state_q <= S_RDN);
      p5b_enables: assert (bias_en == (dut_state_q >= S_BIAS) && fc == (dut_state_q == S_BIAS) &&
                           cas_en == (dut_state_q >= S_CASC) && drv_en == (dut_state_q >= S_ON));
      p5c_hold: assert (dut_hold_q == (ramped && in_held));
      p5d_rdn_ramped: assert (dut_state_q != S_RDN || ramped);
      p5e_lvl_zero: assert (!ramped || in_on_rdn || lvl == 3'd0);
      p5f_drv_hold: assert (!drv_en || dut_hold_q || !ramped);
    end
    if (legal && past_valid && ramped && drv_en && !drv_prev)
      p5f_hold_before_drv: assert (hold_prev);
    if (legal && past_valid && ramp_q_prev != 2'b00 && bias_prev && !bias_en)
      p5_no_fall_above_0: assert (lvl_prev == 3'd0 || (!en && ramp == 2'b00));
    if (legal && past_valid && hold_prev && dut_hold_q)
      // Four bits: a wrap from 7 to 0 is not a step.
      p5_lvl_step: assert ({1'b0, lvl} == {1'b0, lvl_prev} || {1'b0, lvl} == {1'b0, lvl_prev} + 4'd1 ||
                           {1'b0, lvl} + 4'd1 == {1'b0, lvl_prev});
  end

endmodule
