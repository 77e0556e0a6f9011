CONFIG := signoff/swellsense.toml
VVP := build/rtl/sequencer.vvp

.PHONY: all rtl rtl-test channel plots test clean

all: rtl

# SEQUENCER
rtl: $(VVP)

$(VVP): rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sequencer.sv

# Testbench, then synthesis that must leave no latch or loop
rtl-test: rtl
	iverilog -g2012 -Wall -o build/rtl/sequencer_tb.vvp rtl/sequencer.sv tests/rtl/sequencer_tb.sv
	vvp -n build/rtl/sequencer_tb.vvp
	yosys -q -l build/rtl/synth.log -p 'read_slang rtl/sequencer.sv; synth -top sequencer; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*'

# CHANNEL AT THE TYPICAL CORNER
channel: rtl
	signoff sim $(CONFIG) channel --corner tt

# DATASHEET CURVES
plots: rtl
	python3 scripts/plots.py

# SIGN-OFF
test: rtl
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; exit $$status

clean:
	rm -rf build
