PDK_ROOT ?= /opt/pdk
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SEQUENCER_PORTS = clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 busy dbit rst_cyc track sel soft vdd vss

.PHONY: all sequencer rtl-test gate-test unit-test signoff test conversion long-idle clean

all: sequencer rtl-test

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# SEQUENCER
# abc hangs when TMPDIR is long, so it is set here.
sequencer: build/sequencer/gcdac_sequencer.spice

build/sequencer/gcdac_sequencer.v: rtl/gcdac_sequencer.sv digital/synth.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l build/sequencer/yosys.log -c digital/synth.tcl

build/sequencer/gcdac_sequencer.spice: build/sequencer/gcdac_sequencer.v digital/netlist_to_spice.py
	python3 digital/netlist_to_spice.py $< --kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --liberty $(LIBERTY) --ports "$(SEQUENCER_PORTS)" \
	  --out $@ --cells build/sequencer/cells.txt

# LOGIC BENCHES
rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/gcdac_sequencer_tb.vvp rtl/gcdac_sequencer_tb.sv rtl/gcdac_sequencer.sv
	vvp -n build/rtl/gcdac_sequencer_tb.vvp

gate-test: build/sequencer/gcdac_sequencer.v
	iverilog -g2012 -o build/sequencer/gate_tb.vvp rtl/gcdac_sequencer_tb.sv $< \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
	vvp -n build/sequencer/gate_tb.vvp

# MEASUREMENT CODE
unit-test:
	python3 -m unittest discover -s tests -t . -v

# SIGN-OFF
# Every configuration in signoff/ runs whole. The verdict is the command's last line.
signoff: sequencer
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit-test rtl-test gate-test signoff

# ONE CONVERSION AT TYPICAL
build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

conversion: sequencer build/venv/bin/python
	signoff sim signoff/gelcycledac.toml macro --corner tt --samples 0
	build/venv/bin/python scripts/plot_conversion.py \
	  build/signoff/gelcycledac.sim.macro/spec/macro/tt/macro_wave.txt build/conversion_tt.png tt
	@echo "plot: build/conversion_tt.png"

# HOLD HELD BY REFRESH
# Out of CI, because 420 cycles on transistors take over an hour at ff_hot.
long-idle:
	signoff sim benches/design.toml long_idle --corner ff_hot --samples 0

clean:
	rm -rf build/sequencer build/rtl
