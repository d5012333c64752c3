# Paths report test cases

`build/cluster/plain/tt/mult8_paths.json` and `build/cluster/extracted/tt/mult8_paths.json` were written for the tests in the form that `opgate bench paths` writes, not made by the bench. The pairs, instances and delays are made up, with round delays so that every row of the report can be written out in `tests/reports/run_paths_report_tests.sh`.

There are two pairs: `one` (a[0] to p[0] through one stage, the input falling on the first edge) and `two` (b[1] to p[2] through two stages, rising on the first edge). The path errors are:

| pair | edge | plain % | extracted % |
|---|---|---|---|
| one | first | 20 | 5 |
| one | second | 5 | 7.5 |
| two | first | 5 | 5 |
| two | second | 2 | 20 |

So the worst edge is in the first pair for the plain view and in the second pair for the extracted view. Each path delay is the sum of its stage delays, and every error, worst and worst stage is worked out from the delays as the bench does it. A file edited here must be stamped again with `python3 tests/stamp_results.py FILE`.
