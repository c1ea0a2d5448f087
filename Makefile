CONFIG := signoff/seiche_boost.toml

.PHONY: main test prbs ac signoff check plots table

main: prbs test

test:
	tclsh tests/run.tcl

prbs:
	signoff sim $(CONFIG) prbs --corner tt

ac:
	signoff sim $(CONFIG) ac --corner tt

signoff:
	signoff run $(CONFIG)

check: test
	@status=0; signoff run $(CONFIG) | tee build/signoff.log || status=$$?; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	if ! grep -q -E '^SIGNOFF (PASS|OPEN)' build/signoff.log; then exit 1; fi; \
	exit $$status

# needs gnuplot (Debian package gnuplot-nox) and the ac and prbs runs at tt
plots: ac prbs
	tclsh doc/plots.tcl

# per-corner figures of the last signoff run, for the datasheet
table:
	tclsh doc/table.tcl
