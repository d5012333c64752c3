# opgate-wakeup-bench

opgate-wakeup-bench characterises sky130_fd_sc_hd cells for power-gated logic. For every input state of a cell it sweeps the leakage drawn from the virtual supply with ngspice, fits it as a polynomial in the rail voltage, and writes Liberty that OpenSTA and Yosys read. Later steps use these fits to predict the wakeup time and energy of a header-gated cluster with the method of "A Polynomial Based Approach to Wakeup Time and Energy Estimation in Power-Gated Logic Clusters" (Tovinakere, Sentieys, Derrien), sections 2 and 3, and check the prediction against direct ngspice runs.

The leakage method, its decks and where it departs from the plan are in [doc/method.md](doc/method.md), and the NLDM timing method in [doc/timing.md](doc/timing.md). The findings of the design review and what covers each are in [doc/design_review.rst](doc/design_review.rst).

## Set-up

The machine image provides ngspice 45 with libngspice in /usr/local, Yosys, OpenSTA (`sta`), the sky130A kit under `$PDK_ROOT` (default /opt/pdk) and `signoff`. The libraries are Debian packages:

```
apt-get install cmake ninja-build ccache pkg-config libeigen3-dev libgtest-dev nlohmann-json3-dev libtomlplusplus-dev libcli11-dev libssl-dev python3-matplotlib
```

Make builds the binary, `build/cmake/opgate`, before any step that runs it (`make binary` builds it alone), and each command below can also be run from it by hand. A fresh clone starts with empty caches, so its first runs cost the most. The review of issue 24 measured these cold costs:

| first run | cost |
|---|---|
| `make lib` on one core from an empty cache | 27 min 14 s, of which the binary took 259 s, a2111oi_1's characterisation 526 s and fa_1's timing 1065 s |
| a whole-cluster bench (`make cluster`, `make r1`, `make wakeup`, `make paths`) | about 2.3 GB for each worker, so `make paths` at JOBS=2 needs about 5 GB |
| `make paths-report` | builds the extracted library (the six cells extracted, characterised and timed in the extracted view) and runs a second paths bench on it, beside the plain one |

Characterise the six cells of the specification (a2111oi_1, ebufn_4, fa_1, mux2i_2, nor3b_4, xnor2_1) at tt and write `build/lib/tt/opgate_tt.lib` with the cells that pass. At tt the kit comparison leaves out all but fa_1 and mux2i_2 (see `reports/kit_leakage_tt.md`):

```
make lib
```

It ends with one line that names the library, the cells written and each cell left out with the rule that left it out, here:

```
make lib: build/lib/tt/opgate_tt.lib, 2 cells written (fa_1, mux2i_2), 4 left out (a2111oi_1: failed states and kit leakage median above 40%; ebufn_4: kit leakage median above 40%; nor3b_4: kit leakage median above 40%; xnor2_1: kit leakage median above 40%)
```

Make runs at most `JOBS` ngspice workers at once (2 unless given), so `make lib JOBS=8` uses eight cores without `-j`. Make runs up to `JOBS` steps side by side and gives each `--jobs JOBS`, so the limit is kept by slots: make passes `OPGATE_WORKER_LIMIT=JOBS` and `OPGATE_WORKER_SLOTS=build/workers` to every process it starts, and opgate locks one of the files `slot.0` to `slot.JOBS-1` there with `flock` before it forks a worker and lets it go once the worker is reaped. Every step's workers and those of the unit tests under `ctest -j` count alike. A worker that finds every slot taken waits, and its start line says for how long (`ngspice worker 4711 started after 3.2 s waiting for a slot`). The kernel drops a slot whose process dies, however it ends. `make release-check` gives signoff's runs `RELEASE_JOBS` slots, and opgate run by hand without the two variables keeps to its own `--jobs`. A limit that is not a whole number from 1 to 64, or a slot folder that cannot be made or opened, stops the run with a message naming the variable. Each step prints a line on stderr as it starts and as it ends, with its wall time and the pid of its ngspice worker.

### Cost of a CI run

`.ci/run` on a clean clone with an empty HOME, pinned to two cores, has taken:

