PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := trigger trimbank lna control biasdac
# Magic writes one device a finger, and the LNA's benches ran about 15 times longer on that. signoff
# takes these netlists instead, with each schematic transistor once and all of Magic's wiring.
MERGED := lna biasdac

# Included ahead of the top's first rule, this file would take over the default goal, so it
# hands the choice back at its end.
layout_default_goal := $(.DEFAULT_GOAL)

.PHONY: layout pictures

layout: $(LAYOUTS:%=build/layout/%.gds) $(MERGED:%=build/extracted/%_merged.spice)

check: layout

# Magic exits 0 even when its script stops on an error, so the old GDS is removed first and a
# failed run leaves nothing for resistor_layers.py to read.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_layers.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl </dev/null
	$(PYTHON_EXE) layout/resistor_layers.py $@

# MERGED NETLISTS
# A hierarchical schematic is flattened under the names that signoff extract gives its nets.
MAGIC_NETLISTS := build/extracted/magic

$(MERGED:%=build/extracted/%_merged.spice): build/extracted/%_merged.spice: build/layout/%.gds signoff/%.toml cells/%.sp layout/merge_fingers.py
	rm -f $(MAGIC_NETLISTS)/$*.spice $@
	signoff extract signoff/$*.toml $* --to $(MAGIC_NETLISTS)/
	python3 layout/merge_fingers.py cells/$*.sp $(MAGIC_NETLISTS)/$*.spice --top $* -o $@

pictures: $(LAYOUTS:%=build/layout/%.gds)
	for cell in $(LAYOUTS); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/plot.py || exit 1; \
	done

.DEFAULT_GOAL := $(layout_default_goal)
