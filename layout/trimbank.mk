PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Like layout/trigger.mk, this file hands the default goal back at its end.
trimbank_default_goal := $(.DEFAULT_GOAL)

.PHONY: layout trimbank-picture

layout: build/layout/trimbank.gds

check: build/layout/trimbank.gds

# Magic exits 0 even when its script stops on an error, so the old GDS is removed first and a
# failed run leaves nothing for rhigh_layers.py to read.
build/layout/trimbank.gds: layout/trimbank.tcl layout/rhigh_layers.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/trimbank.tcl </dev/null
	$(PYTHON_EXE) layout/rhigh_layers.py $@

trimbank-picture: build/layout/trimbank.gds
	klayout -zz -rd gds=$< -rd png=doc/trimbank_layout.png -r layout/plot.py

.DEFAULT_GOAL := $(trimbank_default_goal)
