# Cluster test cases

`mult8.json` and `mult8.v` are the mapping of `designs/mult8/mult8.v` onto the tt library that `make map` writes into `build/mult8/`. They were made with

```
LIBERTY=build/lib/tt/opgate_tt.lib DESIGN=designs/mult8/mult8.v TOP=mult8 \
  OUT_V=build/mult8/mult8.v OUT_JSON=build/mult8/mult8.json yosys -q -c designs/map/map.tcl
```

and hold 120 fa_1 instances. The mapping must be copied here again whenever the rules or the library change what it contains.

`fa_1.json` and `mux2i_2.json` are cut down from `build/char/tt/CELL.json` of the same library run. They keep `vdd`, the pins with their capacitances and each state's `when`, `current_at_vdd` and `fit`, which is all that the census and the summed profile read. Like every results file they carry their `content_sha256`, so a file edited here must be stamped again with `python3 tests/stamp_results.py FILE`.

`two_cells.json` was written for the tests in the form of Yosys `write_json`, not made by Yosys. Its fa_1 adds the three bits of `x`, and its mux2i_2 gives `y[1] = !(s ? 1 : sum)`. The output `y` is `{1'b0, y[1], sum}`, so it also carries a tie and a net that an instance reads.
