# Header switches and r1

The gated cluster sits behind one header pfet. Its source and bulk are on the true supply, its drain is the virtual rail that every VPWR and VPB pin of the cluster connects to, and its gate is SLEEP. While SLEEP is low the rail settles at r1, a little below Vdd, where the switch carries exactly the cluster's leakage. We characterise each switch alone, predict r1 from the switch's linear-region resistance and the cluster's summed leakage profile, and hold the prediction to an operating point of the whole cluster behind the switch.

## Switches

`designs/switches.toml` lists four device types at W = 0.5, 1.5, 4 and 12 um:

| device | L (um) |
|---|---|
| sky130_fd_pr__pfet_01v8 | 0.15 |
| sky130_fd_pr__pfet_01v8_hvt | 0.15 |
| sky130_fd_pr__pfet_01v8_lvt | 0.35 |
| sky130_fd_pr__pfet_g5v0d10v5 | 0.5 |

Before any deck runs, each size and the same size with its length doubled must fall inside a bin of its device in the corner's section of the combined models, or the command stops and names the switch. We took the bin rule from probes on our ngspice 45: a limit counts as inside with 1 nm to spare.

`opgate switches CORNER` runs `decks/switch_iv.sp`, one deck per device type, with every width stepped by `alterparam` and `reset`. A DC sweep of VSD from 0 to Vdd in 100 steps runs at VSG = Vdd (on) and at VSG = 0 (off). Rlin is the inverse slope of the least-squares line through the origin over the 11 points from 0 to 0.1 Vdd, and Ioff is the off current at VSD = Vdd. Both curves go into `build/char/CORNER/switches.json`.

## The model

