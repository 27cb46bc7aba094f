# CI budget

CI must end within 60 minutes on a two-core machine. The times below were measured by running `.ci/run` on a fresh clone of commit e72a1fd with an empty HOME and an empty cargo home, pinned to two cores with `taskset -c 0,1` (`nproc` reported 2), on a machine with 8 cores and 24 GiB. Each figure is the step's own line in the CI output (`step NAME: N s`).

| step | what it runs | measured | target |
|---|---|---|---|
| crate build and unit tests | `cargo test --release`, with the crates fetched | 117 s | 4 min |
| cells | `onrow build` of hvinv_1, hvtap, hvfill_1 | 1 s | 2 min (with extraction) |
| own checks | tap check (one kit LVS run) and the check tests (two more kit LVS runs) | 26 s | 6 min (with the CI part of the studies) |
| signoff run | every check and the one fault | 89 s | 20 min |
| characterisation | not built yet | none | 18 min |
| block flow | not built yet | none | 6 min |
| whole `make test` | | 234 s | 56 min |

The signoff run's largest parts were the fault (54 s, a release rebuild in a copy and the kit's DRC), abutment (34 s) and drc (28 s). The characterisation and the studies have no measured time yet, so their budget rows stay as targets; `todo:budget:characterisation` in `signoff/pending` holds the first timed run of an extracted cell at ss.
