# Netlist views

Every cell can be simulated from two netlists of the same transistors. The plain view is the kit's SPICE netlist, whose devices carry W and L only. The extracted view is our own C-only extraction of the kit's layout (`make extract`, see [extract.md](extract.md)), whose devices carry their diffusion areas and perimeters and whose nets carry their capacitance to each other and to the wells. The view is a parameter of every command and make target that runs or reads cell results, and plain is the default.

| command or target | how the view is given |
|---|---|
| `opgate characterise`, `timing`, `liberty`, `check-leakage`, `cluster`, `bench leakage`, `bench cluster`, `bench switches`, `bench wakeup`, `bench paths` | `--view plain` or `--view extracted` |
| `make lib`, `sample`, `report`, `kit-report`, `timing-report`, `cluster`, `cluster-report`, `r1`, `switches-report`, `wakeup`, `wakeup-report`, `paths`, `check-leakage`, `signoff` | `VIEW=plain` or `VIEW=extracted` |
| `scripts/*_report.py`, `scripts/plot_*.py` | the view as the last argument |

A name other than plain or extracted stops the command before anything is read or written, for example `opgate: view nokit is not a netlist view of opgate (plain or extracted)`.

## Decks

A plain deck includes the kit's whole netlist, as it did before views existed, so the cache entries of earlier runs still serve it. An extracted deck has a `* view extracted` line and then, for each cell it instantiates, the text of `build/extract/CELL.spice` in place, after a comment line that names the file. The cluster decks bring in every cell of the mapped netlist this way. Writing the netlist into the deck rather than including it keeps paths into the tree out of the deck, so a fault's copy of the project in another folder finds the same cache key and the same stored text. Since the view changes the deck text, the cache keys the two views apart.

The mechanism split reads its devices from the netlist of the view, because the device names of the extraction (`X0` to `X9` of xnor2_1) are not those of the kit. Capacitor lines carry no DC current and are skipped.

## Results

| result | plain view | extracted view |
|---|---|---|
| cell results | `build/char/plain/tt/CELL.json`, `CELL.timing.json` | `build/char/extracted/tt/CELL.json`, `CELL.timing.json` |
| library set | `build/lib/tt/`, library `opgate_tt` | `build/lib/tt_extracted/`, library `opgate_tt_extracted` |
| committed sample | `lib/tt/opgate_tt.lib` | `lib/tt/opgate_tt_extracted.lib` |
| cluster bench | `build/cluster/plain/tt/TOP_leakage.json` | `build/cluster/extracted/tt/TOP_leakage.json` |
| reports | `reports/NAME_tt.md` | `reports/NAME_tt_extracted.md` |
| sign-off | `signoff/opgate.toml` | `signoff/opgate_extracted.toml` |

Each results file records its view, and `opgate liberty` and `opgate bench leakage` refuse results of another view. The figure names that the benches print are the same in both views (`leakage.kit_median_error_pct`), and each view has its own sign-off configuration, which includes the same locked limits.

mult8 is mapped onto the plain library only. The extracted cluster run takes that netlist with the extracted netlists, fits and capacitances of its cells.

## The two libraries at tt

`make lib` and `make lib VIEW=extracted` apply the same rules, each to its own results: failed states, the 40% kit leakage median, the check between grid points, and the kit timing median. The timing limit follows signoff's reference bound of the view, 25% for the plain library and 10% for the extracted one, because a cell past that bound would fail the library's sign-off. These are the medians of the runs at e7b1000 on 2026-12-21:

| cell | kit leakage median, plain | kit leakage median, extracted | kit timing median, plain | kit timing median, extracted | plain library | extracted library |
|---|---|---|---|---|---|---|
| a2111oi_1 | 254.9% | 209.7% | not timed | not timed | left out | left out |
| ebufn_4 | 81.2% | 81.1% | not timed | not timed | left out | left out |
| fa_1 | 28.6% | 28.5% | 21.06% | 8.21% | written | written |
| mux2i_2 | 37.9% | 44.8% | 19.5% | not timed | written | left out |
| nor3b_4 | 42.5% | 44.2% | not timed | not timed | left out | left out |
| xnor2_1 | 64.6% | 61.9% | not timed | not timed | left out | left out |

