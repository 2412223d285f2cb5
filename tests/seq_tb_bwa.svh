// Shared by the sequencer's two Icarus benches (tests/seq_tb.sv and tests/seq_signoff_tb.sv):
// band_while_active at the sequencer's pins. Counts into bwa_pins every change of bank_a or bank_b while
// active is not low (high or unknown), or in the time step where active changes (whichever of the two
// events the simulator orders first). Included inside each bench module after its outputs and its
// `forcing` bit (set while the bench itself writes the registers: those writes are not the design's).

  int      bwa_pins = 0;
  realtime t_act_chg = -1.0, t_bank_chg = -2.0;
  bit      pin_counted = 1'b0;
  always @(active) begin
    t_act_chg = $realtime;
    if (!forcing && t_bank_chg == $realtime && !pin_counted) begin
      bwa_pins++;
      pin_counted = 1'b1;
      $display("  bank changed in the time step where active changed (t = %0.3f ns)", $realtime);
    end
  end
  always @(bank_a, bank_b) begin
    pin_counted = 1'b0;
    if (!forcing && (active !== 1'b0 || t_act_chg == $realtime)) begin
      bwa_pins++;
      pin_counted = 1'b1;
      $display("  bank changed while active (t = %0.3f ns)", $realtime);
    end
    t_bank_chg = $realtime;
  end
