# wrasse build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= .venv/bin/python
# ngspice runs at once in the long studies
WORKERS ?= 2

.PHONY: all setup layouts primitives route netlists sizing cells check-layout check-rules studies proof offset-shares test signoff clean

all: setup layouts netlists sizing

# Debian and PyPI packages
setup: .venv/installed

.venv/installed: pyproject.toml
	bash .ci/setup

# Layouts of every primitive and of the routed test cell
layouts: primitives route

# The kit's PCell library writes fixed file names into the temporary folder
# and deletes them, so concurrent runs need a folder each
primitives:
	@mkdir -p build/tmp
	folder=$$(mktemp -d -p build/tmp) && TMPDIR=$$PWD/$$folder klayout -zz -r layout/primitives.py -rd out=build/gds; \
	status=$$?; rm -rf $$folder; exit $$status

route:
	@mkdir -p build/tmp
	folder=$$(mktemp -d -p build/tmp) && TMPDIR=$$PWD/$$folder klayout -zz -r layout/route_demo.py -rd out=build/gds; \
	status=$$?; rm -rf $$folder; exit $$status

# Draw the layouts where none are built yet
build/gds/route_demo.gds:
	$(MAKE) layouts

# Schematics, written to build/ and compared with the committed ones
netlists: .venv/installed
	$(PYTHON) -m wrasse.netlist build/netlist
	diff -r -q build/netlist cells

# Rings, end dummies and centroids of every primitive
check-layout: .venv/installed | build/gds/route_demo.gds
	$(PYTHON) -m wrasse.check.layout --primitives build/gds

# LU.b and the wide-line spacing on every signed-off cell
check-rules: .venv/installed | build/gds/route_demo.gds
	$(PYTHON) -m wrasse.check.rules --primitives build/gds

# gm/ID tables, the feasibility map, build/sizing/buffer.json and doc/sizing.md
sizing: build/sizing/buffer.json

# A new venv alone does not redo the sizing
build/sizing/buffer.json: $(wildcard wrasse/sizing/*.py) wrasse/study/offset.py doc/sizing_offset_bench.toml signoff/buffer.limits.toml | .venv/installed
	$(PYTHON) -m wrasse.sizing.gmid build/sizing --workers 2
	$(PYTHON) -m wrasse.sizing.report build/sizing

# Rewrite the committed schematics
cells: .venv/installed
	$(PYTHON) -m wrasse.netlist cells

# The buffer's branch currents at ff, folding stage balance, slew plot and feedforward capacitor
studies: .venv/installed
	$(PYTHON) -m wrasse.study.branches build/study/branches
	$(PYTHON) -m wrasse.study.balance build/study/balance
	$(PYTHON) -m wrasse.study.slew_plot build/study/slew_plot doc/buffer_slew.svg
	$(PYTHON) -m wrasse.study.feedforward build/study/feedforward

# The UGB solved from the two-pole, one-zero model against .ac, written to
# doc/buffer_ugb_proof.md; it exits 1 while a point misses
proof: .venv/installed
	$(PYTHON) -m wrasse.proof.ugb

# The offset on 300 samples at seven corners and both inputs, and each device group's share
offset-shares: .venv/installed
	$(PYTHON) -m wrasse.study.shares build/study/shares --workers $(WORKERS)

# Tests; pytest's exit 5 (nothing collected) fails too
test: setup sizing
	$(PYTHON) -m pytest -v -s

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/buffer.toml

clean:
	rm -rf build
