# Direct run of a gated cluster

The census sums cell leakage over the instance states of a mapped cluster. We hold that sum to one ngspice run of the whole cluster at transistor level, on the rail voltages that no fit saw. `run_direct()` renders `decks/cluster_leakage.sp` for one input vector and runs it through the cache like every other deck, so the rendered deck is kept in `build/cache/decks/` and runs in batch ngspice as it is.

## Deck

Every mapped instance becomes one instance of the kit subcircuit, with its pins in the catalog's order. The whole cluster hangs on one ideal source, `vrail`, and returns to ground through a second one, `vgnd` at 0 V.

| pin or net | connected to |
|---|---|
| VPWR, VPB | the virtual rail |
| VGND, VNB | `vss`, which `vgnd` holds at 0 V |
| constant 1, primary input bit at 1 | the virtual rail |
| constant 0, primary input bit at 0 | `vss` |
| driven net | node `n<bit>` |
| output left open | node `x<instance>_<pin>` |

Inputs and constants sit on the rail or on `vss` rather than on sources of their own, so their gate and junction currents flow as in the cell decks. The options are the run's option string (the baseline is `reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap`) plus `.option klu`. The control block runs `alter vrail dc=V` and `op` at each rail voltage that it is given, and each op saves every net and both source currents. `opgate bench cluster` gives each vector's 44 unseen points (the 36 midpoints and the 8 seeded points) to two decks, alternate points to each, so that three vectors spread evenly over two workers.

