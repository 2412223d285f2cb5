// Sign-off bench of the mirrortank wake-up sequencer (rtl/seq.sv) driving the macro's real-number model
// (rtl/mirrortank_rnm_bands.sv): self-checking, Icarus, random en, band and tune (the MIM trim code) timing
// drawn from fixed, named seeds, a bounded count of runs per seed. Run by the seq command bench (python3 -m mirrortank.seqcheck)
// together with the sequencer's proof. The model takes the parameter sets of the three bands from
// mirrortank_rnm_set.svh on the include path (model/tt/, made by `make model-set` from model bench runs
// at tt); it sees the enables, bank bits and trim lines as the core does, bias_en, the bank bits and the
// nine trim lines through the modelled level shifters.
//
// What it checks, for each seed:
//   - the order: drv_en implies cas_en implies bias_en at every output change, fc only with bias_en and
//     without cas_en, active equal to bias_en;
//   - the step lengths in clock cycles (LOAD 2, BIAS 6, CASC 4, after two cycles of en synchroniser):
//     the enables after every clock edge of every wake;
//   - the wake-up time, en rising to drv_en rising, against the sequence's share of the 1 us wake-up
//     budget (architecture, "Sequence (seq)"; the plan's 0.5 us at 32 MHz, first design review);
//   - the wake-up time on the model's envelope: in every wake that reaches ON, en rising to the last
//     moment the envelope lay outside +-1 dB of settled, at most the specification's 1 us, judged just
//     before en falls (an envelope still outside then fails only if 1 us has passed); the model runs the
//     band given at en rising (its f0). The model holds the trim code of its parameter sets (TRIM_P):
//     half the wakes carry that code and are judged so; in the others the lines carry another code, and
//     the model must flag them (valid low, no envelope);
//   - power-down on the model: 200 ns after en falls (en still low), the envelope under 0.01 and the
//     supply power under 1 mW;
//   - band_while_active: every change of bank_a, bank_b or a trim line (tf, ta, tb) while active is high,
//     at the sequencer's pins and at the banks' end of the level shifters (below);
//   - the trim lines: after each IDLE or LOAD they read the decode of the band and tune latched (tf =
//     tune, ta = tune where bit a is in, tb = tune where bit b is in), beside the bank bits;
//   - reset: en low brings every enable and active low in the same time step, with or without a
//     running clock, and no output is unknown (x or z) after en falls;
//   - review R5: random contents of every register (state, counter, synchronisers, output, bank and
//     trim flops), then en falling with the clock running or stopped; with en held, recovery to ON;
//   - review R6: the band and tune changed in the clock cycle in which en rises (with en, before it,
//     after it, their five bits apart), with the level shifters' delay modelled as a delay of each line
//     on the bench's view of the outputs; the banks and trim lines must hold the new codes before the
//     shifted bias_en rises and never move while it is high;
//   - step 6, the ramped power control (pwr, ramp, lvl), once, from the first seed: the cases of
//     tests/seq_tb_ramp.svh, shared with tests/seq_tb.sv (lvl's steps and their spacing for each ramp
//     setting, the ramp's length, lvl never above the latched pwr, the ramp down ending before bias_en
//     falls, en rising again during it, en falling in CASC, the abort, pwr, ramp, band and tune changed
//     while active not applied, ramp 00 as before), under this bench's monitors (order,
//     band_while_active at the pins and at the banks, the model). The other cases run with ramp 00 and
//     pwr 7, the wake-up before step 6; R5 writes step 6's flops too. After a ramp down, or en
//     falling in CASC with a ramp latched (hold_q set), the model's power-down is judged from the
//     enables' fall, not from en's.
// Prints "FAIL: ..." for each failed check, then "model_wake_ns = W" (the longest wake-up on the
// model's envelope), "ramp: N checks, N failed" (step 6's cases, counted in failures too), "failures = N"
// and "band_while_active = N", then "seq_signoff_tb done". The step lengths are written here from the plan, not read from the design.

