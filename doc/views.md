# Netlist views

Every cell can be simulated from two netlists of the same transistors. The plain view is the kit's SPICE netlist, whose devices carry W and L only. The extracted view is our own C-only extraction of the kit's layout (`make extract`, see [extract.md](extract.md)), whose devices carry their diffusion areas and perimeters and whose nets carry their capacitance to each other and to the wells. The view is a parameter of every command and make target that runs or reads cell results, and plain is the default.

| command or target | how the view is given |
|---|---|
| `opgate characterise`, `timing`, `liberty`, `check-leakage`, `cluster`, `bench leakage`, `bench cluster` | `--view plain` or `--view extracted` |
| `make lib`, `sample`, `report`, `kit-report`, `timing-report`, `cluster`, `cluster-report`, `check-leakage`, `signoff` | `VIEW=plain` or `VIEW=extracted` |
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
