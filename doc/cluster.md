# The mult8 cluster and its leakage

`designs/mult8/mult8.v` is our own 8 by 8 unsigned array multiplier: 64 AND partial products summed by seven rows of ripple-carry full adders. `make map` maps it by rule onto the cells of the written library at tt (`designs/map/map.tcl`, with the SAT proof of equivalence that adder4 has) into `build/mult8/mult8.v` and `build/mult8/mult8.json`, and links it in OpenSTA. With fa_1 and mux2i_2 written, every gate lands on fa_1: 56 adders and 64 ANDs (CIN tied low, SUM open), 120 instances in all. The proof takes about 8 s.

## Logic evaluation and census

`opgate cluster CORNER --netlist build/mult8/mult8.json --top mult8 --vector a=0xA5,b=0x3C` reads the mapped netlist, evaluates every net from the catalog's functions for the vector (any values, hex or decimal), and prints the product, the census and the load capacitance. The census counts the instances in each (cell, `when`) state. The summed profile is the census-weighted sum of those states' fitted rail currents, as in "A Polynomial Based Approach to Wakeup Time and Energy Estimation in Power-Gated Logic Clusters", section 3.

| vector | product | distinct fa_1 states | summed current at 1.8 V |
|---|---|---|---|
| a = b = 0x00 | 0x0000 | 1 | 0.386 nA |
| a = b = 0xFF | 0xFE01 | 3 | 0.629 nA |
| a = 0xA5, b = 0x3C | 0x26AC | 7 | 0.470 nA |

CL is the sum of the input capacitance of every cell pin in the cluster, tied pins included. Ours is 1.253 pF. The same sum with the kit Liberty's pin capacitances is 2.073 pF (ratio 0.604), and it is given for comparison only. The kit's values come from the cells' layout, while ours come from the kit's plain SPICE netlist, which has no diffusion areas or wiring (fa_1 pin A: 3.90 fF ours against 6.73 fF in the kit Liberty, and 7.12 to 7.61 fF in signoff's own run on an extraction of the layout).

## Direct run

`decks/cluster_leakage.sp` holds one instance of the kit's subcircuit per mapped instance. VPWR and VPB sit on an ideal rail source, and VGND and VNB return to ground through a 0 V source. Constants and every primary input bit are tied to the rail (1) or ground (0) as the vector sets them, so their pin charge and gate current flow as in the cell decks. The rail is set to each of the 44 unseen points of the cell fits (the 36 midpoints and the 8 seeded points) by `alter`, an `op` runs at each from a cold start, and every net voltage is read. `decks/cluster_replay.sp` then holds each instance alone with its pins at those voltages, and the leakage is the current into every pin above half the rail. Why the cluster deck's own source currents are not used, and what the runs cost, is in [cluster_direct.md](cluster_direct.md).

The method's domain is the set of rail voltages at which every net of the cluster sits within n vT ln(1.05) of its logic level (n = 1.5, 1.88 mV at 25 C). Points at or above the lowest such voltage are held to 5% (`cluster.leakage_error_pct`, the worst over the vectors and points), and points below it are printed with their error and listed as outside the domain. `opgate bench cluster` runs the three fixed vectors and writes `build/cluster/CORNER/mult8_leakage.json`, and `make cluster-report` turns it into `reports/cluster_tt.md` with its plot. CI runs the bench through `signoff run signoff/cluster.toml`, which includes the locked `signoff/cluster.limits.toml`.

| vector | distinct fa_1 states | domain floor | worst error inside the domain | at |
|---|---|---|---|---|
| a = b = 0x00 | 1 | 0.225 V | +1.39% | 0.225 V |
| a = b = 0xFF | 3 | 0.275 V | +1.18% | 0.275 V |
| a = 0xA5, b = 0x3C | 7 | 0.275 V | +0.61% | 1.775 V |

`cluster.leakage_error_pct` is 1.39% against the limit of 5%, from the `make cluster` run of 2026-12-21 described in [cluster_direct.md](cluster_direct.md). Below the floors the error reaches 36.3% (a = 0xA5, b = 0x3C at 0.025 V), and every point is in `reports/cluster_tt.md`.

## Another design

Any combinational design of written cells can take the place of mult8. `make map DESIGN=path/to/file.v TOP=name` maps it, proves it and links it into `build/TOP/`, and the bench takes the mapped JSON, its top and one `--vector` per input vector:

```
make map DESIGN=designs/adder4/adder4.v TOP=adder4
build/cmake/opgate bench cluster --netlist build/adder4/adder4.json --top adder4 --vector a=0x7,b=0xC,sub=1 --jobs 2
```

The bench writes `build/cluster/VIEW/CORNER/TOP_leakage.json` in the same form as mult8's. Without `--volts` it runs the 44 unseen points. With `--volts 0.9,1.35` it runs only those, and the domain floor is then found among the given points alone, so a short list says nothing about the voltages below its lowest point. `opgate cluster` takes the same `--volts` and prints the summed profile at each voltage, which is the model column of the bench.

adder4 maps onto 16 fa_1 and one mux2i_2. For a = 0x7, b = 0xC and sub = 1 (y = 0xB) its 17 instances occupy 9 states. The bench at 1aadbf3, on two cores with an empty cache, gave these figures:

| points | domain floor | worst error inside the domain | at | points below the floor | worst below |
|---|---|---|---|---|---|
| the 44 unseen points | 0.275 V | 0.45% | 0.4277 V | 7 | 27.7% at 0.025 V |
| 0.9, 1.35 and 1.8 V | 0.9 V | 0.31% | 1.35 V | 0 | |

| rail | summed profile | direct (replay) | error |
|---|---|---|---|
| 0.9 V | 2.792 pA | 2.799 pA | -0.26% |
| 1.35 V | 5.335 pA | 5.351 pA | -0.31% |
| 1.8 V | 88.428 pA | 88.414 pA | +0.02% |

`tests/cli/run_cluster_design_tests.sh` runs the three-point case in about 5 s and holds the printed profile to the bench's direct current within the 5% bound, together with the bad inputs of `make map`, the bench and `--volts`.
