// mirrortank wake-up sequencer.
//
// Brings the class-F power amplifier up in a fixed order so that no device sees a voltage outside its
// rating while the bias and cascode nodes are still moving, and latches the band (bank code) and the
// MIM trim code (tune) only while the amplifier is not active:
//
//   IDLE -> LOAD -> BIAS -> CASC -> ON  (-> RDN -> IDLE: step 6's ramp down, below)
//
//   bias_en  high in BIAS, CASC, ON, RDN   (bias generators on)
//   fc       high in BIAS only             (fast charge of the bias gate nodes)
//   cas_en   high in CASC, ON, RDN         (cascode gate driven)
//   drv_en   high in ON, RDN               (drive stage enabled)
//   active   high in BIAS, CASC, ON, RDN   (the amplifier reports itself active)
//
// Power-down: en low clears the state, the step counter, every output flop and the en synchroniser
// asynchronously, so the amplifier reaches IDLE at once, with or without a running clock; the
// exceptions are CASC, ON and RDN with a ramp latched (step 6, below), which need the running clock.
//
// Ramped power control (step 6): pwr[2:0] sets the output level (7 = full power, each code about 2 dB
// lower, 0 about -14 dB) and ramp[1:0] the ramp (00 none, 01/10/11 about 2/4/8 us). Both pass two
// synchroniser flops and are latched with band and tune by the same load enable, so they are frozen
// while active and while ramping down. lvl[2:0] (a flop) is the level code to the analog level control,
// never above the latched pwr:
//   ramp 00: lvl = the latched pwr from BIAS on (settled before drv_en rises); the wake-up timing as
//            before, and en low clears everything at once, as before.
//   ramp 01/10/11: lvl = 0 as drv_en rises, then +1 every N clocks (N = 9, 18, 36) up to the latched pwr
//            (7 steps x N = 63, 126, 252 clocks = 1.97, 3.94, 7.88 us at 32 MHz). en falling in ON (at or
//            on the way to the level) starts a ramp down (state RDN) once en's fall has crossed its
//            synchroniser: RDN from the third clock edge after en fell (the fourth if the first
//            synchroniser flop resolves late; an en low pulse that no clock edge samples is not seen).
//            lvl holds N clocks from there, then -1 every N clocks to 0, N clocks more at 0 (as drv_en
//            rose N clocks before the first step up), then bias_en, cas_en, drv_en and active fall
//            together, as in the normal power-down, and the sequencer is in IDLE. A ramp down from
//            level L thus takes (L + 1) x N clocks. en falling in LOAD or BIAS clears everything at
//            once, as with ramp 00. en falling in CASC (hold_q set, lvl 0, drv_en low) is seen through
//            the synchroniser, as in ON: in CASC's first two clocks (the first one alone on a late
//            resolution) the state goes to IDLE on the third clock edge after en fell (the fourth on
//            a late resolution), bias_en, cas_en and active falling together, drv_en never rising,
//            no ramp down; hold_q clears on that edge, so rst_n (en low) then clears the whole
//            register. Power-down from CASC thus takes three or four edges instead of none, and an en
//            low pulse there that no clock edge samples is not seen. en falling later in CASC is seen
//            only after ON was entered: drv_en rises with lvl 0 and the ramp down from 0 follows (N
//            clocks, then IDLE).
//            en rising again during a ramp down does not stop it: the ramp down finishes, the sequencer
//            passes IDLE and wakes anew (LOAD loads band, tune, pwr and ramp again).
//            Abort (emergency stop): ramp set to 00 while en is low clears everything at once, a ramp
//            down under way included.
//   hold_q, set as CASC is entered with a ramp latched and cleared as the state leaves CASC, ON and
//   RDN, keeps en's asynchronous clear off the state, counter, output and en flops meanwhile (their
//   clear is en OR hold_q: hold_q is a flop, so there is no loop), and keeps the clock gate open: THE
//   RAMP DOWN NEEDS THE RUNNING CLOCK. hold_q's own asynchronous clear comes from the input pins only:
//   en low with ramp 00 (raw, asynchronous like en). It is set one state before ON so that it is
//   stable when drv_en rises: a runt on the clear (en falling at the edge that sets hold_q) can then
//   only put bias_en, fc and cas_en out of order for one clock, with drv_en low (at rst_n, below).
//
// Clock gate (design review R12): every flop is clocked from gclk, the output of the kit's integrated
// clock gate (sky130_fd_sc_hd__dlclkp_1: a latch open while clk is low, and gclk = clk AND latch).
// Its enable is en, or a band, trim, pwr or ramp code that has not yet reached its flops, or hold_q
// (CASC, ON or RDN with a ramp latched). In power-down, once the banks and trim lines show the band
// and tune, gclk stops low and only the gate's own latch sees clk: the logic draws leakage and one
// cell's clock power. See the clock gate's section below for the wake-up through it.
//
// Every output is taken straight from a flop: nothing is decoded after the register, so a change of
// state can never glitch an enable line into the analog core.
//
// Condition of use: band[1:0], tune[2:0], pwr[2:0] and ramp[1:0] must be stable from en rising until
// active rises. A band or tune written in the same register write as en is taken (see the LOAD step);
// vddd must come up with en held low and ramp at 00, since the bank, trim, pwr and ramp flops have no
// reset (below) and hold_q is cleared by en low with ramp 00 only. ramp must not change while active or
// ramping down, except to 00 as the abort: while en is low, a change between two non-zero codes may pass
// through 00 and abort the ramp down.
//
// MIM trim (step 5, design review R22): tune[2:0], set per die by production from its MIM monitor,
// passes two synchroniser flops and is latched with the band, by the same load enable as the bank
// flops, into nine band-qualified trim lines, each a flop (nothing decoded after the register):
//   tf[K] = tune[K]                 (the steps beside each bank's fixed section)
//   ta[K] = tune[K] and bank bit a  (beside bit a's section: 900 and 700 MHz)
//   tb[K] = tune[K] and bank bit b  (beside bit b's section: 700 MHz only)
// so a tune change is never applied while active, and the trim, like the bank code, survives
// power-down.