| commit | whole run | binary | unit tests | make test | cluster sign-off | timed paths | other sign-offs |
|---|---|---|---|---|---|---|---|
| 3061daa | | 51 s | 89 s | | | | |
| 11e8fde | | 76 s | 95 s | | | | |
| 3db9b98 (switches and wakeup) | 2673 s | 91 s (43 units) | 126 s | 1434 s | 966 s | | library 77 s, extracted 10 s, switches 137 s, wakeup 44 s |
| a6cc6cf (timed paths) | 2649 s | 83 s (48 units) | 217 s | 1330 s | 920 s | 241 s | library 70 s, extracted 9 s, switches 42 s, wakeup 32 s |
| eee3068 | 2472 s | 84 s (48 units) | 432 s | 1446 s | 746 s | 165 s | library 53 s, extracted 7 s, switches 28 s, wakeup 25 s |
| 3c30239 (this repair; quiet machine) | 2611 s | 87 s (48 units) | 569 s | 1545 s | 624 s | 264 s | library 75 s, extracted 11 s, switches 52 s, wakeup 37 s |
| eee3068 again, on the machine of the two runs below, 2026-12-22 (make test beside the run at c09e3e8, the sign-offs alone) | 3308 s | 108 s (48 units) | 568 s | 1905 s | 1032 s | 226 s | library 64 s, extracted 8 s, switches 37 s, wakeup 33 s |
| c09e3e8 (beside the run of eee3068 above, on two other cores) | 2747 s | 113 s (48 units) | 616 s | 1656 s | 662 s | 264 s | library 79 s, extracted 13 s, switches 37 s, wakeup 30 s |
| 2ca67d1 (quiet machine) | 2654 s | 97 s (48 units) | 544 s | 1530 s | 676 s | 280 s | library 73 s, extracted 9 s, switches 41 s, wakeup 42 s |

The unit-test column is the build and run of `opgate_tests` at 3061daa and 11e8fde and the run alone after that. From 3c30239 on, `make test` makes the extracted library in the background beside the unit tests, so their build (248, 269 and 251 s) and run share the two cores with it. The goal of under 40 minutes is not met on this machine (`weak:ci:wall_time`). fa_1's NLDM tables took 187 s of wall time at a6cc6cf and 352 s at e4cff22, which adds the check at the centre of every grid cell (mux2i_2 41 s and 116 s). The compile is slower than the goal of 60 s (`weak:build:compile_time`).

The binary is built with Ninja at `-Og -g1`, because its own time is spent in parsing and bookkeeping while ngspice does the work. Objects go through ccache, whose folder is `build/ccache` in the tree, with paths taken relative to the tree and the build folder left out of the hash. A copy of the built tree in another folder, which signoff makes for each fault, therefore compiles only the units that differ, and the progress line of the build says how many units were compiled and how many came from ccache.

Run every test (unit tests, the mapping of a small design onto the written library, the command-line cases in `tests/cli/`, the report and pending-list cases, a fault copy of the built tree, a `make lib JOBS=2` in another copy whose workers alive at once are counted, the leakage replay, and the extracted library with its replay and the two library sets side by side):

```
make test
```

It first checks that ngspice, magic, yosys, sta and the sky130A kit are there, and stops at once naming any that is missing. It then runs `make lib` and every part in a make of its own, so a failed part does not stop the parts after it. The extracted library is made in the background from after `make extract` on, beside the other parts, and the last part (`extracted-tests`) waits for it and prints its output; the worker slots keep the two makes together to `JOBS` ngspice workers. The last line counts `make lib` and the parts, as in `test: 10 passed, 0 failed`, and a line before it names the parts that failed.

`.ci/run` installs the packages, runs `make test`, checks `signoff/pending` with `scripts/check_pending.py`, then runs `signoff run` on every configuration in `signoff/` (today `cluster.toml`, `opgate.toml` and `opgate_extracted.toml`) and prints the time of each part.

## Sign-off

