=============
Design review
=============

The findings below are kept with their failing case, severity, the fix or the reason for none,
and the test or run that covers them. Findings O, L, B and P come from the review of the plan.
Findings S come from a second review of the plan, findings C from the review of the changes
after the first landing, findings D were found while building release 1 and repairing it, and
findings E come from the review of the release 2 plan, findings F from the review of the
release 3 plan, and findings G from the review of the stored fit's form and the release 4 plan.
A part that is not built yet is named, and it stands on ``signoff/pending``.

1. Ordinary operation
=====================

The first table holds the findings on normal operation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - 400 Monte Carlo decks at 0.34 s a point push CI past 60 minutes on 2 cores.
     - high
     - A Monte Carlo sample holds every CI arc in one transient (``decks/mc.sp``), ten
       samples a deck. The chains join the same deck with release 3's chains.
     - the ``mc`` stage of ``.ci/run``, timed in ``reports/ci_budget.md``
   * - O2
     - A 1 ps second-seed check at the middle grid point passes only by chance (same fault as
       L2, B3).
     - high
     - The Monte Carlo point is the first slew and the first load of each cell's committed
       typ_1p20V_25C grid.
     - ``test_the_point_is_the_first_slew_and_load_of_the_committed_grid``; the ``mc`` bench
       in ``signoff run`` (row ``second_seed``)
   * - O3
     - ebufn_2 tables count the Z capacitance twice, and header grids cut off buf_8 (2.4 pF) and
       nor3_2 (0.6 pF).
     - high
     - Grids are read per cell from the kit's own tables. A three-state output is simulated at
       the kit's index less the kit's Z capacitance of each edge, and written at those loads plus
       its own Z capacitance.
     - ``test_cell_pins_area_and_grid``,
       ``test_z_loads_are_the_kit_index_less_the_kit_capacitance_of_each_edge``,
       ``test_sta_looks_z_up_at_the_set_load_plus_its_written_capacitance``; the fault
       ``z_index_without_own_capacitance``
   * - O4
     - The timed path compares worst-state STA with an arbitrary side-input vector.
     - medium
     - The slowest sensitising vector is kept, with a second report under
       ``set_case_analysis``. Not built yet.
     - ``study:path:timed-path``
   * - O5
     - A one-edge gate sigma on an inverting chain puts the ratios 21 to 58 % off sqrt(n).
     - medium
     - Gate sigma on both edges, even chains. Not built yet.
     - ``study:mc:square-root-law``

2. Limits, errors and mode changes
==================================

The second table holds the findings on limits, failures and changes of mode.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - Identical Monte Carlo samples give a zero sigma that passes.
     - high
     - Sample j of seed S calls ``setseed`` with 100000 S + j before its ``mc_source``, and no
       sample uses ``reset``. The chain probe found that ngspice 45 repeats draws only when the
       seed is given with ``setseed``; ``set rndseed`` gave new draws on every rerun.
     - ``test_samples_differ_repeat_on_a_rerun_and_differ_between_seeds``,
       ``test_a_sample_is_the_same_in_one_chunk_or_in_three``, ``test_too_few_equal_or_garbled_samples_are_an_error``
   * - L2
     - The 1 ps seed check is decided by chance (same fault as O2, B3).
     - high
     - Lightest grid point, worst per-arc difference per class.
     - ``test_the_worst_class_is_found_whichever_seed_is_wider``; the ``mc`` bench
   * - L3
     - ss and ff are placed on a distribution taken at another supply and temperature.
     - high
     - ss and ff run in the Monte Carlo deck at 1.20 V and 25 C, one sample each.
     - ``test_corners_are_placed_on_the_global_samples``,
       ``test_a_corner_is_placed_in_sigma_and_percentile_by_hand``; ``reports/mc.md`` section 3
   * - L4
     - Dropping a shipped corner hides a missed kit median.
     - high
     - ``impact-scan pending`` refuses arcs or reference rows at a built corner and a row for a
       shipped corner whose Liberty is built, and ``.ci/run`` fails on it.
     - ``test_accuracy_gate_rows_are_refused``, ``test_built_shipped_corner_row_is_refused``
   * - L5
     - CI passes 60 minutes (same fault as O1).
     - high
     - As O1.
     - as O1
   * - L6
     - The inversion bisection range ends just above the crossing.
     - medium
     - Range to 1.50 V, no sign change reported with no number. Not built yet.
     - ``study:inversion:supply``

3. Budgets
==========

