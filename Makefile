# wolquad build, main loop run and tests

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wolquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/wolquad.sim.loop/spec/loop/tt
VCO_RUN := build/signoff/wolquad.sim.vco/spec/vco/tt_temp_125
MODEL_RUN := build/signoff/wolquad.sim.model/spec/model/tt
CROSSINGS_OUT ?= build/crossings
CROSSINGS_WORKERS ?= 2

.PHONY: all build model rtl gds extracted layout-plot cold-lock loop lock-transistor lock-plot release-error crossings tuning noise-plot coupling-sweep datasheet flow test pytest signoff clean

all: build cold-lock

build: model rtl gds extracted

model:
	$(MAKE) -C model

rtl:
	$(MAKE) -C rtl

# drawn qvco_array (klayout.db, needs PDK_ROOT)
gds: build/gds/qvco_array.gds

build/gds/qvco_array.gds: layout/qvco_array.py
	$(PYTHON_EXE) layout/qvco_array.py

# its Magic extraction with the transistor fingers folded, which the loop's benches simulate
extracted: build/extracted/qvco_array_folded.spice

build/extracted/qvco_array_folded.spice: build/gds/qvco_array.gds spice/qvco_array.spice scripts/fold_fingers.py
	$(SIGNOFF) extract signoff/qvco_array.toml qvco_array
	$(PYTHON) scripts/fold_fingers.py build/extracted/qvco_array.spice spice/qvco_array.spice $@

# picture of the drawn array, from the GDS
layout-plot: build/gds/qvco_array.gds
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/qvco_array.gds doc/img/layout_qvco_array.png

# cold lock of the logic in d_cosim around the model at tt, and the loop's gain
cold-lock: build
	$(PYTHON) scripts/cold_lock.py --plot doc/img/cold_lock_tt.png
	$(PYTHON) -m model.loop --plot doc/img/loop_gain.png

# bench loop at tt as signoff runs it: settling run with the logic, then ten transistor cycles
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# the whole loop on transistors at tt for 1.6 us, codes and release from sources (over an hour)
lock-transistor: build
	WOLQUAD_LOOP_WHOLE=1 $(SIGNOFF) sim $(CONFIG) loop --corner tt

lock-plot: lock-transistor
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/img/lock_tt.png

# Release error through the retiming flop over release phases and launches of 0, 0.75 and
# 1.5 ns at each corner (bench div, about 9 minutes a corner); signoff runs no row of it.
release-error: build
	for corner in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) div --corner $$corner --out build/signoff/div_$$corner \
	    > build/release_error_$$corner.log 2>&1 || exit 1; \
	  grep -h "retime_ps\|release_error" build/signoff/div_$$corner/spec/div/$$corner/run.log \
	    > build/release_error_$$corner.txt || exit 1; \
	done

# Each block's shortest bench at the corner crossings that CI leaves out, and bench model at the
# fast, hot, 1.71 V one (about an hour on 2 cores); writes doc/crossings.md, failures too.
crossings: build
	$(PYTHON) scripts/crossings.py --out $(CROSSINGS_OUT) --workers $(CROSSINGS_WORKERS)

# QVCO bands at tt, the committed tuning plot
tuning: build
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(PYTHON) scripts/plot_tuning.py $(VCO_RUN)/run.log doc/img/tuning_tt.png "QVCO tuning, tt at 125 C (extracted array, bench vco)"

# bench model at tt, then the phase noise by source behind its random-jitter estimate
noise-plot: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) scripts/plot_phase_noise.py $(MODEL_RUN) doc/img/phase_noise_tt.png "Phase noise by source at tt (estimate, array extracted)"

# QVCO at tt with the coupling tails at 0.3 to 0.9 of the core's, on patched copies of the
# extracted array in build/coupling_sweep (about 3 minutes a ratio); writes doc/coupling_sweep.md
coupling-sweep: build
	$(PYTHON) scripts/coupling_sweep.py --run-dir build/coupling_sweep --table doc/coupling_sweep.md

# The datasheet's specification table from a signoff run's figures. RUN names that run in the
# datasheet, so it must be given, for example RUN="the CI run on a clean clone of 4b4d81a".
VALUES ?= build/signoff/wolquad/spec/values.csv
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet needs RUN="the run that made $(VALUES)"'; exit 1; }
	$(PYTHON) scripts/datasheet_table.py $(VALUES) --run "$(RUN)"

# the logic through the stock OpenROAD flow (needs FLOW_HOME), figures as bench flow prints them
flow:
	$(PYTHON) flow/run.py

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# every configuration runs even when an earlier one fails, and any failure fails the target
signoff:
	$(SIGNOFF) lock
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