r1 is the root in (Vsleep, Vdd) of (Vdd - VV)/Rlin - I(VV) = 0, where I is the summed profile of the vector (the census-weighted sum of the cells' fitted state currents). `steady_state()` scans up from Vsleep = 0 for the first sign change and bisects there. It solves for the drop d = Vdd - VV rather than for VV, because d is a fraction of a microvolt and VV would keep only ten of its digits. A profile with no root in the interval is an error.

## The operating point

`decks/cluster_r1.sp` is the cluster deck of `opgate bench cluster` with the ideal rail source replaced by the switch, SLEEP held at 0 V. One deck holds one device type and one vector, loads with the first width and reaches each further width by `alterparam` and `reset`, which reloads the cluster. Every width gets two operating points, the second at ten times tighter tolerance, and the drop must move by less than 1% between them. A point that moves more is reported by name and the bench fails. r1 is read as the rail's node voltage, so the source-current readout problem of [cluster_direct.md](cluster_direct.md) does not reach it.

| setting | first op | second op |
|---|---|---|
| reltol | 1e-4 | 1e-5 |
| vntol | 1e-12 | 1e-13 |
| every other option | the run's option string | the same |

Two things in this deck differ from a plain operating point, and both come from probes (below).

The clamp. Dynamic gmin stepping starts with 1e-3 S from every node to ground. With about 13,500 nodes that load pulls a rail held only by the switch far down, and the cells then pass through the low-rail region where their nodes converge slowly. So the deck holds the rail up with a B source from Vdd to the rail while gmin stepping runs. Below its knee at Vdd - 10 mV it conducts 1e3 S, and over the first millivolt below the knee its current rises as a square, so that its slope has no step:

```
bclamp vdd rail i = 1000 * ((1.79 - v(rail)) > 1e-3 ? (1.79 - v(rail)) - 0.5e-3 :
                            ((1.79 - v(rail)) > 0 ? (1.79 - v(rail))*(1.79 - v(rail))/2e-3 : 0))
```

Above the knee the clamp carries no current and adds no conductance, so it is not part of the circuit at the answer. The bench refuses an answer at or below the knee. A first version with a sharp knee (`max(0, 1.79 - v(rail))`) converged for a = 0xA5, b = 0x3C but failed dynamic gmin stepping for a = b = 0x00 in the first release run, at three of the four device types.

The tolerances. The specification asks for reltol 1e-9 and vntol 1e-12, then ten times tighter. Dynamic gmin stepping of the mult8 cluster failed at reltol 1e-9 even on the ideal rail, and behind the switch it failed or did not finish at 1e-6. At 1e-4 and 1e-5 both ops complete, and over the 40 points of the release run the drop moved by 0.92% at most. The node tolerance at 1e-4 is far wider than the drop, so the move between the two tolerances is what shows that the answer has settled, and a move that close to the 1% rule says the drop is known to about 1%. The spread of the drop over the probes of one switch and vector that converged is 0.7% (383.08 to 385.91 nV), which is small beside the 10% stretch bound on the drop and far inside the 2% bound on r1. This stands in `signoff/pending` as `weak:switches:tolerance`.

## Probes

Each probe is the r1 deck of pfet_01v8 W = 4 um and a = 0xA5, b = 0x3C (or the cluster deck at a fixed 1.8 V, where the table says so), run in batch ngspice 45 with the kit's spinit settings on one core. `doc/probes/switches/variants.py` makes the probe decks from the rendered deck that `build/cache/decks/` keeps. Times include about 20 s of loading. A probe that was stopped is given with how long it had run.

| rail held by | reltol, first op then second | vntol | outcome |
|---|---|---|---|
| ideal source, no switch | 1e-4 | 1e-12 | converged, 15.7 s |
| ideal source, no switch | 1e-6 | 1e-12 | converged, 45.7 s |
| ideal source, no switch | 1e-9 | 1e-12 | dynamic gmin stepping failed after about 4 min, then true gmin stepping (stopped) |
| ideal source beside the switch | 1e-6 | 1e-12 | converged, 39.1 s |
| switch alone | 1e-3 (ngspice's default) | 1e-6 | still in dynamic gmin stepping when stopped after several minutes |
| switch alone, `gminfactor=1e9` | 1e-4 | 1e-12 | still in dynamic gmin stepping when stopped after about 3 min |
| switch and a clamp with a sharp knee | 1e-9 | 1e-12 | dynamic gmin stepping failed, 4 min 7 s |
| switch and a clamp with a sharp knee | 1e-6 | 1e-12 | dynamic gmin stepping failed after about 3.5 min |
| switch and the smooth clamp | 1e-6, then 1e-7 | 1e-12, 1e-13 | first op completed after about 5 min; second stopped |
| switch and the smooth clamp | 1e-5, then 1e-6 | 1e-12, 1e-13 | drop 385.91 nV, then 383.43 nV (0.65%), 4 min 37 s |
| switch and a clamp with a sharp knee | 1e-4, then 1e-5 | 1e-12, 1e-13 | drop 383.37 nV, then 383.08 nV (0.076%), 57 s |
| switch and a clamp with a sharp knee, pfet_g5v0d10v5 W = 0.5 um, a = b = 0x00 (through `opgate bench switches`) | 1e-4, then 1e-5 | 1e-12, 1e-13 | dynamic gmin stepping failed, then true gmin stepping completed, which the stepping rule fails; 3.0 min |
| switch and the smooth clamp (the product), the same switch and vector | 1e-4, then 1e-5 | 1e-12, 1e-13 | drop 11.726 uV, 67.6 s |

A DC sweep does not get round the cold start. In a sweep of the ideal rail from 1.8 to 1.6 V, every point after the first fell back to dynamic gmin stepping, so ngspice's warm start from the previous point failed on this cluster even at the baseline tolerance.

## Why the drop misses

The model's drop is Rlin times the leakage. The switch's resistance at a VSD of a microvolt is lower than Rlin, because the on-state curve bends down over the 0 to 0.18 V of the fit. The resistance VSD/ISD at the first sweep step (18 mV) is 7% to 10% below Rlin over the 16 switches, and the operating point reads lower still, so the modelled drop is about 10% above the operating point's. That error is the paper's Rwu = Rlin heuristic, not the leakage profile: the summed profile at Vdd (0.4696 nA) is within 0.2% of the ground current of the ideal-rail deck at 1.8 V (0.4689 nA). The drop row is a stretch row and its miss stands in `signoff/pending` as `weak:switches:drop`.

## Results

The figures below come from `make release-check` at faab4f6 (all 16 switches, the three fixed vectors, tt, plain view), whose report is `reports/switches_tt.md`. The CI scope is the two switches pfet_01v8 W = 4 um and pfet_01v8_hvt W = 1.5 um at a = 0xA5, b = 0x3C.

| device | Rlin at W = 0.5 / 1.5 / 4 / 12 um (ohm) | Rlin W (kohm um) | worst r1 error | drop error, least to worst | worst move |
|---|---|---|---|---|---|
| pfet_01v8 | 8101 / 2522 / 907.4 / 293.4 | 4.05 to 3.52 | 1.2e-5% | 1.7% to 10.8% (W = 4, a = b = 0x00) | 0.92% |
| pfet_01v8_hvt | 9490 / 2961 / 1071 / 349.7 | 4.75 to 4.20 | 1.8e-5% | 5.2% to 12.3% (W = 4, a = 0xA5, b = 0x3C) | 0.66% |
| pfet_01v8_lvt | 9181 / 3058 / 1097 / 352.9 | 4.59 to 4.23 | 1.1e-5% | 1.9% to 9.5% (W = 4, a = b = 0x00) | 0.81% |
| pfet_g5v0d10v5 | 32007 / 10714 / 4008 / 1312 | 16.0 to 15.7 | 7.5e-5% | 6.1% to 13.5% (W = 4, a = 0xA5, b = 0x3C) | 0.31% |

The paper's Table I gives Rlin W of 1.39 to 1.61 kohm um for its 65 nm pfet at L = 0.06 um, VSG = 1 V and 100 C, about a third of our 1.8 V devices at L = 0.15 um.

- r1 (`cluster.r1_error_pct`): worst 7.5e-5% (pfet_g5v0d10v5 W = 0.5 um, a = b = 0xFF) over the 40 points that ran, against the 2% bound. In the CI scope it is 5.2e-6%.
- The drop (`cluster.drop_error_pct`, stretch, 10%): worst 13.5% (pfet_g5v0d10v5 W = 4 um, a = 0xA5, b = 0x3C), and 8 of the 40 points are past 10%. The CI scope reads 11.0% at pfet_01v8 W = 4 um, a = 0xA5, b = 0x3C (the CI runs at 73b6b81 and 2ca67d1), where the release run read 10.4% at the same point. Which difference between the two scopes moves it was not examined. Every modelled drop is above the operating point's, as the section above explains.
- The drop moved by 0.92% at most between the two tolerances, at pfet_01v8 W = 4 um with a = b = 0x00, so no point was refused for its move. Four points moved by more than 0.7%.
- Eight points failed: the decks of pfet_01v8_hvt and pfet_g5v0d10v5 at a = b = 0x00. In each, an operating point failed dynamic gmin stepping, and ngspice went on to true gmin stepping (hvt, completed) or to source stepping and a transient op (g5v0d10v5), both of which the stepping rule fails. Probes of single widths of pfet_01v8_hvt at a = b = 0x00 failed the same way with the smooth clamp at W = 0.5 um and at W = 12 um, and with the knee 40 mV lower at W = 12 um. A probe with a 1 S clamp was stopped unfinished. These points stand in `signoff/pending` as `weak:switches:release_a00`.
- Cost: one deck per device type and vector loads in 12 to 27 s. Per width, with its reload and both operating points, a deck took 40 to 65 s at a = 0xA5, b = 0x3C, 109 to 161 s at a = b = 0xFF and 279 to 334 s at a = b = 0x00. The CI scope's two decks took 50 s and 125 s on two workers.
