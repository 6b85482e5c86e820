# Thin: each target is one command of the project; `make test` is the README's test command.
PY ?= python3
export TMPDIR ?= /tmp

.PHONY: lib lib-extracted check signoff pending pytest test netlist report

# the main job on the embedded default: tt, both kits, plain netlists, every cell built so far
lib:
	$(PY) -m udtwin run

# the same from the netlists Magic extracted from the kit layouts (netlists/extracted/, written by
# `udtwin extract`), into libraries of their own
lib-extracted:
	$(PY) -m udtwin run --kind extracted

netlist:
	$(PY) -m udtwin netlist

# the project's own checks on the written Liberty: charge, consistency, arc set, receiver replay, the
# outputs with their own capacitance at index - C_pin, and OpenSTA's delay calculators off the grid
check:
	for kind in plain extracted; do \
	  $(PY) -m udtwin check --kind $$kind && \
	  $(PY) -m udtwin replay --kind $$kind && \
	  $(PY) -m udtwin zload --kind $$kind && \
	  $(PY) -m udtwin dcalc --kind $$kind || exit 1; \
	done

pytest:
	$(PY) -m pytest -q

# only a last line of SIGNOFF PASS is signed off; OPEN means every failed item stands in signoff/pending
signoff:
	signoff run signoff/hd.toml
	signoff run signoff/hdll.toml
	signoff run signoff/hd_ext.toml
	signoff run signoff/hdll_ext.toml

pending:
	@echo "== signoff/pending (open items; no release while it holds a row)"
	@cat signoff/pending

test: lib lib-extracted pytest check signoff pending

# after `make test`: the short reports of that run (committed under reports/)
report:
	$(PY) -m udtwin report
	$(PY) -m udtwin report --dcalc