`timescale 1ns / 1ps

module seq (
    input  logic       clk,     // 32 MHz crystal reference (31.25 ns)
    input  logic       en,      // enable, asynchronous to clk; low = power-down
    input  logic [1:0] band,    // 00 = 700 MHz, 01 = 900 MHz, 10 = 1200 MHz, 11 reserved (acts as 10)
    input  logic [2:0] tune,    // MIM trim code, 0 to 7 (about 3.4 % of each section's nominal MIM a step; 3 at nominal MIM)
    input  logic [2:0] pwr,     // output level: 7 = full power, each step about 2 dB lower
    input  logic [1:0] ramp,    // 00 = no ramp; 01, 10, 11 = ramp of about 2, 4, 8 us
    output logic       bias_en,
    output logic       fc,
    output logic       cas_en,
    output logic       drv_en,
    output logic       bank_a,
    output logic       bank_b,
    output logic       active,
    output logic [2:0] tf,      // trim lines beside the fixed sections: tune
    output logic [2:0] ta,      // beside bit a's sections: tune where bank bit a is in
    output logic [2:0] tb,      // beside bit b's sections: tune where bank bit b is in
    output logic [2:0] lvl      // level code to the analog level control (0 .. latched pwr)
);

  // ---- Step lengths, in clk cycles at 32 MHz (31.25 ns). Total en -> drv_en is 2 to 3 cycles of
  // synchroniser and IDLE exit plus these 12 cycles, about 440 to 470 ns, which leaves over half of the
  // 1 us wake-up budget (wake_900) for the output envelope to settle.

  // LOAD: 2 cycles. The band code written together with en crosses its own two synchroniser flops in
  // the same two clocks as en does; staying in LOAD (active low) until both have passed lets the bank
  // flops take the new code one full cycle before bias_en and active rise.
  localparam int unsigned LOAD_CYCLES = 2;
  // BIAS: 6 cycles (187.5 ns) with fc high, the window the plan gives the fast charge to bring the bias
  // gate nodes to their operating point before the cascode is driven, so the cascode never switches
  // on over an unbiased stack. The wake bench judges whether it is long enough.
  localparam int unsigned BIAS_CYCLES = 6;
  // CASC: 4 cycles (125 ns) for the cascode gate to settle before the drive stage swings the drain,
  // so the power device never carries the full drain swing with its cascode still rising. CASC counts
  // up from 0, the counter's cleared value, so a clear at CASC's entry (a runt, at rst_n below) cannot
  // shorten it.
  localparam int unsigned CASC_CYCLES = 4;

  // The bank load sits one cycle before the end of LOAD, so LOAD must last at least two cycles.
  if (LOAD_CYCLES < 2) begin : g_load_too_short
    $error("seq: LOAD_CYCLES must be at least 2 (the bank loads one cycle before active rises)");
  end

  localparam int unsigned CNT_W = 3;  // holds BIAS_CYCLES - 1 = 5, the longest count

  // State codes: plain constants rather than an enum, so that a bench may force any 3-bit value
  // (unused codes included) into the register.
  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] LOAD = 3'd1;
  localparam logic [2:0] BIAS = 3'd2;
  localparam logic [2:0] CASC = 3'd3;
  localparam logic [2:0] ON   = 3'd4;
  localparam logic [2:0] RDN  = 3'd5;  // ramp down: en fell in ON with a ramp latched

  // Ramp step length N, in clocks, for ramp 01, 10, 11: 7 steps of N clocks are 63, 126 and 252 clocks
  // (1.97, 3.94, 7.88 us at 32 MHz), each within 10 % of 2, 4 and 8 us.
  localparam int unsigned RAMP_N1 = 9;
  localparam int unsigned RAMP_N2 = 18;
  localparam int unsigned RAMP_N3 = 36;
  localparam int unsigned RCNT_W = 6;  // holds RAMP_N3 - 1 = 35

  // ---- Clock gate. gate_en is en (with band_pending and hold_q, below), so the gate wakes
  // asynchronously: en rising opens the latch
  // in the next low phase of clk (at once if clk is low), so the first clk edge after en rises reaches
  // gclk, as it would reach a free-running register. The en synchroniser below is therefore clocked by
  // gclk and still takes its two or three edges (two, or three when its first flop resolves late);
  // the state register, the wake-up order and every step count see the same edges as without a gate.
  // An en edge at the latch's closing edge can make the latch late and gclk's pulse short (a runt).
  // Only synchroniser flops can then change (idle_q, which samples en's fall, is one): at en rising,
  // every other flop's D equals its Q (IDLE is held while en_s2 is low; the bank and trim flops hold
  // unless band_pending); at en falling, the state, counter, output and en flops are held in reset,
  // and the bank and trim flops again hold (a runt needs the gate to close, so band_pending low, and
  // then a load would not change them). With hold_q set (CASC, ON or RDN with a ramp latched), en
  // falling does not close the gate; the abort (ramp to 00 with en low) clears hold_q asynchronously,
  // which is then en falling's case: the same flops are held in reset.
  //
  // band_pending keeps gclk running in power-down until a new band or tune code has crossed its two
  // synchroniser flops (band_s1, band_s2; tune_s1, tune_s2) and reached the bank and trim flops; it is
  // low only when they all agree with band and tune, so a stopped clock always leaves the banks and
  // trim lines showing the band and tune (and unknown flops after vddd rises, in simulation X, keep it
  // running until they are loaded: three clocks). A band or tune change at the latch's closing edge is
  // the same case as en's: only band_s1 or tune_s1, synchroniser flops, can take the runt. pwr and ramp
  // (step 6) are latched the same way and take part in band_pending alike.
  logic gclk, band_pending, gate_en;
  logic [1:0] band_s1, band_s2;
  logic [2:0] tune_s1, tune_s2;
  logic [2:0] pwr_s1, pwr_s2, pwr_q;
  logic [1:0] ramp_s1, ramp_s2, ramp_q;
  logic hold_q;
  logic bank_a_q, bank_b_q;
  logic [2:0] tf_q, ta_q, tb_q;
  // The decode of the second synchroniser flops: what the next load puts into the bank and trim flops.
  // 00 -> both banks in (700 MHz); 01 -> bank_a only (900 MHz); 10 and 11 -> none (1200 MHz).
  logic bank_a_d, bank_b_d;
  logic [2:0] tf_d, ta_d, tb_d;
  assign bank_a_d = ~band_s2[1];
  assign bank_b_d = ~band_s2[1] & ~band_s2[0];
  assign tf_d     = tune_s2;
  assign ta_d     = tune_s2 & {3{bank_a_d}};
  assign tb_d     = tune_s2 & {3{bank_b_d}};

  assign band_pending = (band != band_s1) || (band_s1 != band_s2) ||
                        (tune != tune_s1) || (tune_s1 != tune_s2) ||
                        (bank_a_q != bank_a_d) || (bank_b_q != bank_b_d) ||
                        (tf_q != tf_d) || (ta_q != ta_d) || (tb_q != tb_d) ||
                        (pwr != pwr_s1) || (pwr_s1 != pwr_s2) || (pwr_q != pwr_s2) ||
                        (ramp != ramp_s1) || (ramp_s1 != ramp_s2) || (ramp_q != ramp_s2);
  // hold_q keeps the gate open with en low: en's fall crosses its synchroniser by the clock, and the
  // ramp down is stepped by it.
  assign gate_en = en || band_pending || hold_q;

  sky130_fd_sc_hd__dlclkp_1 u_icg (
      .GCLK(gclk),
      .GATE(gate_en),
      .CLK (clk)
  );

  // ---- The asynchronous clears. rst_n clears the en synchroniser and the state, counter, ramp and
  // output flops: en low, except while hold_q is set (CASC, ON, RDN with a ramp latched). hold_q is a
  // flop, and its own clear (hold_clr_n) comes from the input pins alone, so neither clear depends on
  // a flop it clears: no loop.
  //   hold_clr_n low: en low with ramp 00. At power-up (vddd rises with en low and ramp 00) it clears
  //   hold_q, so rst_n is low and every other flop of the clear follows; with hold_q set it is the
  //   abort.
  // rst_n changes with en, or with hold_q (at a clock edge, or at the abort, after en fell). Where a
  // short low pulse (a runt, which may clear only some flops) can still occur, and why it is harmless:
  //   - en falling within about hold_q's clock-to-output delay of the edge that enters CASC with a
  //     ramp latched (before or after it), so each flop may keep its BIAS value, take its CASC value
  //     or be cleared. drv_en, lvl, the ramp counter and the step counter are 0 in both (CASC counts
  //     up from the counter's cleared value), so they stay 0; the state can only be IDLE, LOAD, BIAS
  //     or CASC, never a later one; bias_en, fc and cas_en may be out of order for one clock, with
  //     drv_en low. The next edge sets them from the next state again: from BIAS or CASC hold_q stays
  //     set and the synchronised en fall brings IDLE before ON (CASC is never shortened), otherwise
  //     hold_q clears and en low clears the whole register. hold_q is thus stable on the edge that
  //     enters ON, where drv_en rises, and through ON and RDN.
  //   - en rising as hold_q falls (the edge that leaves CASC or RDN for IDLE): that edge has loaded
  //     every flop of the clear with its cleared value except the en synchroniser, and a partly
  //     cleared synchroniser can only delay the new wake-up or send it back once from LOAD to IDLE,
  //     before anything is enabled.
  // Neither bench nor the proof models a runt: both take a clear as instantaneous.
  logic hold_clr_n, rst_n;
  assign hold_clr_n = en || (ramp != 2'b00);
  assign rst_n      = en || hold_q;

  // ---- en synchroniser. A reset synchroniser: en low clears both flops at once (power-down needs no
  // clock); en rising is taken in through two flops, so the release meets the state register's timing
  // whatever its phase against clk. While hold_q is set en low does not clear them, and en's fall is
  // taken in through the same two flops (their D is en): the ramp down, or CASC's way down to IDLE,
  // starts from a synchronised en.
  logic en_s1, en_s2;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
    end else begin
      en_s1 <= en;
      en_s2 <= en_s1;
    end
  end

  // ---- band, tune, pwr and ramp synchronisers. Not reset by en: the bank and trim codes must survive
  // power-down, and the IDLE loading below depends on these flops following band and tune while en is
  // low (band_pending runs gclk for them).
  always_ff @(posedge gclk) begin
    band_s1 <= band;
    band_s2 <= band_s1;
    tune_s1 <= tune;
    tune_s2 <= tune_s1;
    pwr_s1  <= pwr;
    pwr_s2  <= pwr_s1;
    ramp_s1 <= ramp;
    ramp_s2 <= ramp_s1;
  end

  // ---- Next state. en_s2 is low only while en is low or for the two clocks after en rises; the state
  // register is held in IDLE across both, so its own asynchronous release by en is never timing
  // critical (its D input equals its reset value then). While hold_q is set (CASC, ON, RDN with a
  // ramp latched) the register is not cleared, and en_s2, a synchroniser flop's output, is what it
  // reads of en.
  // fsm_encoding none: synthesis keeps this binary encoding (and its recovery from unused codes)
  // rather than re-encoding, so the bench's forced-state cases hold for the netlist as well.
  (* fsm_encoding = "none" *) logic [2:0] state_q;
  logic [2:0]       state_d;
  logic [CNT_W-1:0] cnt_q, cnt_d;
  // The ramp's step counter and level (below); the next-state logic reads them in RDN.
  logic [RCNT_W-1:0] rcnt_q, rcnt_d, ramp_n1;
  logic [2:0]        lvl_q, lvl_d;
  logic              ramp_tick, hold_d;

  always_comb begin
    state_d = state_q;
    cnt_d   = cnt_q;
    case (state_q)
      IDLE: begin
        if (en_s2) begin
          state_d = LOAD;
          cnt_d   = CNT_W'(LOAD_CYCLES - 1);
        end
      end
      LOAD: begin
        if (cnt_q == '0) begin
          state_d = BIAS;
          cnt_d   = CNT_W'(BIAS_CYCLES - 1);
        end else begin
          cnt_d = cnt_q - 1'b1;
        end
      end
      BIAS: begin
        if (cnt_q == '0) begin
          state_d = CASC;
          cnt_d   = '0;
        end else begin
          cnt_d = cnt_q - 1'b1;
        end
      end
      CASC: begin
        // Counts up (see CASC_CYCLES); >= so that an upset count above the end still ends CASC.
        if (cnt_q >= CNT_W'(CASC_CYCLES - 1)) begin
          state_d = ON;
          cnt_d   = '0;
        end else begin
          cnt_d = cnt_q + 1'b1;
        end
      end
      ON: begin
        cnt_d = '0;
      end
      RDN: begin
        // The ramp down ends N clocks after lvl reached 0; en rising meanwhile does not stop it.
        cnt_d = '0;
        if (ramp_tick && (lvl_q == '0)) state_d = IDLE;
      end
      default: begin
        // Unused codes (6 and 7) restart the wake-up from IDLE rather than lock up.
        state_d = IDLE;
        cnt_d   = '0;
      end
    endcase
    // en low (en_s2 low): with hold_q set, ON goes on to the ramp down, the ramp down runs to its
    // end, and CASC goes to IDLE (drv_en never rose, lvl is 0: nothing to ramp down). Otherwise en low
    // has already cleared the register; this branch is belt and braces (a state other than IDLE with
    // en_s2 low and no hold cannot arise, and if it did, the amplifier goes down rather than stays up
    // unsynchronised).
    if (!en_s2) begin
      if (hold_q && (state_q == ON)) begin
        state_d = RDN;
      end else if (!(hold_q && (state_q == RDN))) begin
        state_d = IDLE;
      end
      cnt_d = '0;
    end
  end

  // ---- Ramp step counter and level. rcnt_q counts the N clocks of one ramp step in ON and RDN;
  // ramp_tick marks the last clock of a step. Both are cleared with the state (rst_n).
  always_comb begin
    case (ramp_q)
      2'b01:   ramp_n1 = RCNT_W'(RAMP_N1 - 1);
      2'b10:   ramp_n1 = RCNT_W'(RAMP_N2 - 1);
      default: ramp_n1 = RCNT_W'(RAMP_N3 - 1);
    endcase
  end
  assign ramp_tick = (rcnt_q == '0);

  always_comb begin
    rcnt_d = '0;
    lvl_d  = '0;
    if (ramp_q == 2'b00) begin
      // No ramp: the latched level from BIAS on, settled before drv_en rises.
      if ((state_d == BIAS) || (state_d == CASC) || (state_d == ON)) lvl_d = pwr_q;
    end else if ((state_d == ON) && (state_q != ON)) begin
      // drv_en rises with lvl 0; the first step up N clocks later.
      rcnt_d = ramp_n1;
    end else if (state_d == ON) begin
      lvl_d = lvl_q;
      if (lvl_q < pwr_q) begin
        if (ramp_tick) begin
          lvl_d  = lvl_q + 1'b1;
          rcnt_d = ramp_n1;
        end else begin
          rcnt_d = rcnt_q - 1'b1;
        end
      end
      // At the level the counter rests at 0.
    end else if (state_d == RDN) begin
      lvl_d = lvl_q;
      if (state_q != RDN) begin
        // The level holds N clocks from the synchronised en fall.
        rcnt_d = ramp_n1;
      end else if (ramp_tick) begin
        rcnt_d = ramp_n1;
        if (lvl_q != '0) lvl_d = lvl_q - 1'b1;
      end else begin
        rcnt_d = rcnt_q - 1'b1;
      end
    end
    // Never above the latched level, whatever the register held (an upset).
    if (lvl_d > pwr_q) lvl_d = pwr_q;
  end

  // hold_q: set as CASC is entered with a ramp latched (so it is stable when ON is entered), held
  // through CASC, ON and the ramp down, cleared as the state leaves them (the ramp down's end, or en
  // seen low in CASC), or at once by hold_clr_n (en low with ramp 00).
  assign hold_d = (ramp_q != 2'b00) && ((state_d == CASC) || (state_d == ON) || (state_d == RDN));

  always_ff @(posedge gclk or negedge hold_clr_n) begin
    if (!hold_clr_n) hold_q <= 1'b0;
    else hold_q <= hold_d;
  end

  // ---- State and output register. The enables are registered from the next state, so each is a
  // flop output and all change on one clock edge; en low (with hold_q low) clears them all in the same
  // instant.
  logic bias_q, fc_q, cas_q, drv_q;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= IDLE;
      cnt_q   <= '0;
      rcnt_q  <= '0;
      lvl_q   <= '0;
      bias_q  <= 1'b0;
      fc_q    <= 1'b0;
      cas_q   <= 1'b0;
      drv_q   <= 1'b0;
    end else begin
      state_q <= state_d;
      cnt_q   <= cnt_d;
      rcnt_q  <= rcnt_d;
      lvl_q   <= lvl_d;
      bias_q  <= (state_d == BIAS) || (state_d == CASC) || (state_d == ON) || (state_d == RDN);
      fc_q    <= (state_d == BIAS);
      cas_q   <= (state_d == CASC) || (state_d == ON) || (state_d == RDN);
      drv_q   <= (state_d == ON) || (state_d == RDN);
    end
  end

  // ---- Bank and trim flops (the band latch). Loaded from the second band and tune flops only while
  // the amplifier is not active:
  //   (a) in IDLE while the synchronised en is low, every gclk edge, so the banks follow band in
  //       power-down and a power-up X is replaced within three clocks (two band flops and this one);
  //       in power-down, gclk runs only for those clocks (band_pending);
  //   (b) once more at the clock that starts the last LOAD cycle. By then band_s2 holds a band written
  //       together with en (both crossed two flops; one extra clock of metastability resolution on a
  //       band bit is covered), and the banks settle a full cycle before bias_en and active rise.
  // Never loaded in BIAS, CASC, ON or RDN: the band code is never applied while active is high. The
  // load is also gated by the active flop itself and by hold_q (load_ok), so the invariant holds from
  // any register contents (an upset or an unreachable state), not only along the legal sequence, and
  // nothing is loaded while hold_q holds the state; neither load ever falls on the edge where
  // active rises (both keep the next state in IDLE or LOAD).
  // No reset: the banks and the trim stay tuned through power-down. The trim flops take exactly the
  // bank flops' load (same enable, same clock), decoded from the same band_s2, so the nine trim lines
  // always show the trim of the band the banks show.
  //
  // idle_q: the idle load (a) waits one whole clock after en falls. en low drops active at once, but
  // the core sees bias_en fall through its level shifter, up to 15 ns later (cells/lvl_shift.spice),
  // while a bank line's shifter may be faster: a load on the first clock after en fell (which may come
  // within those 15 ns) reached the banks while the shifted bias_en was still high (the seq bench:
  // 52 changes, 8-15 ns after en fell). idle_q is set by the first clock edge that finds en itself
  // low (and the synchronised en low, in IDLE), so the first idle load falls on the second, at least
  // 31.25 ns after en fell. In steady power-down idle_q stays high, so a band change still takes three
  // clocks. idle_q samples en itself, not en_s2: en_s2 is cleared by en at once, so a flop set from it
  // alone was already high when en fell within two clocks of rising (en_s2 still low), and the first
  // clock after the fall loaded. Along the legal sequence active had not risen then, but from upset
  // contents (the sign-off bench's R5 case: bias_q set, en falling one clock after it rose) the banks
  // and trim lines moved 8-13 ns after en fell, with the shifted bias_en still high. idle_q is thus a
  // synchroniser flop of en's fall: it is read one whole clock later, and a late resolution only
  // moves the first idle load by one clock (en's paths are false paths, flow/seq.sdc).
  logic bank_load, load_ok, idle_q;

  always_ff @(posedge gclk) begin
    idle_q <= !en && !en_s2 && (state_q == IDLE);
  end

  assign load_ok   = !bias_q && !hold_q;
  assign bank_load = load_ok && (((state_q == IDLE) && !en_s2 && idle_q) ||
                                 ((state_q == LOAD) && (cnt_q == CNT_W'(1))));

  always_ff @(posedge gclk) begin
    if (bank_load) begin
      // 00 -> both banks in (700 MHz); 01 -> bank_a only (900 MHz); 10 and 11 -> none (1200 MHz).
      bank_a_q <= ~band_s2[1];
      bank_b_q <= ~band_s2[1] & ~band_s2[0];
    end
  end

  // Trim flops: the band-qualified trim lines, decoded before the register as the bank bits are.
  always_ff @(posedge gclk) begin
    if (bank_load) begin
      tf_q <= tf_d;
      ta_q <= ta_d;
      tb_q <= tb_d;
    end
  end

  // Level and ramp latches (step 6): the same load enable, so pwr and ramp are frozen while active
  // and while ramping down. No reset, as the bank flops: the first idle loads set them after power-up.
  always_ff @(posedge gclk) begin
    if (bank_load) begin
      pwr_q  <= pwr_s2;
      ramp_q <= ramp_s2;
    end
  end

  assign bias_en = bias_q;
  assign fc      = fc_q;
  assign cas_en  = cas_q;
  assign drv_en  = drv_q;
  assign bank_a  = bank_a_q;
  assign bank_b  = bank_b_q;
  assign tf      = tf_q;
  assign ta      = ta_q;
  assign tb      = tb_q;
  assign lvl     = lvl_q;
  // active names the same states as bias_en; sharing the flop means the reported state and the bias
  // can never disagree, even for one clock.
  assign active  = bias_q;

endmodule
