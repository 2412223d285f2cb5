# Sequencer build, included by the top Makefile.
# build/seq.vvp is the compiled sequencer that analog decks run through d_cosim
# (benches/inc/seq_cosim.spice). Its top is the wrapper with one input and one output vector, which
# is how d_cosim maps ports.
#
# rtl/seq.sv instantiates the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1). Simulation
# takes the kit's own Verilog model of it (SEQ_KIT_SIM, its functional view: FUNCTIONAL, and
# UNIT_DELAY empty); synthesis outside the flow takes the kit's blackbox view (SEQ_KIT_LIB).
# tests/test_seq.py reads SEQ_RTL, SEQ_KIT_SIM, SEQ_KIT_LIB and SEQ_SIM_DEFINES from this file,
# so the list is written once. `make seq-files` prints them with $(PDK_ROOT) expanded.

SEQ_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_RTL := rtl/seq_cosim.sv rtl/seq.sv
SEQ_KIT_SIM := $(SEQ_KIT_VERILOG)/primitives.v $(SEQ_KIT_VERILOG)/sky130_fd_sc_hd.v
SEQ_KIT_LIB := $(SEQ_KIT_VERILOG)/sky130_fd_sc_hd__blackbox.v
SEQ_SIM_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

build/seq.vvp: $(SEQ_RTL)
	@test -n "$(PDK_ROOT)" || { echo "seq: PDK_ROOT is not set (the clock gate's model is the kit's)" >&2; exit 1; }
	@for f in $(SEQ_KIT_SIM); do test -f $$f || { echo "seq: missing $$f" >&2; exit 1; }; done
	@mkdir -p build
	iverilog -g2012 $(SEQ_SIM_DEFINES) -s seq_cosim -o build/seq.vvp $(SEQ_RTL) $(SEQ_KIT_SIM)

.PHONY: seq-files
seq-files:
	@echo "SEQ_RTL = $(SEQ_RTL)"
	@echo "SEQ_KIT_SIM = $(SEQ_KIT_SIM)"
	@echo "SEQ_KIT_LIB = $(SEQ_KIT_LIB)"
	@echo "SEQ_SIM_DEFINES = $(SEQ_SIM_DEFINES)"
