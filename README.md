# onrow

onrow is a cell-layout synthesiser for upset-hardened 3.3 V standard-cell rows on IHP SG13G2. It takes a transistor netlist of the kit's thick-oxide devices (`sg13_hv_nmos`, `sg13_hv_pmos`, with `ntap1` and `ptap1` ties), the row template and the rule values of the kit's KLayout DRC deck, and writes GDS, LEF, CDL and a switch-level Verilog model of each cell. A characteriser in Python drives ngspice on the extracted cells and writes the Liberty files and the library's Verilog models. The library exists to carry PRBS, serialiser and deserialiser logic whose flip-flops tolerate single-event upsets and still test out on a production scan flow. The central cell, the scan-test-aware hardened latch hvstahl, is built with its critical pairs kept apart in its layout and measured by our own separation check (`doc/stahl.md`). Its scan flip-flop comes later.

## Set-up on a fresh machine

The kits must lie in `$PDK_ROOT` and `$PYTHON_EXE` must be a Python with the `klayout` module. Rust comes from rustup (set `RUSTUP_HOME` when HOME is empty).

    make          # builds every cell into build/
    make test     # format and lint checks, unit tests, characterisation, our own checks and signoff run signoff/onrow.toml

`.ci/run` installs what the tests use and runs `make test`, then prints `signoff/pending`.

## Sign-off

The project needs the installed command `signoff`. `make test` runs `signoff run signoff/onrow.toml` whole, and only a run whose last line is SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt and faults pass for every cell, spec passes but for two rows of hvstahl's setup bench (`doc/stahl.md`, Setup bench), and routed is open until the first block exists. Every open item and every part of the plan not built yet has a row in `signoff/pending`, which CI prints.

## Cells

| cell | function | width (sites) | area (um2) | LEF class |
|---|---|---|---|---|
| hvinv_1 | Y = !A | 3 | 9.072 | CORE |
| hvxor2 | X = A ^ B | 13 | 39.312 | CORE |
| hvstahl | scan-test-aware hardened latch, Q0 = D0 and Q1 = D1 while CK = 0 | 54 | 163.296 | CORE |
| hvtap | one `ntap1`, one `ptap1` beside its rail stripes, and the row's end cell | 3 | 9.072 | CORE WELLTAP |
| hvfill_1 | empty site | 1 | 3.024 | CORE SPACER |

Areas are the `area_um2` figures of `signoff run signoff/onrow.toml` in a run of `.ci/run` on a clean clone of commit 76973a9 (hvstahl printed as 163.3). The site `onrow_hv33` is 0.48 um by 6.30 um.

hvfill_1 comes before the other cells, drawn with the template as its empty site. A placed row with a one-site gap breaks NW.b and TGO.e and leaves an NWell island with no tap, so every block needs the one-site filler from the start.

## Synthesis

`onrow build [--out DIR] [--cells DIR] CELL...` runs these stages for each cell, each a module of the crate. The module `build` holds the pipeline, which the command and the tests share.

The modules below the stages hold what every stage reads. Each module imports only modules above it in this list, and `tests/modules.rs` checks that order on the sources.

| module | holds |
|---|---|
| `error` | the error type |
| `units` | SPICE numbers as whole nanometres, and nanometres written in micrometres |
| `kit` | PDK_ROOT, the rail names and the kit's device models |
| `rules` | the rule reader |
| `limits` | the device limits of the kit's PyCells, checked against Gat.a3 and Gat.a4 |
| `template` | the row template |
| `design_rules` | the rule values that every stage uses, with via landings, usable tracks and contact rows |
| `netlist` | the first stage |
| `pairs` | the critical-pair reader |
| `place`, `route`, `compact`, `write` | the other stages, in pipeline order |
| `build` | the pipeline |

The stages run in this order.

