// Shared by the sequencer's two Icarus benches (tests/seq_tb.sv, the directed cases that pytest runs,
// and tests/seq_signoff_tb.sv, the sign-off bench): the cases of the ramped power control (step 6: the
// pwr and ramp inputs, the level code lvl). Included inside each bench module after its check task,
// the helpers of seq_tb_common.svh, clk_run, n_pos and the S_IDLE and S_CASC codes. The ramp's step
// lengths (N = 9, 18, 36 clocks for ramp 01, 10, 11) and its lengths (2, 4, 8 us, within 10 %) are
// written here from the specification, not read from the design.
//
//   ramp_case_up_down     every ramp setting and several levels: lvl 0 as drv_en rises, +1 every N
//                         clocks (edge by edge) to the latched pwr, the ramp's length in clocks and in
//                         us; en falling at the top, during the ramp up or just after drv_en rose:
//                         lvl holds N clocks from the synchronised fall (three edges), -1 every N
//                         clocks, N clocks at 0, then bias_en, cas_en, drv_en and active fall on one
//                         edge; the clock gate open throughout the ramp down and stopped after it
//   ramp_case_before_on   en falling in LOAD or BIAS with a ramp latched: all low at once
//   ramp_case_casc        en falling in CASC with a ramp latched (hold_q set), after each of its four
//                         edges: not cleared at once; if the fall is seen in CASC (its first two
//                         clocks), drv_en never rises, lvl stays 0, and the enables fall together on
//                         the third edge after en fell (within 4 clocks), with hold_q, to IDLE and a
//                         stopped clock; if seen only in ON (its last two clocks), drv_en rises with
//                         lvl 0 and a ramp down from 0 follows (N clocks); the abort (ramp 00) written
//                         0 to 2 edges after en fell still clears at once
//   ramp_case_rerise      en rising again during a ramp down: the ramp down finishes, then a new
//                         wake-up with the pwr written meanwhile, ended by the abort written while active
//   ramp_case_abort       ramp set to 00 while en is low, before the ramp down starts or during it,
//                         clock running or stopped: all low at once, with no clock edge
//   ramp_case_changes     pwr, ramp (non-zero codes), band and tune changed while active and while
//                         ramping down: not applied (lvl, the ramp's timing and the lines keep the
//                         latched codes); the lines follow band and tune after the ramp down
//   ramp_case_no_ramp     ramp 00 with every pwr: lvl = pwr from the edge bias_en rises, the wake-up
//                         timing as before, en low clears everything at once (ramp written non-zero
//                         while active included: the latched 00 holds)
// Monitors while a case runs: lvl never above the latched pwr, and in a ramp down (no abort) bias_en
// falls only after lvl has been 0 for N clocks.
// ramp_checks and ramp_fails count these cases' checks and failures (the bench's check counts them too).

  int ramp_checks = 0, ramp_fails = 0;

  task automatic rcheck(input bit ok, input string what);
    ramp_checks++;
    if (!ok) ramp_fails++;
    check(ok, what);
  endtask

  // N, the clocks of one ramp step, for a ramp code (0 for 00).
  function automatic int ramp_n_of(input logic [1:0] r);
    case (r)
      2'b01:   ramp_n_of = 9;
      2'b10:   ramp_n_of = 18;
      2'b11:   ramp_n_of = 36;
      default: ramp_n_of = 0;
    endcase
  endfunction

  // The specification's ramp lengths: 2, 4, 8 us for the seven steps from 0 to 7.
  function automatic realtime ramp_nominal_ns(input logic [1:0] r);
    ramp_nominal_ns = (r == 2'b01) ? 2000.0 : ((r == 2'b10) ? 4000.0 : 8000.0);
  endfunction

  // lvl j edges after the edge on which drv_en rose, ramping to p in steps of n clocks.
  function automatic int lvl_up(input int p, input int j, input int n);
    lvl_up = (j < 0) ? 0 : j / n;
    if (lvl_up > p) lvl_up = p;
  endfunction

  // ---- Monitors, on while a ramp case runs (r_mon).
  bit         r_mon = 1'b0;
  logic [2:0] r_cap = 3'd7;  // the latched pwr: lvl must never exceed it
  int         r_n = 0;       // N of the ramp latched (0: none), for the bias_en fall monitor
  bit         r_abort = 1'b0;  // set by the bench just before it aborts (ramp 00 with en low)
  realtime    r_t_lvl0 = 0.0, r_t_lvl = 0.0;  // lvl's last change to 0, lvl's last change
  logic [2:0] r_lvl_now = 3'd0, r_lvl_was = 3'd0;  // lvl, and lvl before its last change
  realtime    r_t_off[0:3];  // the last fall of bias_en, cas_en, drv_en, active
  always @(lvl) begin
    r_t_lvl = $realtime;
    r_lvl_was = r_lvl_now;
    r_lvl_now = lvl;
    if (lvl === 3'd0) r_t_lvl0 = $realtime;
    #0.001;
    if (r_mon)
      rcheck((lvl <= r_cap) === 1'b1, $sformatf("ramp monitor: lvl %0d above the latched pwr %0d", lvl, r_cap));
  end
  always @(negedge bias_en) begin
    realtime t_f;
    t_f = $realtime;
    r_t_off[0] = t_f;
    #0.001;
    // lvl as it was when bias_en fell: the value before its last change if it changed in that step.
    if (r_mon && r_n > 0 && !r_abort)
      rcheck(lvl === 3'd0 && r_t_lvl0 < t_f && t_f - r_t_lvl0 >= r_n * TCLK - 0.01,
             $sformatf("ramp monitor: bias_en fell with lvl %0d, %0.3f ns after lvl reached 0 (N = %0d clocks)",
                       (r_t_lvl == t_f) ? r_lvl_was : lvl, t_f - r_t_lvl0, r_n));
  end
  always @(negedge cas_en) r_t_off[1] = $realtime;
  always @(negedge drv_en) r_t_off[2] = $realtime;
  always @(negedge active) r_t_off[3] = $realtime;
  int unsigned r_drv_rises = 0;
  always @(posedge drv_en) r_drv_rises++;
  int unsigned r_gpos = 0;
  always @(posedge dut.gclk) r_gpos++;

  // ---- Building blocks
  // en low with ramp r and pwr p (and a random band and tune) for six clocks: everything latched.
  task automatic r_settle(input logic [1:0] r, input logic [2:0] p);
    en   = 1'b0;
    band = rnd(4);
    tune = rnd(8);
    pwr  = p;
    ramp = r;
    repeat (6) @(posedge clk);
    #1;
  endtask

  // pwr, band and tune to random codes, ramp to a random code that keeps it non-zero if r is (the
  // condition of use allows only 00, the abort, while ramping down; a non-zero code written while en
  // is high cannot abort).
  task automatic r_scramble(input logic [1:0] r);
    pwr  = rnd(8);
    band = rnd(4);
    tune = rnd(8);
    ramp = (r == 2'b00) ? 2'(rnd(4)) : 2'(1 + rnd(3));
  endtask

  // A wake with ramp r and pwr p latched: en rises at a random phase, then edge by edge to edge
  // K_ON + hold: the enables (the wake-up as before step 6), lvl (ramp 00: p from the edge bias_en
  // rises; else 0 until drv_en rises, then +1 every N edges to p) and the lines. chg: pwr, ramp, band
  // and tune scrambled at random points once active is high. Leaves the time 1 ns after that edge.
  task automatic r_wake_up(input string where, input logic [1:0] r, input logic [2:0] p, input int hold,
                           input bit chg, output logic [10:0] exp_lines);
    int n, want;
    realtime t_drv;
    bit top_seen;
    n = ramp_n_of(r);
    r_settle(r, p);
    exp_lines = lines_of(band, tune);
    rcheck(dut.state_q == S_IDLE && lvl === 3'd0 && dut.hold_q === 1'b0,
           $sformatf("%s: not idle with lvl 0 and hold_q low before en rose (state %0d lvl %b hold_q %b)",
                     where, dut.state_q, lvl, dut.hold_q));
    r_cap = p;
    r_n = n;
    r_abort = 1'b0;
    r_mon = 1'b1;
    top_seen = (r == 2'b00);
    @(posedge clk);
    #(rnd_phase());
    en = 1'b1;
    for (int k = 1; k <= K_ON + hold; k++) begin
      @(posedge clk);
      if (k == K_ON) t_drv = $realtime;
      #1;
      if (r == 2'b00) want = (k >= K_BIAS) ? p : 0;
      else want = (k < K_ON) ? 0 : lvl_up(p, k - K_ON, n);
      rcheck(enables() === expect_after(k),
             $sformatf("%s: after edge %0d {bias,fc,cas,drv,active} = %b, expected %b", where, k, enables(),
                       expect_after(k)));
      rcheck(lvl === 3'(want), $sformatf("%s: after edge %0d lvl %b, expected %0d", where, k, lvl, want));
      rcheck(lines() === exp_lines,
             $sformatf("%s: after edge %0d bank and trim %b, expected %b", where, k, lines(), exp_lines));
      // The ramp's length: drv_en rising to lvl reaching p, in time.
      if (!top_seen && k >= K_ON && lvl === p) begin
        realtime t_len;
        top_seen = 1'b1;
        t_len = ((p == 0) ? t_drv : r_t_lvl) - t_drv;
        rcheck(t_len == p * n * TCLK,
               $sformatf("%s: ramp to %0d took %0.3f ns, expected %0d steps of %0d clocks", where, p, t_len, p, n));
        if (p == 7)
          rcheck(t_len >= 0.9 * ramp_nominal_ns(r) && t_len <= 1.1 * ramp_nominal_ns(r),
                 $sformatf("%s: ramp 0 to 7 took %0.1f ns, specified %0.0f ns +-10 %%", where, t_len,
                           ramp_nominal_ns(r)));
      end
      if (chg && k >= K_BIAS && rnd(3) == 0) begin
        #(rnd(20000) / 1000.0);
        r_scramble(r);
      end
    end
  endtask

  // The ramp down after en fell (1 ps before this call) after edge K_ON + hold of a wake with ramp r
  // and pwr p: lvl keeps ramping up for the two edges of en's synchroniser, holds L for N clocks from
  // the third, then -1 every N clocks to 0, N clocks at 0, and every enable falls on edge
  // 3 + (L + 1) N after the fall. rerise >= 1: en rises again (pwr new_p, ramp r, band and tune steady
  // from then) after edge rerise of the ramp down, and the wake-up that follows the ramp down is checked
  // edge by edge into its first step up. chg: pwr, ramp, band and tune scrambled while ramping down
  // (until en rises again). Returns the edge (after en fell) on which the enables fell.
  task automatic r_ramp_down(input string where, input logic [1:0] r, input logic [2:0] p, input int hold,
                             input int rerise, input logic [2:0] new_p, input bit chg,
                             input logic [10:0] exp_lines, output int e_end);
    int n, lv, want, e_load, e_last, k2;
    int unsigned g0, c0;
    logic [10:0] new_lines;
    n = ramp_n_of(r);
    lv = lvl_up(p, hold + 2, n);
    e_end = 3 + (lv + 1) * n;
    e_load = -1;
    e_last = e_end;
    g0 = r_gpos;
    c0 = n_pos;
    for (int e = 1; e <= e_last; e++) begin
      @(posedge clk);
      #1;
      if (e < 3) begin
        rcheck(enables() === 5'b10111 && lvl === 3'(lvl_up(p, hold + e, n)),
               $sformatf("%s: edge %0d after en fell (synchroniser): enables %b lvl %0d, expected 10111 and %0d",
                         where, e, enables(), lvl, lvl_up(p, hold + e, n)));
      end else if (e < e_end) begin
        want = lv - (e - 3) / n;
        if (want < 0) want = 0;
        rcheck(enables() === 5'b10111 && lvl === 3'(want) && dut.hold_q === 1'b1,
               $sformatf("%s: edge %0d after en fell (ramp down from %0d): enables %b lvl %0d hold_q %b, expected 10111, %0d, 1",
                         where, e, lv, enables(), lvl, dut.hold_q, want));
        if (e_load < 0) rcheck(lines() === exp_lines,
                               $sformatf("%s: edge %0d of the ramp down: bank and trim %b, expected %b", where, e,
                                         lines(), exp_lines));
      end else if (e == e_end) begin
        rcheck(enables() === 5'b00000 && lvl === 3'd0 && dut.state_q == S_IDLE && dut.hold_q === 1'b0,
               $sformatf("%s: edge %0d after en fell: enables %b lvl %0d state %0d hold_q %b, expected the ramp down ended",
                         where, e, enables(), lvl, dut.state_q, dut.hold_q));
        rcheck(r_t_off[0] == r_t_off[1] && r_t_off[0] == r_t_off[2] && r_t_off[0] == r_t_off[3] &&
               $realtime - r_t_off[0] < 1.5,
               {where, ": bias_en, cas_en, drv_en and active did not fall together on the ramp down's last edge"});
        rcheck(r_gpos - g0 == n_pos - c0,
               $sformatf("%s: the gated clock ran %0d of the %0d edges of the ramp down", where, r_gpos - g0,
                         n_pos - c0));
        if (rerise >= 1) begin
          // The new wake: LOAD on the first edge after the ramp down's end that finds en through its
          // synchroniser (en rose after edge rerise: en_s2 high after edge rerise + 2).
          e_load = (e_end + 1 > rerise + 3) ? e_end + 1 : rerise + 3;
          e_last = e_load + (K_ON - K_LOAD) + n + 1;
        end
      end else begin
        // The new wake-up, edge k2 of a wake counted from en rising.
        k2 = e - e_load + K_LOAD;
        if (e < e_load) k2 = 0;
        want = (k2 < K_ON) ? 0 : lvl_up(new_p, k2 - K_ON, n);
        rcheck(enables() === expect_after(k2) && lvl === 3'(want),
               $sformatf("%s: new wake, edge %0d after en fell (wake edge %0d): enables %b lvl %0d, expected %b and %0d",
                         where, e, k2, enables(), lvl, expect_after(k2), want));
        if (k2 >= K_BIAS)
          rcheck(lines() === new_lines,
                 $sformatf("%s: new wake: bank and trim %b, expected %b", where, lines(), new_lines));
      end
      // en rises again after edge rerise, its codes written just before it.
      if (rerise >= 1 && e == rerise) begin
        #(rnd(20000) / 1000.0);
        pwr  = new_p;
        ramp = r;
        new_lines = lines_of(band, tune);
        r_cap = (p > new_p) ? p : new_p;  // the old pwr until the ramp down ends, then the new
        #0.5;
        en = 1'b1;
      end else if (chg && e < e_end && (rerise < 1 || e < rerise) && rnd(3) == 0) begin
        #(rnd(20000) / 1000.0);
        r_scramble(r);
      end
      if (e == e_end && rerise >= 1) r_cap = new_p;
    end
  endtask

  // ---- Cases
  task automatic ramp_case_up_down();
    for (int ri = 1; ri < 4; ri++) begin
      for (int rep = 0; rep < 5; rep++) begin
        logic [1:0] r;
        logic [2:0] p;
        logic [10:0] exp_lines;
        int n, hold, e_end;
        string where;
        r = ri;
        n = ramp_n_of(r);
        // Levels 7, 0 and random; en falls at the top (after a while there), during the ramp up, or
        // right after drv_en rose.
        p = (rep == 0 || rep == 3) ? 3'd7 : ((rep == 1) ? 3'd0 : 3'(1 + rnd(6)));
        case (rep)
          0, 1, 2: hold = p * n + rnd(2 * n);
          3: hold = rnd(p * n);
          default: hold = rnd(2);
        endcase
        where = $sformatf("ramp %b pwr %0d, en falls %0d edges after drv_en rose", r, p, hold);
        r_wake_up(where, r, p, hold, 1'b0, exp_lines);
        #(rnd(25000) / 1000.0);
        en = 1'b0;
        #0.001;
        rcheck(enables() === 5'b10111 && dut.hold_q === 1'b1,
               $sformatf("%s: enables %b hold_q %b just after en fell, expected 10111 and a ramp down", where,
                         enables(), dut.hold_q));
        r_ramp_down(where, r, p, hold, -1, 3'd0, 1'b0, exp_lines, e_end);
        // After the ramp down, with band and tune steady: the lines follow them and the gate stops.
        begin
          int unsigned g1;
          repeat (6) @(posedge clk);
          #1;
          rcheck(lines() === lines_of(band, tune),
                 $sformatf("%s: after the ramp down bank and trim %b, expected %b", where, lines(),
                           lines_of(band, tune)));
          g1 = r_gpos;
          repeat (8) @(posedge clk);
          #1;
          rcheck(r_gpos == g1, $sformatf("%s: the gated clock ran %0d edges in power-down after the ramp down",
                                         where, r_gpos - g1));
        end
        r_mon = 1'b0;
      end
    end
  endtask

  task automatic ramp_case_before_on();
    for (int rep = 0; rep < 12; rep++) begin
      logic [1:0] r;
      logic [2:0] p;
      logic [10:0] exp_lines;
      int k;
      string where;
      int unsigned c0;
      r = 1 + rnd(3);
      p = rnd(8);
      k = K_LOAD + rnd(K_CASC - K_LOAD);  // the last edge before en falls: LOAD or BIAS
      where = $sformatf("ramp %b pwr %0d, en falls after wake edge %0d (LOAD or BIAS)", r, p, k);
      r_wake_up(where, r, p, k - K_ON, 1'b0, exp_lines);
      #(rnd(25000) / 1000.0);
      c0 = n_pos;
      en = 1'b0;
      #0.001;
      rcheck(enables() === 5'b00000 && lvl === 3'd0 && dut.state_q == S_IDLE && dut.hold_q === 1'b0 &&
             n_pos == c0,
             $sformatf("%s: enables %b lvl %0d state %0d hold_q %b 1 ps after en fell, expected all low at once",
                       where, enables(), lvl, dut.state_q, dut.hold_q));
      r_mon = 1'b0;
    end
  endtask

  // en falling in CASC with a ramp latched (hold_q set since CASC's entry): en's fall reaches the
  // state through its synchroniser only (the third edge after the fall, in this bench, which has no
  // late resolution).
  task automatic ramp_case_casc();
    for (int rep = 0; rep < 28; rep++) begin
      logic [1:0] r;
      logic [2:0] p;
      logic [10:0] exp_lines;
      int n, k, at, e_end;
      bit abort, in_casc;
      int unsigned c0, d0, g1;
      realtime t_fall;
      string where;
      r = 1 + rnd(3);
      n = ramp_n_of(r);
      p = rnd(8);
      k = K_CASC + rep % CASC_CYCLES;      // en falls after this edge: every edge of CASC in turn
      in_casc = (k + 3 <= K_ON);             // the synchronised fall reaches the state before ON
      abort = (rep >= 20);
      at = rnd(3);
      e_end = in_casc ? 3 : 3 + n;
      where = $sformatf("ramp %b pwr %0d, en falls after wake edge %0d (CASC)", r, p, k);
      if (abort) where = {where, $sformatf(", ramp 00 %0d edges later", at)};
      r_wake_up(where, r, p, k - K_ON, 1'b0, exp_lines);
      if (in_casc) r_n = 0;  // no ramp down: the monitor of bias_en's fall after one does not apply
      #(rnd(25000) / 1000.0);
      c0 = n_pos;
      d0 = r_drv_rises;
      en = 1'b0;
      t_fall = $realtime;
      #0.001;
      rcheck(enables() === 5'b10101 && lvl === 3'd0 && dut.state_q == S_CASC && dut.hold_q === 1'b1,
             $sformatf("%s: enables %b lvl %0d state %0d hold_q %b 1 ps after en fell, expected CASC held (hold_q set)",
                       where, enables(), lvl, dut.state_q, dut.hold_q));
      if (abort) begin
        repeat (at) @(posedge clk);
        #(1 + rnd(25000) / 1000.0);
        c0 = n_pos;
        r_abort = 1'b1;
        ramp = 2'b00;
        #0.001;
        rcheck(enables() === 5'b00000 && lvl === 3'd0 && dut.state_q == S_IDLE && dut.hold_q === 1'b0 &&
               dut.en_s2 === 1'b0 && n_pos == c0,
               $sformatf("%s: enables %b lvl %0d state %0d hold_q %b 1 ps after ramp 00, expected all low at once",
                         where, enables(), lvl, dut.state_q, dut.hold_q));
      end else begin
        for (int e = 1; e <= e_end + 4; e++) begin
          @(posedge clk);
          #1;
          if (e < e_end)
            rcheck(enables() === expect_after(k + e) && lvl === 3'd0 && dut.hold_q === 1'b1,
                   $sformatf("%s: edge %0d after en fell: enables %b lvl %0d hold_q %b, expected %b, 0, 1", where, e,
                             enables(), lvl, dut.hold_q, expect_after(k + e)));
          else
            rcheck(enables() === 5'b00000 && lvl === 3'd0 && dut.state_q == S_IDLE && dut.hold_q === 1'b0 &&
                   dut.en_s1 === 1'b0 && dut.en_s2 === 1'b0,
                   $sformatf("%s: edge %0d after en fell: enables %b lvl %0d state %0d hold_q %b, expected all low in IDLE",
                             where, e, enables(), lvl, dut.state_q, dut.hold_q));
          // drv_en falls with them only if it rose (ON entered).
          if (e == e_end)
            rcheck(r_t_off[0] == r_t_off[1] && (in_casc || r_t_off[0] == r_t_off[2]) && r_t_off[0] == r_t_off[3] &&
                   $realtime - r_t_off[0] < 1.5,
                   {where, ": the enables and active did not fall together"});
          rcheck(lines() === exp_lines,
                 $sformatf("%s: edge %0d after en fell: bank and trim %b, expected %b", where, e, lines(), exp_lines));
        end
        if (in_casc)
          rcheck(r_drv_rises == d0 && r_t_off[0] - t_fall <= 4 * TCLK,
                 $sformatf("%s: drv_en rose %0d times; the enables fell %0.3f ns after en, expected none and at most 4 clocks",
                           where, r_drv_rises - d0, r_t_off[0] - t_fall));
        else
          rcheck(r_drv_rises == d0 + 1, $sformatf("%s: drv_en rose %0d times, expected once (ON entered)", where,
                                                  r_drv_rises - d0));
        // hold_q low and band and tune steady: the gate stops.
        g1 = r_gpos;
        repeat (8) @(posedge clk);
        #1;
        rcheck(r_gpos == g1, $sformatf("%s: the gated clock ran %0d edges in power-down", where, r_gpos - g1));
      end
      r_mon = 1'b0;
    end
  endtask

  task automatic ramp_case_rerise();
    for (int rep = 0; rep < 9; rep++) begin
      logic [1:0] r;
      logic [2:0] p, p2;
      logic [10:0] exp_lines;
      int n, hold, lv, rer, e_end;
      int unsigned c0;
      string where;
      r = 1 + (rep % 3);
      n = ramp_n_of(r);
      p = 1 + rnd(7);
      p2 = rnd(8);
      hold = p * n + rnd(n);
      lv = lvl_up(p, hold + 2, n);
      // en rises again at the first edge, in the middle of the ramp down, or in its last clocks.
      case (rep / 3)
        0: rer = 1;
        1: rer = 3 + rnd((lv + 1) * n);
        default: rer = 3 + (lv + 1) * n - 1 - rnd(3);
      endcase
      where = $sformatf("ramp %b pwr %0d, en falls %0d edges after drv_en rose and rises %0d edges later (pwr %0d)",
                        r, p, hold, rer, p2);
      r_wake_up(where, r, p, hold, 1'b0, exp_lines);
      #(rnd(25000) / 1000.0);
      en = 1'b0;
      r_ramp_down(where, r, p, hold, rer, p2, 1'b0, exp_lines, e_end);
      // The new wake ends with the abort written while active: ramp 00, then en falls, all low at once.
      #(rnd(20000) / 1000.0);
      ramp = 2'b00;
      repeat (2) @(posedge clk);
      #1;
      rcheck(enables() === 5'b10111 && dut.hold_q === 1'b1,
             {where, ": ramp 00 written while en is high changed the sequencer"});
      #(rnd(25000) / 1000.0);
      c0 = n_pos;
      r_abort = 1'b1;
      en = 1'b0;
      #0.001;
      rcheck(enables() === 5'b00000 && lvl === 3'd0 && dut.state_q == S_IDLE && dut.hold_q === 1'b0 &&
             n_pos == c0,
             $sformatf("%s: ramp 00 then en low: enables %b lvl %0d state %0d hold_q %b, expected all low at once",
                       where, enables(), lvl, dut.state_q, dut.hold_q));
      r_mon = 1'b0;
    end
  endtask

  task automatic ramp_case_abort();
    for (int rep = 0; rep < 24; rep++) begin
      logic [1:0] r;
      logic [2:0] p;
      logic [10:0] exp_lines;
      int n, hold, lv, at;
      bit stop;
      int unsigned c0;
      string where;
      r = 1 + rnd(3);
      n = ramp_n_of(r);
      p = rnd(8);
      hold = rnd(p * n + n);
      lv = lvl_up(p, hold + 2, n);
      // The abort before the ramp down starts (edges 0 to 2 after en fell) or during it.
      at = (rep % 3 == 0) ? rnd(3) : 3 + rnd((lv + 1) * n);
      stop = rep[0];
      where = $sformatf("abort: ramp %b pwr %0d, en falls %0d edges after drv_en rose, ramp 00 %0d edges later, clock %s",
                        r, p, hold, at, stop ? "stopped" : "running");
      r_wake_up(where, r, p, hold, 1'b0, exp_lines);
      #(rnd(25000) / 1000.0);
      en = 1'b0;
      repeat (at) @(posedge clk);
      #(1 + rnd(25000) / 1000.0);
      if (stop) begin
        clk_run = 1'b0;
        #(TCLK * (1 + rnd(4)));
      end
      c0 = n_pos;
      rcheck(enables() === 5'b10111 && lines() === exp_lines,
             {where, ": not still active with the lines held before the abort"});
      r_abort = 1'b1;
      ramp = 2'b00;
      #0.001;
      rcheck(enables() === 5'b00000 && lvl === 3'd0 && dut.state_q == S_IDLE && dut.hold_q === 1'b0 &&
             dut.en_s2 === 1'b0 && n_pos == c0,
             $sformatf("%s: enables %b lvl %0d state %0d hold_q %b 1 ps after ramp 00, expected all low at once",
                       where, enables(), lvl, dut.state_q, dut.hold_q));
      rcheck(lines() === exp_lines, {where, ": bank or trim moved at the abort"});
      if (stop) begin
        #(3 * TCLK);
        rcheck(enables() === 5'b00000 && lvl === 3'd0 && n_pos == c0,
               {where, ": not held low with the clock stopped after the abort"});
        clk_run = 1'b1;
      end
      r_mon = 1'b0;
    end
  endtask

  task automatic ramp_case_changes();
    for (int rep = 0; rep < 9; rep++) begin
      logic [1:0] r;
      logic [2:0] p;
      logic [10:0] exp_lines;
      int n, hold, e_end;
      string where;
      r = 1 + (rep % 3);
      n = ramp_n_of(r);
      p = (rep < 3) ? 3'd7 : 3'(rnd(8));
      hold = (rep < 6) ? p * n + rnd(n) : rnd(p * n + 1);
      where = $sformatf("ramp %b pwr %0d, pwr ramp band tune changed while active, en falls %0d edges after drv_en rose",
                        r, p, hold);
      r_wake_up(where, r, p, hold, 1'b1, exp_lines);
      #(rnd(25000) / 1000.0);
      en = 1'b0;
      r_ramp_down(where, r, p, hold, -1, 3'd0, 1'b1, exp_lines, e_end);
      repeat (6) @(posedge clk);
      #1;
      rcheck(lines() === lines_of(band, tune),
             $sformatf("%s: after the ramp down bank and trim %b, expected %b", where, lines(),
                       lines_of(band, tune)));
      rcheck(dut.pwr_q == pwr && dut.ramp_q == ramp,
             $sformatf("%s: after the ramp down pwr and ramp latched %0d %b, written %0d %b", where, dut.pwr_q,
                       dut.ramp_q, pwr, ramp));
      r_mon = 1'b0;
    end
  endtask

  task automatic ramp_case_no_ramp();
    for (int rep = 0; rep < 16; rep++) begin
      logic [2:0] p;
      logic [10:0] exp_lines;
      int hold;
      bit chg, stop;
      int unsigned c0;
      string where;
      p = rep % 8;
      chg = (rep >= 8);
      stop = rnd(2);
      hold = rnd(12);
      where = $sformatf("ramp 00 pwr %0d%s, en falls %0d edges after drv_en rose, clock %s", p,
                        chg ? " (pwr ramp band tune changed while active)" : "", hold, stop ? "stopped" : "running");
      r_wake_up(where, 2'b00, p, hold, chg, exp_lines);
      #(rnd(25000) / 1000.0);
      if (stop) begin
        clk_run = 1'b0;
        #(TCLK * (1 + rnd(4)));
      end
      rcheck(lvl === p && lines() === exp_lines,
             $sformatf("%s: lvl %0d lines %b before en fell, expected %0d and %b", where, lvl, lines(), p, exp_lines));
      c0 = n_pos;
      en = 1'b0;
      #0.001;
      rcheck(enables() === 5'b00000 && lvl === 3'd0 && dut.state_q == S_IDLE && dut.hold_q === 1'b0 && n_pos == c0,
             $sformatf("%s: enables %b lvl %0d state %0d hold_q %b 1 ps after en fell, expected all low at once",
                       where, enables(), lvl, dut.state_q, dut.hold_q));
      if (stop) clk_run = 1'b1;
      r_mon = 1'b0;
      ramp = 2'b00;
    end
  endtask

  // Every ramp case, in order; leaves en low and ramp at 00.
  task automatic ramp_cases();
    ramp_case_no_ramp();
    ramp_case_up_down();
    ramp_case_before_on();
    ramp_case_casc();
    ramp_case_rerise();
    ramp_case_abort();
    ramp_case_changes();
    r_settle(2'b00, 3'd7);
  endtask
