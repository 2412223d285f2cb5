// mirrortank_rnm_records: records of the real-number model (make model-records). Not synthesised.
//
// Two records, with the model of the three bands (rtl/mirrortank_rnm_bands.sv) and the parameter sets of
// one corner (mirrortank_rnm_set.svh, iverilog -I model/<corner>):
//
//   The sequencer's tune input holds the sets' MIM trim code (their TRIM_P) throughout.
//   1. A duty-cycled burst train: the sequencer (rtl/seq.sv) on the 32 MHz bench clock, en high for
//      BURST_NS of every PERIOD_NS, BURSTS times, the band stepping 700, 900, 1200 MHz from burst to
//      burst (written while en is low), the supply at the characterised vdd. Every SAMPLE_NS a
//      line "env T_NS ENV POUT_DBM PDC_MW"; for each burst a line "burst N wake_ns W end_env E
//      off_ns F energy_nj J" (end_env: the envelope as en falls; wake: en rising to the last moment the envelope lay outside +-1 dB of
//      settled; off: en falling to the envelope under 0.01; energy from the supplies over the period).
//   2. The output power against supply, 3.0 to 3.6 V in 50 mV steps, settled in ON, in each band: a line
//      "band F vdd V psat_dbm P pdc_mw D pae_pct E h2_dbc H2 h3_dbc H3".
//
// Checks, each failure a line "FAIL: ..." and counted: every burst wakes within 1 us and reaches 0.99 of
// settled before en falls; the envelope falls under 0.01 within 200 ns of en falling and the supply
// power under 1 mW by the next burst; the model runs the band of the burst throughout; the settled
// output power is finite and does not fall as vdd rises, and it meets the specification's 16 dBm.
// The last line is "failures = N".

`timescale 1ns / 1ps
`include "mirrortank_rnm_set.svh"

