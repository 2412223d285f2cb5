# Sequencer build, included by the top Makefile.
# build/seq.vvp is the compiled sequencer that analog decks run through d_cosim
# (benches/inc/seq_cosim.spice). Its top is the wrapper with one input and one output vector, which
# is how d_cosim maps ports.

SEQ_RTL := rtl/seq_cosim.sv rtl/seq.sv

build/seq.vvp: $(SEQ_RTL)
	@mkdir -p build
	iverilog -g2012 -s seq_cosim -o build/seq.vvp $(SEQ_RTL)
