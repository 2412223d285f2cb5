// mirrortank_rnm_bands: the real-number model of the mirrortank macro in all three bands, for the chip's
// simulations and the sequencer's sign-off bench. Not synthesised.
//
// One mirrortank_rnm per band, each with the parameter set that the model bench derived at that band
// (`MIRRORTANK_RNM_PARAMS_700, _900, _1200), all fed the same enables, bank bits, trim lines and supply.
// The bank code at the banks picks the one whose figures come out (11: 700 MHz, 10: 900 MHz, 00: 1200
// MHz, as the sequencer decodes the band); the code 01 is no band: valid low, no output, the supply power
// of the 900 MHz set's bias and cascode. The three sets are of one corner, so of one MIM trim code
// (TRIM_P, which trim_p gives out); trim lines that are not its decode for the band likewise give valid
// low and no output. Each model's envelope follows the enables whether or not it is picked, so a
// band change seen while the amplifier is up shows its new band's envelope at once (the sequencer does
// not allow one; its bench counts any).
//
// The three parameter sets come from one include file, found on the include path: mirrortank_rnm_set.svh
// (model/<corner>/, written by tools/rnm_set.py from model bench runs at that corner).

`timescale 1ns / 1ps
`include "mirrortank_rnm_set.svh"

module mirrortank_rnm_bands (
    input  logic bias_en,
    input  logic fc,
    input  logic cas_en,
    input  logic drv_en,
    input  logic bank_a,
    input  logic bank_b,
    input  logic [2:0] tf,
    input  logic [2:0] ta,
    input  logic [2:0] tb,
    input  real  vdd,
    output real  pout_dbm,
    output real  psat_dbm,
    output real  h2_dbc,
    output real  h3_dbc,
    output real  pdc_mw,
    output real  env,
    output real  f0_mhz,      // the band picked, 0 when the bank code is no band
    output logic [2:0] trim_p, // the sets' MIM trim code
    output logic valid
);

  // The three sets must carry one trim code: they come from one corner. A run with sets of different
  // codes stops at once.
  initial begin
    if (u_700.TRIM_P != u_900.TRIM_P || u_900.TRIM_P != u_1200.TRIM_P)
      $fatal(1, "mirrortank_rnm_bands: the parameter sets carry TRIM_P %0d, %0d and %0d, not one code",
             u_700.TRIM_P, u_900.TRIM_P, u_1200.TRIM_P);
  end
  assign trim_p = u_900.TRIM_P;

  real  pout[3], psat[3], h2[3], h3[3], pdc[3], en_v[3];
  logic ok[3];

  mirrortank_rnm #(`MIRRORTANK_RNM_PARAMS_700) u_700 (
      .bias_en(bias_en), .fc(fc), .cas_en(cas_en), .drv_en(drv_en), .bank_a(bank_a), .bank_b(bank_b),
      .tf(tf), .ta(ta), .tb(tb), .vdd(vdd), .pout_dbm(pout[0]), .psat_dbm(psat[0]), .h2_dbc(h2[0]), .h3_dbc(h3[0]),
      .pdc_mw(pdc[0]), .env(en_v[0]), .valid(ok[0])
  );
  mirrortank_rnm #(`MIRRORTANK_RNM_PARAMS_900) u_900 (
      .bias_en(bias_en), .fc(fc), .cas_en(cas_en), .drv_en(drv_en), .bank_a(bank_a), .bank_b(bank_b),
      .tf(tf), .ta(ta), .tb(tb), .vdd(vdd), .pout_dbm(pout[1]), .psat_dbm(psat[1]), .h2_dbc(h2[1]), .h3_dbc(h3[1]),
      .pdc_mw(pdc[1]), .env(en_v[1]), .valid(ok[1])
  );
  mirrortank_rnm #(`MIRRORTANK_RNM_PARAMS_1200) u_1200 (
      .bias_en(bias_en), .fc(fc), .cas_en(cas_en), .drv_en(drv_en), .bank_a(bank_a), .bank_b(bank_b),
      .tf(tf), .ta(ta), .tb(tb), .vdd(vdd), .pout_dbm(pout[2]), .psat_dbm(psat[2]), .h2_dbc(h2[2]), .h3_dbc(h3[2]),
      .pdc_mw(pdc[2]), .env(en_v[2]), .valid(ok[2])
  );

  always @(*) begin
    int k;
    k = ok[0] ? 0 : (ok[1] ? 1 : (ok[2] ? 2 : -1));
    valid = (k >= 0);
    if (valid) begin
      pout_dbm = pout[k];
      psat_dbm = psat[k];
      h2_dbc   = h2[k];
      h3_dbc   = h3[k];
      pdc_mw   = pdc[k];
      env      = en_v[k];
      f0_mhz   = (k == 0) ? u_700.F0_MHZ : ((k == 1) ? u_900.F0_MHZ : u_1200.F0_MHZ);
    end else begin
      pout_dbm = pout[1];   // each model floors its output when the code is not its band
      psat_dbm = psat[1];
      h2_dbc   = 0.0;
      h3_dbc   = 0.0;
      pdc_mw   = pdc[1];
      env      = 0.0;
      f0_mhz   = 0.0;
    end
  end

endmodule