`timescale 1ns / 1ps

module seq_signoff_tb;

  // ---- Fixed, named seeds, and the bounded work for each.
  localparam int N_SEEDS = 4;
  localparam int SEED_0 = 20261223;  // the bench's first run
  localparam int SEED_1 = 32000000;  // the reference clock in Hz
  localparam int SEED_2 = 900;       // the judged band in MHz
  localparam int SEED_3 = 6;         // the R6 finding
  localparam int N_RANDOM_WAKES = 60;   // random wakes a seed, each at most K_ON + 12 clock cycles
  localparam int N_RANDOM_STATES = 60;  // R5: random register contents a seed
  localparam int N_R6_RANDOM = 24;      // R6: random band/en phases a seed, beside the directed ones

  // The step lengths (TCLK, LOAD_CYCLES .. K_ON), shared with the other sequencer bench.
  `include "seq_tb_steps.svh"
  // en -> drv_en: 14 cycles plus the part cycle to edge 1, so 437.5 to 468.75 ns; the sequence's
  // budget is 0.5 us of the 1 us wake-up, the rest being the output envelope's settling.
  localparam realtime WAKE_BUDGET_NS = 500.0;
  // Level shifters: the lvl_shift cell's budget is 15 ns from its input to its output's half swing;
  // each line's delay is drawn from 0.2 ns to that, and the directed R6 cases put the bank lines at
  // the budget with bias_en at the floor, and the reverse.
  localparam realtime LS_MIN_NS = 0.2;
  localparam realtime LS_MAX_NS = 15.0;

  // State codes of rtl/seq.sv, needed only to force and observe the state register.
  localparam logic [2:0] S_IDLE = 3'd0, S_CASC = 3'd3, S_ON = 3'd4;

  logic       clk = 1'b0;
  logic       en;  // X until the first statement sets it low: a real power-up edge
  logic [1:0] band = 2'b01;
  logic [2:0] tune = 3'd3;
  logic [2:0] pwr = 3'd7;   // full power, no ramp: the wake-up as before step 6
  logic [1:0] ramp = 2'b00;
  bit         clk_run = 1'b1;

  wire bias_en, fc, cas_en, drv_en, bank_a, bank_b, active;
  wire [2:0] tf, ta, tb, lvl;

  seq dut (
      .clk(clk), .en(en), .band(band), .tune(tune), .pwr(pwr), .ramp(ramp),
      .bias_en(bias_en), .fc(fc), .cas_en(cas_en), .drv_en(drv_en),
      .bank_a(bank_a), .bank_b(bank_b), .active(active), .tf(tf), .ta(ta), .tb(tb),
      .lvl(lvl)
  );

  int     n_checks = 0, n_fail = 0;
  int     bwa_banks = 0;  // band_while_active at the banks (at the pins: bwa_pins, seq_tb_bwa.svh)
  integer seed;       // the generator's state
  int     seed_name;  // the named seed it started from

  // ---- Clock: toggles on a fixed 15.625 ns grid; clk_run = 0 holds it at its present level.
  always begin
    #(TCLK / 2);
    if (clk_run) clk = ~clk;
  end

  int unsigned n_pos = 0;
  always @(posedge clk) n_pos++;

  // ---- Utilities
  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_fail++;
      if (n_fail <= 200) $display("FAIL: %s (t = %0.3f ns, seed %0d)", what, $realtime, seed_name);
    end
  endtask

  // rnd, rnd_phase, bank_of, expect_after, enables: shared with the other sequencer bench.
  `include "seq_tb_common.svh"

  function automatic realtime rnd_real(input realtime lo, input realtime hi);
    rnd_real = lo + (hi - lo) * (rnd(100001) / 100000.0);
  endfunction

  function automatic bit known(input logic [18:0] v);
    known = (^v !== 1'bx);
  endfunction

  wire [18:0] outs = {bias_en, fc, cas_en, drv_en, bank_a, bank_b, active, tf, ta, tb, lvl};

  // ---- The level shifters: each line delayed on its own (transport: every edge arrives). The bench
  // draws the delays per run; the banks' view is what the analog core sees.
  // active is bias_en's flop, so the shifted bias_en is active as the core sees it.
  realtime d_bias = 1.0, d_ba = 1.0, d_bb = 1.0;
  logic    bias_h = 1'b0, ba_h, bb_h;
  always @(bias_en) bias_h <= #(d_bias) bias_en;
  always @(bank_a) ba_h <= #(d_ba) bank_a;
  always @(bank_b) bb_h <= #(d_bb) bank_b;
  // The nine trim lines, {tf, ta, tb} as bits 8..0, each through its own shifter.
  wire [8:0] trim = {tf, ta, tb};
  realtime   d_trim[0:8];
  logic [8:0] trim_h;
  for (genvar i = 0; i < 9; i++) begin : g_trim_ls
    initial d_trim[i] = 1.0;
    always @(trim[i]) trim_h[i] <= #(d_trim[i]) trim[i];
  end

  // ---- The model of the macro, as the core sees the sequencer: bias_en and the bank bits through the
  // shifters, fc, cas_en and drv_en straight, at the supply of its parameter set.
  real  m_vdd = `MIRRORTANK_RNM_VDD;
  real  m_pout, m_psat, m_h2, m_h3, m_pdc, m_env, m_f0;
  logic m_valid;

  logic [2:0] m_trim;  // the trim code of the model's parameter sets
  mirrortank_rnm_bands model (
      .bias_en(bias_h), .fc(fc), .cas_en(cas_en), .drv_en(drv_en), .bank_a(ba_h), .bank_b(bb_h),
      .tf(trim_h[8:6]), .ta(trim_h[5:3]), .tb(trim_h[2:0]),
      .vdd(m_vdd), .pout_dbm(m_pout), .psat_dbm(m_psat), .h2_dbc(m_h2), .h3_dbc(m_h3), .pdc_mw(m_pdc),
      .env(m_env), .f0_mhz(m_f0), .trim_p(m_trim), .valid(m_valid)
  );

  localparam real ENV_LO = 0.891250938;  // -1 dB
  localparam real ENV_HI = 1.122018454;  // +1 dB
  localparam realtime WAKE_LIMIT_NS = 1000.0;  // the specification's wake-up limit
  localparam realtime OFF_NS = 200.0;          // en falling to the model powered down
  realtime t_env_out = 0.0;  // the last time the model's envelope lay outside +-1 dB
  always @(m_env) if (m_env < ENV_LO || m_env > ENV_HI) t_env_out = $realtime;

  // A wake to judge on the envelope just before en falls (set by wake(), read by drop_en()).
  bit         env_judge = 1'b0;
  realtime    env_t_en;
  logic [1:0] env_code;
  logic [2:0] env_tune;
  int         n_env_wakes = 0, n_trim_flagged = 0;
  realtime    env_wake_max = 0.0;

  function automatic real f0_of(input logic [1:0] code);
    f0_of = (code == 2'b00) ? 700.0 : ((code == 2'b01) ? 900.0 : 1200.0);
  endfunction

  task automatic judge_env(input string where);
    realtime t_in;
    if (!env_judge) return;
    env_judge = 1'b0;
    if (env_tune !== m_trim) begin
      // Lines of another trim code than the model's: the model must flag the run, and give no output.
      n_trim_flagged++;
      check(m_valid === 1'b0 && m_env == 0.0 && m_f0 == 0.0,
            $sformatf("%s: trim code %0d at the lines, the model's is %0d: valid %b, envelope %0.4f, %0.0f MHz",
                      where, env_tune, m_trim, m_valid, m_env, m_f0));
      return;
    end
    check(m_valid === 1'b1 && m_f0 == f0_of(env_code),
          $sformatf("%s: the model runs %0.0f MHz (valid %b), the band at en rising is %0.0f MHz", where, m_f0,
                    m_valid, f0_of(env_code)));
    if (m_env >= ENV_LO && m_env <= ENV_HI) begin
      t_in = t_env_out - env_t_en;
      n_env_wakes++;
      if (t_in > env_wake_max) env_wake_max = t_in;
      check(t_in > 0.0 && t_in <= WAKE_LIMIT_NS,
            $sformatf("%s: wake-up on the model's envelope %0.1f ns, at most %0.0f ns", where, t_in, WAKE_LIMIT_NS));
    end else begin
      check($realtime - env_t_en < WAKE_LIMIT_NS,
            $sformatf("%s: the model's envelope is %0.4f of settled %0.1f ns after en rose", where, m_env,
                      $realtime - env_t_en));
    end
  endtask

  // Power-down on the model, judged OFF_NS after each fall of en that en does not undo meanwhile.
  realtime t_en_r = -1.0;
  always @(posedge en) t_en_r = $realtime;
  int n_off_judged = 0;
  always @(negedge en) begin
    realtime t_fall;
    t_fall = $realtime;
    // hold_q set (step 6: CASC, ON or RDN with a ramp latched) keeps the enables up after en fell:
    // judged from their fall, if en is still low then.
    if (dut.hold_q === 1'b1) begin
      wait (bias_en !== 1'b1 || en !== 1'b0);
      t_fall = $realtime;
    end
    #(OFF_NS);
    if (t_en_r < t_fall && en === 1'b0) begin
      n_off_judged++;
      check(m_env < 0.01 && m_pdc < 1.0,
            $sformatf("model %0.0f ns after en fell: envelope %0.4f, %0.4f mW from the supplies", OFF_NS, m_env,
                      m_pdc));
    end
  end

  // The bench's own writes of the registers (R5 cases) are not changes made by the design.
  bit forcing = 1'b0;

  // ---- Times of the last change of each watched line.
  realtime t_bias_r = -1.0, t_drv_r = -1.0;
  realtime t_bias_h_chg = -1.0, t_bias_h_r = -1.0, t_bank_h_chg = -2.0;
  always @(posedge bias_en) t_bias_r = $realtime;
  always @(posedge drv_en) t_drv_r = $realtime;
  realtime t_en_f = -1.0;
  always @(negedge en) t_en_f = $realtime;

  // ---- band_while_active at the pins (bwa_pins), shared with the other sequencer bench.
  `include "seq_tb_bwa.svh"

  // ---- band_while_active at the banks: a shifted bank or trim line changing while active or the
  // shifted bias_en is high, or in the time step where either changes.
  bit bank_counted = 1'b0;
  always @(posedge bias_h) t_bias_h_r = $realtime;
  always @(bias_h) begin
    t_bias_h_chg = $realtime;
    if (!forcing && t_bank_h_chg == $realtime && !bank_counted) begin
      bwa_banks++;
      bank_counted = 1'b1;
      $display("  shifted bank changed in the time step where the shifted bias_en changed (t = %0.3f ns)",
               $realtime);
    end
  end
  always @(ba_h, bb_h, trim_h) begin
    bank_counted = 1'b0;
    if (!forcing && (bias_h !== 1'b0 || active !== 1'b0 || t_bias_h_chg == $realtime ||
                     t_act_chg == $realtime)) begin
      bwa_banks++;
      bank_counted = 1'b1;
      $display("  shifted bank or trim changed while active (t = %0.3f ns, %0.3f ns after en fell; shifted bias_en %b, active %b)",
               $realtime, $realtime - t_en_f, bias_h, active);
    end
    t_bank_h_chg = $realtime;
  end

  // ---- Continuous checks, judged 1 ps after any change so that flops updated in one time step are
  // seen together. inv_on is cleared while the bench has written arbitrary contents into the output
  // flops (R5), until the design's first update after that.
  bit inv_on = 1'b0;
  bit banks_loaded = 1'b0;  // the bank flops have been loaded once: from then no output may be x or z
  int inv_events = 0;
  always @(outs) begin
    #0.001;
    if (inv_on) begin
      inv_events++;
      check((drv_en !== 1'b1 || cas_en === 1'b1) && (cas_en !== 1'b1 || bias_en === 1'b1) &&
            (fc !== 1'b1 || (bias_en === 1'b1 && cas_en === 1'b0)) && active === bias_en,
            $sformatf("order broken: bias_en %b fc %b cas_en %b drv_en %b active %b", bias_en, fc,
                      cas_en, drv_en, active));
      check(^enables() !== 1'bx, $sformatf("an enable is unknown: %b", enables()));
      if (banks_loaded) check(known(outs), $sformatf("an output is unknown: %b", outs));
    end
  end

  // ---- Building blocks
  task automatic draw_shifters();
    d_bias = rnd_real(LS_MIN_NS, LS_MAX_NS);
    d_ba   = rnd_real(LS_MIN_NS, LS_MAX_NS);
    d_bb   = rnd_real(LS_MIN_NS, LS_MAX_NS);
    for (int i = 0; i < 9; i++) d_trim[i] = rnd_real(LS_MIN_NS, LS_MAX_NS);
  endtask

  // Every trim line's shifter at one delay (the directed R6 skews).
  task automatic set_trim_shifters(input realtime d);
    for (int i = 0; i < 9; i++) d_trim[i] = d;
  endtask

  // A tune code for a wake: the model's own (TRIM_P) half the time, else any code.
  function automatic logic [2:0] draw_tune();
    draw_tune = rnd(2) ? m_trim : 3'(rnd(8));
  endfunction

  // Hold en low with the band and tune given for a few cycles (the banks and trim may or may not
  // follow them there).
  task automatic idle(input logic [1:0] code, input logic [2:0] t, input int cycles);
    band = code;
    tune = t;
    en   = 1'b0;
    repeat (cycles) @(posedge clk);
    #(LS_MAX_NS + 1.0);
  endtask

  // Drop en at a point clear of the clock edges, the clock running or stopped, and check that the
  // enables and active are low 1 ps later with no clock edge, that no output is unknown, and (clock
  // stopped) that they stay low with no clock.
  task automatic drop_en(input string where, input bit stop_clock);
    int unsigned pos_before;
    logic [10:0] lines_was;
    @(posedge clk);
    #(rnd_phase());
    if (stop_clock) begin
      clk_run = 1'b0;
      #(TCLK * (1 + rnd(4)) + rnd_real(0.0, TCLK));
    end
    pos_before = n_pos;
    lines_was = lines();
    judge_env(where);
    en = 1'b0;
    #0.001;
    check(enables() === 5'b00000, $sformatf("%s: enables %b 1 ps after en fell", where, enables()));
    check(known(outs), $sformatf("%s: output unknown after en fell: %b", where, outs));
    check(lines() === lines_was, $sformatf("%s: bank or trim moved when en fell", where));
    check(n_pos == pos_before, {where, ": a clock edge was needed"});
    if (stop_clock) begin
      #(4 * TCLK);
      check(n_pos == pos_before && enables() === 5'b00000 && known(outs),
            {where, ": not held low with the clock stopped"});
      check(lines() === lines_was, $sformatf("%s: bank or trim moved with the clock stopped", where));
      clk_run = 1'b1;
    end
  endtask

  // One wake: band code_at_en and tune tune_at_en in place at en rising (written before, with, or just
  // after en inside the cycle of en rising, as band_mode says), en held for hold_edges clock edges (the
  // step checks stop there), then en falls with the clock running or stopped. After active rises the
  // band and tune are changed at random inside cycles: they must not reach the banks or trim lines.
  //   band_mode 0: written in idle, a few cycles before en
  //             1: written in the time step of en (order by bench draw)
  //             2: written at a random point of the cycle in which en rises, before or after en
  //             3: their five bits written at five random points of that cycle
  task automatic wake(input string where, input logic [1:0] code_before, input logic [1:0] code_at_en,
                      input logic [2:0] tune_before, input logic [2:0] tune_at_en,
                      input int band_mode, input int hold_edges, input bit stop_clock,
                      input bit toggle_band);
    realtime t_en, t_edge1;
    logic [10:0] exp_lines;
    int k;
    if (band_mode == 0) idle(code_at_en, tune_at_en, 3 + rnd(5));
    else idle(code_before, tune_before, 3 + rnd(5));
    exp_lines = lines_of(code_at_en, tune_at_en);
    @(posedge clk);
    case (band_mode)
      0: begin
        #(rnd_phase());
        en = 1'b1;
      end
      1: begin
        #(rnd_phase());
        if (rnd(2)) begin
          en = 1'b1;
          band = code_at_en;
          tune = tune_at_en;
        end else begin
          band = code_at_en;
          tune = tune_at_en;
          en = 1'b1;
        end
      end
      2: begin
        realtime t_a, t_b;
        t_a = rnd_real(0.05, TCLK - 0.05);  // en
        t_b = rnd_real(0.05, TCLK - 0.05);  // band and tune
        if (t_a <= t_b) begin
          #(t_a) en = 1'b1;
          #(t_b - t_a) begin
            band = code_at_en;
            tune = tune_at_en;
          end
        end else begin
          #(t_b) begin
            band = code_at_en;
            tune = tune_at_en;
          end
          #(t_a - t_b) en = 1'b1;
        end
      end
      default: begin
        // Six writes (en, band[1], band[0], tune[2], tune[1], tune[0]) at random points of the cycle,
        // applied in time order.
        realtime t_w[0:5];
        bit done[0:5];
        realtime now0, t_next;
        int which;
        for (int i = 0; i < 6; i++) begin
          t_w[i] = rnd_real(0.05, TCLK - 0.05);
          done[i] = 1'b0;
        end
        now0 = 0.0;
        for (int n = 0; n < 6; n++) begin
          t_next = 1.0e9;
          which = 0;
          for (int i = 0; i < 6; i++)
            if (!done[i] && t_w[i] < t_next) begin
              t_next = t_w[i];
              which = i;
            end
          #(t_next - now0);
          now0 = t_next;
          done[which] = 1'b1;
          case (which)
            0: en = 1'b1;
            1: band[1] = code_at_en[1];
            2: band[0] = code_at_en[0];
            3: tune[2] = tune_at_en[2];
            4: tune[1] = tune_at_en[1];
            default: tune[0] = tune_at_en[0];
          endcase
        end
      end
    endcase
    t_en = $realtime;
    #0.001;
    check(enables() === 5'b00000, {where, ": enables moved before any clock edge"});
    // Edge by edge: the enables after each edge give every step's length in cycles.
    for (k = 1; k <= hold_edges; k++) begin
      @(posedge clk);
      if (k == 1) t_edge1 = $realtime;
      #1;
      check(enables() === expect_after(k),
            $sformatf("%s: after edge %0d {bias,fc,cas,drv,active} = %b, expected %b", where, k,
                      enables(), expect_after(k)));
      if (k == K_BIAS) begin
        check(lines() === exp_lines,
              $sformatf("%s: bank and trim %b when active rose, expected %b (band %b tune %0d)", where,
                        lines(), exp_lines, code_at_en, tune_at_en));
        banks_loaded = 1'b1;
      end
      if (k == K_BIAS + 1) begin
        // Every shifted line has arrived (each delay is under half a cycle): the banks and trim must
        // show the new codes, and must have settled before the shifted bias_en rose.
        check({ba_h, bb_h, trim_h} === exp_lines && bias_h === 1'b1,
              $sformatf("%s: at the banks %b bias %b, expected %b and 1", where, {ba_h, bb_h, trim_h}, bias_h,
                        exp_lines));
        check(t_bank_h_chg < t_bias_h_r,
              $sformatf("%s: shifted bank or trim changed at %0.3f ns, not before the shifted bias_en rose at %0.3f ns",
                        where, t_bank_h_chg, t_bias_h_r));
      end
      if (k == K_ON) begin
        realtime t_wake;
        t_wake = t_drv_r - t_en;
        check(t_drv_r > t_en && t_wake <= WAKE_BUDGET_NS,
              $sformatf("%s: en -> drv_en %0.3f ns, budget %0.1f ns", where, t_wake, WAKE_BUDGET_NS));
        check(t_drv_r - t_edge1 == (K_ON - 1) * TCLK,
              $sformatf("%s: drv_en %0.3f ns after the first edge, expected %0.3f ns", where,
                        t_drv_r - t_edge1, (K_ON - 1) * TCLK));
      end
      // Band and tune condition of use: stable from en rising until active rises; afterwards free.
      if (toggle_band && k >= K_BIAS && rnd(2)) begin
        #(rnd_real(0.1, TCLK - 2.5));
        case (rnd(5))
          0: band = rnd(4);
          1: band[rnd(2)] = rnd(2);
          2: tune = rnd(8);
          3: tune[rnd(3)] = rnd(2);
          default: begin
            band = rnd(4);
            tune = rnd(8);
          end
        endcase
      end
    end
    if (hold_edges >= K_ON) begin
      env_judge = 1'b1;
      env_t_en  = t_en;
      env_code  = code_at_en;
      env_tune  = tune_at_en;
    end
    drop_en(where, stop_clock);
  endtask

  // ---- Cases
  task automatic case_power_up();
    // en went X -> 0 at time 0, no clock edge yet: every enable known and low at once.
    #0.001;
    check(enables() === 5'b00000, $sformatf("power-up: enables %b before any clock", enables()));
    inv_on = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(enables() === 5'b00000, $sformatf("power-up: enables %b with en low", enables()));
    // The banks and trim too: their flops have no reset, and follow band and tune in IDLE within three
    // clocks.
    check(known(outs), $sformatf("power-up: an output unknown after 4 clocks with en low: %b", outs));
    check(dut.hold_q === 1'b0 && lvl === 3'd0 && dut.pwr_q === pwr && dut.ramp_q === ramp,
          $sformatf("power-up: hold_q %b lvl %b, pwr %b ramp %b latched, after 4 clocks with en low and ramp 00",
                    dut.hold_q, lvl, dut.pwr_q, dut.ramp_q));
    check(lines() === lines_of(band, tune),
          $sformatf("power-up: bank and trim %b after 4 clocks with en low, expected %b", lines(),
                    lines_of(band, tune)));
    if (known(outs)) banks_loaded = 1'b1;
  endtask

  // Random wakes: band, phases, en's hold (ending in any state), clock stopped or not at en falling.
  task automatic case_random_wakes();
    for (int r = 0; r < N_RANDOM_WAKES; r++) begin
      logic [1:0] c0, c1;
      logic [2:0] t0, t1;
      int mode, hold;
      bit stop, tog;
      c0 = rnd(4);
      c1 = rnd(4);
      t0 = rnd(8);
      t1 = draw_tune();
      mode = rnd(4);
      hold = (rnd(3) == 0) ? 1 + rnd(K_ON + 1) : K_ON + rnd(12);
      stop = rnd(2);
      tog = rnd(2);
      draw_shifters();
      wake($sformatf("random wake %0d (band %b->%b tune %0d->%0d mode %0d, %0d edges, clock %s)", r, c0, c1,
                     t0, t1, mode, hold, stop ? "stopped" : "running"), c0, c1, t0, t1, mode, hold, stop, tog);
    end
  endtask

  // R6: the band (and a tune, moved with it) changed in the cycle in which en rises, every pair of band
  // codes, each way of writing them, with the shifted lines at the extremes of their delay and at
  // random; then the tune alone changed there, the band kept.
  task automatic case_r6();
    for (int skew = 0; skew < 3; skew++) begin
      for (int c0 = 0; c0 < 4; c0++) begin
        for (int c1 = 0; c1 < 4; c1++) begin
          for (int mode = 1; mode < 4; mode++) begin
            logic [2:0] t0, t1;
            t0 = rnd(8);
            // c0 == c1: the tune alone moves (to another code); else the tune moves or stays.
            t1 = (c0 == c1) ? 3'((t0 + 1 + rnd(7)) % 8) : draw_tune();
            case (skew)
              0: begin d_bias = LS_MIN_NS; d_ba = LS_MAX_NS; d_bb = LS_MAX_NS; set_trim_shifters(LS_MAX_NS); end
              1: begin d_bias = LS_MAX_NS; d_ba = LS_MIN_NS; d_bb = LS_MIN_NS; set_trim_shifters(LS_MIN_NS); end
              default: draw_shifters();
            endcase
            wake($sformatf("R6 band %b->%b tune %0d->%0d in the cycle of en (mode %0d, shifters bias %0.2f a %0.2f b %0.2f ns)",
                           c0[1:0], c1[1:0], t0, t1, mode, d_bias, d_ba, d_bb),
                 c0[1:0], c1[1:0], t0, t1, mode, K_BIAS + 2, 1'b0, 1'b1);
          end
        end
      end
    end
    for (int r = 0; r < N_R6_RANDOM; r++) begin
      logic [1:0] c0, c1;
      logic [2:0] t0, t1;
      int mode;
      c0 = rnd(4);
      c1 = rnd(4);
      t0 = rnd(8);
      t1 = draw_tune();
      mode = 1 + rnd(3);
      draw_shifters();
      wake($sformatf("R6 random %0d band %b->%b tune %0d->%0d mode %0d", r, c0, c1, t0, t1, mode), c0, c1, t0,
           t1, mode, K_BIAS + 2 + rnd(12), rnd(2), 1'b1);
    end
  endtask

  // R5: arbitrary contents of every register, written between clock edges with en high, then either
  // en falls (clock running or stopped: everything low at once, nothing unknown) or en is held (the
  // sequencer reaches ON, at most through a restart; the order holds from its first update).
  task automatic case_r5();
    for (int r = 0; r < N_RANDOM_STATES; r++) begin
      logic [2:0] st, cnt;
      logic [3:0] o;
      logic [1:0] es, b1, b2, bk;
      logic [2:0] u1, u2;
      logic [8:0] tr;
      bit hold_en, stop;
      string where;
      st = rnd(8);
      cnt = rnd(8);
      o = rnd(16);
      es = rnd(4);
      b1 = rnd(4);
      b2 = rnd(4);
      bk = rnd(4);
      u1 = rnd(8);
      u2 = rnd(8);
      tr = rnd(512);
      hold_en = rnd(2);
      stop = rnd(2);
      where = $sformatf("R5 random registers state %0d cnt %0d outs %b en_s %b bank %b trim %b (%0d, %s)", st,
                        cnt, o, es, bk, tr, r, hold_en ? "en held" : (stop ? "en falls, clock stopped" :
                                                                      "en falls"));
      draw_shifters();
      idle(rnd(4), draw_tune(), 3);
      @(posedge clk);
      #(rnd_phase());
      en = 1'b1;
      repeat (1 + rnd(20)) @(posedge clk);
      // Late in the cycle, when every shifted copy of the last edge's changes has arrived.
      #(rnd_real(LS_MAX_NS + 0.2, TCLK - 0.5));
      if (stop && !hold_en) clk_run = 1'b0;
      // The writes are the bench's, not the design's: neither the order nor the band count sees them.
      forcing = 1'b1;
      inv_on = 1'b0;
      dut.state_q  = st;
      dut.cnt_q    = cnt;
      dut.bias_q   = o[3];
      dut.fc_q     = o[2];
      dut.cas_q    = o[1];
      dut.drv_q    = o[0];
      dut.en_s1    = es[1];
      dut.en_s2    = es[0];
      dut.band_s1  = b1;
      dut.band_s2  = b2;
      dut.bank_a_q = bk[1];
      dut.bank_b_q = bk[0];
      dut.tune_s1  = u1;
      dut.tune_s2  = u2;
      dut.tf_q     = tr[8:6];
      dut.ta_q     = tr[5:3];
      dut.tb_q     = tr[2:0];
      // Step 6's flops: with ramp 00 at the pin, en low clears hold_q and so everything at once.
      dut.hold_q   = rnd(2);
      dut.lvl_q    = rnd(8);
      dut.rcnt_q   = rnd(64);
      dut.pwr_q    = rnd(8);
      dut.ramp_q   = rnd(4);
      // The shifted lines take the written values at once; their delayed copies then arrive unchanged.
      bias_h = o[3];
      ba_h = bk[1];
      bb_h = bk[0];
      trim_h = tr;
      #0.001;
      forcing = 1'b0;
      check(dut.state_q == st && dut.cnt_q == cnt && {bias_en, fc, cas_en, drv_en} == o &&
            {dut.en_s1, dut.en_s2} == es && {bank_a, bank_b} == bk && trim == tr,
            {where, ": bench could not set the registers"});
      band = rnd(4);  // must not reach the banks or trim while active is high
      tune = rnd(8);
      if (hold_en) begin
        bit on_seen;
        on_seen = 1'b0;
        @(posedge clk);
        #0.01;
        inv_on = 1'b1;  // the first update has been made
        // At most a restart, and from RDN, or from ON with en_s low and hold_q set, a whole ramp down
        // before it ((7 + 1) x 36 clocks at the longest).
        for (int i = 0; i < 2 + K_ON + 2 + 8 * 36 && !on_seen; i++) begin
          @(posedge clk);
          #1;
          on_seen = (dut.state_q == S_ON && enables() === 5'b10111 && known(outs));
        end
        check(on_seen, {where, ": did not reach ON with en held"});
        banks_loaded = 1'b1;
        drop_en(where, rnd(2));
      end else begin
        int unsigned pos_before;
        pos_before = n_pos;
        en = 1'b0;
        #0.001;
        check(enables() === 5'b00000,
              $sformatf("%s: enables %b 1 ps after en fell", where, enables()));
        check(known(outs), $sformatf("%s: output unknown after en fell: %b", where, outs));
        check({bank_a, bank_b, trim} === {bk, tr}, {where, ": bank or trim moved when en fell"});
        check(dut.state_q == S_IDLE, {where, ": state not IDLE after en fell"});
        check(n_pos == pos_before, {where, ": a clock edge was needed"});
        inv_on = 1'b1;  // en low has cleared the state and output flops
        if (stop) begin
          #(4 * TCLK);
          check(n_pos == pos_before && enables() === 5'b00000 && {bank_a, bank_b, trim} === {bk, tr},
                {where, ": not held low, or bank or trim moved, with the clock stopped"});
          clk_run = 1'b1;
        end
        // In power-down the clock gate runs until the banks and trim show band and tune, from whatever
        // the registers held: two synchroniser clocks, one for idle_q, one load.
        repeat (5) @(posedge clk);
        #1;
        check(lines() === lines_of(band, tune),
              $sformatf("%s: bank and trim %b in power-down, expected %b (band %b tune %0d)", where, lines(),
                        lines_of(band, tune), band, tune));
      end
    end
  endtask

  // ---- Step 6: the ramped power control's cases, shared with tests/seq_tb.sv.
  `include "seq_tb_ramp.svh"

  // ---- Run
  task automatic report_and_finish();
    int band_while_active;
    band_while_active = bwa_pins + bwa_banks;
    $display("checks = %0d", n_checks);
    $display("model: %0d wakes judged on the envelope, the longest %0.1f ns; %0d power-downs judged",
             n_env_wakes, env_wake_max, n_off_judged);
    $display("model_wake_ns = %0.3f", env_wake_max);
    $display("model: %0d wakes with another trim code than the model's (%0d), each flagged", n_trim_flagged,
             m_trim);
    $display("band changes while active: %0d at the pins (%0d of them trim lines), %0d at the banks", bwa_pins,
             bwa_trim, bwa_banks);
    $display("ramp: %0d checks, %0d failed", ramp_checks, ramp_fails);
    $display("failures = %0d", n_fail);
    $display("band_while_active = %0d", band_while_active);
    $display("seq_signoff_tb done");
    $finish;
  endtask

  initial begin
    int seeds[N_SEEDS];
    seeds[0] = SEED_0;
    seeds[1] = SEED_1;
    seeds[2] = SEED_2;
    seeds[3] = SEED_3;
    en = 1'b0;  // X -> 0: the power-up clear, with no clock edge yet
    seed = seeds[0];
    seed_name = seeds[0];
    case_power_up();
    for (int s = 0; s < N_SEEDS; s++) begin
      seed = seeds[s];
      seed_name = seeds[s];
      case_r6();
      case_random_wakes();
      case_r5();
    end
    // Step 6's cases once, from the first seed again.
    seed = seeds[0];
    seed_name = seeds[0];
    ramp_cases();
    check(inv_events > 0, "order monitor saw no events");
    check(n_env_wakes > 0 && n_off_judged > 0, "no wake or power-down was judged on the model");
    check(n_trim_flagged > 0, "no wake with another trim code was judged on the model");
    check(bwa_pins + bwa_banks == 0,
          $sformatf("bank or trim changed %0d times while active", bwa_pins + bwa_banks));
    report_and_finish();
  end

  // A hung case must fail, not stall: a bound on simulated time far above the bench's own length.
  initial begin
    #(50_000_000);
    n_fail++;
    $display("FAIL: watchdog, bench did not finish in 50 ms of simulated time");
    report_and_finish();
  end

endmodule
