# supplygate-thstudy

A NULL Convention Logic threshold-gate library for IHP SG13G2, built twice: as static NCL gates and as sleep-gated (MTNCL) gates with an `sg13_lv_pmos` header. The cells are drawn by our own Python tool on `klayout.db` with its own PCells, in 3.78 um rows that abut `sg13g2_stdcell`. The study measures which topology should carry an NCL datapath on the shuttle.

## Set-up

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make all` | makes the project's Python environment in `.venv/` from `pyproject.toml`, then builds every cell layout (`build/gds`) and LEF abstract (`build/lef`) from source |
| `make test` | runs the unit tests, rebuilds every cell and view, characterises the cells, places and routes the central block and runs `signoff run signoff/central.toml`, then the library block and `signoff run signoff/library.toml`, then `signoff run signoff/drawn.toml --only drc,lvs`, and prints the pending list |

The Makefile puts `.venv/bin` first on `PATH` for every rule, so the `python3` that the benches and fault builds of `signoff run` call is the environment's, in fault copies too. Outside make, activate it first (`. .venv/bin/activate`). The environment lives outside `build/`, because `signoff` copies `build/` into every fault's copy. `.ci/run` installs the Debian packages that are missing and runs `make test`, which prints the seconds of each step.

## Tools

The project needs the machine's `signoff` command, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Magic, Netgen, ngspice, Icarus Verilog and a Python 3.11 with `venv`. `pyproject.toml` lists the Python packages (KLayout's module, NumPy, liberty-parser, Matplotlib and pytest). `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows of `signoff/pending`, which lists every figure not met and every part of the plan not built yet.

## Cells

| Cell | Function | Transistors | Width (sites) | Area (um2) | Metal2 jumpers (um2) |
|---|---|---|---|---|---|
| `th22_1` | static TH22 | 12 | 10 | 18.14 | none |
| `th22m_1` | sleep-gated TH22 | 11 | 9 | 16.33 | none |
| `th23_1` | static TH23 | 18 | 15 | 27.22 | 1.38 |
| `th23m_1` | sleep-gated TH23 | 17 | 15 | 27.22 | none |
| `th44_1` | static TH44 | 20 | 15 | 27.22 | 0.33 |
| `th44m_1` | sleep-gated TH44 | 15 | 12 | 21.77 | none |
| `th24comp_1` | static TH24comp | 18 | 16 | 29.03 | 1.29 |
| `th24compm_1` | sleep-gated TH24comp | 15 | 12 | 21.77 | none |
| `thxor0_1` | static THxor0 | 20 | 17 | 30.84 | 1.48 |
| `thxor0m_1` | sleep-gated THxor0 | 15 | 11 | 19.96 | none |

The widths and areas are those that `make all` draws from the committed plans (`python3 -m thstudy.cli gds CELL` prints them with the Metal2 area), and `signoff run` reports the same areas. Each Metal2 jumper is declared as OBS in the cell's LEF. The central cells are signed off by `signoff/central.toml`. The TH44, TH24comp and THxor0 pairs are checked by `signoff/library.toml`, which also holds the central cells, and its run ends in SIGNOFF OPEN, because the wake chains that start with `th44m_1` and `th24compm_1` peak past 0.3 VDD (both rows stand in `signoff/pending`).

Two more cells are drawn as test cases of the generator before the step that signs them off. The Makefile's `DRAWN_CELLS` draws their GDS and LEF in `make all`, and `signoff/drawn.toml` checks them with `--only drc,lvs`. They have no Liberty, Verilog or views yet.

| Cell | Function | Transistors (Table I) | Width (sites) | Area (um2) | Metal2 jumpers (um2) |
|---|---|---|---|---|---|
| `thand0_1` | static THand0 | 18 (19) | 13 | 23.59 | 1.31 |
| `thand0m_1` | sleep-gated THand0 | 17 | 13 | 23.59 | none |

Each static four-input cell shares devices between its blocks, as its CDL states, so that each input gates as many devices in the pull-up as in the pull-down and a device order exists with one gate net in most columns of both rows. `tests/test_schematics.py` checks every cell's first stage against its set function in every input state and stored X.

