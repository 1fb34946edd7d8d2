# ogee-switch build
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/ogee.toml
TIMED := sh tools/timed.sh

# the block that make block routes; the second block of make test is the minimal test case
NETLIST ?= block/gated_block.v
TOP ?= gated_block
MIN_NETLIST := tests/cases/block/min_block.v

.PHONY: all setup cells benches extract lib verilog study block min-block signoff test pytest check-supply check-em compare views clean

all: verilog

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(TIMED) setup sh -c '$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt'
	touch $@

cells: setup
	$(TIMED) cells $(PY) -m ogee.build --out build

# write the headers' switch benches from their circuits
benches: setup
	$(PY) -m ogee.char.switch_bench --out build/benches

extract: cells
	$(TIMED) extract signoff extract $(CONFIG)

lib: extract
	$(TIMED) lib $(PY) -m ogee.char.run --out build

verilog: lib
	$(TIMED) verilog $(PY) -m ogee.views.verilog --lib build/lib/ogee_tt.lib --out build/verilog

# size the rated domain from the unit block's leak table, fit equations (1) to (3), and hold
# equations (5) and (7) against the mode bench
study: extract
	$(TIMED) study sh -c '$(PY) -m ogee.study domain --out build && $(PY) -m ogee.study fit --out build \
		&& $(PY) -m ogee.study check --fit build/study/fitted.toml --out build'

# write the committed block's netlist again for the rebuilt check, then check, plan, place,
# route and stream the block that NETLIST and TOP name
block: cells
	$(PY) block/netlist.py --out build/block/gated_block.v
	$(TIMED) block-$(TOP) env PY=$(PY) NETLIST=$(NETLIST) TOP=$(TOP) bash block/run.sh

# route the minimal block and hold it to the routed check alone
min-block: cells
	$(MAKE) --no-print-directory block NETLIST=$(MIN_NETLIST) TOP=min_block
	$(TIMED) signoff-min_block signoff run $(CONFIG) --only routed -D block=min_block

check-supply: cells
	$(PY) -m ogee.checks.supply_track build/gds

# count each switch cell's cuts and measure its straps on the built GDS at its rated current
check-em: cells
	$(TIMED) check-em $(PY) -m ogee.checks.em build/gds

# hold aobuf_4 to the kit's lpflow_clkbufkapwr_4 in the tt Liberty
compare: lib
	$(TIMED) compare $(PY) -m ogee.checks.kit_compare build/lib/ogee_tt.lib

signoff: verilog block study benches
	$(TIMED) signoff signoff run $(CONFIG)

pytest: verilog block study
	$(TIMED) pytest $(PY) -m pytest -v tests

test: signoff check-em compare pytest min-block

# copy the rebuilt views over the committed ones
views: verilog study benches
	mkdir -p lef cdl lib verilog
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/study/rated_domain.sp benches/
	cp build/benches/header_x*.sp benches/
	cp build/study/fitted.toml ogee/study/

clean:
	rm -rf build
