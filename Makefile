# mirrortank: build, run and sign off.
#   make         the amplifier at tt in all three bands: Pout, PAE, H2 and H3 (signoff sim of the pa bench)
#   make test    pytest, then signoff run on signoff/mirrortank.toml, then the pending list
#   make seq     the sequencer that the wake and sleep decks co-simulate (build/seq.vvp)
#   make probes  regenerate the stress save list from the cells (benches/inc/save_stress.spice)
#   make network the output network's equations: bank values, zero and poles, for each band
#   make plots   the main curves (doc/img/*.png) from the last full sign-off run (needs matplotlib)

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/mirrortank.toml
CELLS := cells/mirrortank.spice $(filter-out cells/mirrortank.spice,$(sort $(wildcard cells/*.spice)))

.PHONY: all tt seq probes network plots test pytest signoff pending clean

all: tt

include mk/seq.mk

seq: build/seq.vvp

# Pout, PAE, H2, H3 (and the rest of what pa prints) at tt in each band. A failed sim fails make.
tt: seq
	set -o pipefail; signoff sim $(CONFIG) pa --corner tt --at band=700,900,1200 2>&1 | grep -E "^pa |Not a sign-off|error|ERROR"

probes:
	$(PYTHON) -m mirrortank.stress --save-list benches/pa.sp xdut $(CELLS) > benches/inc/save_stress.spice

network:
	$(PYTHON) -m mirrortank.network

plots:
	$(PYTHON) tools/plots.py

pytest:
	$(PYTHON) -m pytest -q

# The sign-off run: its last line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means
# that everything that failed is on signoff/pending, which is printed after it.
signoff: seq
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build spec
