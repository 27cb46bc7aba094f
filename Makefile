CELLS := hvinv_1 hvtap hvfill_1
ONROW := target/release/onrow
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all cells views test unit checks signoff lock clean

all: cells

$(ONROW): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

# every cell into build/
cells: $(ONROW)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(ONROW) build --out build $(CELLS)

# committed LEF views, equal to the built ones
views: cells
	cp build/lef/*.lef lef/

unit:
	cargo test --release --locked

checks: cells
	$(KLAYOUT_PYTHON) check/tapcheck.py --gds build/gds/hvtap.gds --cdl build/cdl/hvtap.cdl --cell hvtap --work build/tapcheck/hvtap
	$(PYTHON) -m pytest -q check

signoff: cells
	signoff run signoff/onrow.toml

test: unit checks signoff

# a developer's copy of the locked files; CI compares, never copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
