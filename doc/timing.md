# Timing method and its decks

Every cell that the leakage rules keep gets plain NLDM tables: delay from the input's 50% point to the output's 50% point, and output transition from 20% to 80%, both thresholds taken from the kit's Liberty header of the corner. The input is a linear ramp whose 0 to 100% time is the table slew divided by 0.6, and the output drives a grounded capacitor and nothing else. Other outputs of the cell are left open.

## Arcs

An arc is an output, a related input and one side state of the other inputs under which the output follows the related input or its complement. `timing_arcs()` finds them from the catalog's function strings, and each becomes one timing group with its `when` (the side state) and the sense that state gives. A non-unate output therefore gets both senses, one per side state. For example, fa_1 SUM from A is positive_unate when B and CIN are equal and negative_unate when they differ.

| cell | arcs (timing groups) |
|---|---|
| fa_1 | 18: COUT has 2 side states per input, SUM has 4 |
| mux2i_2 | 6: A0 with S low, A1 with S high, S with A0 and A1 unequal |

Cells with a three-state output (ebufn_4) are refused, because their enable and disable arcs are not built. ebufn_4 is left out at tt by the leakage rules in any case.

## Grid

Every cell starts from the same base grid. The check between grid points (below) can add points to either axis, so a cell's tables may end up larger than 7 by 7, and two cells may differ. Every table of one cell shares its grid: one slew index, and one load index per output with the same number of points.

| axis | base points | from | to |
|---|---|---|---|
| input slew (index_1) | 7, geometric | 0.01 ns | the header's default_max_transition (1.5 ns at tt) |
| output load (index_2) | 7, geometric | 0.5 fF | the output's max_capacitance |

max_capacitance is the load at which the slowest output edge of that output, over all its arcs and both edges, reaches default_max_transition when the input slew is default_max_transition too. It is found by a search run at 16 fF and 64 fF, followed by secant steps at the estimated load until the slowest edge there lies within 1% of default_max_transition (at most four steps, or the cell fails). Each output then gets `max_capacitance` in its pin group and its own load axis.

## Decks

`decks/nldm.sp` holds one instance per arc, each with the related input on the common ramp source, the side inputs tied to the rail or ground, and its output on its own capacitor. One deck runs one input slew. Its control block has, for each load column, `alter` lines for every load capacitor and then two transients: one with the input rising and one with it falling, each set with `alter @vin[pwl]`. A deck for fa_1 thus holds 18 instances and runs 14 transients.

Each edge starts from the operating point of its initial input level. A first version ran the rising and the falling edge in one transient, 1.9 ns apart. fa_1 B to SUM with A and CIN low then fell 14 ps sooner (366.9 ps against 380.8 ps from the operating point, batch probe at 53 ps slew and 8.4 fF), because a node inside the cell still held charge from the earlier edge.

The output must sit within 1% of the supply of its starting rail at the ramp's start and of its final rail at the end of the transient, and must cross 50% exactly once. Otherwise the cell fails, and the message names the arc, the edge and the load. The transient lasts the ramp plus 1 ns plus six times default_max_transition scaled by the column's share of max_capacitance. We added the 1 ns after fa_1 SUM, at the lightest load, was still 0.1 V short of the rail 0.33 ns after the ramp.

The decks of one cell, those of the check between grid points included, run on up to `--jobs` ngspice workers at once (`make lib` passes `JOBS`).

## Between grid points

A review's own decks found mux2i_2 A0 to Y (when A1&!S) cell_fall 8.8% below ngspice at 832.9 ps and 0.817 fF, and 7.9% below at 1197.6 ps and 5.420 fF, while the table was within 0.42 ps of ngspice at all eight bracketing grid points. The delay bends over the last slew interval (0.651 to 1.5 ns), and the bilinear table cuts the bend. signoff's arcs check places one point between grid points per table, which missed it.

So `opgate timing` checks every table at the centre of every cell of its grid once the grid is run. The centre has the slew at the arithmetic midpoint of its slew interval and each output's load at the arithmetic midpoint of that output's load interval (for mux2i_2 the last slew interval and first load interval give 1075.4 ps and 0.887 fF). Along either axis the table is linear within a cell, and for a bend that is close to quadratic over the interval the error of a linear fit peaks at the arithmetic midpoint. The table's value there is the bilinear interpolation of `Table::at`, the same one the kit comparison uses. It must satisfy

    |table - ngspice| <= max(0.05 |ngspice|, 2 ps)

which is the bound of signoff's arcs check. The centres are run the same way as the grid: one deck per centre slew with every arc instanced, and one rising and one falling transient per centre load, with the settling time of that load. A 7 by 7 grid has 36 centres, so the first round runs 6 decks of 6 load columns.

