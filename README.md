# opgate-wakeup-bench

opgate-wakeup-bench characterises sky130_fd_sc_hd cells for power-gated logic. For every input state of a cell it sweeps the leakage drawn from the virtual supply with ngspice, fits it as a polynomial in the rail voltage, and writes Liberty that OpenSTA and Yosys read. Later steps use these fits to predict the wakeup time and energy of a header-gated cluster with the method of "A Polynomial Based Approach to Wakeup Time and Energy Estimation in Power-Gated Logic Clusters" (Tovinakere, Sentieys, Derrien), sections 2 and 3, and check the prediction against direct ngspice runs.

The leakage method, its decks and where it departs from the plan are in [doc/method.md](doc/method.md), and the NLDM timing method in [doc/timing.md](doc/timing.md). The findings of the design review and what covers each are in [doc/design_review.rst](doc/design_review.rst).

## Set-up

The machine image provides ngspice 45 with libngspice in /usr/local, Yosys, OpenSTA (`sta`), the sky130A kit under `$PDK_ROOT` (default /opt/pdk) and `signoff`. The libraries are Debian packages:

```
apt-get install cmake ninja-build ccache pkg-config libeigen3-dev libgtest-dev nlohmann-json3-dev libtomlplusplus-dev libcli11-dev libssl-dev python3-matplotlib
```

Characterise the six cells of the specification (a2111oi_1, ebufn_4, fa_1, mux2i_2, nor3b_4, xnor2_1) at tt and write `build/lib/tt/opgate_tt.lib` with the cells that pass. At tt the kit comparison leaves out all but fa_1 and mux2i_2 (see `reports/kit_leakage_tt.md`):

```
make lib
```

It ends with one line that names the library, the cells written and each cell left out with the rule that left it out, here:

```
make lib: build/lib/tt/opgate_tt.lib, 2 cells written (fa_1, mux2i_2), 4 left out (a2111oi_1: failed states and kit leakage median above 40%; ebufn_4: kit leakage median above 40%; nor3b_4: kit leakage median above 40%; xnor2_1: kit leakage median above 40%)
```

Make runs `JOBS` workers at once (2 unless given), so `make lib JOBS=8` uses eight cores without `-j`. Each step prints a line on stderr as it starts and as it ends, with its wall time and the pid of its ngspice worker. `make lib` on a fresh clone at commit f74ca4c, pinned to two cores with the default `JOBS=2`, took 275 s of wall time on 2026-12-20: 107 s to build the binary and 168 s to characterise the six cells, of which a2111oi_1 alone took 168 s in one worker.

The binary is built with Ninja at `-Og -g1`, because its own time is spent in parsing and bookkeeping while ngspice does the work. Objects go through ccache, whose folder is `build/ccache` in the tree, with paths taken relative to the tree and the build folder left out of the hash. A copy of the built tree in another folder, which signoff makes for each fault, therefore compiles only the units that differ, and the progress line of the build says how many units were compiled and how many came from ccache.

Run every test (unit tests, the mapping of a small design onto the written library, the command-line cases in `tests/cli/`, the report and pending-list cases, a fault copy of the built tree and the leakage replay):

```
make test
```

It first checks that ngspice, magic, yosys, sta and the sky130A kit are there, and stops at once naming any that is missing. It then runs `make lib` and every part in a make of its own, so a failed part does not stop the parts after it. The last line counts `make lib` and the parts, as in `test: 8 passed, 0 failed`, and a line before it names the parts that failed.

`.ci/run` installs the packages, runs `make test`, checks `signoff/pending` with `scripts/check_pending.py`, then runs `signoff run` on every configuration in `signoff/` (today `cluster.toml` and `opgate.toml`) and prints the time of each part.

## Sign-off

