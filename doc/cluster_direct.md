# Direct run of a gated cluster

The census sums cell leakage over the instance states of a mapped cluster. We hold that sum to one ngspice run of the whole cluster at transistor level, on the rail voltages that no fit saw. `run_direct()` renders `decks/cluster_leakage.sp` for one input vector and runs it through the cache like every other deck, so the rendered deck is kept in `build/cache/decks/` and runs in batch ngspice as it is.

## Deck

Every mapped instance becomes one instance of the kit subcircuit, with its pins in the catalog's order. The whole cluster hangs on one ideal source, `vrail`, and the current that source delivers is the cluster's leakage.

| pin or net | connected to |
|---|---|
| VPWR, VPB | the virtual rail |
| VGND, VNB | ground |
| constant 1, primary input bit at 1 | the virtual rail |
| constant 0, primary input bit at 0 | ground |
| driven net | node `n<bit>`, with `.nodeset` at its logic level times Vdd |
| output left open | node `x<instance>_<pin>`, with `.nodeset` at its level times Vdd |

Inputs and constants sit on the rail rather than on sources of their own, so their gate and junction currents are drawn from `vrail`, as in the cell decks. The options are the run's option string (the baseline is `reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap`) plus `.option klu`. The control block runs `alter vrail dc=V` and `op` for each of the 44 unseen points (the 36 midpoints, then the 8 seeded points), and every net voltage is saved with the rail current.

Completed dynamic gmin stepping is accepted, as in the cell decks, and `outcome.gmin_stepped` names each point that needed it by its `alter`. Any other failure of the run is an error.

## Domain

The polynomial method assumes that every net of the cluster sits at its logic level. We take a net as settled when it is within n vT ln(1.05) of its level, with n = 1.5 and vT = kT/q at the corner's temperature. This is the offset that changes a subthreshold current by 5%, and it is 1.88 mV at 25 C. Logic 1 means the rail voltage and logic 0 means 0 V.

The domain is every rail voltage from the top down to the lowest voltage at which every point, of every vector, is still settled. A settled point below the first unsettled one is outside. For example, with points at 0.9, 0.5, 0.3, 0.2 and 0.1 V of which only 0.2 V fails, the floor is 0.3 V and 0.1 V stays outside.

`worst_point()` takes the model and direct currents per vector and voltage and returns the largest |model - direct| / |direct| at or above the floor. Every point below it is returned in a separate list with its error.

## Convergence

We probed the full mult8 (120 fa_1) with a=0xA5, b=0x3C in batch ngspice 45 with the kit's spinit settings, at tt and 25 C with the baseline options. Logic values for the node sets came from the Yosys JSON. A cold start without node sets was not probed again.

| scheme | solver | result |
|---|---|---|
| `op` per point, node sets at level times 1.8 V | sparse (default) | 1.775 V and all 8 seeded points by Newton alone, 46 to 487 iterations each, 1578 s for the 9; at 0.175 V still iterating after 10 min, stopped |
| same | KLU | 43 of 44 points by Newton alone; 0.375 V passed itl1 and needed gmin stepping; 1153 s for all 44 |
| node sets at level times the point's voltage (one deck per point) | KLU | 0.375 V still needed gmin stepping, same current to 9 digits |
| DC sweep down from 1.775 V in 0.05 V steps | KLU | all 36 midpoints by Newton alone in 1044 s (5156 iterations); currents within 1.5% of `op` per point (2.7% at 0.025 V) |
| same sweep, instances in another order | KLU | gmin stepping at 0.375 V |
| same sweep | sparse | about 70 s per point, stopped after 26 points |

No scheme converged by Newton alone at every point in a way we could rely on, because whether 0.375 V passed depended on the scheme and even on the order of the instances. The sweep saved neither time nor iterations, since each swept point still took about 140 iterations. We kept one `op` per point, which names the stepped point, and KLU, which is three to four times faster per iteration (0.12 to 0.25 s against about 1.1 s). Node sets scaled per point need `alterparam` and `reset`, which reload the whole circuit, and they did not help at 0.375 V.

## Precision of the rail current

The rail current of the whole cluster carries an error of up to about 15 pA that no convergence setting removes.

| rail | sparse | KLU | sum of single-cell currents |
|---|---|---|---|
| 1.775 V | 400.8 pA | 392.6 pA | 400.9 pA |
| 0.6306 V | 22.49 pA | 17.00 pA | 17.16 pA |
| 0.1369 V | 11.08 pA | 11.74 pA | 11.45 pA |

The node voltages of the two solvers agree within 0.7 uV, and some nodes next to the rail sit up to 0.4 uV above it. The on devices of a leaking cluster have almost no drain-source voltage, so an error of a few tenths of a microvolt across each of them adds up to pA at the rail. The sparse solution at 0.6306 V did not move when reltol was tightened to 1e-6 and vntol to 1e-12, and at reltol 1e-8 neither solver converged in 5 minutes where reltol 1e-4 took 17 s. The two-instance pair of the unit test, by contrast, comes within 0.8% of the sum of its single-cell currents at 1.275 V.

The session run of this vector gives the scale. Against the sum of the single-cell currents at the same points, the direct current is within 9% from 1.475 V up, but it swings from -41% (1.225 V) to +54% (0.925 V) below that, by up to 15 pA, along a curve that is not monotonic (12.3 pA at 0.825 V, 23.2 pA at 0.875 V). A model error smaller than these swings cannot be seen below about 1.5 V with this readout.

| result for a=0xA5, b=0x3C | value |
|---|---|
| domain floor | 0.275 V |
| largest net offset at 0.225 V | 2.04 mV (n180) |
| largest net offset in the domain | 0.43 mV (0.275 V) |
| points that needed gmin stepping | 0.375 V |

## Cost

The full mult8 deck takes 2.26 GB of memory in one ngspice process. Through the session it loaded in 9.6 s and ran the 44 points in 1544 s on one core (13 s to load in batch). The low rail voltages take most of the time. In the batch probe the eight points up to 0.375 V took 517 s of 1153 s, and 0.375 V alone took 1633 Newton iterations.
