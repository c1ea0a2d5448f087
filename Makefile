SHELL := /bin/bash
CONFIG := signoff/seiche_boost.toml
CONFIGS := signoff/seiche_boost.toml signoff/eq_core.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
MODEL_RUN := build/signoff/seiche_boost.sim.model/spec/model
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: main test prbs ac layout layout-png signoff check crossings plots table model-params model-eyes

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
	rm -f build/layout/eq_core_merged.spice
	cd build/layout && $(MAGIC) ../../layout/extract.tcl > extract.log 2>&1 || { cat extract.log; exit 1; }
	test -s build/layout/eq_core_merged.spice || { cat build/layout/extract.log; exit 1; }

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
	echo; echo "Bench CPU seconds:"; \
	tclsh tools/cpu.tcl $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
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

# Fresh model parameter tables, one corner after another. signoff sim exits 1 whenever a row
# fails, and the drift row fails until the table is renewed, so the bench's own success is read
# from its last figure, cpu_s, which it prints only when every simulation and fit went through.
model-params: layout
	mkdir -p model/params
	@for corner in $(CORNERS); do \
	    rm -rf $(MODEL_RUN)/$$corner; \
	    signoff sim $(CONFIG) model --corner $$corner; \
	    grep -q '^cpu_s = ' $(MODEL_RUN)/$$corner/command.log \
	        || { echo "model-params: the model bench failed at $$corner"; exit 1; }; \
	    cp $(MODEL_RUN)/$$corner/eq_core_fit.spice model/params/$$corner.spice || exit 1; \
	done

# 4000-bit model eyes of every code, channel and corner from the committed tables, outside CI.
# The table and plot are written even when a row fails, and the target then fails.
model-eyes:
	mkdir -p build
	signoff run records/model_eyes.toml > build/model_eyes.log 2>&1; status=$$?; \
	tail -n 1 build/model_eyes.log; \
	tclsh doc/model_eyes.tcl || exit 1; \
	exit $$status
