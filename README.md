# nicktrim

nicktrim sizes synchronous charge discriminators on IHP SG13G2 with the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos, rppd resistors and cap_cmim capacitors. It is proved on one block, a discriminator sub-path for scintillator pad readout. The sub-path integrates a differential input for 25 ns in a fully differential active-RC integrator, a latched comparator decides just before the window closes, and a sign plus 6-bit R-2R DAC on a floating reference (5 mV LSB) sets the threshold.

The first cells are the integrator's OTA, a fully differential two-stage Miller amplifier with continuous common-mode feedback (doc/ota.md), and the integrator that closes it with input resistors, feedback capacitors and reset switches (doc/integrator.md). The sizes are in design/sizes.tcl and each cell's circuit in design/topology/. The netlist writer turns them into cells/*.spice, and layout/ota.tcl draws the OTA in Magic from the same files. nicktrim's gm/ID tables are described in doc/tables.md.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the gm/ID tables (build/tables/), the netlists (build/cells/) and layouts (build/gds/) from source on the default specification |
| `make test` | runs the unit tests, then `signoff run signoff/subpath.toml`, then prints signoff/pending |
| `make cells` | copies freshly written netlists over the committed cells/*.spice |
| `make tables` | runs `nicktrim tables` for every corner of the specification (doc/tables.md) |
| `make bench-tables` | rebuilds the tables of all corners and prints their wall and CPU time |
| `tclsh bin/nicktrim tables --corner tt` | builds the tables of one corner |

`make test` is what CI runs, through .ci/run.

## Tools

The project needs Tcl 8.6 with tcllib, GNU make, ngspice 45, Magic 8.3, KLayout with its Python module ($PYTHON_EXE), netgen, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command. `signoff run` judges DRC, LVS, extraction and every row of the specification at every corner on the extracted netlists. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending, which lists every figure, cell and view of the specification that is not built or met yet.

## Layout of the repository

| folder | contents |
| --- | --- |
| bin/, nicktrim/ | the tool: sizes reader, netlist writer, ngspice runner, gm/ID tables and their lookup |
| design/ | sizes.tcl, and topology/ with one circuit a cell |
| cells/ | generated SPICE netlists, compared by signoff with a fresh build |
| layout/ | Magic Tcl generators and the KLayout fix-up |
| benches/ | ngspice decks that signoff runs on the extracted netlists (ota_ac, loop) |
| signoff/ | subpath.toml, the locked specification subpath.limits.toml, pending |
| tests/ | tcltest suites, tests/cases for our own inputs, tests/faults for the planted faults, tests/misses for known failing cases |
| doc/ | design notes, design review table, time budget |
