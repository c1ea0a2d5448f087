SHELL := /bin/bash
CONFIG := signoff/seiche_boost.toml
CONFIGS := signoff/seiche_boost.toml signoff/eq_core.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: main test prbs ac layout layout-png signoff check crossings plots table

main: prbs test

test:
	tclsh tests/run.tcl

prbs: layout
	signoff sim $(CONFIG) prbs --corner tt

ac: layout
	signoff sim $(CONFIG) ac --corner tt

layout:
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/eq_core.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s build/layout/eq_core.gds

# needs the klayout module of $(PYTHON_EXE)
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py

signoff: layout
	signoff run $(CONFIG)

# Each configuration's verdict is its last line, and signoff's own exit status is kept.
check: test layout
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config | tee build/$$name.log; \
	    code=$${PIPESTATUS[0]}; \
	    verdict=$$(tail -n 1 build/$$name.log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config: no passing verdict"; status=1 ;; \
	    esac; \
	    [ $$code -eq 0 ] || status=$$code; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# passives against transistors, outside CI
crossings:
	signoff run crossings/crossings.toml

# needs gnuplot (Debian package gnuplot-nox) and a finished signoff run of the chain
plots:
	tclsh doc/plots.tcl

# per-corner figures of the last signoff run, for the datasheet
table:
	tclsh doc/table.tcl