The two views leave out different cells. mux2i_2 passes the leakage rule in the plain view and fails it in the extracted one, because the diffusion areas take 17.2% off its smallest state (!A0&!A1&!S, 0.783 to 0.649 pW against the kit's 1.194 pW) and 14.3% off !A0&A1&!S, both already below the kit. The larger states, where most of the current is GIDL, move by 0.7% to 4.3%. In a2111oi_1, 10 of the 32 states find no polynomial degree up to 24 that fits their training sweep, where the plain view has one such state. Over all 64 states the extracted view reads 0.017 to 0.337 pW less than the plain one, which is 0.6% to 45.3% of the state. The left-out cells of each view are listed in `signoff/pending` with their medians.

The extracted fa_1 meets the kit's timing tables at a median of 8.21% over 3528 points, against 21.06% in the plain view, and its input pins carry about twice the plain capacitance (pin A 7.578 fF against 3.902 fF, the kit 6.729 fF).

## Sign-off of the extracted library

`signoff/opgate_extracted.toml` sets `parasitics = "c"`, so signoff simulates its own C-only extraction of each cell's layout. It includes the locked `signoff/opgate.limits.toml`, the same file as the plain configuration, and it is held to the 10% reference median. Its leakage bench is `opgate bench leakage --view extracted`. It has no faults of its own, because the three faults of the plain configuration already plant their bugs in the writer and the library code that both views share.

The run of 2026-12-21 at e7b1000, with the configuration added, ended in `SIGNOFF PASS`:

| check | result |
|---|---|
| reference | median 8.21% against the kit's tables (bound 10%) |
| arcs | 151 of 151 items, worst CIN to SUM when !A&B rising, between grid points (797.6 ps against ngspice's 776.0 ps at 16.5 ps and 38.5 fF, +2.78%, 0.56 of the bound) |
| pin capacitance | A 7.578 fF against signoff's 7.123 to 7.562 fF, B 6.449 against 6.248 to 6.301 fF, CIN 5.075 against 4.712 to 4.740 fF |
| spec rows | kit leakage median 28.47%, replay 0.008%, gmin 0.008%, fit 0.0025 of the bound |

signoff's extraction of fa_1 holds 86 capacitors where ours holds 112, and our pin capacitance is up to 7.7% above its charge over swing (CIN). Both are well inside the 1.35 factor of the arcs check, and every delay agrees within 2.8%, so we did not look further into which capacitors differ.

## Cost

The extracted library is built by `make test` (part `extracted-tests`, which also replays its leakage and compares the two sets), and `.ci/run` signs it off with every other configuration. On an empty cache at e7b1000 on 2026-12-21:

| run | cores | wall time | worker time |
|---|---|---|---|
| `make lib VIEW=extracted JOBS=2`, pinned with `taskset -c 2,3` | 2 | 362 s | 800 s |
| `make lib VIEW=extracted JOBS=6`, pinned with `taskset -c 2-7` | 6 | 162 s | 751 s |
| `signoff run signoff/opgate_extracted.toml` | 2 | 9.2 s | |
| `signoff run signoff/opgate_extracted.toml` | 6 | 4.9 s | |

On two cores the time goes to fa_1's tables (297 s in the timing step, 564 worker-seconds with its characterisation) and to the two leakage sweeps of a2111oi_1 (196 s in one worker), which run side by side. CI thus gains about 6 minutes on 2 cores. The CI run at 11e8fde, the first with this change, took 2207 s on a clean clone (make test 1260 s, the extracted sign-off 8 s).

## The cluster in both views

mult8 stays mapped onto the plain library (120 fa_1), and `opgate cluster --view extracted` takes that netlist with the extracted results of fa_1. CL is the sum of the input pin capacitances of every instance, tied pins included, so it is the same for every vector. From `make views-report` at 9ee630b on 2026-12-21:

| vector | CL plain | CL extracted | CL from the kit's pin capacitances | summed leakage at Vdd, plain | extracted |
|---|---|---|---|---|---|
| a = b = 0x00 | 1252.76 fF | 2292.33 fF | 2073.36 fF | 0.3860 nA | 0.3704 nA |
| a = b = 0xFF | 1252.76 fF | 2292.33 fF | 2073.36 fF | 0.6288 nA | 0.6181 nA |
| a = 0xA5, b = 0x3C | 1252.76 fF | 2292.33 fF | 2073.36 fF | 0.4696 nA | 0.4570 nA |

The layout puts 1.83 times the plain CL on the virtual rail, and 1.106 times the kit's. The cluster bench does not complete in the extracted view yet. In `make cluster VIEW=extracted JOBS=6` at 7eb4d00, one direct deck of a = b = 0x00 and one of a = b = 0xFF failed at an operating point whose dynamic gmin stepping failed before true gmin stepping completed, which the stepping rule refuses, while both decks of a = 0xA5, b = 0x3C and their replays completed. The run was stopped after 25 minutes, with the second deck of a = b = 0xFF still running.

## The views report

`make views-report` makes both library sets and writes `reports/views_tt.md` with `scripts/views_report.py` and `reports/views_tt.png` with `scripts/plot_views.py`. The report gives the pin capacitance of every cell and pin in both views against the kit, the median and worst delay and slew error of every table of the timed cells, the leakage of every state with its shift, the two CLs and, in the plot, the delay error of fa_1 A to COUT (when !B&CIN, rising) against load at the middle slew. To give per-point errors, `opgate liberty` keeps each point's slew, load and error in `kit_timing.json` (`table_points`).
