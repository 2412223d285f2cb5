# mirrortank: build, run and sign off.
#   make         the amplifier at tt in all three bands: Pout, PAE, H2 and H3 (signoff sim of the pa bench)
#   make test    pytest, then signoff run on signoff/mirrortank.toml and on signoff/core.toml (the drawn
#                core: drc, lvs, pex and its own row) side by side, then the pending list
#   make seq     the sequencer that the wake and sleep decks co-simulate (build/seq.vvp)
#   make probes  regenerate the stress save list from the cells (benches/inc/save_stress.spice)
#   make network the output network's equations: bank values, zero and poles, for each band
#   make layout  the drawn core (pa_cell, bank_pri, bank_sec, and the trim cells trim_pri, trim_sec
#                from layout/trim.tcl) from layout/core.tcl into build/gds/ (Magic)
#   make extracted  the core's netlists that the benches simulate (build/extracted/merged/)
#   make core-sch  the renamed schematic copies that the core's loss bench needs (build/core_sch.spice)
#   make core-png  the picture of the drawn core (doc/img/core.png, tools/core_png.py with KLayout's module)
#   make model-records  the real-number model's burst train and output power against supply (Icarus),
#                with the committed parameter sets (model/tt), into build/model-records/
#   make model-set  the model's parameter sets in the three bands at tt (three model bench runs)
#   make plots   the main curves (doc/img/*.png) from the last full sign-off run (needs matplotlib)

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/mirrortank.toml
CELLS := cells/mirrortank.spice $(filter-out cells/mirrortank.spice,$(sort $(wildcard cells/*.spice)))

.PHONY: all tt seq layout core-sch extracted probes network plots test pytest signoff signoff-core signoff-both core-png pending clean model-records model-set

all: tt

include mk/seq.mk

# The drawn core: Magic in batch with the kit's rc file (no HOME needed). Each GDS is removed first and
# must be written again, since Magic can stop on a script error without an exit status.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := pa_cell bank_pri bank_sec trim_pri trim_sec

layout:
	@mkdir -p build/gds
	rm -f $(LAYOUT_CELLS:%=build/gds/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout.log 2>&1 || { tail -n 20 build/layout.log; exit 1; }
	@for c in $(LAYOUT_CELLS); do test -s build/gds/$$c.gds || { tail -n 20 build/layout.log; echo "layout: build/gds/$$c.gds was not written" >&2; exit 1; }; done
	@grep -E "^CELL " build/layout.log

# Magic's extraction of the drawn core (signoff extract, with capacitance, on signoff/core_extract.toml,
# which names no netlist of its own; signoff/core.toml extracts with resistance for its own rows), then
# each cell's parallel devices of one gate size merged into one instance with m, their junctions summed
# (tools/merge_fingers.py): the same devices and every capacitance, in a fraction of the time (sim pa
# tt/900 with identical fingers merged: 75 s against 17.5 min unmerged, figures within 0.01 dB, design
# notes, "The extracted core detuned the output network"; with the end fingers merged too: 93.6 s against
# 106.7 s on a later deck, design notes, "CI time, again"). signoff/mirrortank.toml simulates these.
extracted: layout
	rm -rf build/extracted/magic build/extracted/merged
	signoff extract signoff/core_extract.toml $(LAYOUT_CELLS) --to build/extracted/magic
	@mkdir -p build/extracted/merged
	for c in $(LAYOUT_CELLS); do $(PYTHON) tools/merge_fingers.py build/extracted/magic/$$c.spice build/extracted/merged/$$c.spice || exit 1; done

seq: build/seq.vvp

# Renamed copies of the drawn cells' schematics (CELL_sch, tools/sch_copy.py), which the core's loss
# bench (benches/loss_core.sp) simulates beside the extracted cells. Always rewritten: it is cheap.
CORE_SCH_CELLS := pa_cell bank_pri bank_sec
core-sch:
	$(PYTHON) tools/sch_copy.py build/core_sch.spice $(CORE_SCH_CELLS)

# Pout, PAE, H2, H3 (and the rest of what pa prints) at tt in each band. A failed sim fails make.
tt: seq extracted
	set -o pipefail; signoff sim $(CONFIG) pa --corner tt --at band=700,900,1200 2>&1 | grep -E "^pa |Not a sign-off|error|ERROR"

# The real-number model's records (rtl/mirrortank_rnm_records.sv): a duty-cycled burst train through the
# sequencer, band after band, and the output power against supply, 3.0-3.6 V, in each band, with the
# committed parameter sets of MODEL_CORNER (model/<corner>/mirrortank_rnm_set.svh, `make model-set`).
# Everything the bench prints, its failures too, goes to build/model-records/records.txt; a failure or a
# run that does not finish fails make.
MODEL_CORNER ?= tt
RNM_RTL := rtl/mirrortank_rnm_records.sv rtl/mirrortank_rnm_bands.sv rtl/mirrortank_rnm.sv rtl/seq.sv

model-records:
	@mkdir -p build/model-records
	@test -s model/$(MODEL_CORNER)/mirrortank_rnm_set.svh || { echo "no model/$(MODEL_CORNER)/mirrortank_rnm_set.svh: make model-set MODEL_CORNER=$(MODEL_CORNER)" >&2; exit 1; }
	iverilog -g2012 $(SEQ_SIM_DEFINES) -s mirrortank_rnm_records -I model/$(MODEL_CORNER) -o build/model-records/records.vvp $(RNM_RTL) $(SEQ_KIT_SIM)
	vvp -n build/model-records/records.vvp > build/model-records/records.txt 2>&1; \
	  status=$$?; grep -v "^env " build/model-records/records.txt; \
	  test $$status -eq 0 && grep -qx "failures = 0" build/model-records/records.txt

# The model's parameter sets in the three bands at MODEL_CORNER (model/<corner>/mirrortank_rnm_set.svh, read by
# the sequencer's sign-off bench through rtl/mirrortank_rnm_bands.sv): three model bench runs, gathered by
# tools/rnm_set.py. The file is committed, with the command and the commit it was made at in its header.
# The runs are pinned to the corner's own supply (tools/corner_vdd.py), where the bench characterises: the
# rows model_pout_vdd36 and model_pout_vdd30 would otherwise add two supplies to each band. MODEL_SET_JOBS
# runs at once (two ngspice processes each).
MODEL_SET_RUN = build/model-set/spec/model
MODEL_SET_JOBS ?= 3
model-set: seq extracted
	rm -rf build/model-set
	vdd=$$($(PYTHON) tools/corner_vdd.py $(MODEL_CORNER)) && \
	signoff sim $(CONFIG) model -j $(MODEL_SET_JOBS) --corner $(MODEL_CORNER) --at band=700,900,1200 --at vdd=$$vdd \
	  --samples 0 --out build/model-set && \
	$(PYTHON) tools/rnm_set.py model/$(MODEL_CORNER)/mirrortank_rnm_set.svh \
	  $(MODEL_SET_RUN)/$(MODEL_CORNER)_band_700.0_vdd_$$vdd $(MODEL_SET_RUN)/$(MODEL_CORNER)_band_900.0_vdd_$$vdd \
	  $(MODEL_SET_RUN)/$(MODEL_CORNER)_band_1200.0_vdd_$$vdd \
	  --run "signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --at band=700,900,1200 --at vdd=$$vdd (make model-set), at commit $$(git describe --always --dirty)"

core-png: layout
	$${PYTHON_EXE:-python3} tools/core_png.py build/gds doc/img/core.png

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
signoff: seq extracted
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0

# The drawn core on its own: DRC, LVS, extraction and its row (signoff/core.toml), judged the same way.
signoff-core: layout core-sch
	signoff run signoff/core.toml 2>&1 | tee build/signoff-core.log; test $${PIPESTATUS[0]} -eq 0

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# make test runs the two sign-off runs side by side (the drawn core's run is short and fits beside the
# macro's long wake runs), each into its own log, and prints both logs when both have ended: the macro's
# verdict, then the core's. It fails if either run exits non-zero. The core's run (extraction, DRC and
# LVS, then short AC runs: about a quarter of an hour of one core) takes one core, the macro's every core:
# nine runs on eight cores while both run, against sixteen when each took them all (design notes, "CI time").
JOBS ?= $(shell nproc)
CORE_JOBS ?= 1
signoff-both: seq extracted core-sch
	@rm -f build/signoff.rc build/signoff-core.rc
	@( signoff run -j $(JOBS) $(CONFIG) > build/signoff.log 2>&1; echo $$? > build/signoff.rc ) & \
	 ( signoff run -j $(CORE_JOBS) signoff/core.toml > build/signoff-core.log 2>&1; echo $$? > build/signoff-core.rc ) & \
	 wait
	@cat build/signoff.log; cat build/signoff-core.log
	@test "$$(cat build/signoff.rc)" = 0 || { echo "make: signoff run $(CONFIG) exited $$(cat build/signoff.rc)" >&2; exit 1; }
	@test "$$(cat build/signoff-core.rc)" = 0 || { echo "make: signoff run signoff/core.toml exited $$(cat build/signoff-core.rc)" >&2; exit 1; }

test: pytest signoff-both pending

clean:
	rm -rf build spec