Where a centre misses, the midpoints of the cell's four edges are run as well, and one axis gains the midpoint of that cell's interval:

| edge midpoints | result |
|---|---|
| the slew edges miss at least as much as the load edges | the slew index gains the midpoint |
| the load edges miss more | every output's load index gains its own midpoint |
| both miss by themselves | both |

Errors are compared as shares of the bound, worst over the tables that missed at that centre. We chose this over splitting both axes because bilinear interpolation is exact for a + b s + c l + d s l, so for a smooth table the error at the centre is, to second order, the error at the middle of the slew edges plus that at the middle of the load edges. The edge midpoints therefore show which axis holds the bend, and the other axis is left alone. A slew point costs one deck, while a load point costs a transient pair at every slew. In mux2i_2 the sum of the two edge shares came within 0.13 of the centre's share in all four cells that gained a point (see Results). Edge midpoints on the chosen axis become grid points and are not run again.

The point is added for the whole cell, so that every table keeps the one grid. The new grid points are run, then the centres of the new grid cells, and the check repeats. After three rounds of added points, a table that still misses leaves its cell out of the written library. `opgate liberty` then gives the table and its worst miss as the reason, in the form `between grid points after 3 rounds of added points, TABLE reads T ps where ngspice gives N ps at slew S ps and L fF (R times the bound)`. A deck that fails, or a centre that is missing or not a number, fails `opgate timing` for the cell, and `opgate liberty` refuses timing results without the check.

`CELL.timing.json` holds the check under `between_points`: each round with its grid size, the centres it ran and its misses, every added point with the cell and table that asked for it and both edge shares, and for every table its worst centre error on the base grid (`before`) and on the final grid (`after`). `reports/kit_timing_tt.md` lists the added points and the worst centre error of every table.

## Time step

The transients add `chgtol=1e-17` to the option string. ngspice's truncation-error control compares each capacitor's charge error with reltol times the charge plus chgtol, and at the default 1e-14 C it ignores the femtocoulombs of a lightly loaded output. A batch probe of 18 fa_1 instances at 0.1 ns slew compared several settings with a 0.5 ps step limit as the reference:

| setting | points (0.5 fF) | worst error of delay and transition | analysis time (0.5 fF) |
|---|---|---|---|
| default chgtol, step limit 10 ps | | 2.04 ps on an 18.53 ps transition (11%) | |
| default chgtol, tstep = stop/200 | 220 | 13.3 ps at 143 fF (26%) | 2.8 s |
| chgtol=1e-16 | 293 | 0.26 ps (1.1%) | 3.5 s |
| chgtol=1e-17 (used) | 433 | 0.17 ps (0.64%) | 4.4 s |
| chgtol=1e-17, trtol=1 | 1032 | 0.057 ps (0.22%) | 11.7 s |

## Kit comparison and what is written

Every grid point of every table is compared with the kit's table of the same output and related pin, interpolated bilinearly at our slew and load (extrapolated past the kit's last point). The kit has one group per related pin without `when`, or, for the non-unate arcs, one positive_unate and one negative_unate group, which our arc's sense selects. A cell whose median |error| over all its points, added points included, is above 25% (signoff's reference bound for a plain netlist) is left out of the written library. The medians are in `build/lib/CORNER/kit_timing.json` and `reports/kit_timing_tt.md` (`make timing-report`).

A cell is also left out when a table still misses between grid points (see above). Every written table carries its own index_1 and index_2, and the header holds one lu_table_template for each table size in the library (`opgate_nldm_7x7` and `opgate_nldm_9x9` at tt).

## Results

### Base grid

The figures below come from `.ci/run` on a clean clone at commit e7fa220 on 2026-12-20, pinned to two cores, which ran every deck on an empty cache. They cover the load search and the 7 by 7 grid, whose decks have not changed since.

| cell | arcs | max_capacitance (kit) | decks | transient analyses | instance edges | worker s | kit median |
|---|---|---|---|---|---|---|---|
| fa_1 | 18 | COUT 142.6 fF (156.6), SUM 142.6 fF (155.7) | 9 | 104 | 1764 | 327 | 21.1% |
| mux2i_2 | 6 | Y 136.6 fF (108.0) | 10 | 106 | 588 | 63 | 22.3% |

In the same run, `opgate timing` took 175 s of wall time for fa_1 and 41 s for mux2i_2.

### Between grid points

These figures come from `taskset -c 2-4 build/cmake/opgate timing tt CELL --jobs 3`, run for one cell at a time at commit 80701b8 on 2026-12-21. The load search and the base grid came from the cache, and every deck of the check ran afresh on three cores.

