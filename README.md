# thalamsize

A Python 3.11 tool that turns a specification table into sizes for IHP SG13G2 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos), checks them in ngspice 45, hands a placement to laygo2, draws the layout
with the kit's SG13_dev PCells in KLayout, and signs the block off. Its first block is the retina
edge-detection column of "A Low Power Analog CMOS Vision Chip for Edge Detection Using Electronic
Switches" (logarithmic photocircuit, electronic switch, horizontal pMOS link, current mirrors into
an I/V converter). Three cells are drawn and signed off so far: the column tile col_tile, its
photoreceptor bias col_bias, a beta multiplier with a kit rhigh resistor whose VBP line 16 tiles mirror,
and the column's I/V converter col_iv, a two-stage Miller OTA with a kit rppd feedback resistor that
holds the column bus at VREF. The column array col_array16 (16 tiles, col_bias and col_iv on one bus)
is rendered and held on its schematic by the edge, readout and mc benches until it is drawn.

## The two commands

    make          # creates .venv, builds the device tables, sizes the column (`make size`), renders netlists
                  # and benches, draws the layout, checks it, runs signoff
    make test     # device tables, pytest, the solver, everything built from source, the layout check,
                  # `signoff run signoff/column.toml` whole, then `make check-op` on signoff's bench runs

Both do all set-up on a fresh clone (the virtual environment from requirements.lock). Every input
a designer types is checked before anything is written: the specification table and the limits file
it names by thalamsize/specification.py (its bounds are listed there and in the design notes,
section "Inputs and their bounds"), the sizes file by thalamsize/sizes.py; a refusal names the file,
the key and the bound, and the command exits 2. Other targets:
`make tables` (gm/ID and ID/W tables of sg13_hv_nmos and sg13_hv_pmos at 5 process corners and 3
temperatures, into build/tables/, about 10 core-minutes of ngspice and conversion; the tests read them),
`make size` (the solver: scipy SLSQP sizes the mirrors, the link and MN3 so that the equation layer's
predictions meet each row it predicts at every corner, at both ends of the bias window, with the
specification table's margin, at least active area, then the length of col_bias's resistor so that
its bias lies inside the window at every corner, then col_iv's feedback resistor, capacitors and output
current source; build/sizes/column.sizes.toml, bias.sizes.toml, iv.sizes.toml and solve.json; a table
no size can meet is refused, naming the row that binds), `make build` (netlists and layout of every cell from the
committed sizes, never the solver), `make check-layout`
(the project's own check of each drawn GDS: a closed ptap guard ring at VSS around every device and a
dummy at both ends of every mirror row, which signoff does not check, and each part of the n+ Activ
within 20 um of a substrate tie, LU.b, which signoff's drc holds only for whole shapes), `make signoff`,
`make pending` (prints signoff/pending), `make figures` (the small plot copy in docs/),
`make predict` (every figure of the equation layer at every corner, from the tables and the
committed sizes: slopes, supply current, the mirrors' flat-field error and Pelgrom sigma, the link
and the 16-pixel edge ratio; tables on the terminal and build/sizes/predicted.json; about a minute
on 8 cores), `make agree` (after a signoff run: each corner's predicted slope and supply current
beside the simulated ones), `make check-op` (after a signoff run: every bench run found its
operating point by ngspice's DC solver, not its transient-op fallback, which signoff's runner
accepts), `make mc` (500 mismatch samples of the mc bench on col_array16's schematic at tt, tt_cold
and tt_hot: each flat figure's sigma with its interval and worst sample beside the prediction,
build/mc/report.json and the histograms of docs/mc_hist.png; about 30 minutes on six cores) and
`make mc-groups` (the same with one device group's mismatch at a time, 40 samples each). The
photo, switch, bias, iv, edge, readout and mc benches' post script (thalamsize/equations/post.py)
prints the predictions beside each run's figures; signoff holds them by the rows slope_agree, idd_agree,
bias_agree and iv_agree, and prints the edge bench's beside its edge ratios, the readout bench's
beside its settling times and the mc bench's, once a corner, beside its samples.

## Tools the project needs

On the machine's PATH: `python3.11`, `ngspice` (45), `klayout`, `magic`, `netgen`, `openvaf`,
`xschem`, and `signoff`, the sign-off command; the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
(PDK_ROOT defaults to /opt/pdk). `.ci/run` checks each and fails with the name of a missing one.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, signoff/pending, which `make test` prints: rows of
the specification not met yet (with the measured figure), parts not built yet (todo: rows) and
listed misses of the project's own tests (miss: rows).

## Layout of the repository

    spec/column.toml            operating conditions and design margins the tool sizes and benches to (default input)
    design/column.sizes.toml    the sized design point: written by `make size` (thalamsize/solver.py), committed;
                                signoff's [[rebuilt]] holds it equal to the solver's build/sizes/column.sizes.toml
    design/column.held.toml     the devices the solver does not size (photoreceptor, switch, select), by hand
    design/bias.sizes.toml      col_bias's sizes: written by `make size` (RB's length solved), committed,
                                held equal to build/sizes/bias.sizes.toml by a second [[rebuilt]]
    design/bias.held.toml       col_bias's devices the solver holds (every MOS, RB's width, bends and space)
    design/iv.sizes.toml        col_iv's sizes: written by `make size`, committed, held equal to
                                build/sizes/iv.sizes.toml by a third [[rebuilt]]
    design/iv.held.toml         col_iv's devices the solver holds
    thalamsize/                 sizes loader, specification reader (specification.py: the table
                                and its limits file), device tables (tablegen.py sweeps, tables.py reads),
                                the equation layer (equations/: log law, supply and mirrors, Pelgrom
                                sigma from the kit's mismatch files, link and ladder, the benches'
                                post script), netlist rendering (Jinja2 templates), layout (laygo2,
                                KLayout) and its own check of the drawn GDS (layout/check.py)
    signoff/                    column.toml, column.limits.toml (locked copy), pending
    tests/                      unit tests; cases/ (inputs written here); fixtures/ (from elsewhere);
                                faults/ (planted faults: patches that are deliberate test bugs)
    docs/                       design notes, the review table

signoff/column.limits.toml is an unchanged copy of the locked specification and is never edited.