Each signal pin of the LEF carries the antenna areas that its net reaches in the drawn layout, in the kit's form: `ANTENNAGATEAREA` for the transistor gates (poly over Activ) and `ANTENNADIFFAREA` for the source and drain diffusion, both on Metal1. X carries a gate area too, because it drives gates inside the cell: the hysteresis devices of a static cell, and the PMOS that holds the header's source in sleep in a sleep-gated cell. The areas in um2 of `make all`:

| Cell | X diffusion | X gate | A | B | C | SLEEP |
|---|---|---|---|---|---|---|
| `th22_1` | 0.6417 | 0.1742 | 0.3484 | 0.3484 | | |
| `th23_1` | 0.6417 | 0.3484 | 0.3484 | 0.3484 | 0.3484 | |
| `th22m_1` | 0.399 | 0.052 | 0.1742 | 0.1742 | | 0.2418 |
| `th23m_1` | 0.621 | 0.052 | 0.3484 | 0.3484 | 0.1742 | 0.2418 |
| `th44_1` | 0.6417 | 0.1742 | 0.3484 | 0.3484 | 0.3484 | |
| `th44m_1` | 0.621 | 0.052 | 0.1742 | 0.1742 | 0.1742 | 0.2418 |
| `th24comp_1` | 0.6417 | 0.3484 | 0.1742 | 0.1742 | 0.3484 | |
| `th24compm_1` | 0.621 | 0.052 | 0.1742 | 0.1742 | 0.1742 | 0.2418 |
| `thxor0_1` | 0.6417 | 0.1742 | 0.3484 | 0.3484 | 0.3484 | |
| `thxor0m_1` | 0.399 | 0.052 | 0.1742 | 0.1742 | 0.1742 | 0.2418 |

D carries the same gate area as C in every four-input cell.

Every gate area equals the sum of W times L of the CDL devices on that pin (`tests/test_lef.py::test_drawn_gates_match_the_schematic`).

A plan places a device longer than the row's 0.13 um gate over two gate columns, with `~` for its diffusion between them (`ns MP6 ~ MP6 xb`), up to 0.65 um. An `sg13_hv_pmos` is drawn in the thick-oxide band of the row template (`[thick_oxide]`, diffusion from y 2.37 to 2.77 um) under its own ThickGateOx box, and the plan check refuses a plan whose thin diffusion or gates come closer to that box than TGO.b and TGO.d allow. No committed cell has either yet; the sweep draws both.

Each cell folder `cells/CELL/` holds the CDL, written apart from the layout, and the cell plan: the device order in the PMOS and NMOS rows, found by `thstudy search CELL` with the seed recorded in the plan. `make all` routes each plan again on Metal1 and poly (and on Metal2 jumpers where the plan allows them) and writes a flat GDS with one top cell.

## Working on a cell

The commands below run in the project's environment, after `make all` has made it and `. .venv/bin/activate` has put it on `PATH`.

| Command | What it does |
|---|---|
| `python3 -m thstudy.cli search CELL --seed 1` | searches device orders and writes the first that routes into the cell plan |
| `python3 -m thstudy.cli search CELL --method paired --retries 2` | the same with orders whose PMOS and NMOS share a gate net in each column, as the four-input cells were searched |
| `python3 -m thstudy.cli search thand0_1 --exchange A B ...` | keeps only orders that also close with the gates of A and B exchanged |
| `python3 -m thstudy.cli gds CELL` | draws one cell into `build/gds` |
| `signoff run signoff/central.toml --only drc,lvs` | checks the drawn cells with the kit's decks (`library.toml` for the four-input pairs, `drawn.toml` for the test cases) |
| `make characterise-CELL` | characterises one cell at both corners into `build/characterise` |
| `make characterise models` | characterises every cell and writes both Liberty files of each corner and the Verilog into `build/lib` and `build/verilog` |
| `make views` | copies the built LEF, Liberty and Verilog into `views/`, which is committed |
| `make sweep` | runs the header and output-stage sweep of the sleep-gated cells and writes its tables and plots into `docs/sweep/` (not part of CI) |
| `python3 -m thstudy.sweep --points NAME ...` | draws and measures named sweep points alone (`th23m_1_w0p50_o0p80_late`) and prints their figures |

