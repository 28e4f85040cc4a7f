PYTHON ?= python3
BUILD := build

.PHONY: all rtl test signoff tx clean

all: rtl

rtl: $(BUILD)/rtl/gumra_dec.vvp

$(BUILD)/rtl/gumra_dec.vvp: rtl/gumra_dec.sv rtl/gumra_dec_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s gumra_dec_cosim -o $@ $^

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/gumra.toml

tx: rtl
	signoff sim signoff/gumra.toml tx --corner tt

clean:
	rm -rf $(BUILD)
