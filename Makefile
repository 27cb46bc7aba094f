CELLS := hvinv_1 hvxor2 hvstahl hvtap hvfill_1
PROBES := hvxor2_probe hvstahl_probe hvmux2_probe hvbuf_2_probe hvstahl2_probe hvstahlsdff_probe
ONROW := target/release/onrow
PY := $(or $(PYTHON_EXE),python3)
SEPARATION = $(PY) check/separation.py --gds build/gds/hvstahl.gds --cdl build/cdl/hvstahl.cdl --cell hvstahl --pairs cells/hvstahl.pairs --work build/separation/hvstahl --report build/separation/hvstahl.md
TAPCHECK = status=0; for cell in $(CELLS); do $(PY) check/tapcheck.py --gds build/gds/$$cell.gds --cdl build/cdl/$$cell.cdl --cell $$cell --work build/tapcheck/$$cell || status=1; done; exit $$status
STEP = @start=$$(date +%s); trap 'echo "step $@: $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all cells extract char views pictures results test lint unit checks tapcheck separation placement rowarray signoff probes route-score on-current lock clean

all: cells

$(ONROW): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

# every cell into build/
cells: $(ONROW)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(STEP) $(ONROW) build --out build $(CELLS)

# the netlists that signoff simulates, and Liberty and Verilog from them
extract: cells
	$(STEP) signoff extract signoff/onrow.toml

char: extract
	$(STEP) $(PY) char/characterise.py && $(PY) char/verilog.py --lib build/lib/onrow_hv_tt_3p3V_25C.lib --out build/models

# committed views, equal to the built ones
views: cells char
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/models/*.v verilog/

# a picture of every cell beside its drawing script
pictures: cells
	$(STEP) for cell in $(CELLS); do klayout -zz -r doc/pictures/draw.py -rd gds=build/gds/$$cell.gds -rd cell=$$cell -rd out=doc/pictures/$$cell.png -rd width=800 || exit 1; done

# our cells beside the kit's, from the committed Liberty (doc/results.md)
results: $(ONROW) separation
	$(STEP) $(PY) char/results.py --kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib --source "lib/onrow_hv_tt_3p3V_25C.lib at commit $$(git rev-parse --short HEAD)" --separation-source "the build of commit $$(git rev-parse --short HEAD)"

lint:
	$(STEP) cargo fmt --check && cargo clippy --release --locked --all-targets -- -D warnings

unit:
	$(STEP) cargo test --release --locked

# pytest of check/ places the flip-flop probe in rows and runs the kit's DRC on a row array
checks: cells char placement
	$(STEP) ($(TAPCHECK)) && $(PY) -m pytest -q -p no:cacheprovider check char study && $(SEPARATION)

# every cell's ties as the kit's LVS extracts them, against its CDL
tapcheck: cells
	$(STEP) $(TAPCHECK)

# the flip-flop probe in rows ended by hvtap, with no tap column
placement: cells
	$(STEP) $(ONROW) build --cells tests/cases/build --out build/probe hvstahlsdff_probe && $(PY) check/place_rows.py --lef build/lef/onrow_hv33.lef $(CELLS:%=build/lef/%.lef) build/probe/lef/hvstahlsdff_probe.lef --verilog tests/cases/placement/placement_rows.v --top placement_rows --rows 3 --utilisation 0.88 --work build/placement

# three rows of every cell beside hvtap through the kit's DRC and the TGO.a and NW.e1 edge measure
rowarray: cells
	$(STEP) $(PY) check/rowarray.py

# the critical pairs of hvstahl apart in its drawn diffusion, the table for doc/results.md
separation: cells
	$(STEP) $(SEPARATION)

signoff: cells char
	$(STEP) signoff run signoff/onrow.toml

test: lint unit checks signoff

# the routing probes through the kit's DRC and LVS, apart from CI's whole run
probes: $(ONROW)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(STEP) $(ONROW) build --out build/probe hvtap && $(ONROW) build --cells tests/cases/build --out build/probe $(PROBES) && signoff run signoff/probes.toml --only drc,lvs

# a score of the router on seeded random orders of split gates, not a gate of CI
route-score:
	$(STEP) taskset -c 0 cargo run --release --locked --example route_score | tail -1

# the saturation currents behind the count of contacts and the stack figures (doc/template.md, doc/cells.md)
on-current:
	@mkdir -p build/bench
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|g' bench/on_current.sp > build/bench/on_current.sp
	cd build/bench && taskset -c 0 ngspice -b on_current.sp 2>&1 | grep -E '^(-i\(vdn2?\)|i\(vdp2?\))'

# a developer's copy of the locked files; CI compares, never copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
