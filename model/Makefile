# Verilog-A models, compiled into the build tree

BUILD := ../build/model
SOURCES := $(wildcard *.va)
MODELS := $(patsubst %.va,$(BUILD)/%.osdi,$(SOURCES))

.PHONY: all clean

all: $(MODELS)

$(BUILD)/%.osdi: %.va | $(BUILD)
	openvaf -o $@ $<

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