## Layout

| Folder | Holds |
|---|---|
| `template/` | the row template, every number of the SG13G2 row |
| `thstudy/pcells/` | the PCell library: rails and ties, transistor stacks, poly contacts |
| `thstudy/rules.py` | the kit's rule values, read from the kit's technology file |
| `thstudy/layout/` | cell plans, the router, the order search and the drawing |
| `cells/CELL/` | each cell's CDL and its cell plan |
| `thstudy/characterise/` | the characteriser, the Liberty writer and the Verilog writer |
| `thstudy/benches/` | the benches that `signoff` runs on the extracted cells |
| `blocks/central/` | the central block: structural netlist, flow configuration, constraints and power grid |
| `blocks/library/` | the library block of `signoff/library.toml`, which uses every cell of that configuration |
| `views/lef/`, `views/lib/`, `views/verilog/` | generated LEF, Liberty and Verilog, committed |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `docs/` | the study, with the figures of the pair benches, the review table (`docs/design_review.rst`), and the sweep's tables and plots in `docs/sweep/` |
| `thstudy/sweep/` | the header and output-stage sweep: point schematics and plans, measurement, choice and report |
| `tests/` | unit tests, and planted faults under `tests/faults/` |

## Characterisation

The characteriser simulates the netlists that `signoff extract signoff/central.toml` writes into `build/extracted`, with the kit's `cornerMOSlv.lib` at two corners.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| `typ_1p20V_25C` | `mos_tt` | 1.20 V | 25 C |
| `slow_1p08V_125C` | `mos_ss` | 1.08 V | 125 C |

Function is checked at these two corners only. With slow NMOS and fast PMOS at 1.08 V, `th44m_1` does not fire, because its four-deep pull-down cannot overcome the keeper and the header.

Delays are taken at 50% and slews from 20% to 80%, with a straight input ramp whose 20% to 80% time is the table's slew. The grid is 5 by 5: input slews of 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns by loads of 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF, all points of the kit's own tables. One ngspice process measures one arc at one corner and sweeps the whole grid with `alterparam` and `reset`. Each run has its own folder and one thread, and the runs share a pool with one worker for each core that the process may use (its CPU affinity). The run folders of a checkout live in the system's temporary directory, in a folder named from the checkout's path (`thstudy-runs-...`), so two checkouts never share or delete each other's runs. `$THSTUDY_RUNS` names another folder. A run's folder is removed once its figures are read, unless `THSTUDY_KEEP_RUNS=1` is set, and a failed run keeps its folder and log.

Each arc is timed in the slowest side state that the cell allows:
- a static gate's input rise where it completes the threshold with X stored low, and its input fall where it clears the last high input with X stored high;
- a sleep-gated gate's input arcs with SLEEP low, its SLEEP rise with the set function true (X falls), and its SLEEP fall with the set function true (X rises).

A static gate stores X, so its run starts with every input low and reaches the side state by a preamble of one input a phase, each phase lasting 1 ns plus the load through 150 kOhm, and the measured edge follows the last phase. The X of a sleep-gated gate follows its levels, so its run starts from the operating point of the levels before the edge, the state that the gate settles in however long it holds them. That is the slowest start, because awake in DATA the header's source `ns` drains into `xb` over hundreds of nanoseconds, and an input fall must then recharge it through the pull-up. X then switches later on the input ramp, so at the slowest input slews the output fall of such an arc is up to 5% sharper than one a few nanoseconds after the last input moved, and its transition table gives the held state's transition, not the longest one.

Where several side states qualify, each is run at the four corners of the grid and the slowest is swept in full. The same runs give the pin capacitance (charge over swing at 0.0966 ns and 0.001 pF, rise and fall averaged) and the switching energy (supply energy less the final state's leakage and, for a rising X, the load's CV2). Leakage is the power of every source in three states, from an operating point with `gmin` and `abstol` at 1e-18, because the defaults (1e-12) are of the order of a cell's leakage at 25 C. Gate leakage through inputs held high is a large share at 25 C, so it is counted, and `build/characterise` keeps the supply and input parts apart.

