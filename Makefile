# coordsize -- the stage from its sizing to signed-off cells.
#   make stage    the main job (tclsh designs/stage.tcl): builds what exists
#   make test     the README's test command: check, views, comparator tests,
#                 signoff run, then the pending list
SHELL := /bin/bash
TCLSH ?= tclsh
J ?= 2

.PHONY: stage check views update-views check-comparator check-comparator-extracted \
        signoff test lock clean pending

stage views:
	$(TCLSH) designs/stage.tcl

check:
	$(TCLSH) tests/all.tcl

# copy the generated views over the committed ones ([[rebuilt]] holds them equal)
update-views: views
	mkdir -p xschem
	cp build/xschem/*.sch build/xschem/*.sym xschem/

# polarity, delay, freeze and enable of the comparator on xschem's netlist
check-comparator:
	$(TCLSH) checks/comparator_test.tcl -netlist build/netlist/comparator.spice \
	    -outdir build/bench/comparator_schematic -j $(J)

# the same on the netlist that signoff extracts from the layout
check-comparator-extracted:
	signoff extract signoff/stage.toml comparator
	$(TCLSH) checks/comparator_test.tcl -netlist build/extracted/comparator.spice \
	    -outdir build/bench/comparator_extracted -j $(J)

signoff:
	signoff run signoff/stage.toml

pending:
	@echo "== signoff/pending: unmet figures and unbuilt parts =="
	@cat signoff/pending

test: check views check-comparator check-comparator-extracted signoff pending

# the only place that names the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