The third table holds the findings on run time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - Grid refinement adds 3,456 to 8,064 runs to CI.
     - high
     - Refinement runs in ``make grids`` only. The refined grids are committed under
       ``grids/``, and ``make lib`` characterises on them.
     - ``test_grid_file_from_another_kit_grid_is_refused``; the passes recorded in each grid file.
       ``.ci/run`` at 3fcf9a8 characterised on the committed grids of all six shipped corners and
       refined none
   * - B2
     - The Monte Carlo line is short by 2.3 times (same fault as O1).
     - high
     - As O1, with the full arc set only in ``make all``.
     - as O1
   * - B3
     - Seed agreement cannot reach 1 ps at the middle point (same fault as O2).
     - high
     - As O2.
     - as O2
   * - B4
     - Chains driven by the reference ramp break the square-root law.
     - medium
     - Each chain is driven through one unmeasured stage and loaded by one more. Not built yet.
     - ``study:mc:square-root-law``
   * - B5
     - Fit error of 3.1 % could move the inversion supply by 72 mV.
     - medium
     - Per-temperature fits with parameters quadratic in temperature, and an error budget per
       arc beside the 50 mV bound. Not built yet.
     - ``study:inversion:supply``

4. Probes
=========

The fourth table holds the two probes that were run before the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Slew coupling between inv_1 chain stages (rho about 0.3) puts the 16-stage ratio at
       1.35 sqrt(n) against a 1.25 bound.
     - medium
     - See S1. Not built yet.
     - ``study:mc:square-root-law``
   * - P2
     - Seed check at the lightest point.
     - low
     - None needed. It confirms the fix of O2.
     - the ``mc`` bench

5. Second review
================

The fifth table holds the cases of the second review, each with the shortest simulation run
for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - 16 inv_1 stages with rho 0.3 sit exactly on the 25 % bound of the square-root law.
     - high
     - Chains are built from sg13g2_buf_8, whose two inverters hold most of the slew coupling
       inside the cell. Gate sigma and the bound are kept. The probe (100 local samples per
       cell) gave 1.27 sqrt(n) at 16 stages for inv_1 (90 % band 1.13 to 1.43, rho 0.32),
       1.14 for buf_1 and 1.10 for buf_8 (band 0.96 to 1.26, rho 0.11). Not built yet.
     - ``probes/chain_sigma``; ``study:mc:square-root-law``
   * - S2
     - A planted fault run reads figures built before the fault, so it looks caught without a
       wrong figure.
     - high
     - ``impact-scan figures`` must rerun the stages behind its figures through the deck cache
       before it prints, and a fault counts as caught only when its named figure is printed and
       out of bounds. Not built yet.
     - ``study:figures:rerun-before-print``
   * - S3
     - A valid negative delay (slow input, light load) fails the whole cell.
     - medium
     - A finite negative delay of a complete edge is kept. A run fails on an error line, a
       non-zero exit, a missing or unparsed result, a crossing outside its window, or an output
       that does not start and settle within 1 % of its rails. nor3_2 at typ_1p20V_25C with
       1.0 and 2.5 ns inputs on 1 fF gave 89 to 224 ps, so the case's example does not occur
       at this corner.
     - ``test_negative_delay_of_a_complete_edge_is_kept``, ``test_output_just_past_the_settle_limit_fails``

6. Changes after the first landing
==================================

The sixth table holds the findings on the changes after the first landing (ABC mapping, buf_8 in
the CI sample, templates per table shape, the default transition, the three-state load rule).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - signoff may load a three-state output at the full index. For ebufn_2 A rising at the
       first index (5.50 fF), 1.02 fF of external load gives 55.2 ps and the full index
       71.1 ps, 22 % apart.
     - high
     - The project's rule is kept, because OpenSTA adds Z's capacitance to the net. The first
       ``signoff run`` with ebufn_2 loaded Z at the full index (51.87 fF for an external
       46.8 fF, 6.718 fF for 1 fF) and left the disable arcs unsimulated. Its A and enable items
       stand in two 'tool:' rows, and ``impact-scan direct`` checks every written three-state
       table at its external loads, on and between grid points, in CI. The pending guard
       accepts the rows only while that check passes on the library as built.
     - ``make direct`` in ``.ci/run``; ``test_table_just_past_five_percent_fails``,
       ``test_tool_row_without_a_passing_check_of_its_cell_is_refused``
   * - C2
     - Z's capacitance with the driver off depends on A (4.47 fF with A low, 5.72 fF with A
       high, rising), and subtracting 5.72 fF from the first rising index (5.50 fF) leaves a
       negative load.
     - medium
     - Z's index is the kit's external loads plus the project's own Z capacitance of that edge,
       so the first external load is 1 fF. The greater value over A's levels is written, and
       both are reported (4.36 and 5.72 fF rising, 4.86 and 5.07 fF falling).
     - ``test_z_loads_are_the_kit_index_less_the_kit_capacitance_of_each_edge``,
       ``test_greater_z_capacitance_of_each_edge_is_written``,
       ``test_z_charge_over_swing_agrees_with_its_small_signal_value``
   * - C3
     - A four-cell CI sample without buf_8 cannot be mapped by ABC at any corner.
     - high
     - Both CI samples hold buf_8: four cells at every shipped corner and five, with ebufn_2, at
       typ_1p20V_25C. CI maps the three small designs onto every library it writes.
     - ``make map`` in ``.ci/run``: at 3fcf9a8 on 2 cores it mapped each design onto all seven
       libraries
   * - C4
     - The Monte Carlo budget used the inv_1 chain cost. The buf_8 chains take 4.95 s of one
       core per local sample, and CI would reach 57 min.
     - high
     - The inv_1 contrast chains and the global chains run only in ``make all``. Not built yet.
     - ``study:mc:global-local``
   * - C5
     - The square-root verdict of one 100-sample draw depends on the fixed seed (buf_8 band 0.96
       to 1.26 sqrt(n) at 16 stages).
     - medium
     - The check is judged on the CI seed with its bootstrap interval printed, and again on 400
       samples in ``make all``. A miss is listed with its ratio and never re-seeded. Not built
       yet.
     - ``study:mc:square-root-law``

