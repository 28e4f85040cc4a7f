PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl test tx clean

all: rtl

rtl: $(BUILD)/rtl/gumra_dec.vvp

$(BUILD)/rtl/gumra_dec.vvp: rtl/gumra_dec.sv rtl/gumra_dec_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s gumra_dec_cosim -o $@ $^

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps rtl
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

tx: deps rtl
	signoff sim signoff/gumra.toml tx --corner tt

clean:
	rm -rf $(BUILD)