1. `rules` reads the kit's DRC JSON, decks and layer table at run time. A value typed into the extra deck's message or written in its code must equal the JSON value. `onrow rules` prints each value with the file and line it came from, and the device limits below.
2. `template` reads `templates/hv33.toml` and checks it against the rules (see `doc/template.md`). Every cell carries a `ptap1` stripe under its VSS rail and an `ntap1` stripe under its VDD rail, across its width, so that a block needs no tap column and hvtap only ends the rows.
3. `netlist` reads `cells/NAME.sp` and the port directions of its `*.PININFO` line, matches the rails VDD and VSS without regard to case as the kit's LVS does, checks the device models against the kit's model files, lengths, widths and finger counts against the limits of the kit's PyCells, the bodies against the rails and tie sizes against the rules and the template, and folds wide devices into the fewest equal fingers on the grid that fit the strip, taking up to three more fingers where the fewest do not split the width equally.
4. `pairs` reads `cells/NAME.pairs` where the cell has one: two nets and a least distance of their drawn diffusion in um a line. An unknown net, a supply net, a net with no source or drain, a separation that is not a positive number of um, a pair given twice in either order and the source and drain of one device are each an error with file and line. `doc/stahl.md` gives hvstahl's pairs and how they are kept.
5. `place` pairs n and p fingers and orders them into chains of shared diffusion, with the contacts and Metal1 by which each source/drain is reached, then improves the order by a seeded local search of fixed length that keeps the largest crossing count low against the free tracks of each boundary. The search runs from two starts, the greedy chaining of most shared diffusion and a chaining along the signal flow from the inputs to the outputs, and gives both placements, the one of lower cost first. Ties that a netlist lists go into one column at the cell's right end. A cell with critical pairs has their shortfall as the first part of the cost, and a third start with one half of the pairs' nets on each side.
6. `route` connects the nets over Metal1 tracks and Metal2 columns by negotiated congestion (PathFinder), bounded by counts, reaches each source/drain at one track so that the rest of its strip stays free, and gives each port a pin on a gap track with a column free of other nets' Metal2. Where that fails it tries again with Metal2 along the tracks as well, which the LEF shows as OBS (or in the pin of a port's net); where both tries fail on the first placement, the second placement is routed.
7. `compact` solves the column positions from the left edge as a longest path over rule constraints, puts every column with Metal2 on a whole site, runs pins to minimum spacing, widens Metal1 and Activ pieces to their minimum areas, and rounds the width up to whole sites. Every cell is then checked for latch-up reach (LU.a, LU.b) from its own ties, its rail stripes among them. Critical pairs are kept apart by widening the diffusion breaks between them, and measured on the drawn extents.
8. `write` writes GDS (gds21), LEF (lef21) and the site LEF, CDL from the netlist with the two rail ties added at the compacted width and the MOS bodies on the nets behind them, and a Verilog model from a switch-level evaluation of the netlist into `build/verilog/` (the library's Verilog views are the models written from the Liberty files). A LEF pin holds all Metal1, Via1 and Metal2 of its net, with ANTENNAGATEAREA and ANTENNADIFFAREA measured on the drawn gates and diffusion. The areas carry no ANTENNAMODEL, because the kit's antenna deck takes every gate alike (GatPoly over Activ, with no term for ThickGateOx) and its technology LEF defines only OXIDE1. A cell that the evaluation cannot model, such as a latch, is built with a note and no Verilog model.

`onrow build` prints each cell's size, its columns, its crossing count with the free tracks of that boundary, the Metal1 tracks that the routes use at their busiest boundary, and the horizontal Metal2 tracks used with the block Metal2 tracks that they cut. `doc/routing.md` gives the rules of placement and routing.

A cell netlist is one `.subckt` with a `*.PININFO` line in the kit's CDL form (`*.PININFO A:I Y:O VDD:P VSS:G`), `M` or `X` lines of `sg13_hv_nmos` and `sg13_hv_pmos` (w, l, ng, m) and `X` lines of `ntap1` and `ptap1` (w, l). The kit's thin-oxide devices (`sg13_lv_nmos`, `sg13_lv_pmos`) are refused by name, and the message names the thick-oxide devices that the row template takes. `doc/template.md` gives the limits.

## Characterisation

`make char` runs `signoff extract` on every cell and `char/characterise.py` on the extracted netlists at the two corners of `signoff/onrow.limits.toml` (tt at 3.3 V and 25 C, ss at 3.0 V and 125 C). It writes `build/lib/onrow_hv_tt_3p3V_25C.lib` and `build/lib/onrow_hv_ss_3p0V_125C.lib`, with 5 × 5 delay, transition and energy tables, pin capacitances and the leakage of every input state, for every logic cell, setup tables indexed by the two slews and the load of the latch's output and hold tables by the two slews for hvstahl, and area and power pins for hvtap and hvfill_1. `char/verilog.py` writes a Verilog model of every cell into `build/models/` from the tt file, each specify delay taken from a named table entry. `make views` copies the Liberty files into `lib/` and the models into `verilog/`, which signoff compares with the rebuilt ones. `doc/characterisation.md` gives the method, `doc/cells.md` the cells' topologies and sizes, and `doc/results.md` (`make results`) our cells beside the kit's.

The runs are shared by as many workers as `nproc` gives, each with its own run folder and core, and each ngspice run uses one thread.

`make pictures` draws every cell into `doc/pictures/` with a KLayout script.

## Routing probes

`make probes` builds the probes of `tests/cases/build` (an XOR, a 36-transistor STAHL latch, a static two-input multiplexer, a two-stage buffer, two STAHL latches that share their clock and enable, and the plan's hvstahlsdff topology) into `build/probe` and runs `signoff run signoff/probes.toml --only drc,lvs`. It is not part of CI's whole run. `doc/template.md` gives their figures.

## Own checks

`make checks` runs these, each with its own tests in `check/`.

| check | what it does |
|---|---|
| `check/tapcheck.py` | runs the kit's KLayout LVS on every cell, requires a clean comparison, and compares the `ntap1` and `ptap1` of the cell's CDL with the extracted ones in area and perimeter, after combining parallel ties on both sides as the kit's deck does (hvtap's own ties and its rail stripes); signoff treats ties as wires, so this check is ours |
| `check/separation.py` | measures hvstahl's critical pairs on its drawn diffusion, through the kit's LVS of the built cell (`doc/stahl.md`) |
| `check/rowarray.py` | three rows of every cell in both flips, with hvtap beside every cell and at both ends of every row, through the kit's DRC with both decks and without density, with TGO.a and NW.e1 measured at the free edges (run by its test) |
| `check/place_rows.py` | OpenROAD places two flip-flop probes, two hvstahl and some hvinv_1 and hvxor2 in flipped rows ended by hvtap with no tap column, and `check_placement` must pass (`make placement`) |

## Folders

| folder | holds |
|---|---|
| `src/` | the Rust synthesiser |
| `cells/` | netlists and critical pairs |
| `templates/` | the row template |
| `check/` | our own checks (tap, critical-pair separation) and their tests |
| `char/` | the characteriser, the Liberty reader and the Verilog writer, with their tests |
| `bench/` | SPICE benches behind figures in the docs |
| `study/` | signoff benches of hvstahl (its modes, its setup with loaded outputs) and their tests |
| `signoff/` | configuration, locked limits, pending list |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, equal to the built ones (`make views`) |
| `tests/` | `cases/` (our own inputs), `faults/` (planted bugs as patches) |
| `doc/` | template, cells, routing, characterisation, results, design review, budget and pictures |

`make lock` copies the locked files in for a developer; CI only compares them.
