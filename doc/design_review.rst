Design review findings
======================

The design review of the architecture found ten faults (F1 to F10), a second reading of the plan (issue 6) added more cases, and a trial of the first landing as a new user, with bad input and interruption (issue 8), added six more (R8.1 to R8.6). A second such trial on a clean clone (issue 16, part 3) added R16.1 to R16.7. V1 to V5 come from the review of the netlist-views change. W1 to W5 come from the review of the CI-scope and Release 2 change. S1 to S3 are changes to the plan that the switch and wakeup step made, each after a probe, and P1 to P3 those of the timed-path step. X5 comes from the review of the direct-run, beyond-the-paper and Release 3 change; X1 to X4 come with the steps that build their parts. Each is listed with its fix and with the test or run that covers it. Where the part is not built yet, the entry names the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - F1
     - The kit-median rule leaves out cells that the mapped cluster relies on
     - high
     - The kit comparison runs before mapping, the mapper has rules for every gate type onto each cell and uses only cells in the written library, and left-out cells stand in signoff/pending with their medians.
     - ``opgate liberty`` applies the 40% rule (``build/lib/tt/left_out.json``). At tt it leaves out a2111oi_1, ebufn_4, nor3b_4 and xnor2_1, with the medians in ``reports/kit_leakage_tt.md`` and ``signoff/pending``; ``tests/unit/test_kit_compare.cpp`` holds the rule just inside and past 40%. ``tests/map/run_map_tests.sh`` maps adder4 onto the written library and onto a copy without mux2i_2. ``make map`` maps mult8 onto the written library (120 fa_1, equivalence proved) and links it in OpenSTA, and the ``make cluster`` run of 2026-12-21 simulated that mapping whole for the three fixed vectors.
   * - F2
     - The first degree rule had no answer for states above about 25 pA
     - high
     - Chebyshev basis, degree up to 24, residual within 0.5% of the point or 0.1% of Imax; a state with no degree fails by name.
     - ``tests/unit/test_fit.cpp`` (just inside and just past the tolerance, and a curve no degree fits); the degree of each state in ``reports/leakage_tt.md``.
   * - F3
     - Case analysis on primary inputs alone times both senses of non-unate stages
     - high
     - Case analysis on every still net, through-pins on the toggling nets, one timing group per side state.
     - ``opgate timing`` writes one timing group per sensitising side state with its ``when`` (18 for fa_1, 6 for mux2i_2), and ``tests/unit/test_timing_arcs.cpp`` enumerates them. ``opgate bench paths`` gives ``sta/path.tcl`` a ``set_case_analysis`` for every net the pair holds still and a ``-rise_through`` or ``-fall_through`` for every path pin. ``StaStage.AgainstLibertyTableAndReportDcalc`` holds one stage's delay to the table of its own ``when`` and edge and to ``report_dcalc``, and ``signoff run signoff/paths.toml`` holds the three pairs to 10% (doc/paths.md).
   * - F4
     - Vdd - r1 is microvolts, so the r1 bound cannot see a factor-2 error
     - high
     - The drop is reported against the operating point, the baseline holds the drop, and a test compares it with Rlin I(Vdd).
     - Built for the drop: ``opgate bench switches`` reports the drop against the cluster's operating point (stretch row r1_drop; 11.0% in the CI scope, 13.5% worst in the release run at faab4f6, see doc/switches.md), and ``SwitchedR1.DropAgainstHandRlinTimesLeakage`` compares the modelled drop with Rlin times the census-weighted state currents at Vdd within 1%. The baseline and the switch-length fault are not built (``unbuilt:regress``, ``unbuilt:faults:switch_length``).
   * - F5
     - A baseline drift after a model change has no cause to name
     - high
     - ``baseline/manifest.txt`` with option string, libngspice version and include hashes; the libngspice version is in the cache key.
     - The cache key part is built: ``tests/unit/test_deck_cache.cpp`` changes an included file and the version string. The manifest comes with the regression.
   * - F6
     - Primary inputs driven from sources outside the switch hide part of CL
     - medium
     - Static inputs are tied to the virtual rail or ground in the cluster runs.
     - The direct leakage deck ties every constant and primary input bit to the rail or ground (``tests/unit/test_cluster_direct.cpp`` checks the ties in a two-instance deck), and CL counts tied pins. Built and run: ``make cluster`` on 2026-12-21 ran mult8 with the ties for the three fixed vectors (doc/cluster.md, ``reports/cluster_tt.md``). The r1 and wakeup decks use the same ties (``decks/cluster_r1.sp``, ``decks/wakeup.sp``), and ``opgate bench wakeup`` ran them for the three fixed vectors in the release run at 6102ab5 (doc/wakeup.md), where every modelled Ewu came out above the transient's, a = b = 0xFF included.
   * - F7
     - Degraded nets multiply leakage far past the cluster bound
     - medium
     - The method's domain is where every net is within n vT ln(1.05) of its level.
     - ``domain_floor`` and ``worst_point`` are built and tested with a net just inside and just past the tolerance and unequal errors in both orders (``tests/unit/test_cluster_direct.cpp``). Built and run: ``make cluster`` on 2026-12-21 gave domain floors of 0.225 V (a = b = 0x00) and 0.275 V (a = b = 0xFF and a = 0xA5, b = 0x3C), and ``cluster.leakage_error_pct`` 1.39% inside them, while 20 points below the floors reach 36.3%. CI runs it through ``signoff run signoff/cluster.toml``.
   * - F8
     - gmin still adds junction shunt current comparable to small states
     - medium
     - Every sweep runs at gmin and gmin/100, and a state moving more than 1% fails its cell.
     - ``leakage.gmin_error_pct`` in the leakage bench over every state of the written library. ``tests/unit/test_second_simulation.cpp`` (GminChange) compares the figure of mux2i_2 !A0&!A1&!S with a batch run at both gmins, and ``tests/unit/test_library.cpp`` (CellWithOneFailedStateIsLeftOut) leaves a whole cell out for one state that moves.
   * - F9
     - Reading igidl alone halves the GIDL of xnor2_1
     - low
     - GIDL is igidl plus igisl, junction current ibd plus ibs, and the parts must add to the measured current within 5%.
     - ``opgate characterise`` splits every state at Vdd from each device's own values and lists a state whose parts miss by more than 5%. ``tests/unit/test_mechanism.cpp`` checks that the four terminals of a device add to zero in both modes and the 5% rule just inside and past it, and ``tests/unit/test_second_simulation.cpp`` (MechanismSplit) compares xnor2_1 A&B with the GIDL that a batch deck sums over the pfet terminals off the rail. The table is in ``reports/kit_leakage_tt.md``.
   * - F10
     - A changed-option run alone cannot catch a key without reltol
     - low
     - ``opgate check-options`` runs the baseline deck and then the changed one in the same run.
     - Not built yet: check-options and the cache-key fault.
   * - R2.1
     - At gmin 1e-15 the 1% gmin rule drops low-leakage states such as xnor2_1 A=B=0, and the gmin row then passes on the states that are left
     - high
     - The baseline gmin is 1e-17 S. No state is ever dropped: a state that moves more than 1% fails, and its whole cell is left out and named. A batch probe gave 0.2492, 0.2414 and 0.2409 pA at gmin 1e-15, 1e-17 and 1e-19 for that state.
     - ``leakage.gmin_error_pct`` counts every state of every written cell; xnor2_1 itself is characterised with the next four cells.
   * - R8.1
     - An edited digit in a stored result was used silently, and a larger edit left fa_1 out as "no degree fits"
     - high
     - Each cache entry holds the SHA-256 of its result. An entry that fails it is refused with a message naming the file and the remedy, and the command fails before it writes anything derived.
     - ``tests/unit/test_deck_cache.cpp`` (EditedDigitIsRefused, EntryWithoutChecksumIsRefused).
   * - R8.2
     - A cut cache entry or a stored-text mismatch gave a 2 MB message that echoed the deck
     - medium
     - One line under 300 characters naming the entry, and for a mismatch the first differing line, cut short.
     - ``tests/unit/test_deck_cache.cpp`` (TruncatedEntryGivesOneShortLine, OtherDeckTextNamesFirstDifferingLine, CacheDifference).
   * - R8.3
     - ``opgate liberty tt nokit_1`` removed the fragments before it failed
     - medium
     - Every argument and input is read before any output is touched. Fragments are staged in a folder of their own and renamed into place.
     - ``tests/cli/run_cli_tests.sh`` (liberty_bad_cell, liberty_missing_results, liberty_full_name).
   * - R8.4
     - After SIGTERM to ``opgate characterise`` its ngspice worker ran on for 20 s or more, and the deck of the unfinished run stayed in the cache folder
     - medium
     - The worker sets PR_SET_PDEATHSIG. The parent passes SIGTERM and SIGINT on, waits for the worker and exits by the same signal. The deck is kept only after its run has finished.
     - ``tests/cli/run_cli_tests.sh`` (sigterm, by the worker pid printed at its start).
   * - R8.5
     - A catalog without fa_1's pin B failed inside ngspice with "there aren't any circuits loaded"
     - medium
     - The catalog is checked against the kit's ``.subckt`` ports, names and order, and every function and three_state against the cell's inputs, before any deck is written.
     - ``tests/unit/test_catalog_kit.cpp`` and ``tests/cli/run_cli_tests.sh`` (catalog_without_pin, catalog_function_pin).
   * - R8.6
     - Two ``make lib`` runs on one cache simulated each deck twice
     - low
     - A run holds an flock on its key. A second process waits and then reads the entry.
     - ``tests/unit/test_deck_cache.cpp`` (TwoProcessesOneSimulation) and ``tests/cli/run_cli_tests.sh`` (parallel_runs).
   * - R16.1
     - One delay of ``build/char/tt/fa_1.timing.json`` times ten was written into ``opgate_tt.lib`` (A to COUT when !B&CIN, cell_rise 0.0774572 became 0.774572 ns), and ``make lib`` exited 0
     - high
     - Every results file that a later step reads holds the SHA-256 of its own bytes (``content_sha256``). opgate and the report scripts refuse a file that fails it, name the file and the remedy, and move it to ``NAME.refused``.
     - ``tests/unit/test_results_file.cpp`` (EditedDigitIsRefusedAndMovedAside), ``tests/unit/test_library.cpp`` (EditedTimingIsRefused), ``tests/cli/run_cli_tests.sh`` (results_edited) and the edited_digit cases of ``tests/reports/``.
   * - R16.2
     - The same file cut in half was refused with no remedy, and ``make lib`` never made it again, because it was newer than its inputs
     - medium
     - The refused file is moved aside, so make finds it missing and the next ``make lib`` makes it again from the cache. The message says so. A check in the Makefile could not do this, because make decides what is out of date before any recipe runs.
     - ``tests/unit/test_results_file.cpp`` (CutInHalfIsRefused), ``tests/unit/test_library.cpp`` (CutResultsAreRefused) and ``tests/reports/run_cluster_report_tests.sh`` (cut_in_half). With a cut ``fa_1.timing.json`` at tt, ``make lib`` exited 2 and the next ``make lib`` wrote a library equal to ``lib/tt/opgate_tt.lib``.
   * - R16.3
     - ``make report`` on a fresh build stopped with KeyError 'runs', because ``scripts/leakage_report.py`` read the timing file of a skipped cell
     - medium
     - The report reads the leakage results of the cells that ``left_out.json`` names, written and left out, and nothing else in ``build/char``.
     - ``tests/reports/run_leakage_report_tests.sh`` (a left-out cell with a skipped timing file and a stray file in ``build/char``).
   * - R16.4
     - ``opgate liberty tt fa_1 mux2i_2`` by hand rewrote the fragments and ``left_out.json`` but left ``opgate_tt.lib`` as it was, and ``make lib`` then did nothing
     - medium
     - ``opgate liberty`` writes the merged library with its fragments, ``left_out.json`` and the kit comparisons as one set. The Makefile's merge is gone.
     - ``tests/unit/test_library.cpp`` (MergedLibraryMatchesItsFragments) and ``tests/cli/run_cli_tests.sh`` (liberty_by_hand).
   * - R16.5
     - With ``build/lib/tt/cells`` read-only, a user other than root got half a set: new cells, a ``.retired.PID`` folder, and the old header and footer
     - medium
     - The set is written into a fresh folder ``build/lib/.tt.PID``, and the relative link ``build/lib/tt`` is renamed onto it. A folder of the earlier layout is moved aside first and put back if the rename fails. A previous set that cannot be removed stays, unlinked, with a message.
     - ``tests/unit/test_library.cpp`` (FailedPublishLeavesPreviousSet, a publish made to fail at its second file, and EarlierLayoutIsReplaced) and ``tests/cli/run_cli_tests.sh`` (liberty_read_only_cells and liberty_read_only_lib, run as nobody when the tests run as root).
   * - R16.6
     - ``opgate characterise nokit fa_1`` did not list the corners, and ``characterise tt ""`` printed "cell  is not in the catalog"
     - low
     - Unknown corners, kits and cells are quoted, and the known ones listed.
     - ``tests/unit/test_kit.cpp`` (KitCorner.ByName, KitPaths.UnknownKitNamed) and ``tests/cli/run_cli_tests.sh`` (unknown_corner, empty_cell_name).
   * - R16.7
     - Without ngspice on PATH, ``make test`` built the unit tests and failed 8 of them (95 s at commit 3061daa, 84 s of it compiling), and its output had no closing line
     - low
     - ``make test`` checks ngspice, magic, yosys, sta and the kit first and names any that is missing. It then runs ``make lib`` and every part in a make of its own and ends with ``test: N passed, N failed``. ``make lib`` ends with one line naming the library, the cells written and each cell left out with its rule.
     - ``tests/cli/run_cli_tests.sh`` (make_test_without_ngspice).
   * - V1
     - Both views at the probe's 3.6 CPU-minutes per arc deck would take about 80 minutes of CI on 2 cores
     - high
     - The NLDM step cuts the cost of a deck and measures it. The extracted library enters CI with a measured budget.
     - ``decks/nldm.sp`` holds every arc of a cell and runs one deck per input slew, with one transient per load column and edge. At tt, fa_1 (18 arcs) took 401 CPU-s and mux2i_2 (6 arcs) 34 CPU-s in the plain view (``reports/kit_timing_tt.md``). ``make lib VIEW=extracted`` on an empty cache at e7b1000 took 362 s of wall time pinned to two cores with ``JOBS=2`` (800 worker-seconds) and 162 s on six cores with ``JOBS=6``, and ``signoff run signoff/opgate_extracted.toml`` 9.2 s on two cores (``doc/views.md``). ``make test`` builds the extracted library in its part ``extracted-tests``, and ``.ci/run`` signs it off.
   * - V2
     - Both views wrote one set of result files and one library, so the merged library held whichever view finished last
     - medium
     - The view is in every result path (``build/char/VIEW/CORNER``), library set (``build/lib/tt`` and ``build/lib/tt_extracted``), library name, cluster result and report name, and each result records its view. Figure names stay the same in both views, and each view has its own sign-off configuration.
     - ``tests/unit/test_views.cpp`` (one deck in two views gives two keys, two cache entries and two result files; the paths of each view; ``--view nokit`` and a missing extraction are refused by name), ``tests/views/run_view_tests.sh`` after both ``make lib`` runs (library names, the view of every result, fa_1 pin A 1.94 times larger extracted, two sweep keys), the ``unknown_view`` case of ``tests/cli/run_cli_tests.sh`` on all seven commands. The baseline and manifest come with the regression (``unbuilt:regress``).
   * - V3
     - The two views can leave out different cells, and a cluster mapped on one library would not link on the other
     - medium
     - mult8 is mapped onto the plain library only, and the extracted cluster run uses that netlist with the extracted netlists, fits and capacitances of its cells, written or not.
     - It happens at tt: the plain view writes fa_1 and mux2i_2, the extracted view fa_1 alone, because mux2i_2's kit median rises from 37.9% to 44.8% (``signoff/pending``, ``reports/kit_leakage_tt_extracted.md``). ``make map`` takes the plain library in every view, and the cluster decks of the extracted view write each cell's extracted netlist in place. ``opgate cluster --view extracted`` gives the census of the plain mapping with the extracted capacitances (CL 2292.33 fF against 1252.76 fF plain), held by the ``cluster_load`` case of ``tests/views/run_view_tests.sh``. ``reports/views_tt.md`` gives the per-state shift in percent, the kit medians of each view and both CLs; ``tests/reports/run_views_report_tests.sh`` holds its script. The direct cluster runs fail the stepping rule at some points in the extracted view (``unbuilt:views:cluster_direct``).
   * - V4
     - A regression variant at gmin 1e-12 either leaves every cell out or tests nothing for leakage
     - medium
     - Variants keep the baseline's cell set and netlist, sweep at their own options and report the gmin rule as a figure.
     - Not built yet: the regression (``unbuilt:regress``).
   * - V5
     - A fourth configuration without a locked limits file could have its rows widened unnoticed
     - low
     - ``signoff/opgate_extracted.toml`` includes the same locked ``signoff/opgate.limits.toml``.
     - The lock comparison of ``signoff run signoff/opgate_extracted.toml`` (PASS on 2026-12-21, with the configuration on e7b1000), which CI runs with every configuration.
   * - W1
     - The guard on the pending list would fail the landing that adds it, because the list held the accuracy rows r1, timed_paths and baseline_drift of parts not built
     - high
     - The lock holds one limits file per part. ``signoff/wakeup.toml`` became ``signoff/cluster.toml``, which includes ``cluster.limits.toml``, and the parts not built stand under ``unbuilt:switches``, ``unbuilt:wakeup``, ``unbuilt:paths`` and ``unbuilt:regress``. ``scripts/check_pending.py`` fails on a row that names an accuracy check under any configuration.
     - ``tests/pending/run_pending_tests.sh`` (an accuracy row under five names fails, stretch rows and the project's own names pass, a row without a reason, a garbled line and a missing file fail). ``.ci/run`` runs the script before sign-off.
   * - W2
     - Nothing switched between the CI scope and the release scope
     - high
     - Each configuration sets ``scope = "ci"`` in its ``[vars]`` and carries it in its name (``cluster-ci``, ``opgate-ci``). ``opgate bench cluster --scope`` records it in ``mult8_leakage.json``.
     - ``make release-check`` runs the switches and the wakeup through the release configurations under ``signoff/release/``; what it does not run yet stands as ``unbuilt:scope:release_check`` in ``signoff/pending``. The cluster's two scopes run the same vectors at tt.
   * - W3
     - Every gmin stepping message failed a point, while the cluster decks go to gmin stepping at once
     - high
     - One rule for every deck kind. Completed dynamic gmin stepping is accepted and named per point (``gmin_stepped`` in every result), while failed gmin stepping, source stepping and a transient op fail the point.
     - ``tests/unit/test_session.cpp`` (SessionStepping: a two-diode deck under ``noopiter`` is accepted and names both points, a deck whose dynamic gmin stepping, true gmin stepping and source stepping all fail gives no figure) and ``tests/unit/test_deck_cache.cpp`` (a stepped run is cached with its points, a failed one never).
   * - W4
     - A fault's copy recompiled the binary from scratch, and each cache entry held the 2 MB model file
     - high
     - ccache from Debian, with its folder in ``build/ccache``, the base directory at the tree and ``hash_dir`` off, so a copy compiles only what its patch touched. Entries keep the deck's own text with each include replaced by its path and SHA-256.
     - ``tests/build/run_fault_copy_test.sh`` (a copy with one edited unit compiles that unit alone) and ``tests/unit/test_deck_cache.cpp`` (EntryHoldsNoIncludedText, EditedIncludeChangesKeyOfRun, NestedEditChangesKeyAndStoredText). ``make lib`` at tt left 43 entries in 29 MB.
   * - W5
     - A cell that fails at another corner would remap mult8 for that corner
     - medium
     - mult8 is mapped once on the tt library, and every corner, view and variant runs that netlist.
     - Not built yet: other corners and the manifest come with the regression (``unbuilt:regress``, ``unbuilt:corners:*``).
   * - S1
     - A cold operating point of the cluster behind the switch does not converge at the planned reltol 1e-9
     - high
     - The r1 op runs at reltol 1e-4 and vntol 1e-12, then at 1e-5 and 1e-13, and the drop must move by less than 1% between them. Dynamic gmin stepping failed at reltol 1e-9 even on the ideal rail, and at 1e-6 behind the switch.
     - The probes of doc/switches.md; ``R1.ToleranceRuleAtOnePercent``; the release run at faab4f6, where the drop moved by 0.92% at most. Open as ``weak:switches:tolerance``.
   * - S2
     - Gmin stepping pulls a rail held only by the switch down to where the cells do not converge
     - high
     - A B-source clamp holds the rail up below Vdd - 10 mV while gmin stepping runs, with a quadratic knee so that its slope has no step, and an answer at or below the knee is refused. A sharp knee failed at a = b = 0x00.
     - ``SwitchedR1.DeckHoldsTheSwitchAndItsSteps``; ``SecondSimulation.SwitchedDropAgainstBatch``. The decks of pfet_01v8_hvt and pfet_g5v0d10v5 at a = b = 0x00 still fail (``weak:switches:release_a00``), and the clamp stands as ``weak:switches:clamp``.
   * - S3
     - signoff accepts ``no_liberty`` only beside a binding [[spec]] row, and both locked rows of the wakeup part are stretch rows
     - medium
     - ``signoff/wakeup.toml`` adds the binding row wakeup_r1: the r1 that the closed form uses, against the operating point that the transients settle to, held to the specification's 2% for r1.
     - ``signoff run signoff/wakeup.toml`` in CI; the release run at 6102ab5 gave no value, because 8 points failed.
   * - P1
     - The longest paths that logic evaluation sensitises (20 stages in mult8) have side inputs that hold still in logic while two inputs of their driver toggle and cancel, and in the transient of one such pair stage 5 crossed half the rail twice forward and once back
     - high
     - ``sensitise()`` refuses a pair when an instance in the fan-in of a side input has two or more toggling inputs. The long pair is one of the longest that pass, 16 stages, from the exhaustive search of ``doc/probes/paths/search.py``. The bench reports the largest side-input excursion of each edge.
     - ``Sensitise.SideInputThatMayGlitchFails`` on the 20-stage pair; the side excursions in ``reports/paths_tt.md``. Refused pairs are not timed (``weak:paths:glitch_rule``).
   * - P2
     - Static inputs on sources of their own stopped the extracted-view path transient at the ramp's end ("Timestep too small", on the branch of a static input's source), with and without KLU
     - medium
     - The still inputs are tied to rail or vss at their first-vector level, as in the cluster decks, and only the toggling input has a source.
     - The extracted run of ``opgate bench paths --view extracted`` in ``reports/paths_tt.md``.
   * - P3
     - The mapping's JSON named instances ``$abc$...`` while its Verilog named them ``_000_``, so OpenSTA could not be given the pins of a path found in the JSON
     - medium
     - ``designs/map/map.tcl`` renames every instance to ``g<N>`` before writing both files, and ``sta/path.tcl`` fails on a port or pin that the linked netlist does not have.
     - ``StaRun.PinMissingFromVerilogFails`` (one instance renamed in the Verilog), and the design test of adder4's paths on a fresh mapping.
   * - X5
     - CI at 41.2 minutes on 2 cores grows by about 5 minutes with Release 3, past 40, and the cache_key_reltol fault would add 8 minutes of NLDM tables if its copy ran ``make lib``
     - medium
     - CI is brought down first: the paths step-limit test holds the short pair in CI (the mid pair runs in ``make release-check``), ctest starts the slow tests first, the cluster replay is one DC sweep a deck, and ``make test`` makes the extracted library in the background beside its other parts. Each bench's ``minutes`` is set so that CI's four add up to 60. The cache_key_reltol fault is not built yet; it will build the binary only.
     - ``.ci/run`` on clean clones pinned to 2 cores: 2611 s at 3c30239 and 2747 s at c09e3e8, both green, so the goal of 40 minutes is not met yet (``weak:ci:wall_time``). A run of eee3068 on the same machine took 3308 s, its cluster sign-off 1032 s alone on the machine, against 624 s and 662 s for the cluster at 3c30239 and c09e3e8; the paths sign-off 264 s against 165 s, because the mid pair is no longer simulated by the unit tests. ``tests/build/run_parts_tests.sh`` holds the background part of ``make test``.
   * - D35
     - The wakeup report and release results did not say they are the plain view's
     - low
     - Both now say so, and that the extracted wakeup, with 1.83 times the CL, is unbuilt.
     - The wakeup report tests' good case.