The SLEEP pin of a sleep-gated cell carries its own `internal_power`, one group for each input state whose set function is false, in which X stays low while SLEEP moves. Each group holds the supply energy of a SLEEP rise and of a SLEEP fall at the five input slews, less leakage, so a power tool counts the cost of sleeping against the cell. It is mostly the charge of `xb`, which sleep discharges and the supply recharges on wake: 8.25 fJ for a rise and a fall of `th23m_1` in NULL at the typical corner, against 5.84 fJ for C x VDD^2 of `xb` alone (`tests/test_energy.py::test_sleep_internal_power_against_the_charge_of_xb`). The integral of the SLEEP source itself is near zero over a rise and a fall, because an ideal source gets back on the fall what it gave on the rise.

Each output's `max_capacitance` is the load at which its slowest transition, over every arc and input slew, reaches the library's `max_transition` (2.5074 ns) at the slow corner, read linearly between the grid's loads. Both corners' files in `views/lib`, written by `make characterise models`, carry that value. A transition that stays under the limit across the grid leaves the grid's last load.

| Cell | `max_capacitance` (pF) | Slowest transition |
|---|---|---|
| `th22_1` | 0.3 | 1.896 ns at 0.3 pF |
| `th23_1` | 0.3 | 1.919 ns at 0.3 pF |
| `th22m_1` | 0.05298 | SLEEP fall to X rise |
| `th23m_1` | 0.05307 | SLEEP fall to X rise |

Static cells carry a `statetable` with the stored output `IX` as internal node, and a state-holding UDP. Sleep-gated cells carry a plain function (`!SLEEP & (...)`) and a combinational UDP. Each cell carries a `cell_footprint`, its name without the drive (`th23m`). Each Verilog `specify` delay is the typical Liberty's entry at 0.0966 ns and 0.0234 pF.

The characteriser writes one Liberty file a configuration from the same runs, because `signoff` fails a configuration whose Liberty holds a cell that its `cells` list does not: `central_CORNER.lib` holds the four central cells for `signoff/central.toml`, and `thstudy_CORNER.lib` every cell of the library. Both are committed under `views/lib` and compared with fresh builds by `[[rebuilt]]`.

Figures of the committed Liberty (`views/lib`), written by `make characterise models` from the extracted netlists. The delay is A to X at 0.0966 ns input slew and 0.0234 pF; leakage is in NULL.

| Cell | Corner | A to X rise (ps) | A to X fall (ps) | A capacitance (fF) | NULL leakage (pW) |
|---|---|---|---|---|---|
| `th22_1` | typ | 203.6 | 225.1 | 4.44 | 149.2 |
| `th23_1` | typ | 296.6 | 305.4 | 4.06 | 186.8 |
| `th22m_1` | typ | 694.9 | 188.8 | 2.48 | 109.6 asleep, 85.2 awake |
| `th23m_1` | typ | 697.6 | 316.9 | 4.52 | 147.3 asleep, 127.7 awake |
| `th22_1` | slow | 307.9 | 346.5 | 4.28 | 547.5 |
| `th23_1` | slow | 463.4 | 479.4 | 3.88 | 555.8 |
| `th22m_1` | slow | 1115.2 | 290.0 | 2.39 | 335.5 asleep, 231.8 awake |
| `th23m_1` | slow | 1123.4 | 492.5 | 4.33 | 346.4 asleep, 276.1 awake |

Asleep, the leakage includes the gate current drawn through SLEEP, which is held high. The slow rise of the sleep-gated cells is the price of their 0.32 um output pull-up, which the wake limit sets. The sweep found no wider or late-woken output stage that beats it (`docs/study.md`). `signoff run signoff/central.toml` re-simulates these tables in its `arcs` check.

## Sequence benches

