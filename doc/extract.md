# Extracted view

The extracted view is our own extraction of the kit's layout. For each cell, `opgate extract` copies the kit's `.mag` into `build/extract/CELL/`, runs magic 8.3.629 in batch with the kit's magicrc on `extract/extract.tcl`, and wraps the body that ext2spice writes in the kit's own `.subckt` line, so the port order is the kit's. The devices are then checked against the kit's plain netlist, and only a cell that passes is written.

The script keeps magic's default extract style (ngspice()) and writes the body with format ngspice, cthresh 0, rthresh 0, no resistance extraction, scale off and no subcircuit wrapper. Two probes set these choices. Switching to `extract no all` followed by `extract do capacitance` and `extract do coupling` gave one coupling capacitance about 100 times too large, and ext2spice read a stale `.ext` beside the `.mag`. The script therefore runs in a fresh copy of the `.mag` with `extract path` set to that folder, and the folder is removed before every run.

With `scale off`, W, L, AD, AS, PD and PS are written in microns, the same units as the kit netlist's `w=650000u` (0.65), and the models' `.option scale=1.0u` applies to both. The geometry test below checks one device against its rectangle in the `.mag`. A batch ngspice 45 operating point of the extracted xnor2_1 with the combined tt models (A low, B high) read Y at 19 nV, and that device showed ad 6.825e-14 m^2, pd 0.86 um and w 0.65 um, so the scale is applied once. This check is not part of the tests.

## Commands and outputs

| command | output |
|---|---|
| `opgate extract CELL...` | `build/extract/CELL.spice` for each cell that passes; `build/extract/CELL/` holds the `.mag` copy, the `.ext`, the raw body and `magic.log` |
| `make extract` | the same for the six catalog cells |

The first three lines of `CELL.spice` are comments with the magic version, the script and magicrc, and the path and SHA-256 of the kit's `.mag`. ext2spice writes the capacitors in a different order on every run, and since the extracted decks carry the netlist text, each run would have given every extracted deck a new cache key. The capacitor lines are therefore written last, sorted by their two nets (each pair in name order) and numbered afresh, so one layout always gives the same file. A unit test extracts xnor2_1 twice and compares the files. A cell is named short (`fa_1`) or in full. The command carries on with the next cell after a failure and exits with 1 if any cell failed. It takes `--magic PROGRAM` to run another magic.

## Device check

Every kit device must have exactly one extracted device with the same model, gate net, bulk net, W and L (relative difference within 1e-6), and the same drain and source nets in either order. Every extracted device left over is a miss too. Each miss is reported with the device's name, nets, W and L, and the cell fails. Internal net names are compared as written, which works here because the kit netlist carries magic's own names (`a_129_47#`).

A cell also fails when the kit has no `.subckt` or no `.mag` by that name, when magic is missing, exits non-zero or prints an error, a warning or "Creating new cell" after the script starts, when the body has no device or any line other than a FET or a capacitor, and when a port touches no extracted device. magic exits with 0 after reading a garbled `.mag` and extracts an empty cell, so its log is scanned.

## Measured time

`make extract JOBS=1`, pinned to cores 2 to 7, took 5.0 s of wall time, including the check that the binary is up to date. The time of each cell, from the copy to the written file, was:

| cell | devices | capacitors | time |
|---|---|---|---|
| a2111oi_1 | 10 | 71 | 0.58 s |
| ebufn_4 | 20 | 51 | 0.59 s |
| fa_1 | 28 | 112 | 0.62 s |
| mux2i_2 | 18 | 78 | 0.99 s |
| nor3b_4 | 26 | 51 | 0.64 s |
| xnor2_1 | 10 | 45 | 0.96 s |

## Tests

The tests in `tests/unit/test_extract.cpp` extract xnor2_1 into a scratch folder. They remove one device and change one W, and each must fail naming the device. `nokit`, a garbled `.mag` of our own (`tests/cases/extract/garbled/`) and a missing magic must fail with a message naming the cell, and nothing is written. The drain area and perimeter of the B nfet on net `a_129_47#` are compared with the ndiff rectangle 129 47 171 177, which is 0.21 um by 0.65 um and shared by two devices (0.06825 um^2 and 0.86 um each). Pin B's capacitance to VNB (144.8 aF) is compared with 185.8 aF from its poly over the field at the ngspice() style's area and perimeter values, within a factor of 1.5.

The extracted netlists feed the second view of every cell, described in [views.md](views.md).
