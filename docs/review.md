# Review table

Each finding of "Design review of the plan" (DR-1 to DR-10) and each case of the second review of
the plan, with the test or run that covers it now, or the build step that will. "signoff run" is
`signoff run signoff/column.toml` as `make test` and CI run it, on the extracted col_tile at the 11
corners of the specification.

## Design review of the plan

| id | finding, in a line | covered now by | still to come |
|---|---|---|---|
| DR-1 | MP4 in the VDD n-well is held near or below threshold by body effect; the link dies | the link is two pMOS (MP4A, MP4B) in an n-well of their own tied to their middle node XM: tests/test_netlist.py::test_link_well_is_its_own; the drawn well and its own n-tap ring: lvs in signoff run (the body terminals must land on XM) ; the link equation with the well at XM (V_BS = 0 at a flat level): thalamsize/equations/link.py::pair_conductance, against the pair alone in ngspice within 5 % at tt and ss_cold, 10 fingers and one (tests/test_link_equations.py::test_pair_conductance_against_ngspice; -0.72 % to -0.12 %) | -
| DR-2 | a pMOS-only pass cannot bring V_C (0.6-1.7 V) to MN3's gate | transmission gate MP5/MN5 with the in-cell inverter MP6/MN7; rows gate_pass_err (5 mV) and t_on (26 us) of signoff/column.toml, switch bench, signoff run ; MN3's current at V_GS = V_C with its real V_DS (thalamsize/equations/supply.py), the supply current beside every switch run (idd_agree, within 0.27 % at all 11 corners after extraction, run CI11) and against the col_tile operating point (tests/test_equations.py::test_idd_on_against_a_second_simulation) | - |
| DR-3 | a header MP6 would hide the pull-down fault | no header: tests/test_netlist.py::test_switch_has_no_header; idd_off counts VDD plus abs(VREF) plus abs(BUS): switch bench, signoff run; the planted fault no_pulldown (MN6 left out) fails idd_off at all 11 corners, 5.2 to 54.9 uA against 50 nA (the design notes, section "Planted faults", run F1) | - |
| DR-4 | tables stopped at VDS 3.3 V and swept VBS only at guessed biases | the tables (`make tables`, thalamsize/tablegen.py) sweep abs(V_DS) at 0.05, 0.3, 1.0, 1.65, 2.0, 2.5, 2.97, 3.3 and 3.63 V and abs(V_BS) from 0 to 3.63 V in steps of at most 0.3 V: tests/test_tablegen.py::test_sweep_covers_the_design_review, tests/test_tables.py::test_table_count_and_headers (every built table); 3.63 V served and 3.64 V refused on the built ff, 85 C table for V_DS, V_BS and V_GS: tests/test_tables.py::test_built_range_vds_363_served_364_refused; just past each end of each axis: tests/test_tables.py::test_range_end_served_just_past_refused | the off-leakage prediction at ff_hot (equation layer) |
| DR-5 | link_w_div10 can escape edge_ratio_100p in a clean network | predicted before planting, at every corner (`thalamsize predict`, thalamsize/equations/link.py): with the solver's sizes and col_bias's bias the 100 pA edge ratio with one finger of each of MP4A and MP4B is 14.3 to 43.5 at the six corners the ladder solves (run PR4; the ladder refuses the five hot corners, where the XS step passes 100 mV), so the fault was expected to escape. Planted as link_w_div10 (fails = "spec:edge_ratio_100p/schematic", signoff/column.toml) and run on the array's schematic with col_iv at all 11 corners: 5.41 (fs_hot) to 34.9 (tt_cold), it escapes everywhere (run FW1; the faults check, run FS1) and is listed, column:faults:link_w_div10 in signoff/pending. The ladder against ngspice: tests/test_link_equations.py::test_edge_100p_against_ngspice_ladder; the prediction, the ladder deck and the edge bench on the array at tt (6.43, 6.42 and 6.29): tests/test_edge_post.py::test_edge_100p_three_ways_at_tt; the linear ladder against its closed form and DR-5's own figures: ::test_closed_form_against_the_design_review, ::test_ladder_solver_matches_the_closed_form. The catch: link_w_div10_mc, the same cut in the sizes file, fails mc_flat_dark/schematic at 0.295 against 0.2 (40 samples at tt, run FMC1; predicted 0.324, run FP2) | - |
| DR-6 | planted faults scale sizes below the kit's minimums or off the grid | the solver's bounds (mirror W per finger >= 0.9 um, L >= 1.35 / 1.20 um on 30 nm; MP4A/MP4B exactly 10 fingers) held by thalamsize/sizes.py's check_solved on every tile sizes file the solver writes and on the committed one: tests/test_sizes.py (each bound just inside and just past), tests/test_solver.py; the loader holds the kit's minimums and the 10 nm grid, so a fault's patch of the sizes file loads: tests/test_sizes.py; `make build` renders from the committed sizes and never runs a solver (Makefile); every planted fault's patch leaves sizes files the loader accepts, and the patched tree renders and lays out: tests/test_faults.py, which also holds mirror_area_div9 at exactly a third of each mirror's W and L and link_w_div10_mc at one link finger, each kit-legal and refused by check_solved | - |
| DR-7 | bench runs at 2 minutes each overrun the 60-minute CI | photo and switch benches are operating-point sweeps plus one bounded transient (about 850 time points); the wall time of a whole signoff run is in docs/design-notes.md, section "Run times"; the edge bench is 129 operating points a run, 8 to 10 s of one core (run ED1); the readout bench simulates four slots around the edge from an operating point, at most 1620 time points a workload, about 25 s of one core (run RO3); the mc bench is 32 operating points a sample, 3.7 to 4.2 s of ngspice on one core (run ST1), and signoff runs 40 samples at tt (section "Monte Carlo of the flat outputs") | - |
| DR-8 | issues too large; a throw-away layout in step 1 | col_tile drawn in step 1 by the laygo2 generator with the SG13_dev PCells (thalamsize/layout) | - |
| DR-9 | tables at one width misjudge ID/W by 11-16 % | tables at five finger widths (0.3, 0.5, 1, 2, 5 um), interpolated in 1/W: tests/test_tables.py::test_interpolation_weights (W, both orders) and ::test_off_grid_points_against_single_device_op (W 0.7, 1.5 and 3 um against ngspice, within 3 %) and ::test_weak_inversion_off_grid_points_against_single_device_op (eight weak-inversion points within 3 %; the pMOS 0.4/0.5 um point reads 3.9 % and is a listed miss, miss:tables:weak_inversion_narrow_short); the width effect measured in the tables is in docs/design-notes.md, section "Device tables" | - |
| DR-10 | ngspice's default gmin reads as picoamperes of diode leakage | gmin 1e-15 in [spice] options of signoff/column.toml (with its reason) and in every project deck that works at pA (tests/cases/link_well.sp, the hand-sum decks under tests/cases) | - |

