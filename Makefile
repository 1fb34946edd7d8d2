# ogee-switch build
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/ogee.toml
CELLS := inv_1 tap header_x4 mmhead_2m aobuf_4
TIMED := sh tools/timed.sh

.PHONY: all setup cells extract lib verilog study block signoff test pytest check-supply views clean

all: verilog

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(TIMED) setup sh -c '$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt'
	touch $@

cells: setup
	$(TIMED) cells $(PY) -m ogee.build --out build $(CELLS)

extract: cells
	$(TIMED) extract signoff extract $(CONFIG)

lib: extract
	$(TIMED) lib $(PY) -m ogee.char.run --out build $(CELLS)

verilog: lib
	$(TIMED) verilog $(PY) -m ogee.views.verilog --lib build/lib/ogee_tt.lib --out build/verilog

# size the rated domain of the mode benches from the unit block's leak table
study: extract
	$(TIMED) study $(PY) -m ogee.study domain --out build

# place and route the gated block, stream it and check its netlist and straps
block: cells
	$(TIMED) block env PY=$(PY) bash block/run.sh

check-supply: cells
	$(PY) -m ogee.checks.supply_track build/gds

signoff: verilog block study
	$(TIMED) signoff signoff run $(CONFIG)

pytest: verilog block study
	$(TIMED) pytest $(PY) -m pytest -v tests

test: signoff pytest

# copy the rebuilt views over the committed ones
views: verilog study
	mkdir -p lef cdl lib verilog
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/study/rated_domain.sp benches/

clean:
	rm -rf build