`sequence_CELL` drives DATA and NULL wavefronts through the extracted netlist of one cell and compares X with the cell's Verilog UDP, run in Icarus on the same sequence. `signoff run signoff/central.toml` runs it at both corners as a `[[bench]]` (`python3 -m thstudy.benches.sequence CELL`), and `signoff sim signoff/central.toml sequence_CELL --corner CORNER` runs one while working.

Every subset of the inputs rises in every order and falls in every order, one input a step, so the static cells hold in every partial state. A sleep-gated cell takes each wavefront twice: once with its inputs changing asleep and SLEEP released and asserted around the wavefront, and once with its inputs changing awake. Each step lasts 6 ns, the input edges have the table's 0.0966 ns slew, and X drives 0.0234 pF. X is sampled 0.1 ns before the next edge and read as 1 above 0.8 VDD, 0 below 0.2 VDD and unknown between, and an unknown sample counts as a mismatch.

| Cell | Steps (samples) |
|---|---|
| `th22_1` | 21 |
| `th23_1` | 271 |
| `th22m_1` | 77 |
| `th23m_1` | 847 |

Every order of four inputs would take thousands of steps a corner, so a four-input cell takes a covering walk instead. The inputs follow the wavefront rules: a DATA wavefront raises inputs one at a time from NULL and may end at any state other than NULL, whether or not X has risen, and the NULL wavefront then lowers them one at a time back to NULL. SLEEP may change at any input state. The walk takes every change of one pin that these rules allow from every reachable pair of pin levels and stored X (for a sleep-gated cell X is set by the pins, so the level of SLEEP is what tells its pairs apart). It is made of DATA-NULL cycles chosen greedily by new changes per step. A sleep-gated cell goes through the cycles awake, sleeping and waking once at every input state, and then again asleep.

| Function | Static walk (samples) | Sleep-gated walk (samples) |
|---|---|---|
| TH44 | 169 | 193 |
| THand0 | 105 | 193 |
| THxor0 | 113 | 193 |
| TH24comp | 97 | 193 |

The TH44 walks are the shortest the rules allow. Before simulating, the bench replays its sequence under the wavefront rules and exits non-zero if a step breaks them or a reachable change is missing, and the full sequences of the central cells pass the same check. A cell of more than four inputs, or a set function that names a pin the cell does not have, is refused.

A hold cannot show a floating storage node on its own, because the node keeps its charge for the length of the run. In every step the bench therefore injects 10 fC into the storage node of its own copy of the netlist, from 2.5 ns to 3.7 ns after the edge (a 1 ns flat top with 0.1 ns ramps), pushing against the level the node should hold. The node is found by structure, because a layout fault does not keep net names. It is the one net other than a port that gates a device whose drain or source is X and is itself the drain or source of a device gated by a data input (`xb` in every central cell). The second condition keeps out the delayed SLEEP of a late-woken output stage, which also gates a device on X (`tests/cases/sequence/th23m_late.spice`). A driven node moves by 0.1 VDD at most and recovers, and a floating one flips. The planted fault `tests/faults/th23_hold_null_removed.patch` removes the Hold-NULL device MP3 from `th23_1`, and the bench finds 17 mismatches at each corner, every one in a hold with C alone high.

The bench prints `mismatches` and `samples_compared`, whose spec rows hold them to 0 and to the sequence length. It exits non-zero when it finds no storage net or several, and when `iverilog`, `vvp`, ngspice or the parse of either run fails.

## Held-state benches

`held_CELL` times every arc of a sleep-gated cell again on its extracted netlist, in a deck of its own, from the operating point of the levels before the edge, and compares each delay with the committed Liberty. It runs every side state of each arc and keeps the slowest, at the two fastest slews of the grid and 1 fF, where a held state weighs most against the delay. `signoff/central.toml` runs it for `th22m_1` and `th23m_1` against `central_CORNER.lib` (`--liberty central`), and `signoff/library.toml` for the three four-input sleep-gated cells against `thstudy_CORNER.lib`, at both corners.

