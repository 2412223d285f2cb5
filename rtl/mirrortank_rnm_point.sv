// mirrortank_rnm_point: the model bench's run of the real-number model (mirrortank.model). Not synthesised.
//
// The sequencer (rtl/seq.sv) wakes the model from power-down with the 32 MHz bench clock: en rises at
// 100 ns with the band code and the MIM trim code of the parameter set. 3 us later the model prints its settled figures, and
// the time from the en edge to the last moment the envelope lay outside +-1 dB of settled. Every line
// this bench prints starts with "rnm:"; the bench reads the figures from those lines and refuses a run
// that lacks one, or prints "rnm: error".
//
// The parameters come from mirrortank_rnm_params.svh, written by the model bench into its run folder
// (iverilog -I RUN_DIR): `MIRRORTANK_RNM_PARAMS (the parameter overrides), `MIRRORTANK_RNM_BAND (the
// band code), `MIRRORTANK_RNM_TUNE (the trim code, the set's TRIM_P) and `MIRRORTANK_RNM_RUN_VDD (the supply the run judges the model at, the sign-off run's;
// the parameters were characterised at the corner's own, `MIRRORTANK_RNM_VDD = VDD_CHAR).

`timescale 1ns / 1ps
`include "mirrortank_rnm_params.svh"

module mirrortank_rnm_point;
  localparam real TCLK_NS = 31.25;
  localparam real EN_NS = 100.0;
  localparam real END_NS = 3100.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic [1:0] band = `MIRRORTANK_RNM_BAND;
  logic [2:0] tune = `MIRRORTANK_RNM_TUNE;
  logic bias_en, fc, cas_en, drv_en, bank_a, bank_b, active;
  logic [2:0] tf, ta, tb;
  real vdd = `MIRRORTANK_RNM_RUN_VDD;
  real pout_dbm, psat_dbm, h2_dbc, h3_dbc, pdc_mw, env;
  logic valid;

  always #(TCLK_NS / 2) clk = ~clk;

  // Step 6's level control is not modelled: full power, no ramp (the wake-up and power-down before
  // step 6), lvl left open.
  seq u_seq (
      .clk(clk), .en(en), .band(band), .tune(tune), .pwr(3'd7), .ramp(2'b00), .bias_en(bias_en), .fc(fc),
      .cas_en(cas_en), .drv_en(drv_en), .bank_a(bank_a), .bank_b(bank_b), .active(active), .tf(tf), .ta(ta),
      .tb(tb), .lvl()
  );

  mirrortank_rnm #(`MIRRORTANK_RNM_PARAMS) u_rnm (
      .bias_en(bias_en), .fc(fc), .cas_en(cas_en), .drv_en(drv_en), .bank_a(bank_a), .bank_b(bank_b),
      .tf(tf), .ta(ta), .tb(tb), .vdd(vdd), .pout_dbm(pout_dbm), .psat_dbm(psat_dbm), .h2_dbc(h2_dbc), .h3_dbc(h3_dbc),
      .pdc_mw(pdc_mw), .env(env), .valid(valid)
  );

  // The last time the envelope lay outside +-1 dB of 1 (settled), after en rose.
  real last_out_ns = -1.0;
  localparam real ENV_LO = 0.891250938;  // -1 dB
  localparam real ENV_HI = 1.122018454;  // +1 dB

  always @(env) begin
    if ($realtime >= EN_NS && (env < ENV_LO || env > ENV_HI)) last_out_ns = $realtime;
  end

  initial begin
    #(EN_NS) en = 1'b1;
    #(END_NS - EN_NS);
    if (!valid) begin
      $display("rnm: error: the bank code %b%b and trim lines %b %b %b are not the band and trim code %0d of the parameter set",
               bank_a, bank_b, tf, ta, tb, u_rnm.TRIM_P);
    end else if (env < 0.999) begin
      $display("rnm: error: the envelope is %f of settled %0.0f ns after en rose", env, END_NS - EN_NS);
    end else begin
      $display("rnm: pout_dbm = %.6f", pout_dbm);
      $display("rnm: h2_dbc = %.6f", h2_dbc);
      $display("rnm: h3_dbc = %.6f", h3_dbc);
      $display("rnm: pdc_mw = %.6f", pdc_mw);
      $display("rnm: wake_ns = %.3f", last_out_ns - EN_NS);
    end
    $finish;
  end
endmodule