| cell | grid | rounds | decks | transient analyses | worker s | wall s |
|---|---|---|---|---|---|---|
| fa_1 | 7 by 7, nothing added | 1 | 6 | 72 | 208.0 | 74.4 |
| mux2i_2 | 7 by 7 to 9 by 9 | 2 | 25 | 248 | 81.7 | 32.6 |

The check of fa_1 ran 72 transient analyses against the 98 of its base grid and took 85% of the grid's 245.8 worker s. mux2i_2 ran 6 centre decks, 5 decks of edge midpoints, 6 decks for the rest of the new grid points and 8 decks for the 48 new centres. We also ran both cells at once on two cores with `--jobs 2` each, as `make lib JOBS=2` starts them in CI, and the two checks had ended 149.5 s after the start.

In round 1, 10 cells of mux2i_2 missed at their centres (35 table misses), and fa_1 missed none. mux2i_2 gained these points:

| axis | point | between | asked for by | centre error (share) | slew edges | load edges |
|---|---|---|---|---|---|---|
| slew | 466.5 ps | 282.3 and 650.7 ps | A0 to Y when A1&!S cell_fall | -8.29 ps (1.06) | 0.62 | 0.55 |
| slew | 1075.4 ps | 650.7 and 1500 ps | A1 to Y when A0&S cell_fall | -4.35 ps (2.17) | 1.52 | 0.59 |
| load | 37.34 fF | 21.05 and 53.62 fF | A0 to Y when A1&!S cell_fall | -20.91 ps (1.18) | 0.64 | 0.67 |
| load | 95.11 fF | 53.62 and 136.60 fF | A0 to Y when A1&!S cell_fall | -31.43 ps (1.02) | 0.53 | 0.61 |

The share is |error| over the bound, and the edge columns give the worst share at the middle of the cell's slew edges and load edges. All 48 new centres passed in round 2. A batch deck with the one instance of A0 to Y when A1&!S (`ngspice -b`, same options and transient length) gave 24.29 ps at 832.9 ps and 0.817 fF, and 85.94 ps at 1197.6 ps and 5.420 fF. There the 7 by 7 table read 21.96 ps and 79.12 ps, and the 9 by 9 table reads 23.13 ps (-1.15 ps, inside 2 ps) and 82.34 ps (-4.2%, inside 5%).

The worst centre error of each table of mux2i_2 went as follows, before (base grid) to after (final grid), in ps with the share of the bound.

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A0 to Y when !A1&!S | -17.92 (0.69) to -10.96 (0.48) | -4.32 (1.35) to -4.70 (0.74) | -2.60 (0.54) to -2.60 (0.54) | -11.11 (0.68) to 1.96 (0.57) |
| A0 to Y when A1&!S | -17.13 (0.62) to -9.79 (0.40) | -4.34 (2.17) to -5.20 (0.89) | -10.24 (0.60) to 1.50 (0.58) | 13.42 (0.71) to 2.27 (0.63) |
| A1 to Y when !A0&S | -17.93 (0.69) to -10.96 (0.48) | -4.32 (1.35) to -4.69 (0.74) | -2.59 (0.54) to -2.59 (0.54) | -11.11 (0.68) to 1.96 (0.57) |
| A1 to Y when A0&S | -17.14 (0.62) to -9.79 (0.40) | -4.35 (2.17) to -5.19 (0.89) | -10.23 (0.60) to 1.50 (0.58) | 13.42 (0.71) to 2.24 (0.63) |
| S to Y when !A0&A1 | -13.27 (0.50) to -7.05 (0.30) | -4.55 (1.21) to -6.26 (0.62) | -3.88 (0.46) to 1.06 (0.42) | -5.12 (0.54) to 2.31 (0.37) |
| S to Y when A0&!A1 | -5.08 (0.57) to -1.94 (0.28) | -4.47 (0.35) to -2.48 (0.30) | 0.57 (0.11) to 0.46 (0.09) | -0.49 (0.25) to 0.39 (0.10) |

