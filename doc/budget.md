# CI budget

CI must end within 60 minutes on a two-core machine. The times below were measured by running `.ci/run` on a fresh clone of commit 6def9e0 with an empty HOME and an empty cargo home, pinned to two cores with `taskset -c 0,1` (`nproc` reported 2), on a machine with 8 cores and 24 GiB. Each figure is the step's own line in the CI output (`step NAME: N s`), except the last, which is the wall time of the whole script, timed around it.

| step | what it runs | measured | target |
|---|---|---|---|
| lint | `cargo fmt --check` and `cargo clippy --release --all-targets`, with the crates fetched | 36 s | 4 min (with the unit tests) |
| crate build and unit tests | `cargo test --release` | 85 s | 4 min (with lint) |
| cells | `onrow build` of hvinv_1, hvtap, hvfill_1 | under 1 s | 2 min (with extraction) |
| own checks | tap check (one kit LVS run) and the check tests (three more kit LVS runs) | 26 s | 6 min (with the CI part of the studies) |
| signoff run | every check and the one fault | 61 s | 20 min |
| characterisation | not built yet | none | 18 min |
| block flow | not built yet | none | 6 min |
| whole `make test` | | 208 s | 56 min |
| whole `.ci/run` | with the pytest install | 209 s | 60 min |

The signoff run's largest parts were the fault (37 s, a release rebuild in a copy and the kit's DRC), abutment (23 s) and drc (22 s). The characterisation and the studies have no measured time yet, so their rows stay as targets. The first timed run of an extracted cell at ss has its own row in `signoff/pending`.
