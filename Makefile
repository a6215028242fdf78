CONFIG := signoff/wheat.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all function bench check ron clean

all: function

function:
	signoff sim $(CONFIG) function --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Trigger on-resistance at the typical and the slow hot corner
ron:
	signoff sim $(CONFIG) trigger_ron --corner tt
	signoff sim $(CONFIG) trigger_ron --corner ss_hot

check:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
