# Timed paths

A library is only as good as the paths timed with it. We time three sensitised paths through the mapped mult8 twice: with OpenSTA on our Liberty, and with ngspice on the transistor netlist of the whole cluster. Both see the same vector pair, the same input ramp and the same 5 fF output load, and the difference over each whole path must stay within 10% (`timed_paths` in `signoff/paths.limits.toml`).

## Pairs

A pair is a first vector and one input bit whose flip makes the second. `designs/mult8/paths.toml` holds three:

| pair | first vector | toggle | output | stages | about |
|---|---|---|---|---|---|
| short | a = 0x01, b = 0x00 | b[0] | p[0] | 1 | one partial product (fa_1 as AND) |
| mid | a = 0x80, b = 0x6C | b[1] | p[8] | 8 | a partial product, then a column of sums; p[8] is the only output that toggles |
| long | a = 0x03, b = 0xAA | b[0] | p[9] | 16 | carries and sums, one of the longest pairs that pass the glitch rule below |

`sensitise()` evaluates both vectors with the cells' functions and marks every net that toggles. The path is the chain of toggling nets from the toggling input to the named output, each link an instance whose output toggles because one of its inputs does. A pair fails, naming itself, when:

- the toggling input does not reach the output, or reaches it by more than one path;
- a side input of a stage could glitch. This is the case when an instance somewhere in its fan-in has two or more toggling inputs, because their changes cancel in logic but not in time.

The glitch rule came from the first long pair. The longest paths that logic evaluation sensitises in mult8 have 20 stages, and in the transient of one of them (a = 0x56, b = 0xBE, b[0] to p[14]) stage 5 crossed half the rail twice forward and once back. `doc/probes/paths/search.py` searches every first vector and toggling bit and lists the longest pairs with and without the rule (16 and 20 stages).

Every other net holds still, and the pair gives its level to both tools. Outputs other than the named one may toggle (p[1] to p[8] for the long pair). They carry no load in either tool.

## OpenSTA

`sta/path.tcl` reads the merged Liberty of the view and the mapped Verilog (`build/mult8/mult8.v`), links mult8 and fails on any warning. It then reads the pair file that the bench writes, which contains:

| line | command |
|---|---|
| `case port a[1] 1`, `case pin g12/COUT 0` | `set_case_analysis` on the port or the driving pin of every still net, internal nets included |
| `slew 0.1` | `set_input_transition` in ns, the ramp's 20% to 80% time |
| `load 0.005` | `set_load` in pF on the output |
| `from b[0] rise`, `through g17/COUT rise`, `to p[9]` | `report_checks -unconstrained` with `-rise_from`/`-fall_from`, a `-rise_through` or `-fall_through` per path pin, and `-to`, once per edge |

The bench reads each report row by row. A line that is not part of a `report_checks -format full` report fails the run, and so do a missing path and rows that differ from the sensitised path in pin or edge. `map.tcl` renames every instance to `g<N>` before it writes the JSON and the Verilog, so the two name each pin alike, and the script fails on a name the linked netlist does not have.

With every still net constant, OpenSTA enables only the timing group whose `when` matches the side state of each stage. `StaStage.AgainstLibertyTableAndReportDcalc` holds one stage of the mid pair, for both edges, to our interpolation of that group's table at the stage's slew and load (within 0.1%) and to the value `report_dcalc` prints for the arc.

## The transient

`decks/path.sp` holds the whole cluster at a fixed 1.8 V rail with no switch. The toggling input comes from `vin`, and every other input is tied to the rail or ground at its first-vector level, as in the cluster decks. A separate source on each still input stopped the extracted-view transient at the ramp's end, because that source's branch current had to converge to abstol. The output carries 5 fF.

| setting | value |
|---|---|
| input ramp | 0 to 100% in 166.7 ps (100 ps from 20% to 80%), from 50 ps |
| edges | two transients, first vector to second and back, each from its operating point as in the NLDM decks |
| step limit | 10 ps, with `chgtol=1e-17` as in the NLDM decks |
| stop | the ramp's end plus twice OpenSTA's slower edge, at least 2 ns |
| options | the run's option string, with `.option klu` |

