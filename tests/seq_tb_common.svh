// Shared by the sequencer's two Icarus benches (tests/seq_tb.sv, the directed cases that pytest runs,
// and tests/seq_signoff_tb.sv, the sign-off bench): the helpers that read the step lengths
// (tests/seq_tb_steps.svh). Included inside each bench module after its outputs, seed and check task are
// declared.

  // ---- Helpers: draws from the bench's seed, the band and trim decode, the enables expected after
  // edge k.
  function automatic int rnd(input int n);  // 0 .. n-1, from the bench's seed
    rnd = $unsigned($random(seed)) % n;
  endfunction

  function automatic realtime rnd_phase();  // a point inside a cycle, clear of both clock edges
    rnd_phase = 0.5 + (rnd(14000) / 1000.0) + ((rnd(2) == 1) ? TCLK / 2 : 0.0);
  endfunction

  function automatic logic [1:0] bank_of(input logic [1:0] code);  // {bank_a, bank_b}
    case (code)
      2'b00:   bank_of = 2'b11;  // 700 MHz
      2'b01:   bank_of = 2'b10;  // 900 MHz
      default: bank_of = 2'b00;  // 1200 MHz; 11 reserved, acts as 10
    endcase
  endfunction

  // The nine trim lines {tf, ta, tb} for a band code and a tune code, as rtl/seq.sv decodes them (tf =
  // tune, ta = tune where bank bit a is in, tb = tune where bank bit b is in), written from the bank
  // coding rather than read from the design.
  function automatic logic [8:0] trim_of(input logic [1:0] code, input logic [2:0] t);
    logic [1:0] bk;
    bk = bank_of(code);
    trim_of = {t, bk[1] ? t : 3'b000, bk[0] ? t : 3'b000};
  endfunction

  // Every band-qualified line {bank_a, bank_b, tf, ta, tb} expected for a band and a tune code.
  function automatic logic [10:0] lines_of(input logic [1:0] code, input logic [2:0] t);
    lines_of = {bank_of(code), trim_of(code, t)};
  endfunction

  // ... and as the sequencer's pins show them.
  function automatic logic [10:0] lines();
    lines = {bank_a, bank_b, tf, ta, tb};
  endfunction

  // {bias_en, fc, cas_en, drv_en, active} expected after clock edge k of a wake (k = 0: before edge 1).
  function automatic logic [4:0] expect_after(input int k);
    if (k < K_BIAS) expect_after = 5'b00000;
    else if (k < K_CASC) expect_after = 5'b11001;
    else if (k < K_ON) expect_after = 5'b10101;
    else expect_after = 5'b10111;
  endfunction

  function automatic logic [4:0] enables();
    enables = {bias_en, fc, cas_en, drv_en, active};
  endfunction