| Figure | Row |
|---|---|
| `gap_of_limit` | the largest gap between a delay and its table, over 5% of the table or 2 ps, whichever is looser; at most 1 |
| `tables_compared` | the delay tables compared, two for each arc; at least their count (12 for `th22m_1`, 16 for `th23m_1`, 20 for each four-input cell) |

The bench prints each table's delay, side state and gap, and exits non-zero when X does not start at one rail or settle at the other, when a table is missing or the point is off its grid, and for a static cell, whose stored X gives its levels no single operating point. `tests/test_held.py` runs it beside the characteriser on the schematic of `th24compm_1`: the two decks agree within 0.5%, and the same A fall reached by a preamble that holds DATA for one phase is more than 5% faster than from the held state. The planted fault `tests/faults/th24compm_fall_table_fast.patch` puts back the two fastest-slew rows of the typical A to X fall table of `th24compm_1` as a run one preamble phase after the last input moved gave them, and `signoff run signoff/library.toml` fails `held_th24compm_1_gap` on it (1.34 of the limit).

## Pair benches

Three more benches measure what the study compares, on the extracted netlists at both corners, as `[[bench]]` entries of `signoff/central.toml`. The figures are in `docs/study.md`.

| Bench | Cells | What it measures | Rows |
|---|---|---|---|
| `leakage_th22`, `leakage_th23` | a static cell and its sleep-gated twin | VDD current in NULL (static), NULL asleep and NULL awake (sleep-gated), by two routes, and the static to sleep-gated ratios | `route_gap_pct` of each state and `ratio_gap_pct`, at most 5% |
| `energy_CELL` | each central cell | energy of one DATA-NULL cycle at 5 fF, from the supply and from each input and SLEEP | recorded |
| `wake_th22m_1`, `wake_th23m_1` | each sleep-gated cell | peak of X when SLEEP falls, over every input state whose set function is false and every slew of the grid, and peak of X when SLEEP rises, over every state in which X is low awake | `peak_fraction` and `entry_peak_fraction` at most 0.3 |
| `wake_chain` | two chains of three sleep-gated gates and three `th22_1` receivers | the highest X of the chain and any receiver that switches, over SLEEP skew and slew | `peak_fraction` at most 0.3, `receiver_flips` 0 |

- The leakage supply route averages the VDD current from 2 to 4 us of a transient that starts from the held state's operating point, and the device route simulates every transistor alone at its operating-point voltages and sums the currents of its terminals on VDD. Both run with `gmin` and `abstol` at 1e-18. The currents of the input and SLEEP sources are printed apart.
- An input's energy is its charge from the start of its rise to the start of its fall, times VDD, because an ideal source gets back on the fall what it gave on the rise. A sleep-gated cell takes its NULL asleep.
- The wake bench loads X with the smallest input capacitance of the committed Liberty at the same corner and no wire. It also records the peak with one `th22_1` input and the median routed wire of the central block, read from `build/blocks/central/6_final.spef`, which `make central-block` copies there with the block's netlist.
- In the chain each gate is one input short of firing, each chain ends in a `th22_1` register gate with its request held high, and a third `th22_1` is the completion gate on both chains. The skew between neighbouring SLEEP edges is swept over eleven points from minus to plus one `sg13g2_buf_1` delay at the same corner, and the SLEEP slew over 0.0966, 0.3294 and 1.263 ns. The first gate of each chain is an argument (`python3 -m thstudy.benches.chain --first th22m_1:B=1 --first th23m_1`), so the two chains of one deck can carry two different functions. Without a state, a first gate is screened: the bench runs it alone in every false state at the chain's three SLEEP slews on the grid's lightest load (1 fF), and starts the chain in the state with the highest peak, which it prints. With no argument both chains start with `th23m_1`, which the screen puts in C high, as `signoff/central.toml` runs them.
- The entry runs start awake in each state, with X low, and let SLEEP rise at each slew of the grid, because a stage whose SLEEP device is slower than the pull-down of `xb` would lift X on entry.

## Header and output-stage sweep

