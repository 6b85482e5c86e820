# Thin: each target is one command of the project. The README's two commands are `make run` (the
# main job on the embedded default) and `make test` (the test command); both set up a fresh machine.
PY ?= python3
export TMPDIR ?= /tmp
INSTALLED := build/install.stamp
TOOLS := ngspice sta yosys iverilog vvp magic netgen signoff

.PHONY: install run lib-extracted datasheet design sdf path check signoff pending pytest test netlist report

# set-up, once a checkout: the package with its test extra, Debian's patch and coreutils where missing;
# the EDA tools come with the machine and a missing one stops here with its name
install: $(INSTALLED)

$(INSTALLED): pyproject.toml setup.cfg
	@command -v patch >/dev/null && command -v stdbuf >/dev/null || \
	  { apt-get update -q && apt-get install -y -q patch coreutils; }
	$(PY) -m pip install -q --disable-pip-version-check ".[test]"
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || \
	  { echo "make install: $$tool is not on PATH; udtwin needs ngspice 45, OpenSTA (sta), Yosys, Icarus Verilog 13 (iverilog, vvp), Magic 8.3, netgen and signoff" >&2; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined" || \
	  { echo "make install: no sky130A models under $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined (set PDK_ROOT)" >&2; exit 1; }
	@ngspice --version | sed -n 2p
	@mkdir -p build && touch $@

# the main job on the embedded default: tt, both kits, plain netlists, every cell built so far
run: $(INSTALLED)
	$(PY) -m udtwin run

# the same from the netlists Magic extracted from the kit layouts (netlists/extracted/, written by
# `udtwin extract`), into libraries of their own
lib-extracted: $(INSTALLED)
	$(PY) -m udtwin run --kind extracted

# the test design mapped by Yosys with ABC to every written library and timed by OpenSTA
design: $(INSTALLED)
	$(PY) -m udtwin design --kind plain
	$(PY) -m udtwin design --kind extracted

# specify models and the SDF of the mapped test design, read by OpenSTA and simulated by Icarus, on
# every written library
sdf: $(INSTALLED)
	$(PY) -m udtwin sdf --kind plain
	$(PY) -m udtwin sdf --kind extracted

# the worst path to each path end of the test design, written by OpenSTA's write_path_spice and rerun in
# ngspice; its records are read by pytest
path: $(INSTALLED)
	$(PY) -m udtwin path --kind plain
	$(PY) -m udtwin path --kind extracted

# one page a twin pair at tt, the twins run at common physical points (build/datasheet/tt/)
datasheet: $(INSTALLED)
	$(PY) -m udtwin datasheet

netlist: $(INSTALLED)
	$(PY) -m udtwin netlist

# the project's own checks on the written Liberty: charge, consistency, arc set, receiver replay, the
# outputs with their own capacitance at index - C_pin, and OpenSTA's delay calculators off the grid
check: $(INSTALLED)
	for kind in plain extracted; do \
	  $(PY) -m udtwin check --kind $$kind && \
	  $(PY) -m udtwin replay --kind $$kind && \
	  $(PY) -m udtwin zload --kind $$kind && \
	  $(PY) -m udtwin dcalc --kind $$kind || exit 1; \
	done

pytest: $(INSTALLED)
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

test: install run lib-extracted datasheet design sdf path pytest check signoff pending

# after `make test`: the short reports of that run (committed under reports/)
report: $(INSTALLED)
	$(PY) -m udtwin report
	$(PY) -m udtwin report --dcalc
	$(PY) -m udtwin report --receiver
	$(PY) -m udtwin report --design
	$(PY) -m udtwin report --sdf
	$(PY) -m udtwin report --path
	$(PY) -m udtwin report --analytic