7. Release 1 build
==================

The last table holds the findings made while release 1 was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - On the kit grid, a21oi_1 B1 rise between the first two slews and loads missed ngspice by
       6.7 and 6.9 % in the first ``signoff run``.
     - high
     - Midpoint refinement of each cell's grid (``make grids``).
     - ``signoff run``, arcs check; the passes in ``grids/*.json``
   * - D2
     - Both edges in one transient: after the first edge, a21oi_1 net2 is held through an on
       PMOS and does not settle, so the second edge (A1 and A2 rise) read 2 to 3 % fast
       against signoff's own runs.
     - high
     - Each edge is a transient of its own from the DC operating point.
     - ``signoff run``, arcs check
   * - D3
     - The default group took the slowest state's transition. Where two side states' delays
       lie within 1 ps, the choice flipped between points and the default transition stepped,
       up to 2.79 times the arc bound between points (a21oi_1 B1 fall, slews above 1.26 ns,
       loads under 10 fF, as recorded in the last pass of the grid file of the first landing).
     - medium
     - The default transition is the greatest over the states, and the default delay stays the
       slowest state's, so both are continuous. At 1.9055 ns and 1.289 fF the written default
       reads 258.1 ps against 261.0 ps, the greatest of the B1 states' direct runs (203, 206
       and 261 ps, with two states 0.1 ps apart on delay).
     - ``test_default_transition_between_points_meets_the_greatest_state``,
       ``test_default_group_takes_the_slowest_delay_and_greatest_transition``,
       ``test_default_transition_does_not_step_where_the_slowest_state_changes``
   * - D4
     - At 1.20 V the inverter's delay at -40 C and 125 C differ by only 1 %, close to the
       inversion supply, so a test of the temperature setting there proves little.
     - low
     - The temperature test runs at 0.8 V, where the cold delay is 20 % longer.
     - ``test_cold_and_hot_decks_differ``
   * - D5
     - Every table named the kit's ``TIMING_DELAY_7x7ds1`` while carrying its own refined
       index (inv_1 8 by 10, a21oi_1 10 by 10). ABC aborts in its Liberty reader
       (``sclLiberty.c:1255``, status 6), while OpenSTA and ``read_liberty`` read the file
       without a warning, so signoff's liberty check passed.
     - high
     - One ``lu_table_template`` per table shape, named in the kit's pattern. The writer
       refuses a table whose index does not match its template.
     - ``test_each_table_names_a_template_of_its_own_shape``,
       ``test_table_that_does_not_match_its_template_is_refused``; ``make map`` in CI; the
       fault ``one_template_for_every_shape``
   * - D6
     - ABC's default script (``&nf``) fails on small libraries cut from the kit's own tables
       unless both nand2_1 and buf_8 are in them (script not completed, status 6 or status B).
     - high
     - nand2_1 and buf_8 are in the CI sample, and CI maps both small designs onto every
       library it writes (see C3).
     - ``test_library_that_abc_cannot_map_fails``, ``test_committed_sample_maps_both_designs``
   * - D7
     - Yosys keeps a merged SCL copy of each Liberty file in the temporary folder, keyed by path
       and modification time, so a library rewritten at the same path within one second is
       mapped from the stale copy.
     - medium
     - The mapping step maps a copy named by the library's content hash.
     - ``test_library_rewritten_in_the_same_second_is_mapped_afresh`` (both orders; both cases
       fail when the hashed copy is taken out)
   * - D8
     - The editable install names the original checkout's sources by absolute path, so a
       planted-fault run in a copy of the project would run unpatched code and write to the
       original's build folder.
     - medium
     - The Makefile exports ``PYTHONPATH`` for the checkout it runs in.
     - ``signoff run``, faults check (the fault's build log names the copy's build folder)
   * - D9
     - The print step (window over 250 points) also caps ngspice's step, and the window follows
       the input ramp and the load. buf_8's output edge held two or three steps, and its fall
       transition read 7.6 % above a run of 4000 points per window at 2.5074 ns and 187.2 fF,
       a grid point that the first ``signoff run`` with buf_8 did not sample.
     - high
     - Each transient is rerun with a finer step when the output's slew band holds fewer than 20
       steps. Both points then lie within 0.2 % of the fine run.
     - ``test_strong_cell_edge_matches_a_fine_step_run`` (fails with the rerun switched off)
   * - D10
     - The kit writes mux2_1 A0 and A1 as one group without ``when``, and signoff compares each
       written state group with it. A0's rise transition with A1 high reads 107.9 ps at
       2.5074 ns and 3.8 fF against the kit's 81.35 ps, while the state with A1 low reads
       83.3 ps there, so the written default (the greatest over the states) is 32.6 % above the
       kit.
     - low
     - None. The two states differ in the cell itself, each state group carries its own direct
       runs, and the default rule is the worst case over the states. The class table shows it.
     - ``make signoff-full`` (arcs 239 of 239); ``reports/reference_typ_1p20V_25C.md``
   * - D11
     - The enable arc depends on the floating Z's history. signoff pulls Z to 0 V after a disable
       in the same transient, which leaves the node between XP2 and XP3 at 0.368 V, while the
       project's operating point with Z held there puts it at 0.189 V. At 2.5074 ns and
       6.718 fF, Z rising reads -29.2 ps after signoff's sequence and -12.6 ps from the
       operating point.
     - low
     - None. Both are releases of a Z held at the other rail. The operating point is the state
       after a long float, and it gives the later crossing, which is the one a maximum delay
       wants.
     - ``probes/enable_history``; the 'tool:' row of the enable items
   * - D12
     - The disable delay as the time until Z, pulled through 10 kΩ, moves 10 % of the swing
       reads negative at slow inputs (1 to Z, -186.3 ps at 0.6408 ns), because Z sags while the
       weakening pull-up still conducts. In a run of the first current deck, with Z held 10 %
       off its rail, the current that TE_B's edge couples through the output stage stood near
       the 10 % level, and 1 to Z jumped from 87.9 ps to 44.3 ps between slews of 0.131 and
       0.1353 ns.
     - high
     - Z is held at half the supply, and the delay runs until the output's current has fallen
       to 10 % of its driven value. The drain current of the output transistor agrees within
       4 % at the first slew.
     - ``test_disable_delay_agrees_with_the_output_transistor_current``,
       ``test_pull_resistor_definition_reads_early_where_the_driver_weakens``; the grid file of
       ebufn_2
   * - D13
     - The disable transition written as the release's own duration (80 % to 20 % of the
       driven current) reached 1.195 ns for 1 to Z at a TE_B slew of 2.5074 ns. OpenSTA gives
       Z the greatest slew over all its arcs, so on that library a path from A through an
       inverter on Z also carried a 1.195 ns fall slew at Z.
     - medium
     - The disable transition repeats the disable delay, as the kit's tables do, and a
       disable delay that is not positive fails its point.
     - ``test_each_disable_key_holds_its_own_edge``,
       ``test_disable_point_that_is_not_a_release_fails``
   * - D14
     - The kit's enable rise at the lightest load stops at 79.3 ps for slews from 0.3294 ns up,
       while Z, released into 1 fF, rises before TE_B's threshold (-188.5 ps at 2.5074 ns). The
       enable rise entry there reads 307 % off the kit. The table bends sharply at light loads
       and slow slews: on the kit grid a midpoint missed by 8.5 times the arc bound, and by up to
       14.6 times in later passes of the refinement.
     - low
     - None for the kit error, because the negative delay of a complete edge is the cell's own
       response. The refinement added loads down to 1.7 fF, and the last pass's worst midpoint
       is 0.63 of the bound.
     - ``reports/reference_typ_1p20V_25C.md``; the passes in
       ``grids/sg13g2_ebufn_2.typ_1p20V_25C.json``

   * - D15
     - The disable deck took its step from the window and the input ramp alone (window over 250
       points, or ramp over 20) and never followed the release. At a TE_B slew of 2.5074 ns the
       step was 37.8 ps, and 0 to Z read 228.85 ps against 226.49 ps at a quarter of the step.
       The error grows with the window, which is longer at the slow and reduced-supply corners.
     - medium
     - The deck reruns a transient when the driven current's fall from 90 % to 10 % holds fewer
       than 20 steps, as the arc deck does on the output edge. Both edges at 2.5074 ns then lie
       within 0.2 % of the quarter-step run.
     - ``test_written_disable_at_the_slowest_slew_matches_a_quarter_step_run``,
       ``test_disable_reruns_only_a_release_that_holds_fewer_steps_than_the_rule``
   * - D16
     - The kit's enable fall (Z to 0) is read where Z crosses about 20 % of the supply, not at
       the header's 50 %. At the kit's first, middle and last slew and load the written table
       reads 33.9 % below the kit (median), and the project's deck with a 20 % crossing reads
       0.8 % below it. The kit's data fall through the same pull-down is 1314.3 ps at 0.607 pF against
       its enable fall of 2175.3 ps at the same 1669 ps transition.
     - low
     - None. OpenSTA applies the library's thresholds to every arc, so the written table keeps
       the header's 50 %.
     - ``probes/threestate_kit/report.md``; the class table of
       ``reports/reference_typ_1p20V_25C.md``
   * - D17
     - The disable delay depends on the level Z is held at, and the kit's disable tables are
       flat in load. 1 to Z at 2.5074 ns reads 134.9 ps with Z held at half the supply and
       103.3 ps held at 0 V, against the kit's 95.6 ps.
     - low
     - None. Half the supply gives the later release, which is the safe side of a bus-release
       time. The probe report gives the 0 V hold beside it (median kit error 10.4 % against
       8.1 % at the nine points).
     - ``probes/threestate_kit/report.md``
   * - D18
     - The kit-error report put sg13g2_ebufn_2's A-Z items, which stand under 'tool:' rows
       because signoff loads Z at the written index, into the combinational positive_unate
       classes. Their direct worst (32.67 %, slew fall) read as a combinational miss.
     - medium
     - Items under a 'tool:' row of the pending list are counted apart in each class, with
       their own worst, and the direct columns hold judged items only.
     - ``test_tool_row_item_is_counted_apart_with_its_own_worst``,
       ``test_row_of_another_configuration_check_or_reason_leaves_the_item_judged``
   * - D19
     - The written input capacitance was the charge over the whole edge window, which holds the
       full Miller charge of the cell's own output swing (sg13g2_inv_1 A 3.749 fF against the
       kit's 2.867 fF). OpenSTA timed add4sel's falling start on the full build 13.1 % slow
       under case analysis and 19.0 % slow with the default groups.
     - high
     - Four definitions are ranked on the paths of three designs mapped onto the CI sample and
       the full build. The written one is the switching charge (until the output crosses its
       threshold, or the ramp ends if later), whose greatest path error is 8.6 % against 14.1 %
       for the whole window.
     - ``reports/path_typ_1p20V_25C.md``;
       ``test_each_charge_against_its_own_run``,
       ``test_written_capacitance_of_each_edge_holds_that_edge_own_measurement``
   * - D20
     - The charge while the input ramps and the delay-matched capacitance leave out Miller
       charge that arrives after a fast input edge. signoff's arcs check (a factor of 1.35
       against charge over swing) failed the ramp charge at sg13g2_buf_8 A (fall 7.16 fF
       against 9.686 fF) and sg13g2_ebufn_2 A, and the matched one at sg13g2_inv_1 A (fall
       2.685 fF against 3.749 fF) and sg13g2_ebufn_2 A.
     - medium
     - Neither is written. ``data/library.toml`` lists them as refused with the items that
       failed, and the path stage names the best definition that is not refused.
     - ``signoff run`` on the CI sample, arcs check;
       ``test_best_definition_that_signoff_did_not_refuse_is_accepted``
   * - D21
     - On the full build, b[2] starts add4sel's worst path and also drives A2 of the a21oi_1
       whose B1 lies on the path. A rule that holds every side input steady finds no vector,
       so OpenSTA's worst path would read as a false path.
     - medium
     - A side input that the start also moves is allowed where the stage follows its path
       input at the side levels both before and after the edge, so it never masks the path. 24
       vectors in 9 classes sensitise the path, and 12 that mask it are left out.
     - ``test_worst_adder_path_is_sensitised_with_its_start_moving_a_side_input``,
       ``test_path_with_a_masking_reconvergent_input_has_two_classes_and_four_excluded_vectors``
   * - D22
     - At that a21oi_1 stage A2 has fallen long before B1 does, so both pull-up devices conduct
       and the stage reads 65.4 ps at transistor level. OpenSTA cannot set A2 by case analysis,
       because A2 is the start itself, and takes the slower B1 group (97.9 ps written, 106.2 ps
       with the kit's library).
     - low
     - None. Taking the slowest group that the known levels allow is OpenSTA's rule, and it
       reads late. The report gives the stage under every definition and the kit's library.
     - ``reports/path_typ_1p20V_25C.md``, section 5
   * - D23
     - CharLib evaluates ``!`` as Python's ``not``, which binds looser than ``&``. Written as
       ``(!S&A0)|(S&A1)``, sg13g2_mux2_1's function read as ``!(S&A0)|(S&A1)``, its generated
       vectors held edges that the cell does not make, and the launcher's check refused the run
       (IS-1104).
     - high
     - Every negation inside an expression is bracketed, and the vector check stays before each
       run.
     - ``test_charlib_evaluates_each_written_function_as_the_kit_does``,
       ``test_an_unbracketed_negation_is_read_otherwise_by_charlib``,
       ``test_vectors_on_operands_in_another_order_are_caught``
   * - D24
     - ``.options rshunt = 1e9``, which silences ngspice's gmin-stepping notes for PySpice,
       moved CharLib's delay of sg13g2_nor3_2 A falling at 0.174 ns and 1 fF from 103.6 to
       108.9 ps (+5.1 %), so every light-load point would read as a disagreement.
     - high
     - CharLib runs without the shunt, and the launcher takes exactly the two gmin-stepping
       notes as notes. The shunt's effect on delay, transition and pin capacitance is measured
       on CharLib's own circuits in batch and printed in the report.
     - ``test_only_the_gmin_stepping_notes_are_notes``,
       ``test_batch_delay_gives_charlib_table_value``; ``make peer``, report section 6
   * - D25
     - CharLib's time step is a quarter of the least fed slew, so a point's delay depends on
       the grid. With the shunt, sg13g2_nor3_2 A at 0.174 ns and 1 fF read 111.6 ps on a grid of
       that point alone and 108.9 ps on the kit grid (108.7 ps at a 1 ps step).
     - low
     - CharLib is run on each cell's whole kit grid, and the batch decks take CharLib's step
       from the fed grid.
     - ``test_batch_delay_gives_charlib_table_value``
   * - D26
     - The kit's group without a condition repeats the tables of one ``when`` group, the faster
       state for sg13g2_xor2_1 A and B, where the written default group takes the slowest state
       per point. Against the kit's default group the written xor2_1 delay reads up to +109 %.
     - low
     - None. The written default group is a worst-case group by design (section 3 of the
       README). The peer report names each kit group that repeats a ``when`` group.
     - ``test_a_default_group_that_repeats_a_conditional_group_is_named``; report section 4
   * - D27
     - At slow_1p08V_125C the output of sg13g2_a21oi_1 had not settled at the end of the arc
       deck's window (1.055 V of 1.08 V, A2 falling with A1 high, 18.6 ps and 1 fF), because the
       window follows the ramp and the load alone. Grid refinement failed there (IS-411).
     - high
     - The deck doubles a point's window, at most four times, while the output is more than half
       the settling tolerance from its rail. The check still reads the whole tolerance, because
       it reads the printed, rounded level (B1 at 6.6 fF read 1.0692 V, at the edge).
     - ``test_window_is_lengthened_until_the_output_settles``,
       ``test_a_window_that_may_not_grow_leaves_the_output_unsettled``
   * - D28
     - Built corner by corner, each corner's wall time is bound by its longest session
       (sg13g2_a21oi_1, 113 s of one core at typ_1p20V_25C), and a cell of both CI samples would
       run twice at typ_1p20V_25C.
     - medium
     - ``impact-scan lib`` runs every session of every set and corner of one call in one pool,
       heaviest first, and characterises a cell that several sets hold once per corner.
     - ``test_heaviest_deck_starts_first_and_results_keep_their_order``,
       ``test_a_cell_of_two_sets_is_characterised_once_per_corner``; ``reports/ci_budget.md``
   * - D29
     - Every pool took ``os.cpu_count()`` workers, which ignores the affinity that CI sets. On
       2 processors the lib stage ran 8 ngspice sessions at once, and the budget report's
       seconds of one worker (1239 s at typ_1p20V_25C in ``.ci/run`` at 0b32dac) were wall
       seconds of sessions that shared a core four ways.
     - medium
     - Pools default to one worker per processor that the process may run on, ``--jobs`` and
       ``JOBS`` set it, and every session records the CPU seconds of its own process beside
       its wall seconds. The budget report gives core seconds per corner.
     - ``test_default_workers_follow_the_affinity``,
       ``test_core_seconds_of_a_real_run_are_within_its_wall_seconds``; ``reports/ci_budget.md``
   * - D30
     - The unchanged rerun of the full build took 5.8 s against its 5 s line, because every
       cache key read and scanned the model files for includes again (13 ms a key).
     - low
     - Each model, netlist and OSDI file is read and scanned once per process, and read again
       only when its size, change time or inode differ. The bytes still go into every key, so
       no key changed. ``make benchmark`` at 43451f3 gave 1.7 s.
     - ``test_key_is_the_digest_of_deck_files_and_version_in_order``,
       ``test_keys_agree_within_one_process_and_across_two``; ``reports/benchmark.md``
   * - D31
     - On the full build at low_power_cold, OpenSTA's worst path of add4sel (falling start)
       reads 13.6 % above the transistor-level path with the default groups, past the 10 %
       of ``timed_path``. Stage ``_31_`` (sg13g2_a21oi_1 B1) reads +48 % under case analysis,
       because its side input A2 is moved by the start edge through a reconvergent branch,
       and OpenSTA times it under one static side state.
     - medium
     - None yet. The row passes on the CI sample (4.4 %), and on the full build it fails in
       ``signoff run`` and stays open with this cause; the bound, the design and the load
       stay. The path stands on ``signoff/pending`` for the row ``timed_paths`` at
       low_power_cold and at typ_1p20V_25C (+14.8 %).
     - ``make path-cold-report`` (``reports/path_low_power_cold.md``, section 5);
       ``signoff run signoff/impact_scan_full.toml --only spec``
   * - D32
     - eq4 on the CI sample at low_power_cold reads -10.3 % against transistor level.
     - low
     - None. Tables from a measured input edge meet it but take add4sel's falling start past
       10 % (D31).
     - row ``timed_paths``; ``signoff/pending``

8. Release 2 plan
=================

The eighth table holds the findings of the review of the release 2 plan that are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - Arcs that miss move to the pending list and out of the figures, so ``fit_held_out``
       cannot fail and the a-b fault passes. With a and b exchanged every held-out point
       misses, every arc would leave the stored file, and a miss count over the file would
       read 0.
     - high
     - The leave-out decision is taken on the fit in memory, before it is stored. The figures
       read the stored file and play back every arc it holds, and fail when the stored arcs
       and the arcs listed as ``study:fit:ARC`` do not together make up every swept arc, or
       when an arc is in both.
     - ``tests/faults/fit_a_b_swap.patch`` in ``signoff run``;
       ``test_figures_fail_unless_stored_and_listed_arcs_make_up_the_swept_ones``,
       ``test_exchanged_a_and_b_of_the_first_term_in_the_stored_file_show_as_misses``,
       ``test_an_arc_whose_held_out_points_miss_is_left_out_before_storing``; for the inversion
       figure ``test_figure_fails_unless_results_and_listed_arcs_make_up_the_swept_ones`` and
       ``test_figure_solves_the_prediction_again_from_the_stored_fit``
   * - E2
     - A fit domain that ended at 1.20 V, inside the bisection range and close to the known
       crossings (a21oi_1 A1 rising at ss near 1.15 V), could not predict a crossing above it.
     - high
     - The fit domain is 0.60 to 1.50 V, every second 50 mV supply of it is fitted, and the
       model refuses a supply or temperature outside it. The prediction is solved over the
       same domain as the bisection, and the figure is the greatest magnitude of the
       difference.
     - ``test_model_refuses_a_point_just_past_its_domain``,
       ``test_a_difference_misses_past_fifty_millivolts_in_either_sense`` (+49, +51, -49 and
       -51 mV), ``test_worst_difference_is_the_greatest_magnitude_in_either_order``
   * - E3
     - The specification's hot-cold fault gives only low_power_cold's deck the hot
       temperature, so both reduced-supply libraries come from hot runs and tie. A count
       of disagreements that skips ties would stay 0 and the fault would pass.
     - high
     - The fault patches one corner's arc decks (``tests/faults/hot_cold_swap.patch``). A tie
       where the slow-process sweep at 0.90 V has a strict order counts as a disagreement.
     - the hot-cold fault in ``signoff run``;
       ``test_a_tie_disagrees_with_a_strict_order_and_agrees_with_a_tie``,
       ``test_disagreements_against_a_hand_count``
   * - E4
     - An exhaustive transistor-level search of side inputs blows the path budget. 8 inputs
       give 2^7 vectors on each of two edges, 256 whole-design transients of 2 to 5 core-s,
       4 to 11 min on 2 cores per design and corner.
     - high
     - Sensitising vectors are found by evaluating the mapped netlist's logic, and at most 16
       classes per start edge are simulated, those of the greatest OpenSTA delay under case
       analysis. In ``.ci/run`` at bc203bc on 2 cores, the path stage on add4sel mapped onto
       the CI sample (3 classes per start edge, 6 whole-design transients, OpenSTA on five
       libraries) took 10 s of a 3 min 55 s run.
     - ``make path`` in ``.ci/run``; ``test_seventeen_classes_keep_sixteen_and_drop_the_least_delay``
   * - E5
     - Fault rebuilds and nine signoff corners were missing from the budget. The hot-cold copy
       must re-characterise from patched decks, and signoff at one corner took 1 min.
     - medium
     - Each fault's copy rebuilds with the build cache carried over, so only patched decks run.
       The budget gives signoff with the fault copies 8 min. Release 1's part is measured in
       ``reports/ci_budget.md``; the hot-cold fault and the reduced-supply corners come with
       release 2.
     - ``reports/ci_budget.md``: at 3fcf9a8 on 2 cores both configurations (seven corner
       libraries) with their two fault copies took 1.5 min of signoff

9. Release 3 plan
=================

The last table holds the findings of the review of the release 3 plan that are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - ngspice draws every ``agauss`` of a load from one stream in instance order, so the same
       seed gives a device other mismatch when the deck holds other instances before it. Decks
       of other arc sets, or of other supplies, would then compare unpaired samples.
     - high
     - Each sample seeds itself (``setseed`` 100000 S + j before its ``mc_source``), and the
       instances that two decks share come first in both.
     - ``test_an_instance_draws_the_same_mismatch_whatever_follows_it``,
       ``test_a_sample_is_the_same_in_one_chunk_or_in_three``
   * - F2
     - The fixed-seed square-root check misses about one draw in ten. With about 8 % sampling
       error on one 100-sample ratio near 1.10 sqrt(n), a draw passes 1.25 with a chance of
       5 to 9 % at 16 stages, and a listed miss holds the release.
     - medium
     - Nine independent 1-stage chains in every sample set the gate sigma, which cuts its
       sampling error from about 5 % to about 2 % with the definition, the seed and the 100
       samples unchanged. The figures print their bootstrap 90 % intervals, and ``make all``
       judges the law again on 400 samples.
     - ``impact-scan figures mc`` (``sqrt_ratio_N_p5`` and ``_p95``) in ``signoff run``;
       ``reports/mc.md``; ``test_the_bootstrap_interval_repeats_with_its_seed``
   * - F3
     - A figure that divides the measured path sigma by the gate sigma sums no stage sigmas,
       so a linear-sum patch would leave both square-root rows passing.
     - medium
     - The expected path sigma is the quadrature sum of n gate sigmas
       (``chains.expected_path_sigma``), and the figure sets the measured path sigma against
       it. The planted patch sums them linearly.
     - the faults ``linear_sigma_sum_4`` and ``linear_sigma_sum_16`` in ``signoff run``;
       ``test_the_expected_path_sigma_is_the_quadrature_sum_of_gate_sigmas``
   * - F4
     - Nothing set a Monte Carlo sigma against a second method, so a reduction that reported
       2 sigma or swapped rise and fall would pass every figure.
     - medium
     - sg13g2_inv_1 A is run at tt with each varying parameter one sigma up and one sigma down,
       globally and per device, and the changes are summed in quadrature. Each edge must agree
       with the sampled sigma within 25 %, or stand on the pending list. The local gate sigma of
       sg13g2_buf_8 is predicted in the same way from every device of a 1-stage chain, its
       driver and its load included.
     - ``impact-scan mc`` and ``figures mc`` in ``.ci/run``, which fail unless every miss is
       listed (``test_a_second_method_miss_must_stand_on_the_list_and_an_agreement_must_not``);
       ``test_the_agreement_misses_just_past_its_bound_on_both_sides``,
       ``test_a_change_is_half_the_difference_of_its_up_and_down_runs_on_its_own_edge``,
       ``test_the_gate_prediction_pools_both_edges_against_the_chains_gate_sigma``
   * - F5
     - The expected spread beside the seed difference was that of one sample sigma, too small
       by sqrt(2).
     - low
     - The spread of the difference of two sample sigmas, sigma sqrt(1/(N - 1) + k/(2N)) with
       the excess kurtosis k.
     - ``test_expected_spread_of_a_normal_sample_is_sigma_over_root_n_less_one``,
       ``test_kurtosis_widens_the_expected_spread_by_hand``

10. Stored fit's form
=====================

The last table holds the findings of the review of the stored fit's form that are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G2
     - A wrong-sign or exchanged stored fit misses on every arc. If the listing were decided
       in the same run, every arc would leave the figure, which would then be taken over no
       arc and pass.
     - high
     - The figures of ``fit_held_out`` and ``inversion_supply`` are taken over every arc that
       the stored file holds, which must make up the swept arcs together with the committed
       pending list, so a fault copy shows its misses. A figure over no stored arc fails
       (IS-1223), and so does an inversion figure over no crossing (IS-1235).
       ``ageing_held_out`` is not built yet and stands on the pending list as
       ``study:ageing:derates``.
     - ``test_a_figure_over_no_stored_arc_fails_its_row``,
       ``test_a_figure_over_no_crossing_fails_its_row``; the fault ``fit_a_b_swap`` (a and
       ln b of the first term exchanged where the fit is stored) in ``signoff run``
   * - G4
     - m taken as the least fitted-point residual over whatever arcs were swept differs
       between the CI sample and the full build, so every stored a, b and Vt differs and CI
       judges a fit that is never released.
     - medium
     - m is chosen once per process by ``make fit-report`` on the full build's fitted points
       alone (``impact-scan fit --choose-m``) and committed as ``data/fit_m.toml`` with its
       generator and its search. Every fit reads it, and each arc is fitted on its own, so an
       arc's stored fit does not depend on the other arcs swept beside it.
     - ``test_m_does_not_change_when_a_held_out_delay_changes``,
       ``test_a_ci_arcs_stored_fit_equals_that_of_a_larger_set``,
       ``test_the_committed_m_file_holds_both_processes``; ``reports/fit.md`` section 5
