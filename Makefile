PYTHON ?= python3
BUILD := build
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl layout plot test tx crossed clean

all: rtl

rtl: $(BUILD)/rtl/gumra_dec.vvp

$(BUILD)/rtl/gumra_dec.vvp: rtl/gumra_dec.sv rtl/gumra_dec_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s gumra_dec_cosim -o $@ $^

# the drawn core and its extraction, merged to one device per cell and device type
layout: $(BUILD)/layout/gumra_array.ext.spice

$(BUILD)/layout/gumra_array.gds: layout/gumra_array.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && $(MAGIC) $(CURDIR)/layout/gumra_array.tcl </dev/null >gumra_array.log 2>&1
	test -s $@ || { tail -5 $(dir $@)gumra_array.log; exit 1; }

$(BUILD)/layout/gumra_array.ext.spice: $(BUILD)/layout/gumra_array.gds layout/extract.tcl layout/merge.py
	rm -f $(dir $@)gumra_flat.spice
	cd $(dir $@) && $(MAGIC) $(CURDIR)/layout/extract.tcl </dev/null >extract.log 2>&1
	test -s $(dir $@)gumra_flat.spice || { tail -5 $(dir $@)extract.log; exit 1; }
	$(PYTHON) layout/merge.py $(dir $@)gumra_flat.spice $@

# the committed layout plot
plot: layout
	klayout -zz -r layout/snapshot.py -rd gds=$(BUILD)/layout/gumra_array.gds -rd png=doc/gumra_array_layout.png

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps rtl layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

tx: deps rtl layout
	signoff sim signoff/gumra.toml tx --corner tt

# each block's shortest bench at the crossed corners, outside CI
crossed: deps rtl layout
	signoff run corners/crossed.toml

clean:
	rm -rf $(BUILD)
