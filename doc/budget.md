# CI budget

CI must end within 60 minutes on a two-core machine. The times below were measured by running `.ci/run` on a fresh clone of commit 9bf2d77 with an empty HOME and an empty cargo home, pinned to two cores with `taskset -c 6,7`, on a machine with 8 cores and 24 GiB, while little else ran on the other cores. Each figure is the step's own line in the CI output (`step NAME: N s`), except the last, which is the script's own count of `make test` (`ci: N s`).

| step | what it runs | measured | target |
|---|---|---|---|
| lint | `cargo fmt --check` and `cargo clippy --release --all-targets`, with the crates fetched | 55 s | 5 min (with the unit tests) |
| crate build and unit tests | `cargo test --release` | 230 s | 5 min (with lint) |
| cells | `onrow build` of hvinv_1, hvxor2, hvstahl, hvtap, hvfill_1 | 6 s | 1 min (with extraction) |
| extraction | `signoff extract` of every cell | 3 s | 1 min (with the cells) |
| characterisation | `char/characterise.py` at tt and ss, two workers, and the Verilog models | 2305 s | 41 min |
| placement | `onrow build` of the flip-flop probe and its OpenROAD placement in rows with no tap column | 15 s | 4 min (with the own checks) |
| own checks | tap check of every cell, the Python tests of check/, char/ and study/ (with the row array through the kit's DRC), and the separation check of hvstahl | 188 s | 4 min (with the placement) |
| signoff run | every check, the modes bench, the setup bench and four faults | 329 s | 8 min |
| block flow | not built yet | none | none left |
| whole `make test` | with pytest already installed | 3131 s | 60 min |

Characterisation grew from 1300 s at 76973a9 to 2305 s, because hvstahl's setup is now searched at four loads (Characterisation, Setup and hold). The targets above sum to 59 minutes and leave no room for the block flow's 6 minutes, so the step must become cheaper before the block lands (pending as todo:budget:block_flow). The signoff run took 329 s, 180 s of it the four faults, each a rebuild in a copy, and 102 s the spec rows of both benches.

The times spread from run to run on the 8-core machine of these runs. Earlier runs of the whole `make test` took 2075 s (76973a9), 2013 s (2326cc5), 2138 s (a98fd4f) and 1671 s (0be2272), with characterisation from 1102 s to 1483 s. Before the clean CI run, `taskset -c 2,3 make char` of this characteriser took 2451 s and 2344 s in the working tree of commit 0af451c, while other runs used the machine's other cores.

## Characterisation

One table point of hvxor2 at ss was timed on its extracted netlist before the table size was fixed, and again on the decks that `make char` wrote at commit 8e81e26, run with `taskset -c 4 ngspice -n -b` on one core. The figures below are from the second timing:

| table point (slew, load) | transient | time |
|---|---|---|
| 0.02 ns, 1 fF | 24.0 ns, eleven edges | 3.1 s |
| 0.4 ns, 40 fF | 56.7 ns | 2.6 s |
| 3 ns, 0.3 pF | 276 ns | 9.8 s |

hvinv_1 at the same corner took 0.45 s and 0.73 s at the first and last point. A whole 5 × 5 characterisation of both cells at both corners is 100 transients and 4 DC runs, 105 s on two cores in CI. The heaviest points are long because each edge's window grows by 60 ns per pF of load, so that the output settles within 2 % before the next edge.

The tables stay 5 × 5. The measured time would allow 7 × 7 for these two cells (about twice as long), but the latch and the flip-flop have more arcs, longer transients and setup and hold searches on top, and the review of the plan put their full 7 × 7 characterisation at 30 to 80 minutes on two cores. One grid serves every cell, so the size is fixed for all of them now and revisited with the first timed run of hvstahl.

hvstahl was then timed at ss on its extracted netlist (`make cells && signoff extract signoff/onrow.toml hvstahl`) with `taskset -c 3 $PYTHON_EXE char/characterise.py --cell hvstahl --corner ss --jobs 1 --one point 2 2` and `... --one search 1 1`, at commit 3783419 with uncommitted changes, on one core while other work ran on the machine's other cores:

| run | what | time |
|---|---|---|
| DC | two operating points, of 6 and of 20 copies of the cell | 7.9 s |
| table point (slew 0.4 ns, load 0.04 pF) | one transient of 24 copies, 32 edges measured | 26.6 s |
| setup and hold search (data and CK slews 0.4 ns) | 11 ngspice runs: the bracket's 40 trials, then 10 halvings of up to 20 trials | 48.6 s |

Each corner takes two DC runs, 25 table points and 9 searches of hvstahl. `taskset -c 4,5 make char` at the same commit took 1358 s for its characterisation step on two workers, and 1368 s in all with the cells and their extraction. The 18 searches ended after 485 s, and the table points of the three logic cells took the rest, hvstahl's at 26 to 41 s each (the slowest at slew 3 ns). That is 4.6 minutes past the 18-minute target. The whole CI runs of 2326cc5 (the table at the top) and a98fd4f then took 1333 s and 1483 s for the step and 2013 s and 2138 s for `make test`, inside the hour, and the step's target was raised to 26 minutes.

An earlier form of the table point, one copy of the cell walking from change to change, took 840 s for the same step, but its opening edges of CK came out 9 to 11 % faster than signoff's arcs check measures them from their operating points (Characterisation, Runs of the latch). What would bring the step back under 18 minutes is the setup and hold searches, about 970 core-seconds: fewer halvings (each is a tenth of a search) or a smaller constraint grid. With hvstahl timed, the delay tables stay 5 × 5: 7 × 7 would double the table points' share of about 1750 core-seconds.

The setup's load index added three setup searches to every pair of slews. With `taskset -c 4 $PYTHON_EXE char/characterise.py --cell hvstahl --corner ss --jobs 1 --one search 1 1` (and `--corner tt` on core 5), at commit c381f15 with an earlier form of the characteriser of commit 0af451c uncommitted (the load index 0.001, 0.04 and 0.3 pF, without the band delay), one search at data and CK slews of 0.4 ns took:

| load (pF) | search | ss | tt |
|---|---|---|---|
| 0.001 | setup and hold, 20 races | 42.9 s | 47.3 s |
| 0.04 | setup, 10 races | 23.6 s | 29.2 s |
| 0.3 | setup, 10 races | 31.5 s | 37.2 s |

The setup bench runs one ngspice deck of 20 copies of the cell at each corner, 15.5 s of ngspice at tt and 15.3 s at ss on one core each (`signoff sim signoff/onrow.toml stahl_setup_load` at commit c381f15 with its 12 rows, before the shift-mode rows of one pin were added).

The separation check of hvstahl took 10.5 to 15.5 s on one core (most of it the kit's LVS of the wrapper that it then used), and `make separation` 10 s at 710448f on cores 0 and 1. On the cell itself `make separation` took 10 s at 76973a9 on four cores (in `make results`). The modes bench takes about 10 s a corner in `signoff sim` on one core.

`make probes` is not part of CI. It builds the six routing probes and runs the kit's DRC and LVS on them in 33 s on four cores (`taskset -c 0-3 make probes`, commit 76973a9). Before the flip-flop probe built, it built five probes and ran the kit's DRC and LVS on them in 41 s on two cores with the synthesiser built (`taskset -c 6,7 make probes`, commit 9d8ae63), and in 33 s at 3783419 with other work on the machine (`taskset -c 0,1 make probes`, with uncommitted changes of the characteriser only); with four probes it took 19 to 24 s (`taskset -c 4,5 make probes`, commit 5dd4995). `make pictures` (13 to 15 s with the synthesiser built) and `make results` (1 s) are not part of CI either.
