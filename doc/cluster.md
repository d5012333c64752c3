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

`decks/cluster_leakage.sp` holds one instance of the kit's subcircuit per mapped instance. VPWR and VPB sit on an ideal rail source, VGND and VNB on ground. Constants and every primary input bit are tied to the rail (1) or ground (0) as the vector sets them, so their pin charge and gate current flow from the rail. Every other net has a `.nodeset` at its logic value times Vdd. The rail is set to each of the 44 unseen points of the cell fits (the 36 midpoints and the 8 seeded points) by `alter`, an `op` runs at each, and the rail current and every net voltage are read.

The method's domain is the set of rail voltages at which every net of the cluster sits within n vT ln(1.05) of its logic level (n = 1.5, 1.88 mV at 25 C). Points at or above the lowest such voltage are held to 5% (`cluster.leakage_error_pct`, the worst over the vectors and points), and points below it are printed with their error and listed as outside the domain. `opgate bench wakeup` runs the three fixed vectors and writes `build/cluster/CORNER/mult8_leakage.json`; `make cluster-report` turns it into `reports/cluster_tt.md` with its plot.

## Status of the direct run

The deck, the domain finder and the worst-point picker are built and tested (`tests/unit/test_cluster_direct.cpp`, with a two-instance deck against a separate batch operating point at 1.275 V). The deck runs one `op` per unseen point with KLU, and its convergence, precision and cost are in [cluster_direct.md](cluster_direct.md). The whole cluster was run once, for a = 0xA5 and b = 0x3C: 1544 s and 2.26 GB on one core, with gmin stepping at 0.375 V and a domain floor of 0.275 V. Its rail current carries up to about 15 pA of solver-dependent error, as large as the signal at mid rails, so `cluster.leakage_error_pct` is not yet a measurement of the model. `make cluster` is therefore not part of `make test`, and signoff/wakeup.toml is not run in CI.

Node sets are costly here. An op at 1.8 V with node sets on the 240 nets took 46 Newton iterations and 13.3 s (KLU), and without them 119 iterations and 2.5 s, with the same rail current (0.4787 nA, against 0.4696 nA from the summed profile at Vdd).
