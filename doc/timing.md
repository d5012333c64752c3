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

| axis | points | from | to |
|---|---|---|---|
| input slew (index_1) | 7, geometric | 0.01 ns | the header's default_max_transition (1.5 ns at tt) |
| output load (index_2) | 7, geometric | 0.5 fF | the output's max_capacitance |

max_capacitance is the load at which the slowest output edge of that output, over all its arcs and both edges, reaches default_max_transition when the input slew is default_max_transition too. It is found by a search run at 16 fF and 64 fF, followed by secant steps at the estimated load until the slowest edge there lies within 1% of default_max_transition (at most four steps, or the cell fails). Each output then gets `max_capacitance` in its pin group and its own load axis.

## Decks

`decks/nldm.sp` holds one instance per arc, each with the related input on the common ramp source, the side inputs tied to the rail or ground, and its output on its own capacitor. One deck runs one input slew. Its control block has, for each load column, `alter` lines for every load capacitor and then two transients: one with the input rising and one with it falling, each set with `alter @vin[pwl]`. A deck for fa_1 thus holds 18 instances and runs 14 transients.

Each edge starts from the operating point of its initial input level. A first version ran the rising and the falling edge in one transient, 1.9 ns apart. fa_1 B to SUM with A and CIN low then fell 14 ps sooner (366.9 ps against 380.8 ps from the operating point, batch probe at 53 ps slew and 8.4 fF), because a node inside the cell still held charge from the earlier edge.

The output must sit within 1% of the supply of its starting rail at the ramp's start and of its final rail at the end of the transient, and must cross 50% exactly once. Otherwise the cell fails, and the message names the arc, the edge and the load. The transient lasts the ramp plus 1 ns plus six times default_max_transition scaled by the column's share of max_capacitance. We added the 1 ns after fa_1 SUM, at the lightest load, was still 0.1 V short of the rail 0.33 ns after the ramp.

The grid decks of one cell run on up to `--jobs` ngspice workers at once (`make lib` passes `JOBS`).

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

Every grid point of every table is compared with the kit's table of the same output and related pin, interpolated bilinearly at our slew and load (extrapolated past the kit's last point). The kit has one group per related pin without `when`, or, for the non-unate arcs, one positive_unate and one negative_unate group, which our arc's sense selects. A cell whose median |error| over all its points is above 25% (signoff's reference bound for a plain netlist) is left out of the written library. The medians are in `build/lib/CORNER/kit_timing.json` and `reports/kit_timing_tt.md` (`make timing-report`).

## Results

The figures below come from `.ci/run` on a clean clone at commit e7fa220 on 2026-12-20, pinned to two cores, which ran every deck on an empty cache (`reports/kit_timing_tt.md` has the tables by kind).

| cell | arcs | max_capacitance (kit) | decks | transient analyses | instance edges | worker s | kit median |
|---|---|---|---|---|---|---|---|
| fa_1 | 18 | COUT 142.6 fF (156.6), SUM 142.6 fF (155.7) | 9 | 104 | 1764 | 327 | 21.1% |
| mux2i_2 | 6 | Y 136.6 fF (108.0) | 10 | 106 | 588 | 63 | 22.3% |

In the same run, `opgate timing` took 175 s of wall time for fa_1 and 41 s for mux2i_2. signoff judged the written library as follows.

| check | result |
|---|---|
| arcs | 206 of 206 items passed in 11 s, of which 192 are delays and transitions at a grid point or between grid points |
| worst arc | mux2i_2 A1 to Y when A0&S, delay between grid points (1075 ps slew, 0.89 fF): 9.32 ps against 10.88 to 12.08 ps, 1.56 ps off, 0.78 of the 2 ps bound |
| worst at a grid point | fa_1 B to SUM when !A&CIN, cell_rise at 122 ps and 3.29 fF: 395.2 ps against 387.0 ps, 2.1% |
| reference | 21.9% over 4536 entries (bound 25%), mux2i_2 furthest at 25% |

The SUM arcs of fa_1 are the only ones where signoff's own run lies more than 1% from our tables at a grid point. A batch deck with a fixed 0.2 ps step, starting from the operating point, gave 395.20 ps for the worst of them against our 395.21 ps, so our number is what the netlist gives from the operating point. We have not found what signoff's run does differently. Note that the same arc family moved by 14 ps when an earlier edge was left in the transient (see Decks).

Both cells sit within 4 points of the 25% rule. By table kind the medians run from 9.8% (fa_1 rise_transition) to 26.8% (fa_1 cell_fall), and the worst single table is fa_1 CIN to SUM when A&B, cell_fall, at 41.1%. The plain netlist has no diffusion areas or wiring, so its delays are expected to come out fast, most of all at light loads. signoff reads mux2i_2 at 25% where we read 22.3%, because it takes its median over other points than ours.
