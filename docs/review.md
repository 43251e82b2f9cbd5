# Review table

Each finding of "Design review of the plan" (DR-1 to DR-10) and each case of the second review of
the plan, with the test or run that covers it now, or the build step that will. "signoff run" is
`signoff run signoff/column.toml` as `make test` and CI run it, on the extracted col_tile at the 11
corners of the specification.

## Design review of the plan

| id | finding, in a line | covered now by | still to come |
|---|---|---|---|
| DR-1 | MP4 in the VDD n-well is held near or below threshold by body effect; the link dies | the link is two pMOS (MP4A, MP4B) in an n-well of their own tied to their middle node XM: tests/test_netlist.py::test_link_well_is_its_own; the drawn well and its own n-tap ring: lvs in signoff run (the body terminals must land on XM) | the link equation at real VBS (equation layer); the tables it reads are swept over abs(V_BS) 0 to 3.63 V (DR-4 row) |
| DR-2 | a pMOS-only pass cannot bring V_C (0.6-1.7 V) to MN3's gate | transmission gate MP5/MN5 with the in-cell inverter MP6/MN7; rows gate_pass_err (5 mV) and t_on (26 us) of signoff/column.toml, switch bench, signoff run | MN3's current from its real gate voltage in the equation layer (step 3) |
| DR-3 | a header MP6 would hide the pull-down fault | no header: tests/test_netlist.py::test_switch_has_no_header; idd_off counts VDD plus abs(VREF) plus abs(BUS): switch bench, signoff run; the planted fault no_pulldown (MN6 left out) fails idd_off at all 11 corners, 5.2 to 54.9 uA against 50 nA (the design notes, section "Planted faults", run F1) | - |
| DR-4 | tables stopped at VDS 3.3 V and swept VBS only at guessed biases | the tables (`make tables`, thalamsize/tablegen.py) sweep abs(V_DS) at 0.05, 0.3, 1.0, 1.65, 2.0, 2.5, 2.97, 3.3 and 3.63 V and abs(V_BS) from 0 to 3.63 V in steps of at most 0.3 V: tests/test_tablegen.py::test_sweep_covers_the_design_review, tests/test_tables.py::test_table_count_and_headers (every built table); 3.63 V served and 3.64 V refused on the built ff, 85 C table for V_DS, V_BS and V_GS: tests/test_tables.py::test_built_range_vds_363_served_364_refused; just past each end of each axis: tests/test_tables.py::test_range_end_served_just_past_refused | the off-leakage prediction at ff_hot (equation layer) |
| DR-5 | link_w_div10 can escape edge_ratio_100p in a clean network | - | equation layer prediction before planting; link_w_div10_mc (faults step) |
| DR-6 | planted faults scale sizes below the kit's minimums or off the grid | sizes bounds in thalamsize/sizes.py (mirror W per finger >= 0.9 um, L >= 1.35 / 1.20 um on 30 nm; MP4A/MP4B exactly 10 fingers): tests/test_sizes.py; `make build` renders from the committed sizes and never runs a solver (Makefile); every planted fault's patch leaves sizes files the loader accepts, and the patched tree renders and lays out: tests/test_faults.py | - |
| DR-7 | bench runs at 2 minutes each overrun the 60-minute CI | photo and switch benches are operating-point sweeps plus one bounded transient (about 850 time points); the wall time of a whole signoff run is in docs/design-notes.md, section "Run times" | edge and mc as operating points, readout by slots (array step) |
| DR-8 | issues too large; a throw-away layout in step 1 | col_tile drawn in step 1 by the laygo2 generator with the SG13_dev PCells (thalamsize/layout) | - |
| DR-9 | tables at one width misjudge ID/W by 11-16 % | tables at five finger widths (0.3, 0.5, 1, 2, 5 um), interpolated in 1/W: tests/test_tables.py::test_interpolation_weights (W, both orders) and ::test_off_grid_points_against_single_device_op (W 0.7, 1.5 and 3 um against ngspice, within 3 %) and ::test_weak_inversion_off_grid_points_against_single_device_op (eight weak-inversion points within 3 %; the pMOS 0.4/0.5 um point reads 3.9 % and is a listed miss, miss:tables:weak_inversion_narrow_short); the width effect measured in the tables is in docs/design-notes.md, section "Device tables" | - |
| DR-10 | ngspice's default gmin reads as picoamperes of diode leakage | gmin 1e-15 in [spice] options of signoff/column.toml (with its reason) and in every project deck that works at pA (tests/cases/link_well.sp, the hand-sum decks under tests/cases) | - |

