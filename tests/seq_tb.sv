// Self-checking bench of the mirrortank wake-up sequencer (rtl/seq.sv), directed cases:
//   0. power-up with en low: outputs low at once, the bank code and trim lines known within three clocks
//   1. normal wake: exact cycle of every step, thermometer order, fc only in BIAS, active timing
//   2. en falls in every state, clock running and clock stopped: all enables and active low at once,
//      the bank and trim lines unmoved
//   3. band and tune change while active: the bank and trim outputs hold
//   4. band and tune written together with en at any phase (00 -> 10), and 01 -> 10 with its bits
//      skewed
//   5. random state, counter, output and synchroniser flops forced while active: en low still brings
//      IDLE at once, and with en held high the sequencer recovers to ON (no lock-up)
//   6. band code 11 acts as 10, for the banks and the trim lines
//   7. clock gate (design review R12): with en low and band and tune steady, gclk stops; a band change
//      runs it for three edges (two if the banks keep their code), a tune change for three, after which
//      the banks and trim lines show the new codes; en rising restarts it at once
//   8. tune written with en, its three bits skewed against en and each other by up to 0.9 cycle
//   9. power-down from random contents of the band, tune, bank, trim and idle flops (clock gate): gclk
//      runs until the banks and trim lines show band and tune, then stops
//  10. the ramped power control (step 6: pwr, ramp, lvl), tests/seq_tb_ramp.svh: lvl's steps and their
//      spacing in clocks for each ramp setting, the ramp's length, lvl never above the latched pwr, the
//      ramp down ending before bias_en falls, en rising again during a ramp down, en falling in CASC
//      (seen through the synchroniser: no drive, to IDLE), the abort (ramp 00 with en low), pwr, ramp,
//      band and tune changed while active not applied, and ramp 00 as before
// Cases 0 to 9 run with ramp 00 and pwr 7, the wake-up before step 6; case 0 also checks lvl and hold_q
// at power-up (en low, ramp 00), and case 5 writes the step 6 flops (hold_q, lvl, the ramp counter, the
// latched pwr and ramp) at random as well.
// The trim lines (tf, ta, tb: step 5's MIM trim) are checked wherever the bank bits are: always the
// decode of the band and tune latched in IDLE or LOAD, never moving while active.
// Prints "FAIL: ..." for each failed check, then "ramp: N checks, N failed" (case 10's share), "N passed,
// N failed" and "band_while_active = N" (bank and trim lines changed while active).
// The expected step lengths are written here from the specification, not read from the design,
// so a changed count in the RTL shows as failures.