Each stage's delay is the time between the 50% crossings of its input net and its output net. Every path net must cross half the rail exactly once in its direction, never back, and sit within 1% of the rail at the ramp's start and at the stop. A transient more than twice as slow as OpenSTA fails as not settled. The bench also reports the largest excursion of any side input from its level on each edge.

The figure is `paths.worst_error_pct`, the largest |STA - ngspice| / ngspice over the three pairs and both edges. The worst stage error is reported beside it and is not gated.

## Results

`make paths-report` runs the bench in both views and writes `reports/paths_tt.md` with every stage. The runs of 2026-12-21 at 83fb5d3 (`opgate bench paths --jobs 3`, then with `--view extracted`) gave:

| pair | edge | plain OpenSTA | plain transient | error | extracted OpenSTA | extracted transient | error |
|---|---|---|---|---|---|---|---|
| short | b[0] rising | 149.4 ps | 149.9 ps | 0.36% | 202.3 ps | 202.9 ps | 0.32% |
| short | b[0] falling | 267.9 ps | 269.4 ps | 0.55% | 406.7 ps | 408.4 ps | 0.42% |
| mid | b[1] rising | 926.8 ps | 923.5 ps | 0.35% | 1.501 ns | 1.504 ns | 0.15% |
| mid | b[1] falling | 2.743 ns | 2.719 ns | 0.91% | 4.208 ns | 4.169 ns | 0.93% |
| long | b[0] rising | 1.817 ns | 1.818 ns | 0.09% | 3.035 ns | 3.076 ns | 1.31% |
| long | b[0] falling | 4.446 ns | 4.393 ns | 1.20% | 7.187 ns | 7.117 ns | 0.98% |

The worst stage was stage 14 of the long pair on the falling edge in the plain view (g3 B to COUT, 2.7%), and stage 1 of the mid pair on the rising edge in the extracted view (g2 A to COUT, 3.0%). Side inputs moved by 27 mV at most in the plain view and 43 mV in the extracted view. The transients took 79 to 230 s of run time in the plain view and 90 to 350 s in the extracted view, each on one core.

## Checks

| check | what it holds |
|---|---|
| `Sensitise.CaseListAgainstWorkedLogic` | the still nets, stages and pair file of two_cells against its logic worked out by reading the netlist |
| `Sensitise.InputThatDoesNotReachFails`, `ReconvergentPathsFail`, `SideInputThatMayGlitchFails` | the three refusals |
| `StaReport.*` | the committed report `tests/cases/paths/long_report.txt`, a garbled row, no path, a report cut short, and an edge read the wrong way |
| `StageDelays.*` | 50% crossings of hand waveforms rising and falling, a stage that never crosses, a glitch, a stage that crosses before its driver |
| `PathDeck.HalvedStepLimit` | the short pair at the 10 ps step limit and at 5 ps, with the bench's window: path delays within 0.5% and the stage within 1 ps |
| `ReleasePathDeck.HalvedStepLimitMidPair` | the same for the mid pair (0.11 ps and 0.04 ps apart at b1f144b); it took 319 s of CI's unit tests at eee3068, so only `make release-check` runs it |
| `WorstError.BothOrders` | the worst pick in both orders, and ties |
| `SecondSimulation.ShortPathAgainstSingleCell` | the short pair's delay on both edges against one fa_1 in batch ngspice with the same ramp, side levels and load, within 0.5% (0.01% and 0.02% apart at 83fb5d3) |
| `run_cluster_design_tests.sh` | adder4's carry from b[0] to the scalar output cout, and the refusals of the command line |

## Limits

Neither tool sees wire capacitance or resistance, because mult8 has no placement. The paths run at tt only, with one input slew and one load. A pair whose side input could glitch is refused rather than timed. These stand in `signoff/pending` under `weak:paths:`.
