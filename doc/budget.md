# CI budget

CI must end within 60 minutes on a two-core machine. The times below were measured by running `.ci/run` on a fresh clone of commit 8d35682 with an empty HOME and an empty cargo home, pinned to two cores with `taskset -c 0,1` (`nproc` reported 2), on a machine with 8 cores and 24 GiB. Each figure is the step's own line in the CI output (`step NAME: N s`), except the last, which is the wall time of the whole script, timed around it.

| step | what it runs | measured | target |
|---|---|---|---|
| crate build and unit tests | `cargo test --release`, with the crates fetched | 100 s | 4 min |
| cells | `onrow build` of hvinv_1, hvtap, hvfill_1 | under 1 s | 2 min (with extraction) |
| own checks | tap check (one kit LVS run) and the check tests (three more kit LVS runs) | 32 s | 6 min (with the CI part of the studies) |
| signoff run | every check and the one fault | 72 s | 20 min |
| characterisation | not built yet | none | 18 min |
| block flow | not built yet | none | 6 min |
| whole `make test` | | 204 s | 56 min |
| whole `.ci/run` | with the pytest install | 205 s | 60 min |

The signoff run's largest parts were the fault (46 s, a release rebuild in a copy and the kit's DRC), abutment (25 s) and drc (24 s). The characterisation and the studies have no measured time yet, so their rows stay as targets. The first timed run of an extracted cell at ss has its own row in `signoff/pending`.
