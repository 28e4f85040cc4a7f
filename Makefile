PYTHON ?= python3
BUILD := build
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl logic layout plot plots test tx bw crossed iref clean

all: rtl

# the transistor benches run the rtl decoder through d_cosim; make syn builds the synthesised one
rtl: $(BUILD)/rtl/gumra_dec.vvp

$(BUILD)/rtl/gumra_dec.vvp: rtl/gumra_dec.sv rtl/gumra_dec_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s gumra_dec_cosim -o $@ $^

# the decoder's own testbench and reset test, as the logic bench runs them
logic:
	SIGNOFF_DIR=$(abspath $(BUILD))/logic bash benches/logic.sh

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

FLOW_HOME ?= /opt/orfs/flow
CELLS_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SYN_NETLIST := $(BUILD)/syn/results/ihp-sg13g2/gumra_dec/base/1_2_yosys.v

.PHONY: flow syn

# the decoder through the stock OpenROAD flow, as the flow bench runs it
flow:
	FLOW_HOME=$(FLOW_HOME) bash flow/run.sh $(BUILD)/flow

# the flow's synthesised decoder for the transistor benches, built only once it matches the RTL
syn: $(BUILD)/rtl/gumra_dec_syn.vvp

$(SYN_NETLIST): rtl/gumra_dec.sv flow/config.mk flow/gumra_dec.sdc
	rm -rf $(BUILD)/syn
	mkdir -p $(BUILD)/syn
	cd $(BUILD)/syn && env -u MAKEFLAGS -u MAKELEVEL FLOW_HOME=$(FLOW_HOME) time -f '%e s elapsed, %U s user, %S s system' -o synth.time \
	  make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(BUILD)/syn NUM_CORES=1 synth \
	  >synth.log 2>&1 || { tail -20 synth.log; exit 1; }
	@echo "synthesis: $$(cat $(BUILD)/syn/synth.time)"

$(BUILD)/rtl/gumra_dec_syn.vvp: $(SYN_NETLIST) rtl/gumra_dec.sv rtl/gumra_dec_cosim.sv tb/gumra_dec_trace_tb.sv
	iverilog -g2012 -Wall -s gumra_dec_trace_tb -o $(BUILD)/syn/trace_rtl.vvp \
	  tb/gumra_dec_trace_tb.sv rtl/gumra_dec_cosim.sv rtl/gumra_dec.sv
	iverilog -g2012 -s gumra_dec_trace_tb -o $(BUILD)/syn/trace_gates.vvp \
	  tb/gumra_dec_trace_tb.sv rtl/gumra_dec_cosim.sv $(SYN_NETLIST) $(CELLS_VERILOG)/sg13g2_stdcell.v $(CELLS_VERILOG)/sg13g2_udp.v \
	  >$(BUILD)/syn/trace_gates.build.log 2>&1 || { cat $(BUILD)/syn/trace_gates.build.log; exit 1; }
	vvp -n $(BUILD)/syn/trace_rtl.vvp >$(BUILD)/syn/trace_rtl.txt
	vvp -n $(BUILD)/syn/trace_gates.vvp >$(BUILD)/syn/trace_gates.txt
	grep -q '^clocked ' $(BUILD)/syn/trace_rtl.txt && grep -q '^clocked ' $(BUILD)/syn/trace_gates.txt \
	  || { echo "a decoder trace ended early"; exit 1; }
	diff $(BUILD)/syn/trace_rtl.txt $(BUILD)/syn/trace_gates.txt || { echo "synthesised decoder differs from the RTL"; exit 1; }
	mkdir -p $(dir $@)
	iverilog -g2012 -s gumra_dec_cosim -o $@ rtl/gumra_dec_cosim.sv $(SYN_NETLIST) \
	  $(CELLS_VERILOG)/sg13g2_stdcell.v $(CELLS_VERILOG)/sg13g2_udp.v >$(BUILD)/syn/gumra_dec_syn.build.log 2>&1 \
	  || { cat $(BUILD)/syn/gumra_dec_syn.build.log; exit 1; }

# the datasheet's curves, from the figures and records of a whole signoff run
plots:
	$(PYTHON) -m gumra.plots $(BUILD)/signoff/gumra/spec doc

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps rtl syn layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

tx: deps rtl layout
	signoff sim signoff/gumra.toml tx --corner tt

# the carrier sweep at the corners that CI leaves out
bw: deps rtl layout
	signoff sim signoff/gumra.toml bw --corner ss_cold,ss_hot,ff_hot -j 3 --out $(BUILD)/bw

# each block's shortest bench at the crossed corners, outside CI
crossed: deps rtl layout
	signoff run corners/crossed.toml

# output power and drain limits with the reference current 10% low and high, outside CI; a missed
# row is recorded and makes the target fail once both corners have run
iref: deps rtl layout
	status=0; for corner in ss_cold ff_hot; do \
	  signoff sim signoff/gumra.toml tx step --corner $$corner --at iref_dc=90u,110u -j 4 --out $(BUILD)/iref/$$corner || status=1; \
	done; exit $$status

# word changes at ss_hot and ff_hot over the decoder's own delay range, every 5 ps, outside CI;
# fails on any runt or failed run once the table is written
.PHONY: word_sweep
word_sweep: deps rtl layout
	bash benches/word_sweep.sh $(BUILD)/word_sweep

clean:
	rm -rf $(BUILD)