fa_1 kept its grid, so before and after are the same. Its worst table is B to COUT when !A&CIN fall_transition at 0.96 of the bound (1.92 ps at 466.5 ps and 0.891 fF).

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A to COUT when !B&CIN | -7.70 (0.71) | -9.90 (0.31) | -0.67 (0.34) | -0.73 (0.25) |
| A to COUT when B&!CIN | -7.64 (0.71) | -10.78 (0.32) | -0.61 (0.31) | -1.60 (0.27) |
| B to COUT when !A&CIN | -7.37 (0.74) | -14.43 (0.42) | -0.63 (0.31) | 1.92 (0.96) |
| B to COUT when A&!CIN | -8.61 (0.70) | -12.00 (0.32) | -0.87 (0.43) | -1.79 (0.32) |
| CIN to COUT when !A&B | -8.77 (0.75) | -14.11 (0.42) | -1.19 (0.49) | 1.76 (0.88) |
| CIN to COUT when A&!B | -8.56 (0.72) | -15.40 (0.44) | -0.88 (0.43) | -2.64 (0.57) |
| A to SUM when !B&!CIN | -7.56 (0.74) | -9.29 (0.26) | -0.62 (0.31) | 0.78 (0.36) |
| A to SUM when !B&CIN | -8.28 (0.23) | -8.23 (0.39) | 0.48 (0.13) | -0.47 (0.17) |
| A to SUM when B&!CIN | -8.26 (0.24) | -9.44 (0.42) | 0.36 (0.10) | -1.13 (0.36) |
| A to SUM when B&CIN | -7.43 (0.71) | -9.72 (0.32) | -0.49 (0.25) | 0.62 (0.21) |
| B to SUM when !A&!CIN | -7.32 (0.78) | -10.39 (0.27) | -0.65 (0.32) | 1.24 (0.56) |
| B to SUM when !A&CIN | -12.57 (0.34) | -7.41 (0.35) | 0.57 (0.15) | -0.32 (0.16) |
| B to SUM when A&!CIN | -7.34 (0.23) | -8.71 (0.42) | 0.51 (0.14) | -1.07 (0.35) |
| B to SUM when A&CIN | -7.86 (0.69) | -9.47 (0.33) | -0.72 (0.36) | 1.95 (0.21) |
| CIN to SUM when !A&!B | -6.94 (0.83) | -14.06 (0.39) | -0.73 (0.37) | 1.16 (0.54) |
| CIN to SUM when !A&B | -12.06 (0.33) | -7.17 (0.33) | 0.46 (0.13) | -0.97 (0.34) |
| CIN to SUM when A&!B | -11.33 (0.33) | -7.96 (0.39) | 0.27 (0.13) | 0.46 (0.23) |
| CIN to SUM when A&B | -7.77 (0.68) | -8.75 (0.34) | -0.81 (0.39) | -1.30 (0.42) |

On the base grid almost every worst delay sits at 1075.4 ps, the centre of the last slew interval, and is negative, so the tables of both cells read fast there. For fa_1 it stays within 0.83 of the bound.

### Sign-off

`taskset -c 2-4 signoff run signoff/opgate.toml --only arcs,liberty,reference` on the library written at commit 80701b8 on 2026-12-21 (fa_1 7 by 7, mux2i_2 9 by 9) gave SIGNOFF PARTIAL, as `--only` does, with these checks passed.

| check | result |
|---|---|
| liberty | 10 of 10 items passed |
| arcs | 206 of 206 items passed, of which 192 are delays and transitions at a grid point or between grid points |
| worst arc | mux2i_2 A0 to Y when A1&!S, delay between grid points (202.4 ps slew, 0.887 fF): 39.84 ps against 41.23 ps, 1.39 ps off, 0.67 of the bound |
| worst at a grid point | fa_1 B to SUM when !A&CIN, cell_rise at 122.5 ps and 3.29 fF: 395.2 ps against 387.0 ps, 2.1% |
| reference | 20.9% over 5256 entries (bound 25%), fa_1 furthest at 21.1% |

The SUM arcs of fa_1 are the only ones where signoff's own run lies more than 1% from our tables at a grid point. A batch deck with a fixed 0.2 ps step, starting from the operating point, gave 395.20 ps for the worst of them against our 395.21 ps, so our number is what the netlist gives from the operating point. We have not found what signoff's run does differently. Note that the same arc family moved by 14 ps when an earlier edge was left in the transient (see Decks).

### Against the kit

fa_1 reads 21.1% and mux2i_2 19.5% against the 25% rule. By table kind the medians run from 9.8% (fa_1 rise_transition) to 26.8% (fa_1 cell_fall), and the worst single table is fa_1 CIN to SUM when A&B, cell_fall, at 41.1%. The plain netlist has no diffusion areas or wiring, so its delays are expected to come out fast, most of all at light loads.

The median is taken over every grid point, added ones included, so the added points weigh the region where they sit. mux2i_2 reads 19.5% over its 9 by 9 grid (1944 points) against 22.3% over the base points alone. signoff's reference entries for mux2i_2 (`models/reference.tt.csv`, 1728 of them) have a median of 20.6%, where signoff read 25% on the 7 by 7 grid.