## The equation layer (build step 2, first half)

| finding or comparison | covered now by |
|---|---|
| each judged decade's V_C slope predicted beside the simulated one at every corner (slope_agree, 20 %) | the photo bench's post script (thalamsize/equations/post.py) in signoff run: worst 0.41 % (ss_cold) on the extracted tile, run CI11; the post script's own cases (the worst decade in both orders, just past 20 %, a swapped sense, a missing, garbled or zero figure, a corner it cannot place, a missing table): tests/test_equations.py |
| the supply current with the switch on predicted beside the simulated one (idd_agree, 20 %) | the switch bench's post script: worst 0.27 % (ss_cold), run CI11; tests/test_equations.py::test_idd_error, ::test_post_main_prints_and_fails_plainly |
| the log law against n kT/q ln 10 by hand | tests/test_equations.py::test_slope_against_n_ut_ln10_by_hand (74.3 against 72.8 mV/decade, 10 %) and ::test_top_decade_shows_moderate_inversion |
| the Pelgrom sigma from the kit's mismatch files, read at run time | tests/test_mismatch.py: the MN1/MN2 pair against a fixed-seed Monte Carlo (6.05 against 6.23 % at 0.2 uA, 3.60 against 3.67 % at 1 uA; 20 %), hand sums at two sizes, the kit's draws read back, a missing file or parameter, a garbled value and nine changed formulas refused |
| the flat pixel's output sigma (the Monte Carlo rows' numerator) | tests/test_equations.py::test_flat_sigma_against_a_tile_monte_carlo (14.9 against 15.2 nA, 300 samples, 20 %) |
| the link pair's conductance | tests/test_link_equations.py::test_pair_conductance_against_ngspice (5 %) |
| the mirrors' systematic flat-field current (the edge ratio's floor) | tests/test_equations.py::test_flat_field_error_against_a_second_simulation (-5.32 against -5.53 nA, 25 %) |
| the tables' inverse disagreed with their interpolation by up to 2 % in current | tests/test_tables.py::test_vgs_for_is_the_inverse_of_at |
| straight lines in ln(ID/W) along V_DS misread a diode-connected mirror device | the Hermite rule with the tables' gds/ID: tests/test_tables.py::test_interpolation_vds_hermite_reproduces_a_cubic, ::test_interpolation_weights (V_DS) |
| ngspice's transient-op fallback counted as a run | thalamsize.spice.run refuses it: tests/test_spice.py::test_transient_op_fallback_raises (tests/cases/transient_op_fallback.sp) and the cases around it; signoff's runner accepts it (signoff/pending, tool:transient_op), and `make check-op` after signoff run stands in: tests/test_spice.py::test_check_runs_* |
| edge_ratio_100p predicted missed at fs_cold (3.55) and fs_hot (3.93), the Monte Carlo rows at tt (0.26 dark, 0.45 bright) with the hand sizes | the design notes, section "Equation layer", run PR1; the rows stay in signoff/pending with these predictions until the array benches measure them |