`timescale 1ns / 1ps

module seq_tb;

  localparam int SEED = 20261222;  // fixed seed: every run draws the same phases and states

  // The step lengths (TCLK, LOAD_CYCLES .. K_ON), shared with the other sequencer bench.
  `include "seq_tb_steps.svh"

  // State codes of rtl/seq.sv, needed only to force and observe the state register.
  localparam logic [2:0] S_IDLE = 3'd0, S_LOAD = 3'd1, S_BIAS = 3'd2, S_CASC = 3'd3, S_ON = 3'd4;

  // Indices into outs below.
  localparam int I_BIAS = 6, I_FC = 5, I_CAS = 4, I_DRV = 3, I_BA = 2, I_BB = 1, I_ACT = 0;

  logic       clk = 1'b0;
  logic       en;  // left X until the first initial statement, so en = 0 is a real negedge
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

  wire [6:0] outs = {bias_en, fc, cas_en, drv_en, bank_a, bank_b, active};

  int     n_pass = 0, n_fail = 0;
  integer seed = SEED;

  // ---- Clock: toggles on a fixed 15.625 ns grid; clk_run = 0 holds it at its present level.
  always begin
    #(TCLK / 2);
    if (clk_run) clk = ~clk;
  end

  int unsigned n_pos = 0;
  realtime     t_pos;
  always @(posedge clk) begin
    n_pos++;
    t_pos = $realtime;
  end

  // ---- Utilities
  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL: %s (t = %0.3f ns)", what, $realtime);
    end
  endtask

  // rnd, rnd_phase, bank_of, expect_after, enables: shared with the other sequencer bench.
  `include "seq_tb_common.svh"


  // ---- Time of the last change of each output, and of en.
  logic [6:0] outs_prev = 7'bx;
  realtime    t_chg[0:6];
  realtime    t_en = -1.0;
  always @(outs) begin
    for (int i = 0; i < 7; i++) if (outs[i] !== outs_prev[i]) t_chg[i] = $realtime;
    outs_prev = outs;
  end
  always @(en) t_en = $realtime;
  // ... and of any trim line.
  realtime t_trim_chg = -1.0;
  always @(tf, ta, tb) t_trim_chg = $realtime;

  // ---- band_while_active at the pins (bwa_pins), shared with the sign-off bench; this bench never
  // writes the registers itself.
  bit forcing = 1'b0;
  `include "seq_tb_bwa.svh"

  // ---- Continuous invariants, judged 1 ps after any change so that flops updated in one time step
  // are seen together: drv_en => cas_en => bias_en; fc => bias_en and not cas_en. (active and
  // bias_en are one flop in the RTL, so their equality is checked at the sampled points instead.)
  bit inv_on = 1'b1;
  int inv_events = 0;
  always @(bias_en, fc, cas_en, drv_en) begin
    #0.001;
    if (inv_on) begin
      inv_events++;
      if (!((drv_en !== 1'b1 || cas_en === 1'b1) && (cas_en !== 1'b1 || bias_en === 1'b1) &&
            (fc !== 1'b1 || (bias_en === 1'b1 && cas_en === 1'b0))))
        check(1'b0, $sformatf("thermometer order broken: bias_en %b fc %b cas_en %b drv_en %b",
                              bias_en, fc, cas_en, drv_en));
    end
  end

  // ---- Sequences used by several cases
  // Hold en low with the given band and tune long enough for the bank and trim flops to follow them
  // (3 clocks + margin); t < 0 draws a random tune code.
  task automatic settle_idle(input logic [1:0] code, input int t = -1);
    band = code;
    tune = (t < 0) ? rnd(8) : t;
    en   = 1'b0;
    repeat (5) @(posedge clk);
    #1;
  endtask

  // Drop en at a point clear of the clock edges and check that everything is low in that time step.
  // exp_state >= 0: the state the register must hold just before en falls.
  task automatic drop_en_and_check(input string where, input bit stop_clock, input int exp_state = -1);
    logic [4:0] was;
    logic [10:0] lines_was;
    int unsigned pos_before;
    realtime t_drop;
    @(posedge clk);
    #(rnd_phase());
    if (exp_state >= 0)
      check(dut.state_q == exp_state, $sformatf("%s: state %0d, expected %0d", where, dut.state_q,
                                                exp_state));
    if (stop_clock) begin
      clk_run = 1'b0;
      #(TCLK * (1 + rnd(4)));
    end
    was = enables();
    lines_was = lines();
    pos_before = n_pos;
    en = 1'b0;
    t_drop = $realtime;
    #0.001;
    check(enables() === 5'b00000,
          $sformatf("%s: enables %b not all low 1 ps after en fell (were %b)", where, enables(), was));
    check(lines() === lines_was,
          $sformatf("%s: bank and trim lines %b moved when en fell (were %b)", where, lines(), lines_was));
    // Those that were high fell in the time step of en, not later.
    if (was[4]) check(t_chg[I_BIAS] == t_drop, {where, ": bias_en fell later than en"});
    if (was[3]) check(t_chg[I_FC] == t_drop, {where, ": fc fell later than en"});
    if (was[2]) check(t_chg[I_CAS] == t_drop, {where, ": cas_en fell later than en"});
    if (was[1]) check(t_chg[I_DRV] == t_drop, {where, ": drv_en fell later than en"});
    if (was[0]) check(t_chg[I_ACT] == t_drop, {where, ": active fell later than en"});
    check(dut.state_q == S_IDLE && dut.cnt_q == '0 && dut.en_s1 == 1'b0 && dut.en_s2 == 1'b0,
          $sformatf("%s: state %0d cnt %0d en_s %b%b not cleared by en", where, dut.state_q, dut.cnt_q,
                    dut.en_s1, dut.en_s2));
    check(n_pos == pos_before, {where, ": a clock edge was needed"});
    if (stop_clock) begin
      #(4 * TCLK);
      check(n_pos == pos_before && enables() === 5'b00000 && dut.state_q == S_IDLE,
            {where, ": not held in IDLE with the clock stopped"});
      check(lines() === lines_was, {where, ": bank and trim lines moved with the clock stopped"});
      clk_run = 1'b1;
    end
  endtask

  // Wait until active rises; returns 0 if it does not within max_edges clock edges.
  task automatic wait_active(input int max_edges, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < max_edges && !seen; i++) begin
      @(posedge clk);
      #0.01;
      seen = (active === 1'b1);
    end
  endtask

  // ---- Cases
  task automatic case0_power_up();
    check(dut.IDLE == S_IDLE && dut.LOAD == S_LOAD && dut.BIAS == S_BIAS && dut.CASC == S_CASC &&
          dut.ON == S_ON, "bench: state codes differ from rtl/seq.sv");
    // en went X -> 0 at time 0; no clock edge yet.
    #0.001;
    check(enables() === 5'b00000, $sformatf("power-up: enables %b not low before any clock", enables()));
    check(dut.state_q == S_IDLE, "power-up: state not IDLE before any clock");
    // Step 6: en low with ramp 00 clears hold_q, and through it the level and ramp counter.
    check(dut.hold_q === 1'b0 && lvl === 3'd0 && dut.rcnt_q === '0,
          $sformatf("power-up: hold_q %b lvl %b rcnt %b not cleared before any clock", dut.hold_q, lvl, dut.rcnt_q));
    repeat (3) @(posedge clk);
    #1;
    check({bank_a, bank_b} === bank_of(band),
          $sformatf("power-up: bank %b%b after 3 clocks with en low, expected %b", bank_a, bank_b,
                    bank_of(band)));
    check({tf, ta, tb} === trim_of(band, tune),
          $sformatf("power-up: trim %b after 3 clocks with en low, expected %b (band %b tune %0d)",
                    {tf, ta, tb}, trim_of(band, tune), band, tune));
    check(^{outs, tf, ta, tb, lvl} !== 1'bx && dut.pwr_q === pwr && dut.ramp_q === ramp,
          $sformatf("power-up: an output unknown after 3 clocks with en low (%b %b %b %b lvl %b), or pwr %b ramp %b not latched",
                    outs, tf, ta, tb, lvl, dut.pwr_q, dut.ramp_q));
  endtask

  task automatic case1_normal_wake();
    for (int code = 0; code < 4; code++) begin
      for (int rep = 0; rep < 3; rep++) begin
        realtime t_edge[0:25];
        logic [10:0] exp_lines;
        string where;
        settle_idle(code[1:0], (code * 3 + rep * 5) % 8);
        where = $sformatf("wake band %b tune %0d rep %0d", code[1:0], tune, rep);
        exp_lines = lines_of(code[1:0], tune);
        @(posedge clk);
        #(rnd_phase());
        en = 1'b1;
        #0.001;
        check(enables() === expect_after(0), {where, ": enables moved before any clock edge"});
        for (int k = 1; k <= 22; k++) begin
          @(posedge clk);
          t_edge[k] = $realtime;
          #1;
          check(enables() === expect_after(k),
                $sformatf("%s: after edge %0d enables {bias,fc,cas,drv,active} = %b, expected %b", where,
                          k, enables(), expect_after(k)));
          check(active === bias_en, $sformatf("%s: active %b differs from bias_en %b", where, active,
                                              bias_en));
          check(lines() === exp_lines, $sformatf("%s: bank and trim lines %b, expected %b", where, lines(),
                                                 exp_lines));
        end
        // Each step's edges all fall on one clock edge.
        check(t_chg[I_BIAS] == t_edge[K_BIAS] && t_chg[I_ACT] == t_edge[K_BIAS],
              {where, ": bias_en and active did not rise on the LOAD -> BIAS edge"});
        check(t_chg[I_FC] == t_edge[K_CASC] && t_chg[I_CAS] == t_edge[K_CASC],
              {where, ": fc fall and cas_en rise not on the BIAS -> CASC edge"});
        check(t_chg[I_DRV] == t_edge[K_ON], {where, ": drv_en did not rise on the CASC -> ON edge"});
        check(dut.state_q == S_ON, {where, ": not in ON"});
        drop_en_and_check({where, ", en falls in ON"}, 1'b0);
      end
    end
  endtask

  task automatic case2_en_falls_everywhere();
    // Edge ranges (after en rises) in which each state holds; "IDLE" is IDLE with en synchronising.
    // (Filled element by element: Icarus 12 cannot assign whole unpacked arrays.)
    int k_lo[0:4], k_hi[0:4];
    logic [2:0] s_of[0:4];
    string name[0:4];
    k_lo[0] = 1;      k_hi[0] = K_LOAD - 1; s_of[0] = S_IDLE; name[0] = "IDLE";
    k_lo[1] = K_LOAD; k_hi[1] = K_BIAS - 1; s_of[1] = S_LOAD; name[1] = "LOAD";
    k_lo[2] = K_BIAS; k_hi[2] = K_CASC - 1; s_of[2] = S_BIAS; name[2] = "BIAS";
    k_lo[3] = K_CASC; k_hi[3] = K_ON - 1;   s_of[3] = S_CASC; name[3] = "CASC";
    k_lo[4] = K_ON;   k_hi[4] = K_ON + 8;   s_of[4] = S_ON;   name[4] = "ON";
    for (int s = 0; s < 5; s++) begin
      for (int stop = 0; stop < 2; stop++) begin
        // Every edge of the state's range once, then random ones.
        for (int rep = 0; rep < (k_hi[s] - k_lo[s] + 1) + 4; rep++) begin
          int k;
          string where;
          k = (rep <= k_hi[s] - k_lo[s]) ? k_lo[s] + rep : k_lo[s] + rnd(k_hi[s] - k_lo[s] + 1);
          where = $sformatf("en falls in %s after edge %0d, clock %s", name[s], k,
                            stop ? "stopped" : "running");
          settle_idle(rnd(4));
          @(posedge clk);
          #(rnd_phase());
          en = 1'b1;
          // k - 1 edges here; drop_en_and_check waits for edge k and drops en within the next cycle.
          repeat (k - 1) @(posedge clk);
          drop_en_and_check(where, stop[0], s_of[s]);
        end
      end
    end
  endtask

  task automatic case3_band_during_active();
    for (int rep = 0; rep < 24; rep++) begin
      logic [1:0] code;
      logic [10:0] exp_lines;
      bit seen;
      string where;
      code = rnd(4);
      settle_idle(code);
      where = $sformatf("band and tune change while active, band %b tune %0d rep %0d", code, tune, rep);
      exp_lines = lines_of(code, tune);
      @(posedge clk);
      #(rnd_phase());
      en = 1'b1;
      wait_active(K_BIAS + 2, seen);
      check(seen, {where, ": active did not rise"});
      // Toggle band, tune or both at random times through BIAS, CASC and well into ON (even reps:
      // tune alone, so a trim line could move with the banks still).
      for (int j = 0; j < 40; j++) begin
        #(0.1 + rnd(2000) / 100.0);
        if (rep % 2 == 0) tune = rnd(8);
        else begin
          case (rnd(3))
            0: band = rnd(4);
            1: tune = rnd(8);
            default: begin
              band = rnd(4);
              tune = rnd(8);
            end
          endcase
        end
        check(lines() === exp_lines,
              $sformatf("%s: bank and trim lines %b, expected %b", where, lines(), exp_lines));
      end
      check(drv_en === 1'b1, {where, ": not in ON after the band and tune changes"});
      drop_en_and_check(where, rnd(2));
      // The bank and trim are not reset by en: unchanged right after power-down ...
      check(lines() === exp_lines, {where, ": bank or trim moved when en fell"});
      // ... and follow band and tune again in IDLE (two clocks: the idle load waits one after en fell).
      repeat (4) @(posedge clk);
      #1;
      check(lines() === lines_of(band, tune),
            $sformatf("%s: bank and trim %b in IDLE do not follow band %b tune %0d (%b)", where, lines(),
                      band, tune, lines_of(band, tune)));
    end
  endtask

  // 00 -> to_code written together with en at phase phi after a clock edge (phi = 0: the same time
  // step as the edge); en_first orders the two assignments inside that time step.
  // The tune code moves in the same write, from a random code to another random one.
  task automatic wake_with_band(input logic [1:0] from_code, input logic [1:0] to_code,
                                input realtime phi, input bit en_first, input string where);
    bit seen;
    logic [2:0] to_tune;
    settle_idle(from_code);
    to_tune = (tune + 1 + rnd(7)) % 8;
    check(lines() === lines_of(from_code, tune), {where, ": bank and trim not settled in IDLE"});
    @(posedge clk);
    if (phi > 0) #(phi);
    if (en_first) begin
      en   = 1'b1;
      band = to_code;
      tune = to_tune;
    end else begin
      band = to_code;
      tune = to_tune;
      en   = 1'b1;
    end
    wait_active(K_BIAS + 3, seen);
    check(seen, {where, ": active did not rise"});
    check(lines() === lines_of(to_code, to_tune),
          $sformatf("%s: bank and trim %b when active rose, expected %b (tune %0d)", where, lines(),
                    lines_of(to_code, to_tune), to_tune));
    check(t_chg[I_BA] < t_chg[I_ACT] && t_chg[I_BB] < t_chg[I_ACT] && t_trim_chg < t_chg[I_ACT],
          {where, ": bank and trim did not settle before active rose"});
    drop_en_and_check(where, 1'b0);
  endtask

  task automatic case4_band_with_en();
    // (a) 00 -> 10 in one write with en: phases every 0.25 ns over a cycle, both orders, then random.
    for (int i = 0; i < 125; i++) begin
      wake_with_band(2'b00, 2'b10, i * 0.25, i[0], $sformatf("band 00->10 with en, phase %0.2f ns", i * 0.25));
    end
    for (int i = 0; i < 40; i++) begin
      realtime phi;
      phi = rnd(31250) / 1000.0;
      wake_with_band(2'b00, 2'b10, phi, rnd(2), $sformatf("band 00->10 with en, phase %0.3f ns", phi));
    end
    // (b) 01 -> 10, the two bits skewed against each other by a fraction of a cycle; one bit moves
    // with en, the other up to 0.9 cycle before or after it. Each order and phase.
    begin
      // Skews of +-0.1, 0.25, 0.5 and 0.9 cycle.
      for (int si = 0; si < 8; si++) begin
        for (int first = 0; first < 2; first++) begin
          for (int rep = 0; rep < 4; rep++) begin
            realtime d, phi;
            bit seen;
            string where;
            case (si % 4)
              0: d = 0.1 * TCLK;
              1: d = 0.25 * TCLK;
              2: d = 0.5 * TCLK;
              default: d = 0.9 * TCLK;
            endcase
            if (si >= 4) d = -d;
            phi = rnd(31250) / 1000.0;
            where = $sformatf("band 01->10, bit %0d with en, other bit %+0.3f ns, phase %0.3f ns", first,
                              d, phi);
            settle_idle(2'b01);
            @(posedge clk);
            #(phi);
            if (d < 0) begin
              band[1-first] = ~band[1-first];
              #(-d);
              band[first] = ~band[first];
              en = 1'b1;
            end else begin
              band[first] = ~band[first];
              en = 1'b1;
              #(d);
              band[1-first] = ~band[1-first];
            end
            check(band == 2'b10, {where, ": bench did not write 10"});
            wait_active(K_BIAS + 3, seen);
            check(seen, {where, ": active did not rise"});
            check(lines() === lines_of(2'b10, tune),
                  $sformatf("%s: bank and trim %b when active rose, expected %b", where, lines(),
                            lines_of(2'b10, tune)));
            drop_en_and_check(where, 1'b0);
          end
        end
      end
    end
  endtask

  task automatic case5_random_state();
    inv_on = 1'b0;  // overwritten output flops may break the thermometer until en falls
    for (int rep = 0; rep < 300; rep++) begin
      logic [2:0] st, cnt;
      logic [3:0] o;
      logic [1:0] es;
      bit hold_en;
      string where;
      st = rnd(8);
      cnt = rnd(8);
      o = rnd(16);
      es = rnd(4);
      hold_en = rnd(2);
      where = $sformatf("random start state %0d cnt %0d outs %b en_s %b (rep %0d)", st, cnt, o, es, rep);
      settle_idle(rnd(4));
      @(posedge clk);
      #(rnd_phase());
      en = 1'b1;
      repeat (rnd(20)) @(posedge clk);
      #(rnd_phase());
      // Overwrite the flops between clock edges; the design takes it from there.
      dut.state_q = st;
      dut.cnt_q   = cnt;
      dut.bias_q  = o[3];
      dut.fc_q    = o[2];
      dut.cas_q   = o[1];
      dut.drv_q   = o[0];
      dut.en_s1   = es[1];
      dut.en_s2   = es[0];
      dut.band_s1 = rnd(4);
      dut.band_s2 = rnd(4);
      dut.tune_s1 = rnd(8);
      dut.tune_s2 = rnd(8);
      // Step 6's flops too: with ramp 00 at the pin, en low clears hold_q and so everything at once.
      dut.hold_q  = rnd(2);
      dut.lvl_q   = rnd(8);
      dut.rcnt_q  = rnd(64);
      dut.pwr_q   = rnd(8);
      dut.ramp_q  = rnd(4);
      band        = rnd(4);  // the bank and trim must still not move while active is high
      tune        = rnd(8);
      #0.001;
      check(dut.state_q == st && dut.cnt_q == cnt && {bias_en, fc, cas_en, drv_en} == o &&
            {dut.en_s1, dut.en_s2} == es, {where, ": bench could not set the flops"});
      if (hold_en) begin
        // No lock-up: from any state the sequencer reaches ON with en held (at most a restart, and
        // from RDN, or from ON with en_s low and hold_q set, a whole ramp down before it: (7 + 1) x 36
        // clocks at the longest).
        bit on_seen;
        on_seen = 1'b0;
        for (int i = 0; i < 2 + K_ON + 2 + 8 * 36 && !on_seen; i++) begin
          @(posedge clk);
          #1;
          on_seen = (dut.state_q == S_ON && enables() === 5'b10111);
        end
        check(on_seen, {where, ": did not reach ON with en held"});
      end else begin
        repeat (rnd(3)) @(posedge clk);
        #1;
        band = rnd(4);
        tune = rnd(8);
      end
      drop_en_and_check(where, rnd(2));
    end
    inv_on = 1'b1;
  endtask

  task automatic case6_reserved_code();
    for (int code = 0; code < 4; code++) begin
      for (int t = 0; t < 8; t++) begin
        settle_idle(code[1:0], t);
        check(lines() === lines_of(code[1:0], t[2:0]),
              $sformatf("IDLE: band %b tune %0d gives bank and trim %b, expected %b", code[1:0], t, lines(),
                        lines_of(code[1:0], t[2:0])));
      end
    end
    check(bank_of(2'b11) == bank_of(2'b10), "bench: 11 does not map as 10");
    // The trim decode written out for one code, against trim_of: 700 MHz takes every section's steps,
    // 900 MHz the fixed and bit a's, 1200 MHz the fixed sections' alone.
    check(trim_of(2'b00, 3'd5) == 9'b101_101_101 && trim_of(2'b01, 3'd5) == 9'b101_101_000 &&
          trim_of(2'b10, 3'd5) == 9'b101_000_000 && trim_of(2'b11, 3'd5) == 9'b101_000_000,
          "bench: trim_of does not decode as the bank coding");
    for (int rep = 0; rep < 8; rep++) begin
      wake_with_band(2'b00, 2'b11, rnd(31250) / 1000.0, rnd(2), $sformatf("band 00->11 with en (rep %0d)", rep));
      wake_with_band(2'b01, 2'b11, rnd(31250) / 1000.0, rnd(2), $sformatf("band 01->11 with en (rep %0d)", rep));
    end
  endtask

  // gclk edges, counted to judge the clock gate.
  int unsigned n_gpos = 0;
  always @(posedge dut.gclk) n_gpos++;

  // The gated clock's edges over the next n clk cycles (sampled 1 ns after the last).
  task automatic gclk_edges(input int n, output int unsigned edges);
    int unsigned g;
    g = n_gpos;
    repeat (n) @(posedge clk);
    #1;
    edges = n_gpos - g;
  endtask

  task automatic case7_clock_gate();
    for (int rep = 0; rep < 16; rep++) begin
      logic [1:0] code, band_was;
      logic [2:0] tune_was;
      int unsigned g0, ng;
      bit seen;
      string where;
      code = rnd(4);
      settle_idle(code);
      where = $sformatf("clock gate, band %b tune %0d rep %0d", code, tune, rep);
      // Stopped: no gclk edge over eight clk cycles in power-down with band steady.
      gclk_edges(8, ng);
      check(ng == 0, $sformatf("%s: gclk ran %0d edges in power-down with band steady", where,
                                    ng));
      // A band change runs gclk only until the banks show it.
      #(rnd_phase());
      band_was = code;
      code = (code + 1 + rnd(3)) % 4;
      band = code;
      gclk_edges(8, ng);
      // Two edges cross the band flops, a third loads the banks (none when 10 and 11 swap: same banks).
      check(ng == ((bank_of(code) == bank_of(band_was)) ? 2 : 3),
            $sformatf("%s: gclk ran %0d edges for a band change", where, ng));
      check({bank_a, bank_b} === bank_of(code),
            $sformatf("%s: bank %b%b after the band change, expected %b", where, bank_a, bank_b,
                      bank_of(code)));
      check(lines() === lines_of(code, tune),
            $sformatf("%s: bank and trim %b after the band change, expected %b", where, lines(),
                      lines_of(code, tune)));
      // Stopped again; then a tune change runs gclk three edges (tf is the tune itself, so the trim
      // flops always change), after which the trim lines show the new code.
      gclk_edges(4, ng);
      check(ng == 0, $sformatf("%s: gclk ran %0d edges after the band change had landed", where,
                                    ng));
      #(rnd_phase());
      tune_was = tune;
      tune = (tune + 1 + rnd(7)) % 8;
      gclk_edges(8, ng);
      check(ng == 3,
            $sformatf("%s: gclk ran %0d edges for a tune change %0d -> %0d", where, ng, tune_was,
                      tune));
      check(lines() === lines_of(code, tune),
            $sformatf("%s: bank and trim %b after the tune change, expected %b", where, lines(),
                      lines_of(code, tune)));
      // A tune change with one bit moved back before it landed (a glitch): gclk still stops with the
      // lines showing the tune it stopped on.
      #(rnd_phase());
      tune_was = tune;
      tune[rnd(3)] ^= 1'b1;
      @(posedge clk);
      #(rnd_phase());
      tune = tune_was;
      repeat (8) @(posedge clk);
      #1;
      gclk_edges(4, ng);
      check(ng == 0 && lines() === lines_of(code, tune),
            $sformatf("%s: after a tune glitch gclk ran %0d edges, lines %b, expected %b", where,
                      ng, lines(), lines_of(code, tune)));
      // The first clk edge after en rises reaches gclk.
      @(posedge clk);
      #(rnd_phase());
      g0 = n_gpos;
      en = 1'b1;
      @(posedge clk);
      #0.01;
      check(n_gpos == g0 + 1, {where, ": the first clk edge after en rose did not reach gclk"});
      wait_active(K_BIAS + 1, seen);
      check(seen, {where, ": active did not rise"});
      drop_en_and_check(where, rnd(2));
    end
  endtask

  // Tune written with en, each of its three bits at its own point from 0.9 cycle before en to 0.9
  // cycle after it (the condition of use: stable from en rising until active rises; a bit written
  // within a cycle after en still crosses the synchroniser before the LOAD load).
  task automatic case8_tune_with_en();
    for (int rep = 0; rep < 48; rep++) begin
      logic [1:0] code;
      logic [2:0] from_t, to_t;
      realtime d[0:2], phi, now0;
      bit seen, done[0:2];
      string where;
      code = rnd(4);
      from_t = rnd(8);
      to_t = (from_t + 1 + rnd(7)) % 8;
      settle_idle(code, from_t);
      for (int i = 0; i < 3; i++) begin
        d[i] = (rnd(1801) - 900) / 1000.0 * TCLK;  // -0.9 to +0.9 cycle from en
        done[i] = 1'b0;
      end
      phi = rnd(31250) / 1000.0;
      where = $sformatf("tune %0d->%0d with en, bits at %+0.2f %+0.2f %+0.2f ns, band %b (rep %0d)", from_t,
                        to_t, d[2], d[1], d[0], code, rep);
      @(posedge clk);
      #(phi);
      // Bits written before en, in time order, then en, then those after it.
      // Now is 1 cycle before en (relative time -TCLK).
      now0 = -TCLK;
      for (int n = 0; n < 3; n++) begin
        int which;
        realtime tn;
        tn = 1.0e9;
        which = -1;
        for (int i = 0; i < 3; i++) if (!done[i] && d[i] < 0.0 && d[i] < tn) begin tn = d[i]; which = i; end
        if (which >= 0) begin
          #(tn - now0);
          now0 = tn;
          done[which] = 1'b1;
          tune[which] = to_t[which];
        end
      end
      #(0.0 - now0);
      now0 = 0.0;
      en = 1'b1;
      for (int n = 0; n < 3; n++) begin
        int which;
        realtime tn;
        tn = 1.0e9;
        which = -1;
        for (int i = 0; i < 3; i++) if (!done[i] && d[i] < tn) begin tn = d[i]; which = i; end
        if (which >= 0) begin
          #(tn - now0);
          now0 = tn;
          done[which] = 1'b1;
          tune[which] = to_t[which];
        end
      end
      check(tune == to_t, {where, ": bench did not write the new tune"});
      wait_active(K_BIAS + 3, seen);
      check(seen, {where, ": active did not rise"});
      check(lines() === lines_of(code, to_t),
            $sformatf("%s: bank and trim %b when active rose, expected %b", where, lines(), lines_of(code, to_t)));
      check(t_trim_chg < t_chg[I_ACT], {where, ": trim did not settle before active rose"});
      drop_en_and_check(where, rnd(2));
    end
  endtask

  task automatic case9_power_down_random_flops();
    for (int rep = 0; rep < 200; rep++) begin
      int unsigned ng;
      logic [10:0] exp_lines;
      string where;
      settle_idle(rnd(4));
      exp_lines = lines_of(band, tune);
      #(rnd_phase());
      where = $sformatf("power-down from random flops, band %b tune %0d (rep %0d)", band, tune, rep);
      if (rep % 2 == 0) begin
        // One register group upset alone (each in turn), so each term of band_pending is needed.
        case ((rep / 2) % 9)
          0: dut.band_s1 = dut.band_s1 ^ (1 + rnd(3));
          1: dut.band_s2 = dut.band_s2 ^ (1 + rnd(3));
          2: dut.tune_s1 = dut.tune_s1 ^ (1 + rnd(7));
          3: dut.tune_s2 = dut.tune_s2 ^ (1 + rnd(7));
          4: dut.bank_a_q = ~dut.bank_a_q;
          5: dut.bank_b_q = ~dut.bank_b_q;
          6: dut.tf_q = dut.tf_q ^ (1 + rnd(7));
          7: dut.ta_q = dut.ta_q ^ (1 + rnd(7));
          default: dut.tb_q = dut.tb_q ^ (1 + rnd(7));
        endcase
        where = {where, $sformatf(", group %0d alone", (rep / 2) % 9)};
      end else begin
        dut.band_s1  = rnd(4);
        dut.band_s2  = rnd(4);
        dut.tune_s1  = rnd(8);
        dut.tune_s2  = rnd(8);
        dut.bank_a_q = rnd(2);
        dut.bank_b_q = rnd(2);
        dut.tf_q     = rnd(8);
        dut.ta_q     = rnd(8);
        dut.tb_q     = rnd(8);
        dut.idle_q   = rnd(2);
      end
      // Two synchroniser edges, one to set idle_q, one to load: four clocks, then a margin.
      repeat (5) @(posedge clk);
      #1;
      check(lines() === exp_lines, $sformatf("%s: bank and trim %b, expected %b", where, lines(), exp_lines));
      gclk_edges(4, ng);
      check(ng == 0, $sformatf("%s: gclk ran %0d edges once the lines had landed", where, ng));
    end
  endtask

  // ---- Case 10: the ramped power control (step 6).
  `include "seq_tb_ramp.svh"

  // ---- Run
  initial begin
    en = 1'b0;  // X -> 0: the power-up clear, with no clock edge yet
    case0_power_up();
    case1_normal_wake();
    case2_en_falls_everywhere();
    case3_band_during_active();
    case4_band_with_en();
    case5_random_state();
    case6_reserved_code();
    case7_clock_gate();
    case8_tune_with_en();
    case9_power_down_random_flops();
    ramp_cases();
    check(inv_events > 0, "invariant monitor saw no events");
    check(bwa_pins == 0, $sformatf("bank or trim changed %0d times while active (%0d of them trim)", bwa_pins,
                                   bwa_trim));
    $display("ramp: %0d checks, %0d failed", ramp_checks, ramp_fails);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $display("band_while_active = %0d", bwa_pins);
    $finish;
  end

  // A hung case must fail, not stall.
  initial begin
    #(2_000_000);
    n_fail++;
    $display("FAIL: watchdog, bench did not finish in 2 ms of simulated time");
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $display("band_while_active = %0d", bwa_pins);
    $finish;
  end

endmodule