module mirrortank_rnm_records;
  localparam real TCLK_NS = 31.25;
  localparam int BURSTS = 6;
  localparam real PERIOD_NS = 5000.0;
  localparam real BURST_NS = 2000.0;
  localparam real START_NS = 200.0;
  localparam real SAMPLE_NS = 10.0;
  localparam real ENV_LO = 0.891250938;  // -1 dB
  localparam real ENV_HI = 1.122018454;  // +1 dB
  localparam real PAVAIL_MW = 2.511886432;  // 4 dBm available drive
  localparam real VDD_CHAR = `MIRRORTANK_RNM_VDD;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic [1:0] band = 2'b00;
  logic [2:0] tune, trim_p;
  logic bias_en, fc, cas_en, drv_en, bank_a, bank_b, active;
  logic [2:0] tf, ta, tb;
  real vdd = VDD_CHAR;
  real pout_dbm, psat_dbm, h2_dbc, h3_dbc, pdc_mw, env, f0_mhz;
  logic valid;
  int failures = 0;
  logic sampling = 1'b0;

  always #(TCLK_NS / 2) clk = ~clk;

  // The trim code of the parameter sets, from the model itself.
  assign tune = trim_p;

  // Step 6's level control is not modelled: full power, no ramp (the wake-up and power-down before
  // step 6), lvl left open.
  seq u_seq (
      .clk(clk), .en(en), .band(band), .tune(tune), .pwr(3'd7), .ramp(2'b00), .bias_en(bias_en), .fc(fc),
      .cas_en(cas_en), .drv_en(drv_en), .bank_a(bank_a), .bank_b(bank_b), .active(active), .tf(tf), .ta(ta),
      .tb(tb), .lvl()
  );

  mirrortank_rnm_bands u_rnm (
      .bias_en(bias_en), .fc(fc), .cas_en(cas_en), .drv_en(drv_en), .bank_a(bank_a), .bank_b(bank_b),
      .tf(tf), .ta(ta), .tb(tb), .vdd(vdd), .pout_dbm(pout_dbm), .psat_dbm(psat_dbm), .h2_dbc(h2_dbc),
      .h3_dbc(h3_dbc), .pdc_mw(pdc_mw), .env(env), .f0_mhz(f0_mhz), .trim_p(trim_p), .valid(valid)
  );

  function automatic real f0_of(input logic [1:0] code);
    f0_of = (code == 2'b00) ? 700.0 : ((code == 2'b01) ? 900.0 : 1200.0);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  // The envelope samples and the energy of the burst period (rectangle rule at SAMPLE_NS).
  real energy_pj = 0.0;
  always #(SAMPLE_NS) begin
    if (sampling) begin
      $display("env %.1f %.6f %.4f %.4f", $realtime, env, pout_dbm, pdc_mw);
      energy_pj += pdc_mw * SAMPLE_NS;  // mW x ns = pJ
    end
  end

  // The last time the envelope lay outside +-1 dB, and the first time it fell under 0.01.
  real last_out_ns, fell_ns, en_rise_ns, en_fall_ns, env_at_fall;
  logic on_phase = 1'b0;
  always @(env) begin
    if (on_phase && (env < ENV_LO || env > ENV_HI)) last_out_ns = $realtime;
    if (!on_phase && fell_ns < 0.0 && env < 0.01) fell_ns = $realtime;
  end

  initial begin
    real last_psat;
    $display("# mirrortank_rnm records: the three bands, characterised at vdd %.3f V", VDD_CHAR);
    $display("# burst train: %0d bursts of %.0f ns every %.0f ns, en first rising at %.0f ns", BURSTS,
             BURST_NS, PERIOD_NS, START_NS);
    sampling = 1'b1;
    #(START_NS);
    for (int n = 0; n < BURSTS; n++) begin
      energy_pj = 0.0;
      en_rise_ns = $realtime;
      last_out_ns = $realtime;
      on_phase = 1'b1;
      en = 1'b1;
      #(BURST_NS);
      if (!valid || f0_mhz != f0_of(band))
        fail($sformatf("burst %0d: the model runs %.0f MHz (valid %b), the burst's band is %.0f MHz", n, f0_mhz,
                       valid, f0_of(band)));
      if (env < 0.99) fail($sformatf("burst %0d: the envelope is %f of settled when en falls", n, env));
      if (last_out_ns - en_rise_ns > 1000.0)
        fail($sformatf("burst %0d: wake-up %.1f ns, over 1 us", n, last_out_ns - en_rise_ns));
      $display("# burst %0d (%.0f MHz): en falls at %.1f ns, envelope %f", n, f0_of(band), $realtime, env);
      env_at_fall = env;
      on_phase = 1'b0;
      fell_ns = -1.0;
      en_fall_ns = $realtime;
      en = 1'b0;
      #(PERIOD_NS - BURST_NS - 1.0);
      if (fell_ns < 0.0 || fell_ns - en_fall_ns > 200.0)
        fail($sformatf("burst %0d: the envelope did not fall under 0.01 within 200 ns of en falling", n));
      if (pdc_mw > 1.0) fail($sformatf("burst %0d: %.4f mW from the supplies before the next burst", n, pdc_mw));
      $display("burst %0d band %.0f wake_ns %.1f end_env %.6f off_ns %.1f energy_nj %.4f", n, f0_of(band),
               last_out_ns - en_rise_ns, env_at_fall, (fell_ns < 0.0) ? -1.0 : fell_ns - en_fall_ns,
               energy_pj / 1e3);
      band = (band == 2'b00) ? 2'b01 : ((band == 2'b01) ? 2'b10 : 2'b00);  // en is low: the next band
      #1.0;
    end
    sampling = 1'b0;

    // Output power against supply, settled in ON, in each band (the band written while en is low).
    for (int b = 0; b < 3; b++) begin
      en = 1'b0;
      band = b;
      #(500.0);
      en = 1'b1;
      vdd = VDD_CHAR;
      #(3000.0);
      if (env < 0.999) fail($sformatf("supply sweep %.0f MHz: the envelope is %f of settled", f0_of(band), env));
      last_psat = -1e9;
      for (int k = 0; k <= 12; k++) begin
        vdd = 3.0 + 0.05 * k;
        #1.0;
        $display("band %.0f vdd %.3f psat_dbm %.4f pdc_mw %.3f pae_pct %.3f h2_dbc %.3f h3_dbc %.3f", f0_mhz, vdd,
                 psat_dbm, pdc_mw, 100.0 * ($pow(10.0, psat_dbm / 10.0) - PAVAIL_MW) / pdc_mw, h2_dbc, h3_dbc);
        if (!(psat_dbm > -1e9 && psat_dbm < 1e9)) fail($sformatf("vdd %.3f: output power not finite", vdd));
        if (psat_dbm < last_psat - 1e-9)
          fail($sformatf("%.0f MHz, vdd %.3f: output power %.4f dBm fell from %.4f dBm as vdd rose", f0_mhz, vdd,
                         psat_dbm, last_psat));
        if (psat_dbm < 16.0)
          fail($sformatf("%.0f MHz, vdd %.3f: output power %.4f dBm under 16 dBm", f0_mhz, vdd, psat_dbm));
        last_psat = psat_dbm;
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
