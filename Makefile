# tsusyncsampler: build, block benches, channel runs and tests

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
COSIM := build/cosim/sequencer_cosim.so
CORNER ?= tt

.PHONY: all lint cosim model logic flow sweeps plots layout blocks crossed crossed-channel stress burst test signoff clean

all: lint cosim model layout

lint:
	verilator --lint-only -Wall --top-module sequencer_cosim $(RTL)

cosim: $(COSIM)

# vlnggen names its library after a .v source, so it is renamed from the hidden .so that .sv gives.
# d_cosim connects the output vectors in the order of outputs.h, which must match channel.spice.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sequencer_cosim $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@
	printf 'status_out\ndrive_out\n' > build/cosim/expected_outputs
	sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' build/cosim/_obj_dir/outputs.h > build/cosim/outputs
	cmp build/cosim/expected_outputs build/cosim/outputs || { echo "d_cosim output order changed"; exit 1; }

# The model's tone run in Icarus and in Verilator, which must print the same codes. Noise is
# off, because the two simulators draw different numbers from $dist_normal.
MODEL_TONE := model/tone_tb.sv model/clocks.sv model/channel_model.sv rtl/sequencer.sv
QUIET := -DMODEL_PARAMETERS=.NOISE_MV\(0.0\)
CODES := grep -E '^ *(cal|i|q|flag) '

model: $(MODEL_TONE)
	rm -rf build/model && mkdir -p build/model
	iverilog -g2012 $(QUIET) -o build/model/tone.vvp $(MODEL_TONE)
	vvp -n build/model/tone.vvp +pairs=4 | $(CODES) > build/model/icarus.txt
	verilator --binary --timing -Wno-fatal $(QUIET) --top-module tone_tb --Mdir build/model/verilator -o tone $(MODEL_TONE) > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	build/model/verilator/tone +pairs=4 | $(CODES) > build/model/verilator.txt
	test -s build/model/icarus.txt
	cmp build/model/icarus.txt build/model/verilator.txt

# the sequencer's testbench and reset test, and its sky130hd OpenROAD flow into build/flow
logic:
	python3 bench/logic.py

flow:
	bash flow/run.sh

# usable input range and the detuned flag's blind band, from the model at the four corners
sweeps: cosim
	signoff sim -j $(JOBS) signoff/tsusyncsampler.toml model --corner tt,ss_cold,ss_hot,ff_hot
	python3 model/sweeps.py range
	python3 model/sweeps.py band

# the datasheet's plots, from the runs of one signoff run of the channel
RUN ?= build/signoff/tsusyncsampler

plots:
	python3 doc/plots.py $(RUN)

# drawn core and array
layout: build/layout/core.gds build/layout/cdac.gds

build/layout/%.gds: layout/%.py $(wildcard layout/*.py)
	mkdir -p build/layout
	$(PYTHON_EXE) $< $@

doc/%_layout.png: build/layout/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# every block bench of every block configuration, at the corners in CORNERS
CORNERS ?= tt,ss_cold,ss_hot,ff_hot
BENCH_NAMES = awk '/^\[\[/ { inside = ($$0 == "[[bench]]") } inside && /^name *=/ { gsub(/^name *= *"|"$$/, ""); print }'

blocks:
	python3 bench/blocks/stress_pairs.py
	for config in $(filter-out bench/blocks/crossed.toml,$(wildcard bench/blocks/*.toml)); do \
	  signoff sim -j 4 $$config $$($(BENCH_NAMES) $$config) --corner $(CORNERS) || exit 1; \
	done

# block benches at the crossings of the specification's ranges, run outside CI
CROSSINGS = ss_cold_typical,ff_hot_low_supply,ss_cold_low,ss_hot_low,ff_cold_high,ff_hot_high,fs_cold,sf_cold

JOBS ?= 2

crossed:
	signoff sim -j $(JOBS) bench/blocks/crossed.toml $$($(BENCH_NAMES) bench/blocks/crossed.toml) --corner $(CROSSINGS)

# twenty whole-channel runs, about five CPU minutes each
crossed-channel: cosim
	signoff sim -j $(JOBS) bench/crossed_channel.toml mismatch

# junction bias and rail excursions of the extracted core at the switch's stress corners, outside
# CI: six runs of about 30 s of CPU each, 165 to 189 s in all
STRESS_CORNERS = ss_cold,ff_hot,ss_cold_high_supply
STRESS_OUT = build/run/stress

stress: layout
	signoff sim -j $(JOBS) bench/core/stress.toml stress --corner $(STRESS_CORNERS) --at vin=0.1,0.9 --out $(STRESS_OUT)
	python3 bench/core/junctions.py --summary $(STRESS_OUT) --expect 6

burst: cosim
	signoff sim signoff/tsusyncsampler.toml tone --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff: cosim
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