## Second review of the plan (cases read from the plan and the specification)

| case | what it says | held for the plan? | now |
|---|---|---|---|
| 1 | MP4's n-well tied to its left XS makes the link depend on the edge's direction, and with VGATE at VDD a 0.6 V XS difference forward-biases the right p+/n-well junction | yes: the deck tests/cases/link_well.sp (ngspice 45, tt, 85 C, the link's sizes from design/column.sizes.toml, 2026-12-21), which tests/test_link_well.py runs, puts the first link beside the drawn one; the first link passes 46.6 uA one way and 25.8 uA the other at 0.6 V (4.8 and 4.2 uA at 0.1 V), and 200 nA with its gate at VDD and XR 0.6 V above XL | fixed in the cell: two equal series pMOS in one n-well tied to their middle node; the same test holds the drawn link symmetric within 1 % and under 1 nA when off. The edge benches in both directions and with VGATE at VDD come with the array benches (listed under todo:step:benches) |
| 2 | settle_err_pct judges only the largest step, so a slow transition in the other direction passes | not simulated (no readout bench or I/V converter yet) | not built yet: the readout bench will run both edge directions and take the worst error over every slot that enters or leaves an edge pixel, each against its own step (listed under todo:step:benches) |
| 3 | the tile's rows are measured without the real bias cell, so its corner spread is not counted | the mechanism holds: the switch bench on the schematic with the bias at 75 nA instead of 50 nA (spec/column.toml ibias_ph, `signoff sim signoff/column.toml switch --schematic`, 2026-12-21) raises idd_on by 4.7 % at ss_cold (7.66 to 8.02 uA), 6.4 % at tt and 8.9 % at ff_hot; with idd_on at 8.0 uA against 20 uA it does not fail this design. The photo and switch benches bias VBP from a diode-connected pMOS with an ideal 50 nA sink (said in each bench) | not built yet: the bias cell comes with col_array16; then each corner's bench bias is set to the current the extracted bias cell delivers and a binding col_array16 row holds the cell to it (listed under todo:cell:col_array16) |

## The project's own layout check (the plan, section "Layout")

| rule | covered now by |
|---|---|
| a closed ptap guard ring at VSS around every device of the tile | `make check-layout` (thalamsize/layout/check.py) in `make test` before `signoff run`; tests/test_layout_check.py: a 1 nm cut in the ring's Activ, pSD or Metal1, a contact gap of 1 um and of 1.01 um, Activ outside the ring, a ring on another net, two nested rings in both orders, the drawn tile clean, without its ring and without one side of it; planted fault no_guard_ring (signoff's faults check) |
| a dummy at both ends of every mirror row, of the row's W and L, on the rail | the same command; tests/test_layout_check.py: a missing dummy at either end, L 2.99 against 3 um, W 1.51 against 1.5 um, a gate off the rail, 1 um and 1.01 um from the end finger, the nearest device in both list orders, a dummy in another row, the drawn tile clean and without one end dummy, the mirrors found against the schematic's; planted fault no_dummy |
| a check that cannot read its input fails | tests/test_layout_check.py::test_unreadable_inputs_fail (missing, garbled and cell-less GDS, a missing layer, a missing schematic: exit status 2) |
