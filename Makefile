CONFIG := signoff/wheat.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all function bench test lint model check ron crossings sweeps curves plots clean

all: function

function:
	signoff sim $(CONFIG) function --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Trigger on-resistance at the typical and the slow hot corner
ron:
	signoff sim $(CONFIG) trigger_ron --corner tt
	signoff sim $(CONFIG) trigger_ron --corner ss_hot

test:
	python3 -m unittest discover -s tests -t .

# Real-number model: Icarus with its warnings, then Verilator's lint. Indexing a parameter table by
# code makes @* watch the whole table, which Icarus reports and which is intended.
lint:
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-sensitivity-entire-array -o build/model/wheat.vvp model/wheat.sv model/wheat_tb.sv
	verilator --lint-only -Wall --timing --top-module wheat_tb model/wheat.sv model/wheat_tb.sv

# Model bench at every corner, while designing; CI runs it within signoff run
model: layout
	signoff sim $(CONFIG) model --samples 0 --out build/model

check: test lint
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Trimmed bench at the crossings, outside CI; doc/crossings.md records the figures
crossings: layout
	signoff sim crossings/wheat.toml trimmed --samples 0 --out build/crossings | tee build/crossings.txt

# Match sweeps at the tester's conditions for each corner's process, the cases of the match pick's noise test
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
sweeps: layout
	signoff sim $(CONFIG) match_sweep --samples 0 --out build/sweeps
	for corner in $(SWEEP_CORNERS); do \
	  cp build/sweeps/spec/match_sweep/$$corner/match_sweep.csv tests/cases/match_sweep_$$corner.csv || exit 1; \
	done

# Datasheet curves at every corner, outside CI
CURVES := build/curves/spec/curves
CURVE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CURVES_SIM := signoff sim $(CONFIG) curves --samples 0 -j 2 --out build/curves
CURVES_RUN = $(CURVES_SIM) at commit $(shell git describe --always --dirty)
curves: layout
	$(CURVES_SIM)

# The datasheet's PNGs in doc/. Without matplotlib in python3, a venv in build/venv brings it.
# The model figure is drawn only when MODEL_CSV exists, with MODEL_RUN as its footnote.
MATPLOTLIB := matplotlib==3.11.2
PLOT_PYTHON = $(shell python3 -c 'import matplotlib' 2>/dev/null && echo python3 || echo build/venv/bin/python3)
MODEL_CSV ?= build/model/spec/model/tt/model_vs_transistors.csv
MODEL_RUN ?= $(MODEL_CSV) at commit $(shell git describe --always --dirty)
plots: curves
	python3 -c 'import matplotlib' 2>/dev/null || build/venv/bin/python3 -c 'import matplotlib' 2>/dev/null || \
	  { python3 -m venv build/venv && build/venv/bin/pip install $(MATPLOTLIB); }
	$(PLOT_PYTHON) doc/plots.py --run "$(CURVES_RUN)" \
	  --currents $(CURVE_CORNERS:%=$(CURVES)/%/currents.csv) \
	  --response $(CURVES)/tt/response.csv --noise $(CURVES)/tt/noise.csv
	if [ -f "$(MODEL_CSV)" ]; then $(PLOT_PYTHON) doc/plots.py --run "$(MODEL_RUN)" --model $(MODEL_CSV); fi

clean:
	rm -rf build

include layout/*.mk