## Second review of the plan (cases read from the plan and the specification)

| case | what it says | held for the plan? | now |
|---|---|---|---|
| 1 | MP4's n-well tied to its left XS makes the link depend on the edge's direction, and with VGATE at VDD a 0.6 V XS difference forward-biases the right p+/n-well junction | yes: the deck tests/cases/link_well.sp (ngspice 45, tt, 85 C, the link's sizes from design/column.sizes.toml, 2026-12-21), which tests/test_link_well.py runs, puts the first link beside the drawn one; the first link passes 46.6 uA one way and 25.8 uA the other at 0.6 V (4.8 and 4.2 uA at 0.1 V), and 200 nA with its gate at VDD and XR 0.6 V above XL | fixed in the cell: two equal series pMOS in one n-well tied to their middle node; the same test holds the drawn link symmetric within 1 % and under 1 nA when off. The edge bench runs the array in both directions: the two agree within 1e-5 of the ratio at every corner (run ED1). With VGATE at VDD the 1 uA edge leaves an edge ratio of 1.0000 to 1.0005, and the link bench holds the off link's current under 0.01 % of the on link's by the own row link_off (at most 6.6e-5 %, 0.49 pA at ff_hot, on the extracted tile, run LK1). The first link, its well at XL, passes 446 to 520 pA at the 85 C corners in one direction (0.046 to 0.072 %, run LK2) and fails that row: tests/test_link_bench.py::test_first_link_off_past_the_row, ::test_drawn_link_off_under_the_row |
| 2 | settle_err_pct judges only the largest step, so a slow transition in the other direction passes | not simulated (no readout bench or I/V converter yet) | held by the readout bench on col_array16's schematic: both edge directions of the 100 pA and the 1 uA workloads, every slot that enters or leaves an edge pixel (7, 8, 9) and the nearest other (10), each against its own step, the worst named with its slot and workload; settle_1us/schematic at most 1e-5 % of the step at the 11 corners (run RO3). tests/test_readout_bench.py::test_worst_slot, ::test_rising_and_falling_steps_alike, ::test_error_either_side_of_the_limit |
| 3 | the tile's rows are measured without the real bias cell, so its corner spread is not counted | the mechanism holds: the switch bench on the schematic with the bias at 75 nA instead of 50 nA (spec/column.toml ibias_ph, `signoff sim signoff/column.toml switch --schematic`, 2026-12-21) raises idd_on by 4.7 % at ss_cold (7.66 to 8.02 uA), 6.4 % at tt and 8.9 % at ff_hot; with idd_on at 8.0 uA against 20 uA it does not fail this design. The photo and switch benches bias VBP from a diode-connected pMOS with an ideal 50 nA sink (said in each bench) | closed: the photo and switch benches take VBP from the extracted col_bias at every corner (signoff run; every tile row met at the 11 corners in run CI14 of the design notes, section "Photoreceptor bias: col_bias"). The cell's spread (29.2 to 102.5 nA over the corners, run CI14) is held by the rows bias_min and bias_max (15 and 120 nA) on the bias bench, and the solver holds every tile row at both ends of that window: tests/test_solver.py::test_tile_rows_are_predicted_at_both_ends_and_held_at_the_worse, ::test_the_worse_end_of_the_window_is_held (both orders) |

## The project's own layout check (the plan, section "Layout")

| rule | covered now by |
|---|---|
| a closed ptap guard ring at VSS around every device of the tile | `make check-layout` (thalamsize/layout/check.py) in `make test` before `signoff run`; tests/test_layout_check.py: a 1 nm cut in the ring's Activ, pSD or Metal1, a contact gap of 1 um and of 1.01 um, Activ outside the ring, a ring on another net, two nested rings in both orders, the drawn tile clean, without its ring and without one side of it; planted fault no_guard_ring (signoff's faults check) |
| a dummy at both ends of every mirror row, of the row's W and L, on the rail | the same command; tests/test_layout_check.py: a missing dummy at either end, L 2.99 against 3 um, W 1.51 against 1.5 um, a gate off the rail, 1 um and 1.01 um from the end finger, the nearest device in both list orders, a dummy in another row, the drawn tile clean and without one end dummy, the mirrors found against the schematic's; planted fault no_dummy |
| each part of the n+ Activ outside the n-wells within 20 um of a substrate tie (LU.b, which signoff's drc holds only for whole shapes; signoff/pending, row tool:drc_lu_b) | the same command on the three cells; tests/test_layout_check.py: the farthest part by hand (half a 43.72 um gap, a 3-4-5 corner), the nearest of two ties in both orders, an n+ strip whose middle lies 19.995 and 20.005 um from both ties, one at 20 um not shown within 1 nm, the farther of two n+ shapes in both orders, nSD_block and an n-well taken out, n+ Activ with no tie, a slanted shape; tests/test_layout_iv.py::test_iv_without_its_strip (the drawn col_iv without the strip under its load, at the hand figure 22.037 um) |
| a check that cannot read its input fails | tests/test_layout_check.py::test_unreadable_inputs_fail (missing, garbled and cell-less GDS, a missing layer, a missing schematic: exit status 2) |

## Garbled inputs and `make` on a fresh clone

Eleven inputs that the tool accepted on main at 92058ce (each a copy of the specification table, the
limits file or the sizes file with one change, run through `thalamsize netlist` and `thalamsize
layout`), each refused now with a message naming the file, the key and the bound (exit 2, nothing
written). The bounds and their reasons are in the design notes, section "Inputs and their bounds".

| input | change | refused by | test |
|---|---|---|---|
| specification | vref = 5.0 (over every corner's supply) | vref below the lowest corner supply, 2.97 V | tests/test_garbled_inputs.py::test_spec_case_refused_by_netlist[vref_over_supply]; 2.96 V taken, 2.97 V refused, both orders of the lowest corner: tests/test_specification.py |
| specification | vreff = 1.2 beside vref (a typo) | no unknown key in [conditions] or at the top level | [unknown_key]; tests/test_specification.py |
| specification | limits names a file that does not exist | the limits file is read wherever the table is | [limits_missing]; tests/test_specification.py::test_limits_missing_garbled_or_of_another_kit |
| limits | kit = "nokit" | kit must be ihp-sg13g2 | tests/test_garbled_inputs.py::test_limits_of_another_kit_refused_by_every_command (netlist, predict, agree, the post script) |
| specification | edge_steps holds a negative current | each step above the background and within the sweep | [edge_step_negative]; just past iph_max and iph_min, equal to the background: tests/test_specification.py |
| specification | slot_us = 0 | above 0 us; 16 slots within the row time | [slot_zero]; 16.25 us taken, 16.26 us refused |
| specification | ibias_ph = 0 | above 0 A, at most 20 uA; since col_bias, ibias_ph is refused as an unknown key (the bias window rows replace it) | [ibias_ph_left] |
| sizes | MA1 kind = "pmos" | the schematic's kind (thalamsize/netlist.py, COL_TILE_DEVICES) | tests/test_garbled_inputs.py::test_sizes_case_refused_by_netlist_and_layout[ma1_pmos]; an nMOS and a pMOS each given as the other: tests/test_sizes.py::test_kind_differs_from_the_schematic |
| sizes | DPH w = 3000 um | 25 um, the smaller side of the tile outline | [dph_3000]; 25 um taken, 25.01 um refused, both sides: tests/test_sizes.py::test_just_inside_and_past_each_upper_bound |
| sizes | MF1 l = 500 um | 10 um, the longest gate of the tables | [mf1_l_500]; 10 um taken, 10.01 um refused, nMOS, pMOS and a mirror |
| sizes | MF1 nf = 100000 (the layout ran over 600 s on main at 92058ce) | 20 fingers | [mf1_nf_100000], refused by `thalamsize layout` before the generator runs; 20 taken, 21 refused |

Every accepted size ends in the generator: tests/test_layout_tile.py::test_accepted_sizes_are_drawn
draws every device at its largest but MA1. With MA1 at its largest, or at a finger of 2 um beside
MF1's 2 um, the generator stops with a LayoutError naming PD (a listed miss,
miss:layout:pd_route_wide_ma1; the design notes, section "Inputs and their bounds").

`make` on a fresh clone ran the photo and switch benches before the device tables existed, so their
post script had no tables and the verdict was SIGNOFF FAIL. The Makefile's main job now builds the
tables first, and its signoff rule depends on them. tests/test_make.py::
test_every_input_of_signoff_is_made_before_it reads `make -n` (and `make -n signoff`) on a copy of
the sources without build/ or .venv. It finds a command before `signoff run` that makes each file
that signoff's cells and benches and the benches' post script read: the virtual environment, the
tables, the bench decks, the schematic and the GDS. The committed inputs (sizes, specification
table, limits file) must be there. ::test_a_makefile_that_runs_signoff_before_the_tables_is_caught
holds that the old Makefile is caught. `make` on a fresh clone of commit d61ca06 (run MK1,
2026-12-22, 8 cores, with no locked specification beside the clone, so signoff's lock check had
nothing to compare) built the tables before signoff and ended SIGNOFF OPEN (the four array rows of
signoff/pending open), in 301 s wall.

## The solver (build step 2, second half)

`thalamsize size` (`make size`, thalamsize/solver.py); the design notes, section "Solver", give the
method, the margins and the runs SV1 and SV2.

| what | covered by |
|---|---|
| the committed sizes are the solver's | [[rebuilt]] in signoff/column.toml: design/column.sizes.toml equal to build/sizes/column.sizes.toml, which `make test` writes before signoff run (passed in run CI13 on a clean clone, whose tables were built afresh); tests/test_solver.py::test_the_committed_sizes_say_they_are_generated |
| `make` runs the tables, the solver, the build and signoff in that order; `make build` never runs the solver (DR-6) | tests/test_make.py::test_the_main_job_runs_tables_solver_build_signoff_in_order, ::test_make_build_never_runs_the_solver, ::test_every_input_of_signoff_is_made_before_it (the [[rebuilt]] pair among the files signoff reads) |
| a row just met and just missed by the predicted figure, a max row and a min row; a figure that is not a number; a yes/no row | tests/test_solver.py::test_a_max_row_just_met_and_just_missed, ::test_a_min_row_just_met_and_just_missed, ::test_a_figure_that_is_not_a_number_misses, ::test_a_yes_no_row_is_met_or_missed |
| the worst row with unequal slacks in both orders; the corners a round keeps | ::test_worst_picks_the_least_slack_in_either_order, ::test_near_worst_keeps_each_rows_worst_corner_and_those_close_to_it (both orders) |
| bounds: kit minimums, the grid, DR-6's mirror bounds, the link's ten fingers, the upper bounds; a case just past the widest finger | ::test_finger_rule_just_inside_and_just_past_the_widest_finger, ::test_group_devices_are_on_their_grid_and_legal (every group at both ends of its box through thalamsize.sizes.check_device and check_solved_device) |
| missing and garbled inputs: a missing or non-numeric entry, a limits file of kit nokit, the held-devices file, the margins | ::test_a_missing_or_garbled_entry_is_refused, ::test_a_missing_vref_is_refused, ::test_a_limits_file_of_another_kit_is_refused, the held-file cases, the margin cases (just past 0 and 1, garbled, for no row, missing for a row sized for); the rows' own refusals: tests/test_specification.py::test_garbled_rows_are_refused, ::test_a_row_in_both_files_is_refused |
| an infeasible window names the binding row | ::test_an_infeasible_slope_window_names_the_row_that_binds (a window of 50 to 60 mV/decade) |
| the switch equations that the solver holds (gate_pass_err, idd_off) against a second simulation | tests/test_switch_equations.py (gate_pass_err within 1 %, each leakage term within 3 %, the idd_off sum at 0.33 of the tile, held between 0.2 and 1) |
| the faster tables give the same figures | tests/test_tables.py::test_fast_weights_are_the_rule, ::test_device_view_is_the_whole_rule (1e-12), ::test_device_views_are_bounded_and_range_checked |
| the solved tile signed off; met rows that lost margin | run SV2 and run CI13: every row the photo and switch benches judge met at all 11 corners; idd_on (7.66 to 15.68 uA) and t_on (6.45 to 17.72 us) lost margin, each with its cause in the design notes, section "Solver" |

## col_bias, the photoreceptor bias (build step 3)

The design notes, section "Photoreceptor bias: col_bias", give the cell, the window and the runs.

| what | covered by |
|---|---|
| the cell's current, VBP, start-up and prediction at the 11 corners on the extracted cell with 16 extracted tiles | the bias bench in signoff run: rows bias_min, bias_max, bias_start, bias_agree (run CI14: 29.2 to 102.5 nA, start 10.9 to 12.4 us, prediction within 0.73 %) |
| the kit's rhigh read at run time, against ngspice | tests/test_bias_equations.py::test_resistor_against_a_one_resistor_deck (typical, best and worst case corners), ::test_reference_temperature_is_the_models, ::test_kit_file_missing_or_garbled_is_refused, ::test_tnom_from_the_r3_source_and_its_absence |
| the beta multiplier's solve against a hand sum and a second simulation | ::test_against_the_hand_sum (15 %), ::test_against_a_second_simulation (5 %), ::test_bias_falls_as_rb_grows, ::test_a_solve_that_cannot_close |
| the post script's bias mode | ::test_bias_error_just_inside_and_just_past_20_percent, ::test_bias_error_refuses_missing_or_garbled, ::test_post_bias_command, ::test_post_bias_when_the_bench_withholds_ibias_na |
| the bias cell's solve: the shortest RB inside the window, a spread wider than the window, missing margins | tests/test_solver.py::test_bias_cell_takes_the_shortest_rb_inside_the_window, ::test_bias_cell_spread_wider_than_the_window_is_refused, ::test_bias_cell_without_its_margins_is_refused |
| MBP1 and MBP2 equal to the tile's MB1 | tests/test_solver.py::test_a_bias_held_file_whose_mirror_is_not_mb1_is_refused, tests/test_bias_equations.py::test_post_refuses_a_bias_cell_whose_mirror_is_not_mb1, tests/test_sizes.py |
| the resistor's bounds (w, l, b, ps) just inside and just past each | tests/test_sizes.py |
| the layout: drawn from the committed sizes, the resistor group against the kit's PCell, refusals of meanders the PCell draws broken | tests/test_layout_bias.py; drc, lvs and pex of col_bias in signoff run |
| the project's layout check on col_bias | tests/test_layout_check.py (col_bias clean, without its guard ring, without one end dummy); `make check-layout` before signoff run |
| the start-up branch | planted fault no_startup (fails = "spec:bias_start"), the design notes, section "Planted faults" |


## col_iv, the I/V converter (build step 3)

The design notes, section "I/V converter: col_iv", give the cell, the requirements and the runs.

| what | covered by |
|---|---|
| the converter's range, transimpedance, phase margin, settling in both senses and systematic offset at the 11 corners on the extracted cell, its bus loaded with bus_cap | the iv bench in signoff run: rows iv_range, iv_agree, iv_pm, iv_settle_fall, iv_settle_rise, iv_offset |
| the random offset | the iv_mc bench, 40 mismatch samples at tt in signoff run: row iv_offset_sigma; the Pelgrom sum against 1000 samples at each typical corner: tests/test_iv_equations.py::test_offset_sigma_against_monte_carlo, ::test_offset_sigma_by_hand |
| the bench capacitor against the tiles it stands for | the busload bench on the extracted tile in signoff run: row bus_load (16 tiles under bus_cap); tests/test_busload.py (the row equal to bus_cap, the larger selected tile in both orders) |
| the phase margin's method: a Tian probe at the pin INN, checked against a second probe that splits OUT in a copy of the cell, an LC break and the closed loop | tests/test_iv_bench.py::test_probe_at_bus_against_a_probe_at_out, ::test_lc_break_at_inn_reads_above_the_probe, ::test_closed_loop_reads_above_the_probe, ::test_loop_gain_by_the_probe_and_from_the_closed_loop |
| the bench's measures: settling of each step, the largest droop in both orders, linearity, a waveform that never settles, the post script's iv mode (just past 5 %, missing or garbled lines, withheld figures, a prediction without a key, an unstable loop with no settling prediction) | tests/test_iv_bench.py; tests/test_iv_equations.py::test_a_step_that_does_not_settle_has_no_settling_figure |
| the kit's rppd and cap_cmim read at run time, against ngspice | tests/test_iv_equations.py::test_rppd_against_a_one_resistor_deck, ::test_cmim_against_a_one_capacitor_deck, ::test_cmim_by_hand, ::test_kit_capacitor_missing_or_garbled_is_refused, ::test_kit_rppd_garbled_is_refused |
| the loop equations against a second simulation and by hand | tests/test_iv_equations.py::test_loop_gain_against_the_converter_alone, ::test_steps_and_offset_against_the_converter_alone, ::test_gm_in_weak_inversion_is_id_over_n_ut, ::test_gains_by_hand, ::test_crossover_of_a_single_pole_by_hand, ::test_linear_settling_of_an_ideal_amplifier_is_rf_cf, ::test_slew_rates_and_the_source_need_by_hand, ::test_swing_and_range_by_hand |
| the solver's choices: MSRC's fingers and RF's length at the neediest corner in both orders, the least capacitor area in both orders, refusals | tests/test_solver.py::test_msrc_fingers_meet_the_neediest_corner_in_either_order, ::test_rf_takes_the_longest_segment_the_tightest_corner_allows, ::test_caps_take_the_least_area_that_meets_the_rows_in_either_order, ::test_caps_refused_when_no_pair_keeps_the_phase_margin, ::test_caps_refused_when_no_pair_settles, ::test_rf_that_cannot_fit_the_swing_is_refused |
| the committed sizes are the solver's | the third [[rebuilt]] in signoff run; tests/test_solver.py::test_the_committed_converter_sizes_say_they_are_generated |
| the passives' bounds (rppd, cap_cmim) just inside and just past each, and the kit's own | tests/test_sizes.py::test_iv_passives_just_inside_and_past_each_bound, ::test_iv_passive_bounds_are_the_kits |
| the new conditions (iv_bus_peak, iv_headroom, bus_cap) just inside and just past each bound, missing or garbled | tests/test_specification.py |
| the layout: every device at its committed size, INN apart from BUS, each capacitor plate on its net, refusals of what the kit's PCells draw broken, LU.b for each part of the load's n+ Activ (the strip under the load) | tests/test_layout_iv.py (::test_load_without_its_strip_is_refused at the hand figure and with the limit 5 nm either side of it, ::test_the_farthest_part_is_named_whatever_the_order, ::test_strip_runs_under_the_load_from_ring_to_ring, ::test_a_strip_across_a_well_island_is_refused, ::test_a_strip_must_have_its_band_alone, ::test_a_bar_outside_its_ring_is_refused, ::test_a_bar_just_inside_its_ring_is_drawn); drc, lvs and pex of col_iv in signoff run |
| the project's layout check on col_iv | tests/test_layout_iv.py::test_drawn_iv_is_clean, ::test_iv_without_its_guard_ring, ::test_iv_without_its_strip, ::test_iv_without_one_end_dummy; `make check-layout` before signoff run |
| the compensation | planted fault miller_cut (fails = "spec:iv_pm"), the design notes, section "Planted faults" |

## col_array16, the column array on the schematic (build step 3)

The design notes, section "Column array: col_array16", give the array, its terminations, the benches
and the runs. The array is not drawn, so signoff holds its rows on the schematic (items
ROW/schematic) and the rows themselves stay in signoff/pending.

| what | covered by |
|---|---|
| the array's netlist: 16 tiles, each XR on the next XL, tile 15's XR on its own XL, one col_bias on every VBP, col_iv with INN and BUS on the one bus, the ports of signoff's [[cell]], no ideal element | tests/test_netlist.py::test_col_array16_ports_are_the_cells_ports, ::test_col_array16_tiles_chain_their_links, ::test_col_array16_tiles_share_bus_and_bias, ::test_col_array16_one_bias_feeds_every_tile, ::test_col_array16_converter_on_the_bus, ::test_col_array16_pixel_pins_on_their_tile_alone, ::test_col_array16_has_no_ideal_element, ::test_col_array16_only_with_bias_and_converter_sizes |
| edge_ratio_100p in both directions at the 11 corners, with col_iv's offset | the edge bench in signoff run, item edge_ratio_100p/schematic: 5.05 (sf_hot) to 10.22, run ED1; edge_ratio_10p (stretch) 4.56 to 7.65 |
| the edge bench's measures: each pixel in its place, the peak and the largest flat deviation in both orders and at each end of the flat set, the pixels outside the figures, the worse direction in both orders, a zero flat set, the count of operating points, the DC sweep against separate operating points | tests/test_edge_bench.py |
| the predicted edge ratio beside each run, and against a second simulation | the post script's edge mode in signoff run (0.1 % to 2.5 % at 100 pA, run ED1); tests/test_edge_post.py (a hand sum of V_OUT with the offset, the worse direction just past and inside 20 % in both orders, a refused step, missing, garbled and infinite figures); the prediction, the ladder deck and the array at tt: ::test_edge_100p_three_ways_at_tt |
| the 1 uA edge and the link at a tenth at the hot corners have no prediction | listed miss miss:equations:edge_large_step, tests/test_edge_post.py::test_every_edge_step_is_predicted |
| the link off (second review, case 1) | the edge bench's link-off workloads (edge ratio 1.0000 to 1.0005, run ED1); the link bench on the extracted tile, own row link_off at 0.01 % (at most 6.6e-5 %, run LK1); tests/test_link_bench.py (both directions in both orders, a zero on current, the drawn link under the limit and the first link past it at tt_hot) |
| link_w_div10 (DR-5) | planted, fails = "spec:edge_ratio_100p/schematic"; escapes at all 11 corners (5.41 to 34.9, run FW1) and is listed as column:faults:link_w_div10; tests/test_faults.py::test_form_check_refuses_other_forms (the plain row of an undrawn cell refused as a fault's target) |
| settle_1us over every slot that enters or leaves an edge pixel, both edge directions, 100 pA and 1 uA (second review, case 2) | the readout bench in signoff run, item settle_1us/schematic: at most 1e-5 % of the step at the 11 corners, 1 % times 146 to 252 ns (run RO3); the start from an operating point against the whole sequence at tt (run RO-SEQ1 of the design notes) |
| settle_1us with the extracted col_tile in the array | fails, held by no bench yet: SEL couples onto V_GMN3, and slot 11 of the 100 pA edge is outside 1 % at tt and ss_cold (section "Readout figures at every corner") |
| the readout bench's measures: the error just inside and just past 1 %, a known time constant, the worst slot and the others' in both orders, rising and falling steps, a step just under and just over the floor, every step under it, an undriven output, the time-point bound at and just past it, a run that stops early or ends a rounding short of its stop | tests/test_readout_bench.py |
| a workload whose every step is under the floor, and the settling times printed with no output | listed misses miss:readout:floor_hides_slow_workload and miss:readout:undriven_output_times, tests/test_readout_bench.py::test_slow_workload_fails, ::test_undriven_output_prints_no_settling_time |
| the predicted settling beside each slot, and against a hand calculation | the post script's readout mode in signoff run (1.4 % to 13 % from the bench, run RO3); tests/test_readout_post.py::test_slot_8_of_100p_right_by_hand (single pole, RF CF and RF CF ln(100), within 35 %), the worst error in both orders, a slot under the floor, missing and garbled figures, a refused step, the large-signal model only for a slewing step |
| iv_source_div4 | planted, fails = "spec:settle_1us/schematic": caught at tt_cold, ss_cold and sf_cold (589 %, 122 % and 60 % in slot 8 of 1u_left, run FR1) |

## Monte Carlo of col_array16 (build step 4)

The design notes, section "Monte Carlo of the flat outputs", give the prediction, the bench and the
runs. The array is not drawn, so signoff holds the Monte Carlo rows on the schematic (items
mc_flat_dark/schematic and mc_flat_bright/schematic) at tt, and the rows stay in signoff/pending.

| what | covered by |
|---|---|
| the flat outputs' sigma through the 16-pixel ladder, by device group, against a hand sum and a second simulation | tests/test_mc_equations.py::test_two_pixels_and_one_link_against_a_hand_sum, ::test_converter_offset_alone_against_a_hand_sum, ::test_front_slopes_against_hand_sums, ::test_loads_against_the_nonlinear_ladder_at_tt; against 500 samples of the mc bench at tt, tt_cold and tt_hot, within 7 % (run MC500); group by group against 40 samples of each (run MG1) |
| the prediction's picks and refusals: the larger boundary pixel in both orders, a zero peak, garbled inputs, the mirrored workload, the groups' sum | tests/test_mc_equations.py::test_ratio_takes_the_larger_boundary_pixel_in_both_orders, ::test_ratio_refuses_a_zero_peak, ::test_array_sigma_refuses_garbled_inputs, ::test_mirrored_workload_is_the_mirror_image, ::test_groups_add_to_the_total |
| the mc bench's measures: both workloads, each pixel in its place, the peak the larger of pixels 7 and 8 in both orders, the signed ratios, the nominal array symmetric | tests/test_mc_bench.py::test_workloads_and_operating_points, ::test_each_pixel_printed_in_its_place, ::test_edge_peak_the_larger_of_pixels_7_and_8, ::test_flat_over_edge_signed_each_side, ::test_nominal_run_on_the_array_is_symmetric |
| the post script's prediction once a corner, a missing or garbled figure or log, a refused or garbled prediction, a group left out | tests/test_mc_bench.py::test_seed_one_prints_the_prediction, ::test_other_seeds_print_no_prediction, ::test_missing_or_garbled_figure_fails, ::test_no_run_folder_fails, ::test_no_run_log_fails, ::test_refused_prediction_fails, ::test_garbled_prediction_fails, ::test_group_left_out_is_named, ::test_sigma_at_zero_and_just_below, ::test_edge_peak_just_above_zero, ::test_the_equation_layer_at_tt |
| make mc's statistics: sigma and its interval against a hand calculation, a sigma just inside and just past 0.2, the worst sample in both orders, one sample or a nan | tests/test_montecarlo.py::test_sigma_and_its_interval_against_a_hand_calculation, ::test_a_sigma_just_inside_and_just_past_the_limit, ::test_the_worst_sample_is_the_largest_magnitude, ::test_a_sigma_of_one_sample_or_of_a_nan_fails |
| make mc's reader: a missing, garbled, infinite or doubled figure, an ngspice error, a missing run folder or seed, too few runs | tests/test_montecarlo.py::test_a_missing_log_fails, ::test_a_missing_figure_fails, ::test_a_garbled_number_fails, ::test_a_value_that_is_not_finite_fails, ::test_a_figure_printed_twice_fails, ::test_a_run_ngspice_complained_of_fails, ::test_a_missing_run_folder_fails, ::test_a_deck_without_a_seed_fails, ::test_runs_too_few_for_the_samples_asked_fail |
| the report and the histogram: the prediction beside each sigma, a missed limit fails the command, an unpredicted corner fails, the PNG small and naming its command | tests/test_montecarlo.py::test_the_report_puts_the_prediction_beside_each_sigma, ::test_a_sigma_over_the_limit_fails_the_command, ::test_a_prediction_that_cannot_be_made_fails, ::test_the_histograms_are_a_small_png_that_names_its_command, ::test_histograms_of_nothing_fail |
| make mc-groups' mismatch switch: each group keeps its own devices alone, every tile device is in a group, a line it cannot read, the scratch configuration, every device off against the run without the kit's mismatch sections | tests/test_montecarlo.py::test_each_group_keeps_its_own_devices_alone, ::test_every_tile_device_with_mismatch_is_in_a_group, ::test_a_line_the_editor_cannot_read_fails, ::test_a_group_device_the_cell_lacks_fails, ::test_the_scratch_configuration_points_at_the_copies, ::test_the_switch_check_with_every_device_off; the group none of run MG1 |
| mirror_area_div9 | planted, fails = "spec:mc_flat_dark/schematic": 0.239 against 0.2 at tt, 40 samples (run FMC1); predicted 0.267 (run FP2); tests/test_faults.py::test_sizes_fault_is_what_it_says |
| link_w_div10_mc (DR-5's catch) | planted, fails = "spec:mc_flat_dark/schematic": 0.295 at tt, 40 samples (run FMC1); predicted 0.324 (run FP2); tests/test_faults.py::test_sizes_fault_is_what_it_says |
