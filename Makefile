# Romvik front end
JOBS ?= $(shell nproc)
CONFIG := signoff/romvik.toml
SEQ_VVP := build/rtl/romvik_seq.vvp

.PHONY: all rtl layout layout-image sweep flow test plots clean model-params

all: rtl

rtl: $(SEQ_VVP)

$(SEQ_VVP): rtl/romvik_seq.sv benches/cosim/romvik_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s romvik_seq_cosim $^

# Drawn leaves of the core, into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl </dev/null

# Picture of the drawn leaves
layout-image: layout
	klayout -zz -r doc/layout_image.py

# Full sweeps at the typical corner, held amplitudes of each coil
sweep: rtl layout
	signoff sim benches/records.toml main sweep_air --corner tt -j $(JOBS)

# Sequencer through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# The whole sign-off run: each drawn leaf, then the channel
test: rtl layout
	signoff run signoff/romvik_amp.toml -j $(JOBS)
	signoff run signoff/romvik_resistors.toml -j $(JOBS)
	signoff run signoff/romvik_testload.toml -j $(JOBS)
	signoff run signoff/romvik_peak.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

# The model's parameter file at tt, from the model bench's block simulations
model-params: rtl layout
	signoff sim $(CONFIG) model --corner tt --out build/model_tt
	cp build/model_tt/spec/model/tt/params.txt model/params_tt.txt

# Datasheet plot from the last make sweep (needs matplotlib)
plots:
	python3 doc/plots.py