Completed dynamic gmin stepping is accepted, as in every deck kind, and `outcome.gmin_stepped` names each point that needed it by its `alter` (in the replay's sweep, by its place and rail voltage). Failed gmin stepping, source stepping and a transient op, ngspice's last resort after both steppings, count as failures, as does any other failure of the run.

## Readout

The cluster's leakage is the current that crosses from the nodes above half the rail to the nodes below it. We read it from a second deck, `decks/cluster_replay.sp`, which holds every instance alone with each pin that is not at ground on its own source. At each point the sources take the voltages that the cluster run solved (the rail for VPWR, VPB and high ties). The leakage is the current that the sources drive into all pins above half the rail (`high_side_current()`). Current that enters one high pin and leaves by another, such as an on pfet's share of the microvolts of error in the solved net voltages, cancels. Because no node joins two instances, KLU factors each instance as its own block, and the pin currents are as precise as in a cell deck. Each pin source is a B-source whose voltage is a table of the cluster's voltages at that pin against a dummy source `vstep`, and one DC sweep of `vstep` from 1 to N visits the points in rising rail order, so each point starts from the solution of the one before. A point that still needs gmin stepping is named by its place in the sweep and its rail voltage (`dc vstep 1 22 1; sweep point 5 (rail 0.375 V)`).

We read it this way because both source currents of the cluster deck carry error that the node voltages do not. Solver tolerance is not the cause: a review's own decks ran the whole mult8 deck with abstol 1e-18 and 1e-20 and reltol 1e-6, and the rail source's reading did not move in its first 12 digits (25.84 pA at 1.025 V, where the ground source read 20.61 pA and the summed profile 20.62 pA). Each sky130 transistor has `rbodymod=1`, with three body nodes and 50 ohm body resistors, so the rail node ties to the body networks of 1680 pfets and `vss` to those of 1680 nfets. We did not pin the mechanism down. The source currents move with the solver and with the start while the node voltages agree within a microvolt, and a probe without the body resistors (below) removed most of it, so we take it to be rounding across those 20 mS conductances. For a = 0xA5 and b = 0x3C:

| rail | readout | KLU | sparse | sum of single-cell currents |
|---|---|---|---|---|
| 1.775 V | `-i(vrail)` | 392.6 pA | 400.8 pA | 400.93 pA |
| 1.775 V | `i(vgnd)` | 400.808 pA | 400.808 pA | |
| 0.6306 V | `-i(vrail)` | 17.00 pA | 22.50 pA | 17.157 pA |
| 0.6306 V | `i(vgnd)` | 17.143 pA | 17.143 pA | |
| 1.325 V | `-i(vrail)` | 37.09 pA | | 31.037 pA |
| 1.325 V | `i(vgnd)` | 29.386 pA (cold start), 31.006 pA (node sets) | 31.006 pA (cold start, after true gmin stepping) | |
| 1.325 V | device values across the cut | 31.0056 pA (either start) | 31.0056 pA | |
| 1.325 V | replay of the cold start | 31.025 pA | | |

These are batch probes with the kit's spinit settings, and `doc/probes/cluster/` holds the scripts that write and read them. The single-cell sum is each instance state's own rail current at that voltage from the cell characterisation. "Device values across the cut" sums the current into every transistor terminal above half the rail from each transistor's own BSIM4 values (the twelve that the mechanism split reads). Against the replay of the `make cluster` run it differs by -0.08%, +0.04%, +0.06% and +0.02% at 0.475, 0.925, 1.325 and 1.775 V, but saving 40,000 device values made each op 27 to 72 s slower in ngspice 45 (the first two ops of a probe), so the product uses the replay. A probe copy of the model file with `rbodymod=0`, which the product never loads, brought the two rail readouts within 0.3% of each other (17.13 and 17.18 pA at 0.6306 V, 400.86 and 400.81 pA at 1.775 V). Both source currents are kept in the result for the record. The cell decks read the rail side too, but a cell has 14 body networks instead of 1680. For single fa_1 states the two sides differ by 0.02 to 0.07% (three states at 0.137, 0.631 and 1.775 V), and for the two-instance pair of the unit test the rail side reads 1.0% above the ground side (`weak:cluster:rail_readout` in `signoff/pending`).

## Domain

The polynomial method assumes that every net of the cluster sits at its logic level. We take a net as settled when it is within n vT ln(1.05) of its level, with n = 1.5 and vT = kT/q at the corner's temperature. This is the offset that changes a subthreshold current by 5%, and it is 1.88 mV at 25 C. Logic 1 means the rail voltage and logic 0 means 0 V.

The domain is every rail voltage from the top down to the lowest voltage at which every point, of every vector, is still settled. A settled point below the first unsettled one is outside. For example, with points at 0.9, 0.5, 0.3, 0.2 and 0.1 V of which only 0.2 V fails, the floor is 0.3 V and 0.1 V stays outside.

`worst_point()` takes the model and direct currents per vector and voltage and returns the largest |model - direct| / |direct| at or above the floor. Every point below it is returned in a separate list with its error.

## Convergence and cost

Each op starts cold, without node sets, and goes straight to dynamic gmin stepping (`.option noopiter`). Issue 9 asked for a `.nodeset` on every net at its level, and we ran that first. It gave the same currents (within 1e-5 at 0.325 and 0.375 V, and the same cut at 1.325 V), but ngspice zeroes the row of each node set by searching every node of the matrix, about 13,500 with the body nodes, on every iteration until the clamped circuit converges. Matrix load then took 0.3 to 0.9 s per iteration against 20 to 30 ms without node sets. One point shows it best: 0.375 V for a = 0xA5 and b = 0x3C took 1680 iterations either way, 630 s with node sets scaled to the point and 33 s cold with gmin stepping.

Without node sets, Newton alone failed at 52 of the 132 points, and each failure spent the whole `itl1` of 1000 iterations before gmin stepping began. With `noopiter` every op is reached by gmin stepping. That took less than half the time for the same results: the 132 replayed currents of the two runs below agree within 4e-5, and the domain floors and the worst point are the same. The replay keeps ordinary Newton, because `noopiter` made it slower (131 s against 103 s for 22 points).

DC sweeps do not help the direct run. A sweep of a single fa_1 over the 36 midpoints took 1686 iterations, about 47 a point against 34 for one cold op, and sweeps of the cluster fell back to gmin stepping at many points. The replay is different, because every pin of every instance is held and only the nodes inside the cells are solved. Its first form ran one cold op per point after an `alter` of every source, and took about as long as the direct run. The sweep gives the same currents for a quarter to a third of the time:

| run | replay ops of the three vectors | largest change of a point's current | worst error per vector |
|---|---|---|---|
| one cold op per point, `.ci/run` at 73b6b81 pinned to two cores, 2026-12-22 | 360.6, 471.7 and 407.0 s | | 1.3875%, 1.1827%, 0.6086% |
| one sweep per deck, `opgate bench cluster --jobs 4` at e3df733 on six cores, 2026-12-22 | 66.3, 127.9 and 132.4 s | 0.099% (a = b = 0x00 at 1.575 V) | 1.3875%, 1.1831%, 0.6117% |

The seconds are sums over the two decks of each vector. The 132 points and the domain floors (0.225, 0.275 and 0.275 V) are the same in both runs, and the summed profile is the same, so the figures move only by the change of the replayed current. A first probe on 18 points of the a = 0xA5, b = 0x3C replay (batch ngspice, one process each) took 219 s of CPU time with a cold op per point and 56 s as a sweep, with the summed rail currents within 0.055% and the worst pin within 0.36% (a 25 fA pin). Both forms needed gmin stepping at the same points: 0.325 V for a = b = 0xFF (the cold-op replay also at 0.375 V) and 0.375 V for a = 0xA5, b = 0x3C, as the sweep's names in the CI run at 3c30239 show.

| vector | direct load | direct, 44 ops | replay load | replay, 44 ops | replay ops with gmin stepping |
|---|---|---|---|---|---|
| a = b = 0x00 | 34.1 s | 338.0 s | 36.8 s | 282.6 s | 0 |
| a = b = 0xFF | 43.9 s | 315.4 s | 39.9 s | 429.6 s | 2 |
| a = 0xA5, b = 0x3C | 31.2 s | 348.7 s | 31.5 s | 338.0 s | 1 |

The figures are from `make cluster JOBS=4` on 2026-12-21, pinned to six cores while a CI run used the other two. Each vector runs as two decks of alternate points, so the loads and seconds are the sums of two workers. The run before it, without `noopiter` and with one deck per vector, took 713 to 852 s for the direct ops of one vector. Each direct worker holds about 2.4 GB. The names of the stepped replay points are in `build/cluster/tt/mult8_leakage.json`.