`make sweep` (`python3 -m thstudy.sweep`) writes one CDL for each point of the sweep in `docs/study.md` from the committed CDL of `th23m_1` and `th22m_1`, changing only the swept devices: the first stage's header, the output pull-up, and for a late-woken point the output stage and its delay element. It draws each point from the committed plan with those columns changed, then with other spare columns and negotiations, and for a thin-oxide point that is not woken late from a searched plan when neither closes. It checks every drawn point with `signoff run build/sweep/sweep.toml --only drc,lvs` and extracts it with `signoff extract build/sweep/sweep.toml --to build/sweep/extracted`.

Every point is measured at both corners with the characteriser, the wake bench (wake and entry peaks), the energy bench, the chain bench with the point as the first gate of both chains, X's `max_capacitance` at the slow corner from the full grid, and for a late-woken point the delay from SLEEP to its delayed copy. The run first sweeps the header and chooses among those points, then sweeps the output stage at the chosen header, chooses over every `sg13_lv_pmos` point, and draws `th22m_1` at both choices. It writes `docs/sweep/header.csv`, `header.md`, `stage.csv`, `stage.md`, `keeper.csv` and four SVG plots. Everything else stays in `build/sweep/`. The run reads `build/extracted/` and fails if any file there changes. It took 36.7 minutes on 8 cores.

## Central block

`blocks/central/central.v` is a two-bit dual-rail carry stage built twice, once from `th23_1` and `th22_1` and once from `th23m_1` and `th22m_1`, with every port buffered by a kit buffer and SLEEP driven from its port through one `sg13g2_buf_2`. `make central-block` places and routes it with OpenROAD-flow-scripts on the kit's `ihp-sg13g2` platform, with the LEF, Liberty and GDS of our cells taken from `build/`, so the block always holds the cells as drawn now. The flow writes into `build/blocks/central/flow`, and `6_final.odb` and `6_final.gds` are copied to `build/blocks/central/`, where the `[routed]` entry of `signoff/central.toml` reads them. The `routed` check passes when the block uses every central cell as drawn and its GDS passes the kit's DRC and LVS.

| Item | Value |
|---|---|
| Own cells | 16, four of each central cell |
| Kit buffers | 22 `sg13g2_buf_1`, 1 `sg13g2_buf_2` |
| Fill cells | 288 `sg13g2_fill_2` and `sg13g2_fill_1` |
| Core | 40.8 by 37.8 um (10 rows), 34% taken by logic |
| Die | 50.4 by 45.36 um |

The figures are those of `make central-block` and the `routed` check of `signoff run signoff/central.toml --only routed`. The platform's power grid rings the core on the top metals and needs a core of 100 um or more, so the block carries its own grid in `pdn.tcl`: Metal1 followpins and TopMetal1 straps, which are also its supply pins. The rows take fill cells only, because the kit's decap cells can break rule M1.b. Placement is not timing-driven, because that step removes buffers and the port buffers belong to the netlist.

## Library block

`blocks/library/library.v` is the routed block of `signoff/library.toml`. It is the central block's two-bit dual-rail carry stage, once static and once sleep-gated. Each half also has four TH44 match rails that rise when both operands hold the same value (0 to 3), a dual-rail propagate (the XOR of each operand bit pair) of four THxor0 gates, and three TH24comp completion rails, one for each operand bit pair and one for the two propagate bits. Every port goes through a kit buffer, and SLEEP reaches its nineteen loads through one `sg13g2_buf_4`. `make library-block` runs the central block's flow on it, with the Liberty of the library configuration (`thstudy_CORNER.lib`), and copies `6_final.odb` and `6_final.gds` into `build/blocks/library/`.

| Item | Value |
|---|---|
| Own cells | 38: four of each of the six central and TH44 cells, four of each THxor0 cell and three of each TH24comp cell |
| Kit buffers | 44 `sg13g2_buf_1`, 1 `sg13g2_buf_4` |
| Core | 47.52 by 49.14 um (13 rows), 59% taken by logic |
| Die | 57.12 by 56.70 um |

The figures are those of `make library-block` on eight cores (70 s). The module is named `library_block` because `library` is a Verilog-2001 keyword.
