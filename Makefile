# Thin: each target is one command of the project; `make test` is the README's test command.
PY ?= python3
export TMPDIR ?= /tmp

.PHONY: lib check signoff pending pytest test netlist report

# the main job on the embedded default: tt, both kits, plain netlists, every cell built so far
lib:
	$(PY) -m udtwin run

netlist:
	$(PY) -m udtwin netlist

# the project's own checks on the written Liberty: charge, consistency, arc set, receiver replay, the
# outputs with their own capacitance at index - C_pin, and OpenSTA's delay calculators off the grid
check:
	$(PY) -m udtwin check
	$(PY) -m udtwin replay
	$(PY) -m udtwin zload
	$(PY) -m udtwin dcalc

pytest:
	$(PY) -m pytest -q

# only a last line of SIGNOFF PASS is signed off; OPEN means every failed item stands in signoff/pending
signoff:
	signoff run signoff/hd.toml
	signoff run signoff/hdll.toml

pending:
	@echo "== signoff/pending (open items; no release while it holds a row)"
	@cat signoff/pending

test: lib pytest check signoff pending

# after `make test`: the short reports of that run (committed under reports/)
report:
	$(PY) -m udtwin report
	$(PY) -m udtwin report --dcalc
