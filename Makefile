# wolquad build, main loop run and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wolquad.toml
LOOP_RUN := build/signoff/wolquad.sim.loop/spec/loop/tt
VCO_RUN := build/signoff/wolquad.sim.vco/spec/vco/tt_temp_125

.PHONY: all build model rtl loop plots tuning test pytest signoff clean

all: build loop plots

build: model rtl

model:
	$(MAKE) -C model

rtl:
	$(MAKE) -C rtl

# closed loop on transistors at the typical corner
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

plots: loop
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/img/lock_tt.png
	$(PYTHON) -m model.loop --plot doc/img/loop_gain.png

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
