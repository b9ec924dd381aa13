# supplygate-thstudy

A NULL Convention Logic threshold-gate library for IHP SG13G2, built twice: as static NCL gates and as sleep-gated (MTNCL) gates with an `sg13_lv_pmos` header. The cells are drawn by our own Python tool on `klayout.db` with its own PCells, in 3.78 um rows that abut `sg13g2_stdcell`. The study measures which topology should carry an NCL datapath on the shuttle.

## Set-up

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make all` | builds every cell layout and view from source |
| `make test` | runs the unit tests and prints the pending list |

`.ci/run` runs `make test` after installing what it uses.

## Tools

The project needs the machine's `signoff` command, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module and ngspice. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. Everything that is not met or not built yet stands in `signoff/pending`.

## Layout

| Folder | Holds |
|---|---|
| `template/` | the row template, every number of the SG13G2 row |
| `thstudy/pcells/` | the PCell library: rails and ties, transistor stacks, poly contacts |
| `thstudy/layout/` | cell plans, the Metal1 router and the drawing |
| `cells/CELL/` | each cell's CDL and its cell plan |
| `views/lef/` | generated LEF, committed |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
