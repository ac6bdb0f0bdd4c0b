# wolquad build, main loop run and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wolquad.toml
LOOP_RUN := build/signoff/wolquad.sim.loop/spec/loop/tt
VCO_RUN := build/signoff/wolquad.sim.vco/spec/vco/tt_temp_125

.PHONY: all build model rtl cold-lock loop lock-plot tuning test pytest signoff clean

all: build cold-lock

build: model rtl

model:
	$(MAKE) -C model

rtl:
	$(MAKE) -C rtl

# cold lock of the logic in d_cosim around the model at tt, and the loop's gain
cold-lock: build
	$(PYTHON) scripts/cold_lock.py --plot doc/img/cold_lock_tt.png
	$(PYTHON) -m model.loop --plot doc/img/loop_gain.png

# closed loop on transistors at the typical corner (about an hour)
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

lock-plot: loop
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/img/lock_tt.png

# QVCO bands at tt, the committed tuning plot
tuning: build
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(PYTHON) scripts/plot_tuning.py $(VCO_RUN)/run.log doc/img/tuning_tt.png "QVCO tuning, tt at 125 C (schematic, bench vco)"

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) lock
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
