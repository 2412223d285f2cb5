# Figures of the finished sequencer, one Liberty corner a session (flow/run.sh runs it three times):
#   REPORT_MODE=timing: worst setup and hold slack at that corner (lines "worst slack max|min X")
#   REPORT_MODE=power:  power in idle with every flop clocked (the gate held open, as without a clock
#                       gate) and in power-down (lines "power idle_clocked|down internal switching
#                       leakage total", in W)
# In power-down en is low and band and tune steady: the clock gate's output is then held low (rtl/seq.sv,
# clock gate), so it is given no activity here, and no flop or gate output moves. What remains is the
# block's leakage and the clock power of the cells that still see clk (the gate, and any buffer ahead
# of it).
# Needs RESULTS_DIR, LIB and REPORT_MODE.

read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIB)
if { $::env(REPORT_MODE) == "timing" } {
  read_sdc $::env(RESULTS_DIR)/6_final.sdc
  set_propagated_clock [all_clocks]
}
set spef $::env(RESULTS_DIR)/6_final.spef
if { ![file exists $spef] } {
  puts "report: no $spef"
  exit 1
}
read_spef $spef

proc power_line { tag } {
  # report_power's "Total" row: internal, switching, leakage, total (W), then a percentage.
  sta::redirect_string_begin
  report_power -digits 6
  set text [sta::redirect_string_end]
  foreach line [split $text "\n"] {
    if { [regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+} $line -> i s l t] } {
      puts "power $tag $i $s $l $t"
      return
    }
  }
  puts "report: no Total row in report_power"
  exit 1
}

switch $::env(REPORT_MODE) {
  timing {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay min_max -format full_clock_expanded
  }
  power {
    if { [llength [get_pins -quiet u_icg/GCLK]] != 1 } {
      puts "report: no clock gate output u_icg/GCLK in the finished design"
      exit 1
    }
    # No clock is defined here (no SDC), so each pin's activity is the one set below; -density is in
    # transitions per ns (the Liberty's time unit): clk at 32 MHz is 0.064. The SDC's input slews.
    set_input_transition 0.15 [get_ports clk]
    set_input_transition 0.2 [get_ports {en band[0] band[1] tune[0] tune[1] tune[2]}]
    set clk_pins [get_pins -of_objects [get_nets clk]]
    set gclk_pins [get_pins -of_objects [get_nets {gclk clknet_*}]]
    # Every pin still (en low, band steady, tie cells constant), then clk and its loads toggling.
    set_power_activity -pins [get_pins *] -density 0 -duty 0.5
    set_power_activity -input_ports {en} -density 0 -duty 0
    set_power_activity -input_ports {band[0] band[1] tune[0] tune[1] tune[2]} -density 0 -duty 0.5
    set_power_activity -input_ports {clk} -density 0.064 -duty 0.5
    set_power_activity -pins $clk_pins -density 0.064 -duty 0.5
    # Idle with the gate held open (as without a clock gate: every flop clocked, no data moving), for
    # scale.
    set_power_activity -pins $gclk_pins -density 0.064 -duty 0.5
    power_line idle_clocked
    report_power -digits 6 -instances [get_cells *]
    # Power-down: the gate's output held low, so its tree and every flop's clock pin still.
    set_power_activity -pins $gclk_pins -density 0 -duty 0
    power_line down
    report_power -digits 6
    report_power -digits 6 -instances [get_cells *]
  }
  default {
    puts "report: REPORT_MODE must be timing or power"
    exit 1
  }
}
