# Romvik front end
JOBS ?= $(shell nproc)
CONFIG := signoff/romvik.toml
SEQ_VVP := build/rtl/romvik_seq.vvp

.PHONY: all rtl layout layout-image sweep drift-records flow test model-params model-records plots clean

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

# Code frequencies over temperature and supply, standby and the holder's offset, at the
# corners that the drift rows judge
drift-records: rtl layout
	for corner in tt ss_cold ff_hot; do \
		signoff sim benches/records.toml osc_temp osc_supply osc_standby holder_offset --corner $$corner \
			--samples 0 -j $(JOBS) --out build/records/drift_$$corner || exit 1; \
	done

# Sequencer through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# The whole sign-off run: each drawn leaf, then the channel
test: rtl layout
	tclsh tests/test_linearity.tcl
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

# Model records for the datasheet, written to doc/model_records.rst. The ten mismatch
# samples of the model bench take about 20 minutes on two cores and are rerun only
# when the model's sources change.
MISMATCH := build/records/mismatch

$(MISMATCH)/commit: model/characterise.py $(wildcard model/blocks/*.sp) model/romvik_model.sv model/sweep_tb.sv \
		model/detect_tb.sv rtl/romvik_seq.sv $(wildcard spice/*.spice) benches/detect.sp layout/core.tcl | layout
	mkdir -p $(dir $(MISMATCH))
	git describe --always --dirty --exclude '*' > $(MISMATCH).commit
	signoff sim $(CONFIG) model --corner tt --samples 10 -j 2 --out $(MISMATCH)
	mv $(MISMATCH).commit $@

model-records: $(MISMATCH)/commit
	python3 model/records.py --mismatch $(MISMATCH) -j 2

# Datasheet plots, from the runs named here (a sign-off run's folders by default)
VENV := build/venv
PLOTS ?= sweep codes loop held
PLOT_SWEEP ?= build/signoff/records.sim.main+sweep_air/spec/main/tt/sweep.txt
PLOT_CODES ?= build/signoff/romvik/spec/model/{corner}/osc_codes.csv
PLOT_LOOP ?= build/signoff/romvik/spec/loop/tt
PLOT_HELD ?= build/records/held_amplitude.csv

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib numpy
	touch $@

plots: $(VENV)/installed
	$(VENV)/bin/python doc/plots.py $(PLOTS) --sweep '$(PLOT_SWEEP)' --codes '$(PLOT_CODES)' \
		--loop '$(PLOT_LOOP)' --held '$(PLOT_HELD)'
