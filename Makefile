CONFIG := signoff/swellsense.toml
VVP := build/rtl/sequencer.vvp

.PHONY: all rtl rtl-test channel test clean

all: rtl

# SEQUENCER
rtl: $(VVP)

$(VVP): rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer.sv

rtl-test: rtl
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sequencer_tb.vvp rtl/sequencer.sv tests/rtl/sequencer_tb.sv
	vvp -n build/rtl/sequencer_tb.vvp

# CHANNEL AT THE TYPICAL CORNER
channel: rtl
	signoff sim $(CONFIG) channel --corner tt

# SIGN-OFF
test: rtl
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; exit $$status

clean:
	rm -rf build
