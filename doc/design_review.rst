Design review
=============

The plan was checked against the specification by working concrete cases through it, one kind of failure at a time (ordinary operation, limits and errors, budgets), which gave R1 to R15. A later reading of the plan added the cases S1 to S4. After the first characterisation the metastability method was checked again with runs of sg13g2_dfrbp_1 swept deeper than CI sweeps it and with its internal nodes probed, which gave V1 to V8. Probes of the commands as a new user would try them gave P1 to P4. The review of the six-cell library at typ (commit 7a88d17) tried 102 bad inputs and read the checks and their tests for cases that could not fail, which gave F1 to F13. A full test run on a loaded machine during the same work added F14. The review of issues 15 and 16 on a clone of commit 0d292a4 tried about 95 bad inputs with the sample characterised, which gave B1 to B11. Moving the resolution time onto the master pair was checked by working each cell's edges through the changed rule by reading, which gave M1 to M5, the first runs of the changed family added M6, a test of the written law against Q at every unseen offset added M7, and the loss of the flip-flops' models that followed gave M8. Netlists written by the flow on this machine (OpenROAD-flow-scripts, its design gcd on ihp-sg13g2, synthesised flat and hierarchical) and given to ``emit --sdf`` gave N1 to N5, and a netlist with sg13g2_sdfbbp_1 gave N6. Direct searches of the constraint tables off their grid gave C1 to C3. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where the part is not built yet, the row of signoff/pending that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With GATE to Q as falling_edge and no D to Q arc, sg13g2_dlhq_1 cannot be timed through. A tcq0 taken before the closing edge inflates Tw about 1,400 times.
     - high
     - The latch arcs are GATE to Q rising_edge, D to Q combinational, setup_falling and hold_falling. tcq0 is the launching delay and must be positive.
     - * signoff arcs and liberty on sg13g2_dlhq_1 in CI
       * tests/test_latch.py (the arcs' types and senses, tcq0 of sg13g2_dlhq_1 positive)
   * - R2
     - Hold written as the boundary offset gives +56 ps where the kit has -56 ps on sg13g2_dfrbp_1.
     - high
     - hold = -(boundary offset)
     - * tests/test_constraint.py (sign against the kit's negative rising-D hold)
       * signoff arcs hold items
       * the constraint median goal
   * - R3
     - The chain sum took in the last stage's slack into downstream logic, about 61 decades too many at 100 MHz.
     - high
     - Only slacks between stages count, and downstream slack is reported apart. A chain with no settling gives no_settling.
     - Not built (``open:sync``, ``open:sync:mtbf_by_hand``).
   * - R4
     - Four significant digits in the CSV hide a factor of 2 in MTBF at 10 MHz.
     - high
     - log10 figures with three decimals, checked by hand to half a unit in the last digit.
     - Not built (``open:sync:mtbf_by_hand``).
   * - R5
     - Playback cancels tcq0 and reads per-edge attributes, so an error in the cell Tw or tau that sync reads passes every check.
     - high
     - A window check measures the unresolved width directly and compares it with the cell attributes as sync reads them.
     - * bumtbf/check/metastability.py in CI, with tests/test_check_metastability.py
       * the faults tau_in_ns and tw_tau_swapped
   * - R6
     - Linking only the characterised cells in sync and SDF turns tie cells and buffers into black boxes.
     - high
     - The kit's Liberty of the same corner is linked for the other cells, and every OpenSTA warning is an error.
     - * tests/test_sdf.py (test_kit_copy_holds_every_other_cell, test_whole_kit_liberty_is_refused, test_failure_is_one_line_and_leaves_nothing)
       * ``emit --sdf`` on the mapped sample design in CI
       * sync not built (``open:sync``)
   * - R7
     - Resume keyed by cell and corner skips a second family and emits a cell without it.
     - medium
     - There is one file per cell, corner and family, written whole and hashed over its inputs. emit refuses a missing or stale family.
     - tests/test_store.py (two families in turn, a changed setting or module redoing only its family, a truncated file)
   * - R8
     - A specify value at the middle index is undefined on a 4-point axis and moves when points are added.
     - medium
     - Specify values are interpolated at a transition and load named in settings.toml.
     - * tests/test_table.py (off the grid in both axes and in the last interval, corners all different)
       * tests/test_verilog.py (one specify value against a hand interpolation within 0.1 ps)
   * - R9
     - Unseen points and playback above 1e-14 s, where the log law does not hold, fail the 5 percent or 2 ps gate on every cell.
     - high
     - Unseen points and the claim are limited to the fitted range.
     - * tests/test_fit.py (refusal outside the fitted range)
       * the unseen-point gate bumtbf/check/unseen.py in CI, with tests/test_unseen.py
   * - R10
     - A 2 ns bracket cannot reach a 4.1 ns pulse width, and a 128 ps bracket misses neighbours 120 to 160 ps apart.
     - high
     - Brent's method runs on a continuous criterion, and the bracket is widened by doubling up to 6 times.
     - * tests/test_constraint.py and tests/test_release.py (no bracket after 6 doublings, cap reached)
       * tests/test_pulse.py (the bound of the full ramp plus the cell delay at the 2.5 ns transition)
       * the CI characterisation over the full grids
   * - R11
     - The run counts were about three times low.
     - medium
     - Brent's method cuts a constraint entry to about 10 runs. Counts per cell from its arc list are still to come.
     - * measured counts and times in the Budget, Runs of sg13g2_dfrbp_1 at typ (1,063 runs for sg13g2_dfrbp_1 at typ)
       * ``char --dry-run`` is not built (``open:char:dry_run``)
   * - R12
     - The CI budget left out the fault runs.
     - high
     - Every fault build is budgeted. If CI on 2 cores passes 45 minutes, the sample is cut before any bound is.
     - The Budget, Continuous integration.
   * - R13
     - With the kit's rise and fall setup tables swapped, both of signoff's setup items still pass.
     - high
     - The project measures setup and hold again at fixed entries and where the edges differ most, within 5 percent or 2 ps.
     - * bumtbf/check/constraints.py in CI
       * the fault tests/faults/setup_edges_swapped.patch
   * - R14
     - Taking both sides of delta0 as failing doubles Tw, because Q keeps its old value on one side.
     - high
     - Both sides are swept, and a side with no late crossing adds no window. Tw is the mean of the edges' windows.
     - * tests/test_fit.py (windows by hand, mean against sum)
       * tests/test_metastability.py
   * - R15
     - The falling-D log region ends near 1e-16 s while the rising one reaches 1e-19 s.
     - medium
     - The region is found per side and edge, never assumed.
     - tests/test_fit.py (flattened tail excluded)
   * - S1
     - Hold measured only with Q already at the old value sits on the metastable point, near -136 ps where the kit has -56 ps.
     - high
     - Hold is the offset at which clock-to-Q of capturing the old value (Q starting opposite) has grown 10 percent. The kept output must also stay within 10 percent of VDD there, and the stricter boundary is published.
     - * measure/constraint.py
       * the re-measurement, which checks both states
       * tests/test_constraint.py
   * - S2
     - The next-stage rule accepts a stage with an active reset, and counts loads on Q only, so Q_N fanout is missed.
     - high
     - The reset rule applies to every stage found automatically, and all outputs of a non-final stage must feed only the next stage.
     - Not built (``open:review:sync_stage_rules``).
   * - S3
     - The 10 percent clock-to-Q rule gives a latch a setup equal to the deck's pulse width.
     - high
     - A latch's setup is the offset before the closing edge at which D to Q has grown 10 percent over its transparent value.
     - * tests/test_latch.py (the criterion just inside and past 10 percent)
       * the CI characterisation of sg13g2_dlhq_1
   * - S4
     - A synchroniser fed through an inverter is missing from the report.
     - high
     - The first stage's D is traced back through all combinational cells, and logic ahead of it is noted.
     - Not built (``open:review:sync_first_stage_logic``).
   * - V1
     - The longest run of points within 3 percent of its median slope prefers a long shallow plateau to a deeper one. With 9 points at 139 ps per decade against 8 at 150, it gives tau 60.4 ps against 65.1 ps, and MTBF 4.8 decades optimistic at 100 MHz. On the rising edge of sg13g2_dfrbp_1 the slope creeps from 141.6 to 149.6 ps per decade, so that run's halves differ by 2.01 percent and the edge was rejected.
     - high
     - Of the runs of at least 8 points that meet both rules at once, the one with the largest tau is taken, ties going to the longer and then the deeper run.
     - * tests/test_fit.py (two plateaus in both orders, a creeping slope, a slope that creeps everywhere, the rising capture side of sg13g2_dfrbp_1 from tests/cases)
       * the CI characterisation, which fits the rising edge (64.63 ps, 3.16e-16 to 1e-19 s)
   * - V2
     - The window check compared the cell pair at tcq0 + 10 tau with the average of both edges, which fails a clean cell whenever the falling window exceeds 0.53 of the rising one.
     - high
     - Each edge is measured at two resolution times inside its own fitted range. The cell pair is then checked against the larger measured tau and the mean measured window.
     - * tests/test_metastability.py (the window check by hand, both sides summed)
       * bumtbf/check/metastability.py on the clean CI sample
   * - V3
     - With falling data the slave, transparent while CLK is high, reads the hovering master (net6 0.61 V, net4 0.59 V) as a low and pulls Q through 50 percent before the master resolves. Q's tau on that edge therefore sits about 8 percent under the master's, and one edge's figures alone make MTBF 5 to 7 decades optimistic.
     - medium
     - The metastability runs record when the master pair's difference passes half of VDD, and a master-based tau is fitted per edge on the output's region. sync uses only the cell pair.
     - * tests/test_metastability.py (master tau on the output's region)
       * the slope table of Q and the master pair in the reference manual
       * tau_master_ps in reports/metastability_typ.csv
   * - V4
     - A side with a few late events and no qualifying run rejects the whole edge.
     - low
     - Such an edge stays rejected and is listed by name, because no model is claimed where its law is unknown.
     - tests/test_metastability.py (no region even at 1e-22 s)
   * - V5
     - On sg13g2_dlhq_1 with rising data the capture side's resolution time stops at 411 ps from 1e-15 s down. The late transitions sit on the other side and still curve at 1e-19 s, so both sides failed the rules.
     - high
     - A side whose slope over its deepest three points is under 10 percent of its largest slope is bounded, reported with its bound and adds no window. A side with events that is neither bounded nor fitted at 1e-19 s is swept to 1e-22 s after the bisection is continued to 52 steps.
     - * tests/test_metastability.py (a saturating side beside a fitted one on either side, a side that converges only when swept deeper)
       * the latch, characterised with ``library:liberty:sg13g2_dlhq_1/typ/present``
   * - V6
     - A bisection run still unresolved at the end of its window stops the family. At the slow corner the 40-step bisection of sg13g2_dfrbp_1 stopped at its fourth step with Q at 0.743 V after an 836 ps window.
     - high
     - Such a run is repeated once with the window doubled before it raises, as sweep runs already were.
     - tests/test_metastability.py (a hover held by the doubled window, and one that is not)
   * - V7
     - The plan's delta0 of rising data (136.2 ps) disagreed with the characterisation (94.67 ps) by about half the clock ramp.
     - low
     - The plan's figure was read with the data ramp placed half a clock ramp (41.7 ps) late, and is 94.5 ps in the project's offset.
     - tests/test_metastability.py (delta0 of rising data within 2 ps of 94.5 ps, on the cell)
   * - V8
     - A probe of the latch_length fault's netlist showed that with falling data the slave pulls Q through 50 percent while the master still hovers. Bisection runs counted as captured with Q at 0 V and the master unresolved at the end of their window. The balance point settled about 3e-21 s on the wrong side, and the deeper sweep stopped the family.
     - high
     - A run whose master pair is still less than half of VDD apart at the end of its window is unresolved and repeated with the window doubled.
     - tests/test_metastability.py (the output across while the master hovers, the master just resolved either way)
   * - P1
     - A family file copied from another family, or one with an empty result, was taken as current, because the hash covered only the cell and corner.
     - high
     - The hash covers what each family reads. On read, store checks the record's cell, corner and family against its place, and the result's shape.
     - * tests/test_store.py (copied file, copy between constraint parts, empty results, every family's own hash)
       * tests/test_cli.py (a damaged file is simulated again, emit refuses it)
   * - P2
     - A family file holding null, a number or a string gave a TypeError, and an unreadable or non-UTF-8 file a traceback.
     - medium
     - Each is a StoreError. char answers it by simulating again, and emit by refusing the cell in one line with exit status 1.
     - tests/test_store.py and tests/test_cli.py (null, number, string, non-UTF-8, unreadable, truncated, stale)
   * - P3
     - After SIGINT to the main process of char the queued units ran on, and after SIGTERM the workers outlived it.
     - high
     - A handler in the main process cancels the queued units, ends the workers and removes partial files. The workers ignore SIGINT.
     - tests/test_workers.py (SIGINT, SIGTERM and a Ctrl-C to the process group, each with queued units)
   * - P4
     - The constraint family was one unit of work, so char of the sample took as long on 4 cores as on 2 (789 and 791 s).
     - medium
     - The constraint family runs as four parts, one for each timing type and data edge.
     - The Budget, Runs of sg13g2_dfrbp_1 at typ (char of the sample on 1, 2 and 4 cores).
   * - F1
     - The row open:check:remeasure:sg13g2_sdfbbp_1 stood on signoff/pending after its run had passed 56 of 56. bumtbf.check.metastability passed silently on a metastability row whose cell and edge now pass.
     - medium
     - The check fails on a metastability row of a checked cell or edge that has no miss, and names the row to remove. The re-measurement of sg13g2_sdfbbp_1 was run again on the library build, and its row left the list.
     - * tests/test_check_metastability.py (test_row_for_a_cell_or_edge_that_passes_fails, test_main_fails_on_a_stale_row)
       * the re-measurement table in the reference manual
   * - F2
     - signoff/pending took a key given twice.
     - low
     - bumtbf.check.pending refuses it and names both lines.
     - tests/test_pending.py (test_key_given_twice_is_refused)
   * - F3
     - char --jobs 5000 hung before any work, because 5000 worker numbers were queued into a pipe that nothing read.
     - medium
     - The workers are capped at the number of units, and char says so in one line.
     - * tests/test_cli.py (test_jobs_are_capped_at_the_units)
       * tests/test_workers.py (test_run_units_caps_its_workers, test_many_jobs_start_as_many_workers_as_units)
   * - F4
     - A --build that is a file, empty or not writable gave tracebacks from the worker initialiser, or was found only after a family had simulated. An empty --build wrote into the repository.
     - medium
     - char proves the build folder writable before the pool starts, and emit before it computes anything. An empty name is refused.
     - tests/test_cli.py (test_empty_build_is_refused, test_char_refuses_a_file_in_the_build, test_char_refuses_a_read_only_build, test_emit_refuses_a_build_that_is_a_file)
   * - F5
     - SIGHUP ended char without a message. After SIGKILL or SIGHUP to the main process the workers ran on with parent 1 and later wrote a family file that the next char took as current.
     - high
     - SIGHUP is handled as SIGTERM. Each worker asks the kernel for SIGKILL when its parent dies, polls its parent once a second, and writes no family file once the parent is gone.
     - tests/test_workers.py (test_char_ends_on_hang_up, test_workers_end_with_a_killed_main_process, test_worker_whose_parent_is_gone_writes_no_file, test_worker_started_after_its_parent_ended_stops)
   * - F6
     - emit with a blocked output path ended in a traceback and could leave a new Liberty beside an old report. emit --liberty --specify wrote the Verilog models before a later failure.
     - high
     - emit checks every family and model first, writes every output into a staging folder in the build, checks every destination and then renames the files into place, putting the old files back on any error.
     - tests/test_cli.py (test_emit_with_a_blocked_output_writes_nothing, test_emit_puts_the_old_outputs_back_when_a_rename_fails, test_emit_checks_the_models_before_writing)
   * - F7
     - A metastability family whose unseen block was {"passed": true} was written as a model with status ok and blank unseen columns, and stopped bumtbf.check.metastability with a KeyError.
     - high
     - store refuses a family that lacks any figure that a writer or check reads, and the writers trust what store returns.
     - * tests/test_store.py (test_metastability_without_a_figure_fails)
       * tests/test_model.py (test_emit_refuses_an_unseen_check_without_its_figures, test_check_refuses_an_unseen_check_without_its_figures)
   * - F8
     - bumtbf.check.metastability passed a Liberty whose metastability_tcq0_ps or fitted offsets were 1000 times the family's.
     - high
     - Every written attribute is compared with the family field that it comes from, to 1e-5 of its value. The cell pair is recomputed from the two edges, not taken from the writer.
     - tests/test_check_metastability.py (test_attribute_a_thousand_times_off_fails, test_fault_in_the_writer_is_caught_against_the_families)
   * - F9
     - A model that still stood in the Liberty for an edge that now misses failed with the false line "left out, listed as" and never printed the cause.
     - medium
     - The line gives the miss with its figures and says that the model is not left out.
     - tests/test_check_metastability.py (test_miss_still_written_fails_with_its_cause)
   * - F10
     - A negative delay or transition in a family was written into Liberty and Verilog, and a JSON true was read as 1 s by emit --specify.
     - high
     - store refuses delays, transitions and pulse widths that are not positive, and the table check refuses booleans and strings. Constraint tables may still be negative.
     - * tests/test_store.py (test_table_of_wrong_sign_or_type_fails)
       * tests/test_table.py (test_boolean_or_string_is_no_number)
       * tests/test_verilog.py (test_emit_refuses_a_delay_of_wrong_type_or_sign)
   * - F11
     - char --only clear on a cell without a clear pin did nothing and said nothing.
     - low
     - char names each family that does not apply to a cell, and exits 2 when nothing applies to any named cell.
     - tests/test_cli.py (test_family_that_applies_to_no_named_cell_is_refused, test_family_that_applies_to_some_cells_runs_on_those)
   * - F12
     - The fit's converged flag was True on every path, so the tests that asserted it asserted nothing.
     - low
     - The flag is removed. The tests assert the halves' taus and the fitted range instead.
     - tests/test_fit.py (test_side_fit_holds_only_figures_that_are_stored)
   * - F13
     - Three parts of the constraint check's tests could not fail. A helper's two branches returned the same function, one test restated the bound's formula, and the flip-flop fake's disturbance always passed, so no end-to-end case reached the disturbance rule.
     - medium
     - Each fake gives each kind its own boundary, the bound is tested with fixed figures at and past it, and the disturbance is a real boundary on both sides of the pushout. Each mended test was shown to fail once with the product code broken.
     - tests/test_check_constraints.py (test_non_seq_takes_the_larger_clock_level, test_bound, test_flip_flop_hold_is_the_stricter_of_pushout_and_disturbance, test_disturbance_just_past_the_bound_fails)
   * - F14
     - With eight characterisation workers loading the machine, char interrupted by SIGINT or SIGTERM printed a traceback from Python's exit hook after its one-line message. The hook of Python 3.11 wakes each executor manager thread, and one still closing its pipe raised "handle is closed".
     - low
     - The interrupt path joins the manager thread once the workers are gone.
     - tests/test_workers.py (test_interrupted_run_leaves_no_manager_thread, which failed once in three runs before the fix, and test_char_ends_on_signal, which failed in the loaded run)
   * - B1
     - bumtbf.check.mapping removed the file named by --netlist before it checked any input, so a failed run lost the netlist of an earlier run, and a --netlist that named the design or the written Liberty deleted that input.
     - high
     - The netlist is written through a partial file renamed into place only when the check passes, and an earlier netlist is never removed. A netlist path that is the design, the written Liberty, the kit's Liberty, the Yosys script or a folder is refused before Yosys runs, by resolved path or by file identity, so a link or another spelling is refused too.
     - tests/test_mapping.py (test_failed_mapping_keeps_an_old_netlist, test_passed_mapping_replaces_an_old_netlist, test_netlist_that_is_an_input_is_refused, test_netlist_that_is_the_kit_liberty_is_refused, test_netlist_that_is_a_folder_is_refused)
   * - B2
     - A metastability family whose unseen block read an error of 5e-9 s, an error_relative of 3.0 and passed true was written as a model with status ok, and bumtbf.check.metastability passed it.
     - high
     - The unseen figures are judged against the larger of 5 percent of the resolution time and 2 ps by one rule (fit.unseen_within), which the model, emit and the check apply. store neither requires nor reads the passed flag, and the check prints the bound and its verdict on each edge's unseen line.
     - * tests/test_fit.py (test_unseen_bound_is_the_larger_of_its_two_parts, test_unseen_bound_refuses_figures_that_are_no_error)
       * tests/test_model.py (test_unseen_points_at_300_percent_miss_although_flagged_passed, test_unseen_bound_holds_in_both_parts_whatever_the_flag, test_unseen_block_is_judged_without_its_flag, test_emit_withholds_a_model_at_300_percent_although_flagged_passed)
       * tests/test_check_metastability.py (test_model_at_300_percent_fails_although_flagged_passed, test_check_holds_unseen_points_to_both_parts_of_the_bound, test_unseen_line_gives_the_bound_and_its_verdict)
       * tests/test_store.py (test_unseen_block_without_a_flag_is_read, test_garbled_unseen_figure_fails_whatever_its_flag)
   * - B3
     - emit --liberty --sdf with an SDC that OpenSTA refused replaced the Liberty and the report before the SDF failed.
     - medium
     - The SDF and the kit copy are staged with the other outputs of the same emit and renamed into place with them, or none is. OpenSTA reads the staged Liberty when the same emit writes one.
     - tests/test_sdf.py (test_failed_sdf_keeps_every_output_of_the_previous_emit, test_failed_sdf_into_a_fresh_build_writes_nothing, test_sdf_reads_the_liberty_of_the_same_emit)
   * - B4
     - emit --build . at the top of a clone rewrote tracked files (the committed reports).
     - medium
     - char and emit refuse a build folder that is the top of a git work tree or holds files that git tracks. Inside a work tree the folder is refused when git is missing or cannot list the tracked files. CI checks that git is installed.
     - tests/test_cli.py (test_build_that_is_the_work_tree_is_refused, test_build_holding_tracked_files_is_refused, test_refusal_names_the_count_of_tracked_files, test_build_without_tracked_files_in_a_work_tree_is_taken, test_emit_into_the_ignored_build_of_a_work_tree, test_build_in_a_work_tree_without_git, test_build_under_a_garbled_git_entry_is_refused)
   * - B5
     - SIGINT during emit gave a traceback. SIGTERM or SIGHUP ended emit --sdf without a message, left its staging folder and left OpenSTA running.
     - medium
     - emit ends on SIGINT, SIGTERM or SIGHUP with one line and exit status 128 plus the signal number, and removes its staging folder. OpenSTA runs in a session of its own that is ended whole on a signal or a time-out, and the kernel kills it if emit is killed. The renames into place and the removal of the staging folder hold a signal back until they are done.
     - * tests/test_sdf.py (test_emit_sdf_ends_on_signal, test_opensta_ends_with_a_killed_emit, test_opensta_time_out_ends_its_session)
       * tests/test_cli.py (test_signal_during_the_renames_waits_for_them)
   * - B6
     - bumtbf.check.constraints checked its --report path only after every run. A report path under a file or naming a folder ended the re-measurement with a traceback, an empty one wrote no report, and a report path naming the Liberty under check replaced it.
     - medium
     - Every output path is checked before the first run. A report path that is empty, a folder, under a file or the Liberty itself is refused with status 2. The report is written whole, and the summary line is printed when the write fails.
     - tests/test_check_constraints.py (test_report_path_refused_before_any_run, test_report_written_whole_beside_the_summary)
   * - B7
     - The constraint check, playback and the metastability check took a Liberty whose nom_voltage or nom_temperature was not the corner's. On SIGINT, SIGTERM or SIGHUP they gave no one-line message, and SIGTERM and SIGHUP left the temporary run folder.
     - medium
     - Each check refuses such a Liberty before any run or family read (kit.check_liberty_corner, as in the mapping check). A signal ends each check with one line and status 128 plus the signal number, and removes its temporary run folder while a given --run-dir is kept. The handler exits the process itself, because an exception raised in one of libngspice's callbacks is dropped by ctypes.
     - * tests/test_check_constraints.py (test_liberty_of_another_corner_refused, test_signal_ends_the_check_and_removes_its_run_folder, test_signal_keeps_a_given_run_folder)
       * tests/test_check_metastability.py (test_liberty_of_another_corner_refused, test_liberty_of_its_corner_passes, test_signal_ends_the_check_in_one_line)
       * tests/test_playback.py (test_liberty_of_another_corner_refused, test_liberty_of_another_corner_refused_at_typ, test_signal_ends_playback_and_removes_its_run_folder)
   * - B8
     - The mapping check of an empty design reported slang's summary line (Build succeeded: 0 errors, 1 warning) instead of the warning itself.
     - low
     - A slang warning, error or fatal error line, with or without its file position, is a problem line, so the check reports slang's own line (no top-level modules found in design [-Wmissing-top]).
     - tests/test_mapping.py (test_empty_design_reports_the_slang_warning, test_slang_message_comes_ahead_of_its_summary, test_log_lines)
   * - B9
     - A delay family whose index_1 started at -18.6 ps was written into the Liberty as -0.0186.
     - medium
     - store refuses a transition or load index whose first point is not above zero, and names the family file, the arc, the index and whether it is a transition or a load.
     - * tests/test_store.py (test_index_that_is_not_positive_fails, test_index_just_above_zero_is_read)
       * tests/test_liberty.py (test_emit_refuses_an_index_that_is_not_positive)
   * - B10
     - signoff/pending took a key without a CHECK part (a row "open sync  not built" was read as the key open), keys of four parts or in upper case, and a key that differed from another only in case.
     - low
     - A key is NAME:CHECK or NAME:CHECK:ITEM in lower case, colon-separated parts without spaces and none empty. Keys are compared case-folded, so a twin in another case is refused as given twice. A refusal names the line and the form expected.
     - tests/test_pending.py (test_key_of_the_grammar_is_read, test_row_outside_the_grammar_is_refused, test_key_differing_only_in_case_is_refused_as_a_duplicate)
   * - B11
     - An empty member of --cells and a --run-dir that is a file were refused by the checks without naming what was expected.
     - low
     - The checks parse --cell, --cells and --run-dir in one place, before any run, and each refusal names the input and what was expected (a comma-separated list of cell names, a folder).
     - * tests/test_check_constraints.py (test_cell_refused_by_name, test_run_dir_that_cannot_be_a_folder_refused)
       * tests/test_check_metastability.py (test_cells_refused_by_name)
       * tests/test_playback.py (test_cells_refused_by_name, test_run_dir_that_is_a_file_refused)
   * - M1
     - The lag read on the capture side at 10 ps is not the lag where failures happen. On falling data of sg13g2_dfrbp_1 the failing side is the other side, whose Q returns from a dip, and 50 ps of lag at a tau of 65 ps moves the window by 2.2 times, with no fixed sign.
     - high
     - The lag of each failing value comes from a hold-and-release run on the balance deck, held 40 balance taus so that Q reaches its hover level, then released towards that value.
     - * tests/test_metastability.py (test_release_whose_output_crosses_fails_with_its_lag, test_release_whose_output_does_not_cross_holds, test_lag_of_sg13g2_dfrbp_1_matches_a_hand_reading)
   * - M2
     - Every check timed t_master and added the same lag, so a wrong lag passed all of them, and the Liberty carried no lag, so playback could not rebuild t_res.
     - high
     - Q's last crossing at the two deepest runs of the failing side is held to the model within 5 percent or 2 ps. The lag is written per edge beside tcq0, and playback adds it to the t_master that it measures. The check sees a lag error only past 5 percent of the deepest resolution times, 65 to 90 ps on the cells at typ, which stands on signoff/pending.
     - * tests/test_metastability.py (test_output_off_the_lag_at_the_deepest_runs_ends_the_claim, test_lag_50_ps_off_fails_the_check_of_the_output, and the listed miss test_lag_50_ps_off_fails_the_check_at_the_resolution_times_of_the_cells)
       * the check of the output in CI on the sample
       * signoff/pending open:check:q_check_lag_resolution
   * - M3
     - Judging the failing side by the sign of Q's crossing less t_master picks both sides or none, because the lag drifts with depth and with the threshold. A bounded side with a 213 ps lag counted as failing and doubled the window, and a rising edge with a 20 ps lag was rejected.
     - medium
     - The hold-and-release run decides the side, and the bounded side is judged and reported on Q's crossing, never on t_res.
     - tests/test_metastability.py (test_failing_sides_follow_the_failing_final_value for one value, the other and both, test_release_in_which_neither_value_fails_raises, test_edge_whose_both_sides_fail_takes_the_larger_tau_and_sums_windows in both orders)
   * - M4
     - Judged by crossings in the sweep, falling edges were decided from 4 or 5 crossings just above the 1e-22 s floor. At the fast corner a pull-through longer than tau scaling gives would put them under the floor and reject every flip-flop.
     - medium
     - The hold-and-release run decides the side at every corner, with the hold scaled by the balance tau that the same deck measures.
     - * tests/test_metastability.py (test_release_of_sg13g2_dfrbp_1_fails_high, which holds the hold to 40 taus)
       * the fast corner's characterisation, which stands on signoff/pending
   * - M5
     - A bounded side judged on t_res never stops growing, so its bound (411 ps on sg13g2_dlhq_1, 1077 ps on sg13g2_dfrbpq_1) was lost, though a following stage that samples before it fails.
     - low
     - The bound is read from Q's latest crossing and reported in the metastability report (bound_ps).
     - tests/test_metastability.py (test_bounded_side_is_judged_on_its_output, test_edge_whose_other_side_fails_with_late_returns_only_when_deep)
   * - M6
     - (found by the first runs of the changed family) The check of the output took only runs whose Q crosses after t_master. The lag of sg13g2_dlhq_1 is -40.39 ps, and Q crossed before t_master in every run deeper than 3e-12 s, so both edges of the latch were rejected.
     - high
     - The check takes the deepest runs in which Q makes a last crossing at all, which on a failing side is its move after the master resolves.
     - * tests/test_metastability.py (test_edge_whose_both_sides_fail_takes_the_larger_tau_and_sums_windows, whose other side lags by -40 ps)
       * the library build at typ, in which both edges of sg13g2_dlhq_1 pass the check
   * - M7
     - Region, unseen points and playback timed t_master + L, so laws that Q missed passed (falling sg13g2_dfrbp_1, rising sg13g2_dlhq_1).
     - high
     - Region points, unseen points and playback hold Q's crossing to the law. Bounded sides sweep as deep.
     - tests/test_fit.py, tests/test_metastability.py, tests/test_metastability_law.py
   * - M8
     - Under M7 no flip-flop's falling data had a region, because Q follows t_master + L only at its deepest 3 to 6 points.
     - high
     - The law is fitted on the pair alone and claimed only where Q follows it.
     - tests/test_fit.py, tests/test_metastability.py, tests/test_flip_flop_model.py
   * - N1
     - The flow's flat gcd was refused as having five top modules, with no option to pick one. The reader missed the instantiation of an escaped module name (``\ALU_16_0_16_0_16_unused_CO[14:0]_X_HAN_CARLSON``), so the count held the used ALU beside the three unused ones and gcd.
     - high
     - bumtbf/design.py reads escaped names. The top is the module that ``--top`` names, else the SDC's current_design, else the one uninstantiated module, and several are listed in one line that names ``--top``.
     - * tests/test_design.py (test_flat_netlist_of_the_flow, test_instantiations, test_current_design_chooses_gcd_among_five, test_top_option_chooses_gcd_among_five, test_several_tops_are_listed_with_the_option)
       * tests/test_sdf_netlists.py (test_flat_gcd_of_the_flow, test_top_option_chooses_gcd_among_five, test_bad_netlist_input[several_tops])
       * the SDF of both netlists of tests/fixtures/gcd in CI
   * - N2
     - Cut to gcd alone by Yosys, the flat gcd failed the read back with 280 register arcs not annotated, though OpenSTA had annotated them. The instance list gave ``ctrl.state.out[0]$_DFF_P_`` and the reports ``ctrl.state.out\[0\]$_DFF_P_/CLK``. Every register that Yosys infers in a flattened design is named so.
     - high
     - The script prints each instance level by level, and the reports are split at their unescaped dividers, so both are compared level by level without their escapes.
     - * tests/test_sdf_netlists.py (test_read_back_of_the_flows_escaped_names, test_escaped_names_at_two_levels on tests/cases/sdf_names.v)
       * tests/test_design.py (test_report_names, test_report_name_that_cannot_be_split, test_names_by_level_match_the_report)
       * tests/test_sdf.py (test_script_output)
   * - N3
     - (found by the hierarchical fixture) write_sdf of OpenSTA 3.1.0 drops the backslash of ``\out\ALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON``, so OpenSTA's read back of the hierarchical gcd warned 574 times and left 522 cell delay arcs unannotated.
     - medium
     - emit writes every instance path so dropped again with the backslash escaped before the read back, and refuses a netlist in which the dropped path names another instance.
     - * tests/test_sdf_netlists.py (test_hierarchical_gcd_of_the_flow, test_sdf_names, test_backslashes_put_back, test_backslash_dropped_onto_another_name_is_refused, test_escaped_names_at_two_levels)
   * - N4
     - ``emit --sdf`` read only the written Liberty of the build folder, so a netlist of cells outside the characterised sample (the 35 sg13g2_dfrbpq_1 of gcd) could not be written against the committed library Liberty.
     - medium
     - ``--library LIB`` names the written Liberty, which must be readable and of the corner, and is not taken with ``--liberty``. The build folder is made when missing and removed again when nothing is placed.
     - * tests/test_sdf_netlists.py (test_flat_gcd_of_the_flow, test_library_refused for a missing, garbled, foreign-corner and non-Liberty file, test_options_that_go_with_sdf)
   * - N5
     - Bad input of the same kind had no clear line. A ``--top`` could not be given. A top that instantiates an undefined module gave OpenSTA's warning 199 with "(and 1 more message)". An SDC whose current_design names another module gave OpenSTA's warning 347, which names neither module.
     - low
     - Before OpenSTA runs, a ``--top`` that names no module, an instance under the top whose module neither the netlist nor a Liberty defines (with its line, parent and module), and a current_design that names no module or another module than the top each stop emit with one line and nothing written.
     - * tests/test_sdf_netlists.py (test_bad_netlist_input[top_names_no_module, undefined_module, other_current_design, current_design_names_no_module])
       * tests/test_design.py (test_top_refused, test_undefined_module_under_the_top)
       * tests/test_sdf.py (test_failure_is_one_line_and_leaves_nothing for sg13g2_nand7_1)
   * - N6
     - OpenSTA 3.1.0's write_sdf writes no non_seq checks, so ``emit --sdf`` refused every netlist with sg13g2_sdfbbp_1, naming its non_seq_setup_rising and non_seq_hold_rising arcs as not annotated.
     - medium
     - emit adds a SETUP and a HOLD entry of SET_B against RESET_B for each such arc, with OpenSTA's value at the pins' transitions, and after read_sdf requires each annotated with its written value, since report_annotated_check does not list them.
     - * tests/test_sdf_checks.py (test_non_seq_against_hand_interpolation, test_non_seq_setup_in_the_last_interval_by_hand, test_non_seq_read_back_fails_on_a_value_changed_or_dropped, and the unit tests of the entries and the read back)
       * the SDF of tests/cases/sdf_non_seq.v in CI
   * - C1
     - The latch hold stored the kept value alone at the previous closing edge. With the other value stored, sg13g2_dlhq_1 needed up to 9.4 ps more.
     - high
     - Each entry takes the stricter of both stored values.
     - * tests/test_latch_hold_history.py
       * tests/test_latch.py, tests/test_check_constraints.py (the stricter history)
   * - C2
     - Constraint tables were searched on the kit's 4 x 4 index alone. At 267.5 ps and 889.7 ps every table of the sample missed direct searches, by up to 5.7 times the bound.
     - high
     - Tables gain index points where a grid cell's centre misses, as delay tables do.
     - * tests/test_constraint_between_points.py
       * tests/test_constraint.py (refinement of made-up tables)
   * - C3
     - The refinement checked grid cells at their centres alone. Tables bend sharply along the clock transition at the fastest data transition, so centres passed while edges missed by up to 2.1 times the bound.
     - high
     - Every edge midpoint is checked too.
     - * tests/test_constraint_edges.py
       * tests/test_constraint.py (test_edge_just_inside_and_just_past_the_bound, test_bend_along_the_first_row_alone_adds_points)
