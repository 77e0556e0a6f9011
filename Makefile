CONFIG := signoff/swellsense.toml
CONFIGS := signoff/swellsense.toml signoff/ota.toml signoff/comparator.toml signoff/dac.toml signoff/clamp.toml
VVP := build/rtl/sequencer.vvp
PYTHON_EXE ?= python3

.PHONY: all rtl rtl-bench rtl-test flow model-test layout layout-png channel plots records test crossings first-power-up \
	offset-samples large-beats clean

all: rtl

# SEQUENCER
rtl: $(VVP)

$(VVP): rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sequencer.sv

# Testbench, then synthesis that must leave no latch or loop. rtl-bench prints the testbench's counts for the
# sign-off bench and fails only when something can't run; rtl-test also fails on a nonzero count.
rtl-bench: rtl
	iverilog -g2012 -Wall -o build/rtl/sequencer_tb.vvp rtl/sequencer.sv tests/rtl/sequencer_tb.sv
	vvp -n build/rtl/sequencer_tb.vvp > build/rtl/sequencer_tb.log || { cat build/rtl/sequencer_tb.log; exit 1; }
	cat build/rtl/sequencer_tb.log
	yosys -q -l build/rtl/synth.log -p 'read_slang rtl/sequencer.sv; synth -top sequencer; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*'

rtl-test: rtl-bench
	grep -q '^failures = 0$$' build/rtl/sequencer_tb.log
	grep -q '^unknown_outputs = 0$$' build/rtl/sequencer_tb.log

# SEQUENCER THROUGH OPENROAD
# Place, route and time the sequencer on sky130hd, in build/flow.
flow:
	bash flow/run.sh

# MODEL
model-test:
	python3 -m pytest -q tests/model

# LAYOUTS
BLOCKS := ota bias comparator dac clamp reset ls_up ls_down

layout:
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py build/layout/$$block.gds || exit 1; done

layout-png: layout
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/render.py build/layout/$$block.gds doc/img/$${block}_layout.png || exit 1; done

# CHANNEL AT THE TYPICAL CORNER
channel: rtl layout
	signoff sim $(CONFIG) channel --corner tt

# RUNS OUTSIDE CI
# Each block's shortest bench at the crossings of the specification's ranges, and the first power-up. Results
# are kept in build/long/*.log and recorded in doc/design_notes.md.
LONG := long/swellsense_long.toml
CROSSING_BENCHES := bias_check ls_check seq_check ota_loop stage1_loop follower_loop cmp_offset cmp_delay droop rest_level clamp_check stage2_loop triangle
CROSSING_CORNERS := ff_low_hot ss_low_passives ff_high_passives

crossings: rtl layout
	mkdir -p build/long
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P 8 -n 2 sh -c 'signoff sim $(LONG) $$0 --corner $$1 --samples 0 --out build/long/$$0.$$1 > build/long/$$0.$$1.log 2>&1'
	cat build/long/*.*.log > build/long/crossings.log
	grep -h "^row" build/long/crossings.log

first-power-up: rtl layout
	mkdir -p build/long
	for corner in tt ss_cold ff_hot; do echo $$corner; done | \
	  xargs -P 3 -I CORNER sh -c 'signoff sim $(LONG) first_power_up --corner CORNER --out build/long/first_power_up.CORNER > build/long/first_power_up.CORNER.log 2>&1'
	cat build/long/first_power_up.*.log | grep "^first_power_up"

# The drawn comparator's offset from 300 mismatch samples at ss_cold and level 24, since the row's 30 samples know
# a sigma only to about 25%.
offset-samples: layout
	mkdir -p build/long
	signoff sim signoff/comparator.toml cmp_offset --corner ss_cold --at level=24 --samples 300 \
	  --out build/long/offset_samples > build/long/offset_samples.log 2>&1
	grep "^row" build/long/offset_samples.log

# One large standard triangle at code 0 (5, 20 and -20 mV) at three corners: its detect edges and the last one's time.
LARGE_BEATS := 5 20 -20

large-beats: rtl layout
	mkdir -p build/long
	for corner in tt ss_cold ff_hot; do for amp in $(LARGE_BEATS); do echo $$corner $$amp; done; done | \
	  xargs -P 8 -n 2 sh -c 'signoff sim $(LONG) large_beat --corner $$0 --at amp=$$1 --out build/long/large_beat.$$0.$$1 \
	  > build/long/large_beat.$$0.$$1.log 2>&1'
	grep -h "^large_beat" build/long/large_beat.*.log

# MODEL RECORDS
# The threshold of every code and the noise spectrum at each corner, into doc/model_records.md.
records: rtl layout
	python3 model/records.py

# DATASHEET CURVES
plots: rtl layout
	python3 scripts/plots.py

# SIGN-OFF
# Every configuration runs whole, even after one fails, and the open list is printed last.
test: rtl layout model-test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending =="; cat signoff/pending; exit $$status

clean:
	rm -rf build
