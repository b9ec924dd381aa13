# supplygate-thstudy

A NULL Convention Logic threshold-gate library for IHP SG13G2, built twice: as static NCL gates and as sleep-gated (MTNCL) gates with an `sg13_lv_pmos` header. The cells are drawn by our own Python tool on `klayout.db` with its own PCells, in 3.78 um rows that abut `sg13g2_stdcell`. The study measures which topology should carry an NCL datapath on the shuttle.

## Set-up

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make all` | builds every cell layout (`build/gds`) and LEF abstract (`build/lef`) from source |
| `make test` | runs the unit tests, rebuilds every cell and view, runs `signoff run signoff/central.toml` and prints the pending list |

`.ci/run` installs what it uses and runs `make test`. It prints the minutes of each step.

## Tools

The project needs the machine's `signoff` command, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module, NumPy, Magic, Netgen and ngspice. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows of `signoff/pending`, which lists every figure not met and every part of the plan not built yet.

## Cells

| Cell | Function | Transistors | Width (sites) | Area (um2) | Metal2 jumpers (um2) |
|---|---|---|---|---|---|
| `th22_1` | static TH22 | 12 | 10 | 18.14 | none |
| `th22m_1` | sleep-gated TH22 | 11 | 10 | 18.14 | none |
| `th23_1` | static TH23 | 18 | 15 | 27.22 | 1.38 |
| `th23m_1` | sleep-gated TH23 | 17 | 16 | 29.03 | none |

The widths and areas are those that `make all` draws from the committed plans, and `signoff run signoff/central.toml` reports the same areas. Each Metal2 jumper is declared as OBS in the cell's LEF.

Each cell folder `cells/CELL/` holds the CDL, written apart from the layout, and the cell plan: the device order in the PMOS and NMOS rows, found by `thstudy search CELL` with the seed recorded in the plan. `make all` routes each plan again on Metal1 and poly (and on Metal2 jumpers where the plan allows them) and writes a flat GDS with one top cell.

## Working on a cell

| Command | What it does |
|---|---|
| `python3 -m thstudy.cli search CELL --seed 1` | searches device orders and writes the first that routes into the cell plan |
| `python3 -m thstudy.cli gds CELL` | draws one cell into `build/gds` |
| `signoff run signoff/central.toml --only drc,lvs` | checks the drawn cells with the kit's decks |
| `make views` | copies the built LEF into `views/lef`, which is committed |

## Layout

| Folder | Holds |
|---|---|
| `template/` | the row template, every number of the SG13G2 row |
| `thstudy/pcells/` | the PCell library: rails and ties, transistor stacks, poly contacts |
| `thstudy/layout/` | cell plans, the kit's rule values, the router, the order search and the drawing |
| `cells/CELL/` | each cell's CDL and its cell plan |
| `views/lef/` | generated LEF, committed |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | the project's review table |
| `tests/` | unit tests, and planted faults under `tests/faults/` |
