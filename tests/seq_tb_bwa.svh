// Shared by the sequencer's two Icarus benches (tests/seq_tb.sv and tests/seq_signoff_tb.sv):
// band_while_active at the sequencer's pins. Counts into bwa_pins every change of a band-qualified line
// (bank_a, bank_b and the nine trim lines tf, ta, tb: the band and tune codes applied) while active is
// not low (high or unknown), or in the time step where active changes (whichever of the two events the
// simulator orders first). bwa_trim counts those of the trim lines alone, for the report. Included inside each bench module after its outputs and its
// `forcing` bit (set while the bench itself writes the registers: those writes are not the design's).

  int      bwa_pins = 0, bwa_trim = 0;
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
  logic [8:0] trim_prev;
  always @(bank_a, bank_b, tf, ta, tb) begin
    pin_counted = 1'b0;
    if (!forcing && (active !== 1'b0 || t_act_chg == $realtime)) begin
      bwa_pins++;
      pin_counted = 1'b1;
      if ({tf, ta, tb} !== trim_prev) begin
        bwa_trim++;
        $display("  trim line changed while active (t = %0.3f ns)", $realtime);
      end else begin
        $display("  bank changed while active (t = %0.3f ns)", $realtime);
      end
    end
    trim_prev = {tf, ta, tb};
    t_bank_chg = $realtime;
  end
