PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Included ahead of the top's first rule, this file would take over the default goal, so it
# hands the choice back at its end.
trigger_default_goal := $(.DEFAULT_GOAL)

.PHONY: layout trigger-picture

layout: build/layout/trigger.gds

check: build/layout/trigger.gds

# Magic exits 0 even when its script stops on an error, so the old GDS is removed first.
build/layout/trigger.gds: layout/trigger.tcl layout/rhigh_layers.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/trigger.tcl </dev/null
	$(PYTHON_EXE) layout/rhigh_layers.py $@

trigger-picture: build/layout/trigger.gds
	klayout -zz -rd gds=$< -rd png=doc/trigger_layout.png -r layout/plot.py

.DEFAULT_GOAL := $(trigger_default_goal)
