PDK_ROOT ?= /opt/pdk
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all layout layout-png sequencer flow rtl-test gate-test logic unit-test signoff test conversion opamp array crossings startup-without-kick probe-check long-idle swap droop datasheet clean

all: sequencer rtl-test

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# SEQUENCER
# abc hangs when TMPDIR is long, so it is set here.
sequencer: build/sequencer/gcdac_sequencer.spice

build/sequencer/gcdac_sequencer.v: rtl/gcdac_sequencer.sv digital/synth.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l build/sequencer/yosys.log -c digital/synth.tcl

# Yosys writes the cells' pins in the order of the blackboxes, which follow the kit's SPICE. It knows
# no supply pins, so sed adds vdd and vss to the subcircuit and to every instance.
build/sequencer/gcdac_sequencer.spice: build/sequencer/gcdac_sequencer.v digital/kit_stubs.awk
	awk -f digital/kit_stubs.awk $(STDCELL)/spice/sg13g2_stdcell.spice > build/sequencer/kit_stubs.v
	TMPDIR=/tmp yosys -q -p 'read_verilog build/sequencer/kit_stubs.v $<; write_spice -neg vss -pos vdd build/sequencer/yosys.spice'
	{ echo ".include $(STDCELL)/spice/sg13g2_stdcell.spice"; \
	  sed -E -e 's/code\.([0-7])/code\1/g' -e '/^\.SUBCKT/s/$$/ vdd vss/' -e '/^X/s/ ([^ ]+)$$/ vdd vss \1/' \
	    build/sequencer/yosys.spice; } > $@

# SEQUENCER THROUGH THE OPENROAD FLOW
flow:
	python3 -m flow.run build/flow

# DRAWN CORE
layout: build/gds/gcdac_core.gds

build/gds/gcdac_core.gds: layout/gcdac_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/gcdac_core.py $@

layout-png: build/gds/gcdac_core.gds
	$(KLAYOUT_PYTHON) layout/gds_png.py $< doc/img/gcdac_core_layout.png

# LOGIC BENCHES
rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/gcdac_sequencer_tb.vvp rtl/gcdac_sequencer_tb.sv rtl/gcdac_sequencer.sv
	vvp -n build/rtl/gcdac_sequencer_tb.vvp

gate-test: build/sequencer/gcdac_sequencer.v
	iverilog -g2012 -o build/sequencer/gate_tb.vvp rtl/gcdac_sequencer_tb.sv $< \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
	vvp -n build/sequencer/gate_tb.vvp

# The counts are figures for signoff, so the target passes whatever a bench that ran counted.
logic:
	python3 -m measure.logic build/logic

# MEASUREMENT CODE
unit-test:
	python3 -m unittest discover -s tests -t . -v

# SIGN-OFF
# Every configuration in signoff/ runs whole. The verdict is the command's last line.
signoff: sequencer layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit-test rtl-test gate-test signoff

# ONE CONVERSION AT TYPICAL
# signoff sim exits 1 when a printed row is missed, which is a figure to read here, not a failed
# simulation. A crash leaves no waveform, and that stops the target.
MACRO_RUN = build/signoff/gelcycledac.sim.macro/spec/macro/tt

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

conversion: sequencer layout build/venv/bin/python
	rm -f $(MACRO_RUN)/macro_wave.txt
	-signoff sim signoff/gelcycledac.toml macro --corner tt --samples 0
	test -s $(MACRO_RUN)/macro_wave.txt
	build/venv/bin/python scripts/plot_conversion.py $(MACRO_RUN)/macro_wave.txt build/conversion_tt.png tt
	@echo "plot: build/conversion_tt.png"

# DATASHEET
# The figure table of doc/datasheet.md and its plots, from the folder of one whole sign-off run of
# signoff/gelcycledac.toml. RUN_NAME names that run in the table.
RUN ?= build/signoff/gelcycledac
RUN_NAME ?=

datasheet: build/venv/bin/python
	test -n "$(RUN_NAME)" || { echo "give RUN_NAME, the run that made $(RUN)"; exit 1; }
	test -s $(RUN)/spec/values.csv
	build/venv/bin/python -m scripts.datasheet $(RUN) "$(RUN_NAME)" signoff/gelcycledac.toml

# DESIGN BENCHES OUTSIDE CI
# Benches that feed no row, and the crossings of the specification's ranges, from benches/design.toml.
CORNER ?= tt
CROSSINGS = ss_hot ff_low_hot ff_cold ss_cold_bcs tt_wcs tt_bcs
CROSSING_BENCHES = tgate clockgen startup dac_loop th_loop

opamp array swap droop: layout
	signoff sim benches/design.toml $@ --corner $(CORNER) --samples 0

crossings: layout
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/design.toml $$bench --corner $$corner --samples 0 | grep -v '^row '; \
	done; done

# The bias with its start-up pull-down held off: the decks of the startup bench, rerun with the gate
# of xmst on vss.
startup-without-kick: layout
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/gelcycledac.toml startup --corner $$corner --samples 0 > /dev/null; \
	  run=build/signoff/gelcycledac.sim.startup/spec/startup/$$corner; \
	  sed -i 's/^xmst pgate kick /xmst pgate vss /' $$run/cells.spice; \
	  grep -q '^xmst pgate vss ' $$run/cells.spice || exit 1; \
	  cp build/signoff/gelcycledac.sim.startup/spice/.spiceinit $$run/; \
	  echo "== $$corner"; (cd $$run && ngspice -b run.sp | grep -E '^(ib_|settle)'); \
	done

probe-check:
	mkdir -p build/probe_check
	cd build/probe_check && ngspice -b ../../benches/probe_check.sp

# HOLD HELD BY REFRESH
# Out of CI, because 420 cycles on transistors take over an hour at ff_hot.
long-idle: layout
	signoff sim benches/design.toml long_idle --corner ff_hot --samples 0

clean:
	rm -rf build/sequencer build/rtl build/logic
