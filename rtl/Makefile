# Verilator library of the logic for ngspice d_cosim, built into the build tree

BUILD := ../build/rtl
TOP := wolquad_ctrl_cosim
SOURCES := $(abspath $(TOP).v wolquad_ctrl.sv)

.PHONY: all clean

all: $(BUILD)/$(TOP).so

# vlnggen names the library after its first .v argument and works in the current folder
$(BUILD)/$(TOP).so: $(SOURCES) | $(BUILD)
	rm -rf $(BUILD)/$(TOP)_obj_dir $@
	cd $(BUILD) && MAKEFLAGS=-j1 ngspice vlnggen $(SOURCES) > vlnggen.log 2>&1
	test -f $@ || (cat $(BUILD)/vlnggen.log; exit 1)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
