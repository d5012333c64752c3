# Mapping onto the written library

ABC cannot map onto our library because it has no inverter, so we map by rule. `map.tcl` reads the Liberty, finds which of our rule cells it contains, and then runs these steps:

1. `synth -flatten -noabc` turns the design into generic gates.
2. If fa_1 is present, `extract_fa` finds full and half adders and `rules_fa_1.v` maps them onto fa_1 (a half adder is an fa_1 with CIN tied low).
3. `abc -g` remaps the remaining logic using only the gate types that the present cells can build.
4. Each gate is mapped onto a cell with tied inputs by the rule files `rules_CELL.v`, applied in the preference order below.

The result must contain only cells of the Liberty. A leftover `$_` gate or any other cell kind stops the run with a message that names it. The mapped netlist is then proved equivalent to the unmapped design with a SAT miter, with the cell functions read from the same Liberty (`read_liberty` without `-lib`). Only after the proof are OUT_V and OUT_JSON written, so a failed run leaves no outputs behind. Ties appear in the netlist as `1'b0` and `1'b1`, and an output that a rule does not use (SUM or COUT of fa_1) is left unconnected.

## Rules

Each gate type is a Yosys fine-grained cell. A gate input is written as A, B, C or S, as in the Yosys cell library.

| cell | gate | connections |
|---|---|---|
| fa_1 | `$fa` (extract_fa) | A, B, CIN = C, COUT = X, SUM = Y |
| fa_1 | NOT | A = A, B = 1, CIN = 0, SUM |
| fa_1 | AND | A, B, CIN = 0, COUT |
| fa_1 | OR | A, B, CIN = 1, COUT |
| fa_1 | XOR | A, B, CIN = 0, SUM |
| fa_1 | XNOR | A, B, CIN = 1, SUM |
| mux2i_2 | NOT | A0 = A, A1 = A, S = 0 |
| mux2i_2 | NAND | A0 = 0, A1 = B, S = A |
| mux2i_2 | NOR | A0 = B, A1 = 1, S = A |
| mux2i_2 | ANDNOT (A & !B) | A0 = 1, A1 = B, S = A |
| mux2i_2 | ORNOT (A \| !B) | A0 = B, A1 = 0, S = A |
| mux2i_2 | NMUX | A0 = A, A1 = B, S = S |
| a2111oi_1 | NOT | A1 = 0, A2 = 0, B1 = A, C1 = 0, D1 = 0 |
| a2111oi_1 | NAND | A1 = A, A2 = B, B1 = C1 = D1 = 0 |
| a2111oi_1 | NOR | A1 = A2 = 0, B1 = A, C1 = B, D1 = 0 |
| a2111oi_1 | AOI3 (!((A & B) \| C)) | A1 = A, A2 = B, B1 = C, C1 = D1 = 0 |
| nor3b_4 | NOT | A = A, B = 0, C_N = 1 |
| nor3b_4 | NOR | A = A, B = B, C_N = 1 |
| nor3b_4 | ANDNOT (A & !B) | A = B, B = 0, C_N = A |
| xnor2_1 | NOT | A = A, B = 0 |
| xnor2_1 | XNOR | A, B |

ebufn_4 is a three-state buffer and has no rule. MUX, OAI3, AOI4 and OAI4 cannot be built by any single cell with ties, so `abc -g` is never offered them.

Every rule cell builds NOT, which `abc -g` always adds. fa_1 alone (AND, OR, XOR, XNOR) or mux2i_2 alone (NAND) is therefore enough for any logic. A library whose only rule cell is xnor2_1 can build nothing but NOT and XNOR, and the run stops before abc with a message saying no gate type for AND has a rule. A library with none of the rule cells stops at once.

## Preference order

Where several present cells build the same gate, the rule files are applied in this fixed order and the first one takes the gate:

1. xnor2_1
2. a2111oi_1
3. mux2i_2
4. nor3b_4
5. fa_1

The order follows cell area in the kit's Liberty (8.76, 10.01, 13.76, 18.77 and 20.02 square microns), smallest first. It matters for NOT (every cell), NAND (a2111oi_1, mux2i_2), NOR (a2111oi_1, mux2i_2, nor3b_4), ANDNOT (mux2i_2, nor3b_4) and XNOR (xnor2_1, fa_1). Adders found by `extract_fa` always go to fa_1.

## Running

Map a design:

```
LIBERTY=build/lib/tt/opgate_tt.lib DESIGN=designs/adder4/adder4.v TOP=adder4 \
OUT_V=build/adder4/adder4.v OUT_JSON=build/adder4/adder4.json \
yosys -q -c designs/map/map.tcl
```

Link the result in OpenSTA. The check fails on any warning or error, which includes a cell that the Liberty lacks, and prints the linked cell count:

```
LIBERTY=build/lib/tt/opgate_tt.lib NETLIST=build/adder4/adder4.v TOP=adder4 \
sta -no_init -exit sta/link.tcl
```

Run the tests:

```
LIBERTY=build/lib/tt/opgate_tt.lib tests/map/run_map_tests.sh
```

The tests first prove every rule on a lone gate against the cell functions of LIBERTY, or of the kit's tt Liberty (KIT_LIBERTY) for a cell that LIBERTY lacks. They then map adder4 onto LIBERTY, onto LIBERTY without mux2i_2, and onto fa_1 and mux2i_2 alone and fa_1 alone. A library that lacks mux2i_2 must still map, because fa_1 builds a complete gate set. The rest are failure cases: a library of xnor2_1 or ebufn_4 alone, a swapped fa_1 rule (caught by the proof), a missing OR rule, a missing or truncated Liberty, a garbled design, a missing TOP, and a netlist with a cell the Liberty lacks or a missing netlist in the link check. The test expects LIBERTY to contain fa_1 and mux2i_2.

## Results for adder4

These counts were printed by `run_map_tests.sh` with the kit's tt Liberty as LIBERTY.

| cells offered | cells used | count |
|---|---|---|
| all six | a2111oi_1 2, fa_1 13, mux2i_2 1 | 16 |
| all but mux2i_2 | a2111oi_1 2, fa_1 13, nor3b_4 1 | 16 |
| fa_1, mux2i_2 | fa_1 16, mux2i_2 1 | 17 |
| fa_1 | fa_1 19 | 19 |

One mapping run takes about 1 s with the kit's full Liberty, which is read twice, and 0.2 s with a two-cell Liberty. The SAT proof is the step that grows with the design: a plain 8 by 8 multiplier (`assign p = a * b`) took 77 s in all, mapped to 171 cells.
