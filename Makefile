CONFIG := signoff/wheat.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all function bench test lint model check ron crossings sweeps curves plots compression dac yield clean

all: function

# The drawn leaves and the merged netlists that the benches simulate; included here, after the default
# goal, so that the rules below see LAYOUTS and MERGED
include layout/*.mk

function: layout
	signoff sim $(CONFIG) function --corner $(CORNER)

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Trigger on-resistance at the typical and the slow hot corner
ron: layout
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
ENSURE_MATPLOTLIB = python3 -c 'import matplotlib' 2>/dev/null || build/venv/bin/python3 -c 'import matplotlib' \
  2>/dev/null || { python3 -m venv build/venv && build/venv/bin/pip install $(MATPLOTLIB); }
PLOT_PYTHON = $(shell python3 -c 'import matplotlib' 2>/dev/null && echo python3 || echo build/venv/bin/python3)
MODEL_CSV ?= build/model/spec/model/tt/model_vs_transistors.csv
MODEL_RUN ?= $(MODEL_CSV) at commit $(shell git describe --always --dirty)
plots: curves
	$(ENSURE_MATPLOTLIB)
	$(PLOT_PYTHON) doc/plots.py --run "$(CURVES_RUN)" \
	  --currents $(CURVE_CORNERS:%=$(CURVES)/%/currents.csv) \
	  --response $(CURVES)/tt/response.csv --noise $(CURVES)/tt/noise.csv
	if [ -f "$(MODEL_CSV)" ]; then $(PLOT_PYTHON) doc/plots.py --run "$(MODEL_RUN)" --model $(MODEL_CSV); fi

# Gain against input power in both gain modes at every corner, outside CI; CI runs the same bench
MODES_SIM := signoff sim $(CONFIG) modes --samples 0 -j 2 --out build/modes
compression: layout
	$(MODES_SIM)
	$(ENSURE_MATPLOTLIB)
	$(PLOT_PYTHON) doc/plots.py --run "$(MODES_SIM) at commit $$(git describe --always --dirty)" \
	  --compression $(CURVE_CORNERS:%=build/modes/spec/modes/%/compression.csv)

# The bias DAC's current at each code, drawn and extracted against its schematic, with the 16 samples at tt,
# outside CI; CI runs the same bench in signoff/biasdac.toml
DAC_SIM := signoff sim signoff/biasdac.toml biasdac_dac --corner tt -j 2
dac: build/layout/biasdac.gds
	rm -rf build/dac
	$(DAC_SIM) --out build/dac/extracted
	$(DAC_SIM) --schematic --out build/dac/schematic
	$(ENSURE_MATPLOTLIB)
	$(PLOT_PYTHON) doc/plots.py --run "$(DAC_SIM) [--schematic] at commit $$(git describe --always --dirty)" \
	  --dac build/dac/extracted/spec/biasdac_dac build/dac/schematic/spec/biasdac_dac

# Trim yield on the real-number model, outside CI. The model bench gives the parameter sets at the tester's
# 1.20 V and 27 C: tt with its 16 mismatch samples, and the process of every other corner. They are made
# again only when older than the model, its bench, the cells or the layouts. Each stamp holds the command
# and commit that made its sets, for the report.
YIELD := build/yield
YIELD_AT := --at vdd=1.2 --at temp=27
YIELD_POINT := temp_27.0_vdd_1.2
comma := ,
YIELD_CORNER_LIST := ss_cold,ss_hot,ff_cold,ff_hot
YIELD_CORNERS := $(subst $(comma), ,$(YIELD_CORNER_LIST))
YIELD_SAMPLE_COUNT := 16
YIELD_SAMPLES := $(shell seq 1 $(YIELD_SAMPLE_COUNT))
YIELD_DIES ?= 500
YIELD_SEED ?= 1
YIELD_SOURCES := model/wheat.sv model/wheat_tb.sv $(wildcard benches/model/*.py benches/model/*.sp) \
  benches/tester/trimmed.py benches/tester/session.py $(wildcard benches/parts/*.sp cells/*.sp) models/coil.sp \
  $(CONFIG) signoff/wheat.limits.toml $(LAYOUTS:%=build/layout/%.gds) $(MERGED:%=build/extracted/%_merged.spice)
YIELD_TT_SIM := signoff sim $(CONFIG) model --corner tt --samples $(YIELD_SAMPLE_COUNT) $(YIELD_AT) -j 2 --out $(YIELD)/tt
YIELD_CORNER_SIM := signoff sim $(CONFIG) model --corner $(YIELD_CORNER_LIST) --samples 0 $(YIELD_AT) -j 2 \
  --out $(YIELD)/corners

$(YIELD)/tt.stamp: $(YIELD_SOURCES)
	rm -f $@
	$(YIELD_TT_SIM)
	mkdir -p $(YIELD) && echo "$(YIELD_TT_SIM) at commit $$(git describe --always --dirty)" > $@

$(YIELD)/corners.stamp: $(YIELD_SOURCES)
	rm -f $@
	$(YIELD_CORNER_SIM)
	mkdir -p $(YIELD) && echo "$(YIELD_CORNER_SIM) at commit $$(git describe --always --dirty)" > $@

yield: $(YIELD)/tt.stamp $(YIELD)/corners.stamp
	python3 model/yield.py --dies $(YIELD_DIES) --seed $(YIELD_SEED) \
	  --nominal $(YIELD)/tt/spec/model/tt_$(YIELD_POINT)/wheat_parameters.txt \
	  --corner $(YIELD_CORNERS:%=$(YIELD)/corners/spec/model/%_$(YIELD_POINT)/wheat_parameters.txt) \
	  --sample $(YIELD_SAMPLES:%=$(YIELD)/tt/spec/model/tt_$(YIELD_POINT)_sample_%/wheat_parameters.txt) \
	  --run "$$(cat $(YIELD)/tt.stamp)" --run "$$(cat $(YIELD)/corners.stamp)" \
	  --scratch $(YIELD)/scratch --out $(YIELD)/yield.txt

clean:
	rm -rf build
