# CI stage times

## 1 Run

The stage times below were measured by one run of `.ci/run` on a clean clone of commit 51f3e75, with an empty HOME and the run held to two cores by `taskset -c 0,1`. The clone started with no build folder and no Cargo cache, so the first stage includes fetching and compiling every crate.

The stages and their times are given in the following table, as `make check` printed them.

| Stage | Seconds | Budget (min) | Contents |
|---|---|---|---|
| cargo-test | 161.2 | 6 | fetch and compile the workspace in release, run every Rust test |
| draw | 0.3 | 1 | `bedge draw --all`, one cell in 0.03 s |
| bench-xor3 | 37.6 | 6 | the schematic bench of be_xor3_1 at both CI corners and its 28 cases |
| signoff-central | 47.2 | 4 | `signoff run signoff/central.toml` |
| test-plan | 0.3 | 6 | every planned item built or listed |
| total | 246.6 | 56 | |

The budget column is that of the plan, section 10. Stages that do not exist yet (characterisation, the blocks, the abutment test against every kit cell and the studies) take no time in this run.