The project needs `signoff`, the sign-off command of the machine image. `signoff run signoff/opgate.toml` re-simulates the written library and judges the figures that `opgate bench leakage` prints against the locked limits in `signoff/opgate.limits.toml`. `signoff run signoff/cluster.toml` judges what `opgate bench cluster` prints against `signoff/cluster.limits.toml`. The limits files are locked, one for each part of the specification (cluster, switches, wakeup, paths and regress besides the library), and a configuration comes with its part. Each configuration carries the scope in its name (`cluster-ci`, and `-D scope=release` at a release). Only a last line of `SIGNOFF PASS` is signed off. Items not built yet or not met are listed in `signoff/pending`, which CI prints. `scripts/check_pending.py` fails CI when a row there names an accuracy check (signoff's `arcs` and `reference`, and the rows leakage_fit, kit_leakage_median, cluster_leakage, r1, timed_paths and baseline_drift), because such a gate must pass, or its cell, arc or corner must be left out under `left_out:`.

## Commands

| command | what it does |
|---|---|
| `opgate extract CELL...`, `make extract` | extracts each cell from the kit's layout with magic, checks its devices against the kit netlist and writes `build/extract/CELL.spice` (see [doc/extract.md](doc/extract.md)) |
| `opgate characterise CORNER CELL` | leakage sweeps at gmin and gmin/100, fits, unseen-point errors, the mechanism split at Vdd and pin capacitance, into `build/char/CORNER/CELL.json` |
| `opgate timing CORNER CELL [--jobs N]` | NLDM delay and transition tables of every sensitised arc and max_capacitance of each output, into `build/char/CORNER/CELL.timing.json`; a cell that the leakage rules leave out is not simulated and its file says why |
| `opgate liberty CORNER CELL...` | leaves out cells that fail the leakage rules or, at tt, the 25% kit timing median, and publishes one set under `build/lib/CORNER/`: the merged `opgate_CORNER.lib`, its header, footer and cell fragments, `left_out.json` (cells written and left out, with each cell's rule), `kit_leakage.json` and `kit_timing.json` |
| `opgate bench leakage` | prints the figures of the leakage rows as `name = value` |
| `opgate cluster CORNER --netlist F --top T --vector a=0xA5,b=0x3C` | logic evaluation, state census, load capacitance and summed leakage of a mapped netlist (see [doc/cluster.md](doc/cluster.md)) |
| `opgate bench cluster [--scope ci\|release] [--jobs N]`, `make cluster` | census, summed profile, direct DC run and replay of mult8 for the three fixed vectors, printing `leakage_error_pct` (see [doc/cluster_direct.md](doc/cluster_direct.md)) |
| `opgate check-leakage CORNER` | every `leakage_power` of the written Liberty against a fresh operating point |
| `make report`, `make kit-report`, `make timing-report` | `reports/leakage_tt.md`, `reports/kit_leakage_tt.md` and `reports/kit_timing_tt.md`, each kit report with its histogram, from the library set and the results of the cells that `left_out.json` names |

A cell is named by its short name (`fa_1`) or the kit's full one (`sky130_fd_sc_hd__fa_1`). Before anything runs, the catalog is checked against the kit netlist's `.subckt` ports (names and order), and every function against the cell's input pins. A command that fails, or is stopped by SIGTERM or SIGINT, leaves the outputs of the previous run as they were, and its ngspice worker ends with it.

Every results file that a later step reads holds the SHA-256 of its own bytes in the member `content_sha256`, taken with those 64 digits written as zeros. These are `build/char/CORNER/CELL.json` and `CELL.timing.json`, the JSON files of the library set and `build/cluster/CORNER/mult8_leakage.json`. Every reader, opgate and the report scripts alike, refuses a file that fails its checksum or cannot be parsed, names it, and renames it to `NAME.refused`, for example:

```
opgate: refused results build/char/tt/fa_1.timing.json: it fails its checksum (edited or cut short). It was moved to fa_1.timing.json.refused; run make lib to make it again
```

Make goes by timestamps, so a bad file that is newer than its inputs would never be made again. Once moved aside it is missing, and the next `make lib` (or `make cluster` for the cluster result) makes it again from the cache. We chose this over a check in the Makefile because make decides what is out of date before any recipe runs, and because the reader also catches a file used by a command run by hand.

The library set is written whole into a fresh folder `build/lib/.CORNER.PID`, and the relative link `build/lib/CORNER` is then renamed onto it, so a reader sees either the previous set or the new one. The previous set is removed afterwards. If it cannot be removed (a read-only folder, say), a message names it, and it stays beside the link while each later run tries again. The link is relative, so a copy of the build folder reads its own set.

Results of ngspice runs are kept in `build/cache`, keyed by the deck text with every include expanded and the libngspice version. An entry stores the deck's own text with each include line replaced by the included file's path and the SHA-256 of its expansion, so no entry holds the 2 MB model file. Each entry holds the SHA-256 of its result, and an entry that fails it, or whose stored deck differs from the current one, is refused with a one-line message naming the file. Remove that file and run again. A run holds a lock on its key, so two processes that need the same deck simulate it once. The rendered deck of each finished run is kept in `build/cache/decks/KEY.sp` and runs in batch ngspice as it is.

## Committed samples

`lib/tt/opgate_tt.lib` is a copy of the built library made by `make sample`. Its first line names the command that made it, and signoff's `[[rebuilt]]` check holds it to the fresh build.
