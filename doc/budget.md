# Time budget

The budget is kept in CPU-minutes for a two-core machine (architecture, Budget). These figures were measured on a clean clone of commit 39d53df on this 8-core machine, then once more with `make test` held to two cores by `taskset -c 0,1`. The OTA has no layout in this commit, so DRC, LVS and extraction are not run and the ota_ac bench runs only on the schematic.

| step | wall time | CPU time |
| --- | --- | --- |
| `make` from a clean build/ (netlists only) | 0.04 s | 0.04 s |
| unit tests (`tclsh tests/all.tcl`, 42 cases, two ngspice runs) | 0.5 s | 0.5 s |
| `signoff run signoff/subpath.toml` (lock, rebuilt, spec with ota_ac on the schematic at three corners) | 1.2 s | 2.3 s |
| `make test` on two cores | 1.9 s | 2.3 s |
| `.ci/run` on a clean clone, with apt-get | 5.6 s | 6.1 s |

The plan's figures for the steps still to come (tables 4, sizing and layouts 3, verify 6, DRC, LVS and extraction 8, benches 15, trim 30 and faults 12 CPU-minutes) stand until those steps exist.
