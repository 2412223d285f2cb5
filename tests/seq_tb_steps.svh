// Shared by the sequencer's two Icarus benches (tests/seq_tb.sv, the directed cases that pytest runs,
// and tests/seq_signoff_tb.sv, the sign-off bench): the sequence's step lengths as the benches expect
// them. Included at the top of each bench module.

  // ---- Step lengths, in clock cycles of the 32 MHz reference (rtl/seq.sv's LOAD, BIAS and CASC).
  localparam realtime TCLK = 31.25;  // 32 MHz reference
  localparam int LOAD_CYCLES = 2;
  localparam int BIAS_CYCLES = 6;
  localparam int CASC_CYCLES = 4;
  // First clock edge after en rises is edge 1: en_s1 at 1, en_s2 at 2, IDLE -> LOAD at 3.
  localparam int K_LOAD = 3;
  localparam int K_BIAS = K_LOAD + LOAD_CYCLES;  // 5
  localparam int K_CASC = K_BIAS + BIAS_CYCLES;  // 11
  localparam int K_ON   = K_CASC + CASC_CYCLES;  // 15