The project needs `signoff`, the sign-off command of the machine image. `signoff run signoff/opgate.toml` re-simulates the written library and judges the figures that `opgate bench leakage` prints against the locked limits in `signoff/opgate.limits.toml`. `signoff run signoff/opgate_extracted.toml` does the same for the extracted library under `parasitics = "c"`, with the same locked limits and the 10% reference median. `signoff run signoff/cluster.toml` judges what `opgate bench cluster` prints against `signoff/cluster.limits.toml`. `signoff run signoff/switches.toml` judges r1 and its drop from `opgate bench switches` against `signoff/switches.limits.toml`, and `signoff run signoff/wakeup.toml` the wakeup time and energy of `opgate bench wakeup` against `signoff/wakeup.limits.toml`. `make release-check` runs their release configurations, `signoff/release/switches.toml` and `signoff/release/wakeup.toml`, with all 16 switches and the three fixed vectors. `signoff run signoff/paths.toml` judges the worst path delay error of `opgate bench paths` against `signoff/paths.limits.toml`. The limits files are locked, one for each part of the specification (cluster, switches, wakeup, paths and regress besides the library), and a configuration comes with its part. Each configuration carries the scope in its name (`cluster-ci`, `switches-release`). CI runs every configuration in `signoff/` and none under `signoff/release/`. The `minutes` of the four bench configurations that CI runs add up to 60 (cluster 25, paths 15, switches 10, wakeup 10). Only a last line of `SIGNOFF PASS` is signed off. Items not built yet or not met are listed in `signoff/pending`, which CI prints. `scripts/check_pending.py` fails CI when a row there names an accuracy check (signoff's `arcs` and `reference`, and the rows leakage_fit, kit_leakage_median, cluster_leakage, r1, timed_paths and baseline_drift), because such a gate must pass, or its cell, arc or corner must be left out under `left_out:`.

## Commands

| command | what it does |
|---|---|
| `opgate extract CELL...`, `make extract` | extracts each cell from the kit's layout with magic, checks its devices against the kit netlist and writes `build/extract/CELL.spice` (see [doc/extract.md](doc/extract.md)) |
| `opgate characterise CORNER CELL` | leakage sweeps at gmin and gmin/100, fits, unseen-point errors, the mechanism split at Vdd and pin capacitance, into `build/char/VIEW/CORNER/CELL.json` |
| `opgate timing CORNER CELL [--jobs N]` | NLDM delay and transition tables of every sensitised arc and max_capacitance of each output, each table checked against ngspice at the centre of every grid cell, with interval midpoints added where one misses, into `build/char/VIEW/CORNER/CELL.timing.json`; a cell that the leakage rules leave out is not simulated and its file says why |
| `opgate liberty CORNER CELL...` | leaves out cells that fail the leakage rules, have a table that still misses between grid points or, at tt, fail the kit timing median of the view (25% plain, 10% extracted), and publishes one set under `build/lib/SET/`: the merged `opgate_SET.lib`, its header, footer and cell fragments, `left_out.json` (cells written and left out, with each cell's rule), `kit_leakage.json` and `kit_timing.json` |
| `opgate bench leakage` | prints the figures of the leakage rows as `name = value` |
| `opgate cluster CORNER --netlist F --top T --vector a=0xA5,b=0x3C [--volts 0.9,1.35]` | logic evaluation, state census, load capacitance and summed leakage of a mapped netlist, at Vdd or at the given rail voltages (see [doc/cluster.md](doc/cluster.md)) |
| `opgate bench cluster [--netlist F --top T --vector V...] [--volts LIST] [--scope ci\|release] [--jobs N]`, `make cluster` | census, summed profile, direct DC run and replay, printing `leakage_error_pct`; without options mult8 for the three fixed vectors at the 44 unseen points (see [doc/cluster_direct.md](doc/cluster_direct.md)) |
| `opgate switches CORNER [--scope ci\|release] [--jobs N]`, `make switches` | refuses any switch of `designs/switches.toml` whose size, or the size with its length doubled, no model bin holds, then runs one DC sweep deck per device type and writes both IV curves, Rlin and Ioff of every switch of the scope into `build/char/CORNER/switches.json` with the scope; opgate takes the release scope (all 16) unless told otherwise, and make takes `SCOPE` |
| `opgate bench switches [--netlist F --top T --vector V...] [--scope ci\|release] [--jobs N]`, `make r1` | the switch table of every listed switch, then for each switch of the scope and each vector the modelled r1 and the cluster's operating point behind the switch at two tolerances, printing `r1_error_pct` and `drop_error_pct`; the CI scope is pfet_01v8 W = 4 um and pfet_01v8_hvt W = 1.5 um at a = 0xA5, b = 0x3C (see [doc/switches.md](doc/switches.md)) |
| `opgate bench wakeup [--netlist F --top T --vector V...] [--scope ci\|release] [--jobs N]`, `make wakeup` | for each switch of the scope and each vector, a transient of the discharged cluster as SLEEP falls, with Twu, Ewu and the peak inrush current, against the closed form; prints `twu_mean_error_pct` and `ewu_mean_error_pct` (see [doc/wakeup.md](doc/wakeup.md)) |
| `make wakeup-report` | `wakeup_tt.md` and its plot, in the folder of the bench's scope (see [Scope of a bench run](#scope-of-a-bench-run)): Twu and Ewu per switch and vector, the two error histograms beside the paper's averages, the misses, and VV(t) of one transient against the modelled exponential |
| `opgate bench paths [--netlist F --top T --pairs P] [--jobs N]`, `make paths` | for each vector pair of `designs/mult8/paths.toml` (or P), the one sensitised path from the toggling input to the named output, timed by OpenSTA with `sta/path.tcl` on the view's Liberty and by a transient of the whole cluster, both edges, stage by stage; prints `worst_error_pct` (see [doc/paths.md](doc/paths.md)) |
| `make paths-report` | `reports/paths_tt.md`: each pair's stages with their OpenSTA and transient delays in both views, the path errors, side-input excursions and the cost of each transient |
| `make release-check [RELEASE_JOBS=6]` | `signoff run signoff/release/switches.toml` and `signoff/release/wakeup.toml`, each followed by its report, then the timed paths of both views and their report, then the unit tests named `Release*` (the mid pair's step limit); the other parts have no release scope yet |
| `opgate check-leakage CORNER` | every `leakage_power` of the written Liberty against a fresh operating point |
| `make report`, `make kit-report`, `make timing-report` | `reports/leakage_tt.md`, `reports/kit_leakage_tt.md` and `reports/kit_timing_tt.md`, each kit report with its histogram, from the library set and the results of the cells that `left_out.json` names |
| `make views-report` | `reports/views_tt.md` and its plot: capacitance, delay and slew errors, leakage per state and the mult8 CL in both views (see [doc/views.md](doc/views.md)) |
| `make cluster-report` | `cluster_tt.md` and its plot, in the folder of the bench's scope: the figure, each vector's census and domain floor, CL against the kit and every unseen point |
| `make switches-report` | `switches_tt.md` and its plot, in the folder of the bench's scope: the switch table beside the paper's linear-region resistances, and r1 and the drop of each switch and vector from the model and the operating point, read from `build/char/tt/switches.json` and the `mult8_switches.json` of `make r1` |

Every command that runs or reads cell results takes `--view plain` (the default, the kit's SPICE netlists) or `--view extracted` (our own extraction, `build/extract/CELL.spice`), and make passes `VIEW` to each step (`make lib VIEW=extracted`). Results are kept apart by view, and a library set is named by its corner and view: `build/lib/tt/opgate_tt.lib` for the plain view and `build/lib/tt_extracted/opgate_tt_extracted.lib` for the extracted one. [doc/views.md](doc/views.md) describes the two views and what each leaves out.

A cell is named by its short name (`fa_1`) or the kit's full one (`sky130_fd_sc_hd__fa_1`). Before anything runs, the catalog is checked against the kit netlist's `.subckt` ports (names and order), and every function against the cell's input pins. A command that fails, or is stopped by SIGTERM or SIGINT, leaves the outputs of the previous run as they were, and its ngspice worker ends with it.

Every results file that a later step reads holds the SHA-256 of its own bytes in the member `content_sha256`, taken with those 64 digits written as zeros. These are `build/char/VIEW/CORNER/CELL.json` and `CELL.timing.json`, the JSON files of the library set, `build/char/CORNER/switches.json` and the bench results `build/cluster/VIEW/CORNER/mult8_leakage.json`, `mult8_switches.json`, `mult8_wakeup.json` and `mult8_paths.json`. Every reader, opgate and the report scripts alike, refuses a file that fails its checksum or cannot be parsed, names it, and renames it to `NAME.refused`, for example:

```
opgate: refused results build/char/plain/tt/fa_1.timing.json: it fails its checksum (edited or cut short). It was moved to fa_1.timing.json.refused; run make lib to make it again
```

Make goes by timestamps, so a bad file that is newer than its inputs would never be made again. Once moved aside it is missing, and the next `make lib` (or `make cluster`, `make r1` or `make wakeup` for a bench result) makes it again from the cache. We chose this over a check in the Makefile because make decides what is out of date before any recipe runs, and because the reader also catches a file used by a command run by hand.

The library set is written whole into a fresh folder `build/lib/.SET.PID`, and the relative link `build/lib/SET` is then renamed onto it, so a reader sees either the previous set or the new one. The previous set is removed afterwards. If it cannot be removed (a read-only folder, say), a message names it, and it stays beside the link while each later run tries again. The link is relative, so a copy of the build folder reads its own set.

Results of ngspice runs are kept in `build/cache`, keyed by the deck text with every include expanded and the libngspice version. An entry stores the deck's own text with each include line replaced by the included file's path and the SHA-256 of its expansion, so no entry holds the 2 MB model file. Each entry holds the SHA-256 of its result, and an entry that fails it, or whose stored deck differs from the current one, is refused with a one-line message naming the file. Remove that file and run again. A run holds a lock on its key, so two processes that need the same deck simulate it once. The rendered deck of each finished run is kept in `build/cache/decks/KEY.sp` and runs in batch ngspice as it is.

## Scope of a bench run

`make cluster`, `make r1`, `make wakeup` and `make switches` run at the scope that `SCOPE` gives (ci unless given, or release), and so do the reports that depend on them. Each result file records its scope. Make runs a bench again when its result was made at another scope, because it checks the recorded scope against `SCOPE` through a stamp beside each result (`mult8_switches.scope`, for example). `make switches-report SCOPE=release` after a CI run thus runs the release bench. The switch table of the release scope holds the CI switches too, so it serves both scopes. `make switches SCOPE=release` after a CI-scope table runs `opgate switches --scope release` again, which takes the two CI switches from the cache and costs a few seconds for each other switch, while `make switches` after a release table keeps it.

A report of the cluster, r1 or wakeup bench goes by the scope that its bench file records. Only a release-scope result writes the committed report under `reports/`. A CI-scope one, which `make cluster-report`, `make switches-report` and `make wakeup-report` make by default, is written with its plot under `build/reports/`, and the committed report stays as it is. `make release-check` runs the release scope and writes `reports/switches_tt.md` and `reports/wakeup_tt.md`. `reports/cluster_tt.md` was written before the cluster bench had a scope (`weak:report:cluster_committed_ci` in `signoff/pending`), and only `make cluster-report SCOPE=release` writes it again. The first line of each of these reports names the scope. The timed paths have one scope, which CI and a release share, so `make paths-report` writes `reports/paths_tt.md`.

## Running another design

Any combinational design built from written cells goes through the same flow as mult8. `make map` maps it onto the written library, proves the mapped netlist equivalent to the source and links it in OpenSTA, as it does for adder4 and mult8 ([designs/map/README.md](designs/map/README.md)). The results are `build/TOP/TOP.v` and `build/TOP/TOP.json`. Without DESIGN, `make map` maps adder4 and mult8 as before.

```
make map DESIGN=designs/adder4/adder4.v TOP=adder4
```

`opgate cluster` gives the census and the summed profile of a vector at once, without ngspice, which is a quick look before the bench. With `--volts` it prints the profile at those rail voltages instead of at Vdd only:

```
build/cmake/opgate cluster tt --netlist build/adder4/adder4.json --top adder4 --vector a=0x7,b=0xC,sub=1 --volts 0.9,1.35,1.8
```

The bench runs the census, the summed profile, the direct run and the replay of the mapped design for each `--vector`, at the 44 unseen points of the cell fits, or at the rail voltages of `--volts` where given. A vector gives every input port a value, in hex (0x) or decimal. The result goes to `build/cluster/VIEW/CORNER/TOP_leakage.json` and the figure is printed as `leakage_error_pct = ...`, as for mult8:

```
build/cmake/opgate bench cluster --netlist build/adder4/adder4.json --top adder4 --vector a=0x7,b=0xC,sub=1 --jobs 2
```

Rail voltages must lie in (0, Vdd]. A missing netlist, a top that is not in it, a vector that names an input the design lacks or gives a value too wide for its port, and an empty or garbled `--volts` list stop the command with a message before any deck runs. Note that a run of mult8 with `--volts` or with vectors of one's own writes `mult8_leakage.json`, the file that `make cluster` makes, so `make cluster` and `make cluster-report` will then take it as theirs. Remove the file to get the fixed run back.

### Cell list and corner

`CELLS` chooses the cells that `make lib` characterises and writes, from the six of `cells/catalog.toml`, for example `make lib CELLS="fa_1 mux2i_2"`. A name that is not in the catalog stops the run, and the message lists the catalog. Make remakes the library only when a cell's results are newer than it, so remove `build/lib/CORNER/opgate_CORNER.lib` after changing CELLS, or the old library stays. `make map` maps onto whatever the written library holds, so another cell list gives another mapping (adder4 onto fa_1 alone is 19 fa_1).

`CORNER` selects the corner of every step (`make lib CORNER=ss`), but only tt is built and signed off today, and the other corners of the specification stand in `signoff/pending` as `unbuilt:corners:*`. `opgate characterise CORNER fa_1` was run at three of them on 2026-12-21:

| corner | result |
|---|---|
| ss (1.60 V, 100 C) | every sweep runs (23.5 s); the eight states fit at degrees 16 to 24, worst unseen error 0.27 of the bound |
| ff (1.95 V, -40 C) | every sweep runs (17.3 s); the eight states fit at degrees 7 to 12, worst unseen error 0.004 of the bound |
| sf (1.80 V, 25 C) | every sweep runs (35 s, at commit 3061daa), but no degree up to 24 fits any of the eight states, so fa_1 would be left out |

fs was not tried. The ss and ff runs are from after the sweep step was written with enough digits to read back exactly (Vdd/36, so 0.044444444444444446 V at ss), and the last training point was set to Vdd itself. Before that, nine digits put ss point 23 1.0e-9 V off its grid voltage and ff's last point past Vdd.

### Cost of the cluster bench

Each vector runs as two decks of alternate points, and each deck loads the whole cluster. The seconds below are sums over the two decks of a vector. The rows before e3df733 replay each point with a cold op; from e3df733 on, the replay is one DC sweep a deck ([doc/cluster_direct.md](doc/cluster_direct.md)).

| run | instances | points | direct load | direct ops | replay load | replay ops | wall |
|---|---|---|---|---|---|---|---|
| mult8, three fixed vectors, `make cluster JOBS=4` on 2026-12-21 ([doc/cluster_direct.md](doc/cluster_direct.md)) | 120 | 44 per vector | 31 to 44 s | 315 to 349 s | 32 to 40 s | 283 to 430 s | |
| mult8, three fixed vectors, `opgate bench cluster --jobs 2` at 1aadbf3, pinned to two cores | 120 | 44 per vector | 24 to 28 s | 232 to 279 s | 25 to 28 s | 225 to 310 s | 884 s |
| mult8, three fixed vectors, replay as one sweep a deck, `opgate bench cluster --jobs 4` at e3df733 on six cores beside a CI run | 120 | 44 per vector | 46 to 58 s | 303 to 331 s | 37 to 68 s | 66 to 132 s | 512 s |
| adder4, a=0x7,b=0xC,sub=1, `opgate bench cluster --netlist build/adder4/adder4.json --top adder4 --vector a=0x7,b=0xC,sub=1 --jobs 2` at 1aadbf3, two cores, empty cache | 17 | 44 | 3.6 s | 10.0 s | 3.0 s | 10.6 s | 16.9 s |
| adder4, the same vector at 0.9, 1.35 and 1.8 V (`tests/cli/run_cluster_design_tests.sh` at 1aadbf3, 5.8 s for the whole test) | 17 | 3 | | | | | 4.7 s |

A mult8 direct worker holds about 2.4 GB and an adder4 worker 0.36 GB. The runs at 1aadbf3 found none of their decks in the cache, and the mult8 run gave the same `leakage_error_pct` (1.39%) and domain floors as the `make cluster` run. An earlier adder4 run of the same 44 points on the same code took 12.2 s, so the wall times move by about a third with the load of the machine.

## Committed samples

`lib/tt/opgate_tt.lib` is a copy of the built library made by `make sample`, and `lib/tt/opgate_tt_extracted.lib` one of the extracted library made by `make sample VIEW=extracted`. The first line of each names the command that made it, and signoff's `[[rebuilt]]` check of each configuration holds it to the fresh build.
