# Static NCL against sleep-gated MTNCL on SG13G2

We compare two ways of building NULL Convention Logic threshold gates in IHP SG13G2: static NCL gates with hysteresis (`th22_1`, `th23_1`) and sleep-gated MTNCL gates (`th22m_1`, `th23m_1`) whose first stage and output stage each have an `sg13_lv_pmos` header. SG13G2 has one thin-oxide threshold flavour, so the header is the same device as the logic. Every figure here is measured on the netlists that `signoff extract signoff/central.toml` writes from the drawn cells, at the two sign-off corners.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| `typ_1p20V_25C` | `mos_tt` | 1.20 V | 25 C |
| `slow_1p08V_125C` | `mos_ss` | 1.08 V | 125 C |

All figures in this section come from one run of `signoff run signoff/central.toml` on the cells of the commit that adds the section. Each bench prints its figures as `name = value`, and the run keeps them in `build/signoff/central/spec/table.md` and `values.csv`, with the corner of each. A bench is run alone with `signoff sim signoff/central.toml BENCH --corner CORNER`.

## Central pairs

### Standby leakage

The leakage bench of each pair (`leakage_th22`, `leakage_th23`) holds the static cell in NULL, and its sleep-gated twin in NULL with SLEEP asserted and with SLEEP released. Each current is measured by two routes:

- The supply route averages the VDD source current from 2 to 4 us of a transient that starts from the held state's operating point.
- The device route takes the same operating point, simulates every transistor alone at its four terminal voltages, and sums the current of each terminal on the VDD net.

Both routes run with `gmin` and `abstol` at 1e-18. The two routes agree to 1e-4% or better in every state, so the spec rows (`route_gap_pct` and `ratio_gap_pct`, at most 5%) pass with a wide margin. The gap is that small because both routes read the same models at the same operating point. It confirms the bookkeeping (every VDD terminal counted once, series stacks once, junction geometry carried over), not the device models. The device route's hand check on a lone inverter is in `tests/test_leakage.py`, where the sum of one off NMOS (16.2 pA) and the gate current of the on PMOS (17.7 pA) matches both routes to 0.1% at the typical corner.

VDD current in NULL (pA, supply route):

| Pair | Corner | Static | Sleep-gated asleep | SLEEP source asleep | Sleep-gated awake | Static over asleep | Static over awake |
|---|---|---|---|---|---|---|---|
| TH22 | typ | 124.36 | 77.31 | 25.44 | 75.53 | 1.61 | 1.65 |
| TH22 | slow | 506.98 | 428.67 | 4.95 | 216.06 | 1.18 | 2.35 |
| TH23 | typ | 155.66 | 108.66 | 25.44 | 110.93 | 1.43 | 1.40 |
| TH23 | slow | 514.59 | 438.71 | 4.95 | 257.05 | 1.17 | 2.00 |

The ratios are those that the bench prints (`ratio_asleep_supply`, `ratio_awake_supply`), VDD current over VDD current. SLEEP is held at VDD while asleep, so the SLEEP driver supplies the gate current of the four devices on SLEEP from its own supply. Counted against the sleeping cell, it brings the static over asleep ratio to 1.21 (TH22) and 1.16 (TH23) at the typical corner, and to 1.17 and 1.16 at the slow corner. These totals agree with the committed Liberty, which counts every source: 124.36 pA at 1.2 V is the 149.2 pW of `th22_1`, and (77.31 + 25.44) pA at 1.2 V is the 123.3 pW of `th22m_1` asleep. The data inputs sit at 0 V in NULL, so the gate current that flows out into their sources (21 to 64 pA at the typical corner) costs no power.

We read three things from the table:

- Sleep saves 30 to 38% of the VDD current at 25 C and about 15% at 125 C.
- At the slow corner the sleeping cell draws 1.7 (TH23) to 2.0 (TH22) times what it draws awake in NULL. Awake, the off current flows through series stacks of off devices. Asleep, the lone thin-oxide header holds the whole supply across it.
- The paper's MTNCL multiplier leaks 150 times less than its NCL original ("Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power", Section 5.4.2). That figure rests on a high-Vt header, which SG13G2 does not have, and it is quoted here only as context.

### Energy per DATA-NULL cycle

The energy bench of each cell (`energy_CELL`) drives one DATA-NULL cycle with 0.0966 ns input edges and 5 fF on X, about one input of a central cell. The data inputs rise one at a time in port order and then fall in the same order. A sleep-gated cell wakes before its DATA and takes its NULL asleep: SLEEP falls, the inputs rise, SLEEP rises, and the inputs fall while the cell sleeps. Three cycles run from the start state's operating point, and the third is measured. The supply energy of the second cycle matches the third to four digits in every run.

An ideal source gets back on a fall what it gave on the rise, so each input, SLEEP included, is charged with the charge it draws from the start of its rise to the start of its fall, times VDD. That is what a CMOS driver draws from its own supply. Leakage over the 18 to 24 ns cycle is a few aJ and stays in the supply figure.

Energy of one cycle (fJ):

| Cell | Corner | Supply | Data inputs | SLEEP | Total |
|---|---|---|---|---|---|
| `th22_1` | typ | 30.16 | 13.27 | | 43.43 |
| `th22m_1` | typ | 31.27 | 6.15 | 5.67 | 43.09 |
| `th23_1` | typ | 39.74 | 16.51 | | 56.25 |
| `th23m_1` | typ | 36.52 | 15.12 | 6.07 | 57.72 |
| `th22_1` | slow | 24.61 | 10.37 | | 34.98 |
| `th22m_1` | slow | 25.41 | 4.80 | 4.47 | 34.68 |
| `th23_1` | slow | 32.17 | 12.87 | | 45.04 |
| `th23m_1` | slow | 29.91 | 11.82 | 4.79 | 46.52 |

At 5 fF the two topologies spend the same energy per cycle within 3.5%. The sleep-gated TH22 is 0.8% below its static twin at both corners, and the sleep-gated TH23 is 2.6% (typ) and 3.3% (slow) above its twin. SLEEP is 10 to 13% of the sleep-gated total. The paper's 1.8 times lower active energy for MTNCL (Section 5.4.2 of the same paper) is not seen in these cells.

The SLEEP charge is compared with a hand calculation in `tests/test_energy.py` at the typical corner. The capacitance on SLEEP of `th23m_1` comes to 4.34 fF (3.02 fF of gate on the two headers and two sleep NMOS, with the oxide thickness and effective lengths of the kit's PSP cards, and 1.32 fF of extracted wiring), which gives 5.21 fC at 1.2 V. The schematic run draws 4.51 fC, 0.87 of the estimate.

### Wake glitch

In sleep the first-stage node `xb` is held low. When SLEEP falls the output stage, a NOR of `xb` and SLEEP, pulls X up until `xb` recovers, although the set function is false. The wake bench of each sleep-gated cell (`wake_th22m_1`, `wake_th23m_1`) starts asleep in every input state whose set function is false, lets SLEEP fall at each of the five slews of the characterisation grid, and takes the highest X. X is loaded by the smallest input capacitance in the library and no wire (pin B of `th22m_1`: 2.29 fF typ, 2.20 fF slow), because a lighter load gives a higher peak. A second figure loads X with pin A of `th22_1` and the median routed wire of the central block (0.82 fF over the 16 nets that our cells drive in its SPEF).

Peak of X over VDD:

| Cell | Corner | Lightest load | Worst state | Wired load | Highest X asleep |
|---|---|---|---|---|---|
| `th22m_1` | typ | 0.104 | A high | 0.070 | 0.000 |
| `th22m_1` | slow | 0.098 | A high | 0.064 | 0.000 |
| `th23m_1` | typ | 0.144 | C high | 0.095 | 0.000 |
| `th23m_1` | slow | 0.131 | C high | 0.088 | 0.000 |

Every peak meets the 0.3 VDD limit (`wake_CELL_peak`). The worst SLEEP slew is 0.3294 ns in every state. An earlier schematic probe showed X between 0.13 and 0.57 V during sleep at the slow corner. The extracted cells do not, and X sits below 1 uV while asleep at both corners.

The chain bench (`wake_chain`) wakes two chains of three sleep-gated gates, each driving an input of the next: `th23m_1` with C high, `th22m_1` with B high, then `th23m_1` with C high. Each gate is one input short of firing, so a glitch on the chained input pushes it towards the set function. Each chain ends in a `th22_1` register gate with its request held high, and a third `th22_1` is the completion gate on the ends of both chains. SLEEP reaches each gate through its own delay, with the skew between neighbours swept over eleven points from minus to plus one `sg13g2_buf_1` delay (149.2 ps typ, 217.9 ps slow, from the kit's Liberty at 0.0966 ns and 0.0234 pF). Every skew is run with SLEEP slews of 0.0966, 0.3294 and 1.263 ns.

| Corner | Highest X in the chain | Where | Second gate | Third gate | Receiver flips |
|---|---|---|---|---|---|
| typ | 0.194 | first gate, 0.3294 ns, skew -29.8 ps | 0.106 | 0.077 | 0 |
| slow | 0.182 | first gate, 0.3294 ns, skew -43.6 ps | 0.108 | 0.072 | 0 |

The chain meets the 0.3 VDD limit, and no receiver's X rises past 0.002 VDD after the first SLEEP edge. The glitch does not grow along the chain. Each gate's peak is lower than the one before it, because the later gates see a glitch of 0.2 VDD at most on their chained input, and the third gate drives two receivers.

The first gate of the chain peaks higher than the same gate alone on a capacitor. With 0.3294 ns edges the chain gives 0.194 VDD (typ) and 0.182 VDD (slow) against 0.144 and 0.131 VDD on 2.29 fF, and with 0.0966 ns edges 0.1765 VDD against 0.1217 VDD at the typical corner. The first gate's load is the input of the second, which wakes at nearly the same time, and its peak moves with the skew between them. The wake bench's lightest load is therefore not the worst load, and the chain bench, which sweeps the slew and the skew, is the bench that bounds the glitch. The chain is three gates deep and the skew reaches one buffer delay until the demonstrator gives its longest sleep-gated path and its SLEEP skew, and both stand in `signoff/pending`.

## Header sweep

The first stage of each sleep-gated cell is cut from VDD in sleep by one `sg13_lv_pmos` header (`MP6` of `th23m_1`, `MP3` of `th22m_1`, 0.80 um by 0.13 um). We sweep that device alone, one knob at a time from the committed cell, to give the sleep-gated topology its best header in this kit before more sleep-gated functions copy it. Every point is drawn on `th23m_1`, the larger cell, and `th22m_1` is drawn at the chosen and the least-standby points.

| Point | Header |
|---|---|
| `th23m_1` | committed, 0.80 by 0.13 um |
| `th23m_1_w0p50`, `_w1p20`, `_w1p60` | width 0.50, 1.20 and 1.60 um; above 1.12 um, the deepest PMOS diffusion of the row, as two fingers in parallel |
| `th23m_1_l0p25`, `_l0p50` | length 0.25 and 0.50 um at 0.80 um |
| `th23m_1_st2` | two 0.80 by 0.13 um headers in series |
| `th23m_1_hv` | `sg13_hv_pmos`, 0.80 by 0.40 um (the kit's least hv length) |

`python3 -m thstudy.sweep` writes each point's CDL from the committed one, changing the header's lines and the subcircuit's name and nothing else, and never reads a layout. The cell generator draws the point from the committed plan with the header's columns changed, and `signoff run build/sweep/sweep.toml --only drc,lvs` checks it. `signoff extract build/sweep/sweep.toml --to build/sweep/extracted` then writes its netlist, which leaves the signed-off netlists in `build/extracted/` alone. A point that fails `drc` or `lvs` is listed with its failure and takes no part in the choice.

Each point is measured at both corners on its extracted netlist with the central benches and the characteriser:

- area, from the drawn cell's boundary;
- A to X rise and fall, and SLEEP to X (SLEEP falling with the set function true, and rising), at 0.0966 ns input slew and 23.4 fF, from the characteriser's grid;
- energy of one DATA-NULL cycle at 5 fF from the energy bench, with the SLEEP part;
- VDD current in NULL asleep and awake, from the characteriser's leakage states;
- the wake peak from the wake bench at the lightest load, over every state whose set function is false and every slew of the grid.

### How a point is chosen

The rule was written before any figure of the sweep was read:

1. A point takes part if it passed `drc` and `lvs` and its wake peak is at most 0.3 VDD at both corners.
2. Of those, the chosen point has the least energy-delay product at the typical corner: the total energy of one DATA-NULL cycle (supply, data inputs and SLEEP) times the sum of the A to X rise and fall delays.
3. Products within 1% of the least count as equal, and among equal products the point with the least VDD current asleep in NULL at the slow corner is chosen.
4. The least-standby point is the point that takes part with the least VDD current asleep in NULL at the slow corner.

An energy-delay product never pays delay for leakage, and a longer or stacked header always costs delay, so rule 2 alone could never pick a leakage knob. The study therefore gives the sleep-gated topology at both points, each with its delay, energy and leakage. A point with a figure missing or unreadable stops the choice, rather than dropping out of it.

### Sweep figures

Every figure below comes from one run of `make sweep`, whose table is `docs/sweep/header.csv` (5.6 minutes on 8 cores that a CI run shared, on the tree of the commit that adds this section). Every drawn point passed `drc` and `lvs`. The committed rows are read from `build/extracted/`, and they agree with the central benches: 108.66 pA asleep, 57.72 fJ and 0.144 VDD for `th23m_1` at the typical corner. `th23m_1_w0p80` is the committed header written, drawn and extracted again by the sweep under its own name, and it gives every figure of `th23m_1` to the printed digit, so it is left out of the table below.

| Point | Area (um2) | Corner | Rise (ps) | Fall (ps) | SLEEP to X fall, rise (ps) | Energy (fJ) | SLEEP part (fJ) | Asleep (pA) | Awake (pA) | Wake peak (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|
| `th23m_1` | 29.03 | typ | 725 | 289 | 105, 630 | 57.72 | 6.07 | 108.66 | 110.93 | 0.144 |
| | | slow | 1177 | 450 | 148, 1020 | 46.52 | 4.79 | 438.71 | 257.05 | 0.131 |
| `th23m_1_w0p50` | 29.03 | typ | 708 | 312 | 105, 619 | 55.86 | 5.58 | 97.45 | 106.42 | 0.214 |
| | | slow | 1146 | 487 | 147, 999 | 44.80 | 4.40 | 315.84 | 255.61 | 0.205 |
| `th23m_1_w1p20` | 29.03 | typ | 747 | 290 | 104, 626 | 59.61 | 5.66 | 128.67 | 115.37 | 0.137 |
| | | slow | 1218 | 451 | 146, 1015 | 48.23 | 4.46 | 588.76 | 258.48 | 0.135 |
| `th23m_1_w1p60` | 29.03 | typ | 762 | 285 | 105, 641 | 63.58 | 6.52 | 143.10 | 121.38 | 0.103 |
| | | slow | 1248 | 444 | 148, 1043 | 51.65 | 5.15 | 750.34 | 260.40 | 0.098 |
| `th23m_1_l0p25` | 29.03 | typ | 713 | 350 | 105, 619 | 57.63 | 6.17 | 81.06 | 117.80 | 0.245 |
| | | slow | 1158 | 541 | 148, 1001 | 46.48 | 4.88 | 362.08 | 259.05 | 0.211 |
| `th23m_1_l0p50` | 29.03 | typ | 698 | 443 | 105, 608 | (X flips) | | 77.35 | 132.41 | 0.442 |
| | | slow | 1127 | 685 | 148, 979 | 47.25 | 5.44 | 303.72 | 263.57 | 0.404 |
| `th23m_1_st2` | 29.03 | typ | 703 | 353 | 105, 611 | 56.26 | 6.05 | 83.25 | 121.38 | 0.304 |
| | | slow | 1136 | 551 | 147, 983 | 45.16 | 4.80 | 286.15 | 260.40 | 0.293 |
| `th23m_1_hv` | 38.10 | typ | 647 | 727 | 104, 576 | (X flips) | | 74.32 | 100.48 | 0.993 |
| | | slow | 1036 | 1216 | 145, 920 | (X flips) | | 142.22 | 253.71 | 0.983 |
| `th22m_1` | 18.14 | typ | 701 | 166 | 105, 626 | 43.09 | 5.67 | 77.31 | 75.53 | 0.104 |
| | | slow | 1129 | 252 | 148, 1012 | 34.68 | 4.47 | 428.67 | 216.06 | 0.098 |
| `th22m_1_w0p50` | 16.33 | typ | 695 | 187 | 105, 613 | 41.63 | 4.83 | 66.10 | 71.02 | 0.176 |
| | | slow | 1115 | 287 | 146, 985 | 33.32 | 3.79 | 305.80 | 214.62 | 0.169 |

Rise and fall are A to X at 0.0966 ns and 23.4 fF, the slowest over the side states. The asleep and awake currents are from VDD in NULL. Where the energy reads "X flips", the energy bench stopped because X moved by 0.26 to 0.63 V when SLEEP fell, as the wake peak shows. `docs/sweep/header_leakage_delay.svg` plots the sleeping current at the slow corner against the rise, and `docs/sweep/header_wake.svg` the wake peaks.

We read the sweep as follows:

- Only the first stage's header changed, and among the thin-oxide points the A to X rise moves by 5% at most. The rise is set by the 0.32 um output pull-up, and the A to X fall, which recovers `xb` through the header, carries the cost of a weaker header: 289 ps committed, 312 ps at 0.50 um, 350 ps at 0.25 um long, 353 ps stacked and 443 ps at 0.50 um long (typical).
- The wake peak rises as the header weakens, because `xb` recovers more slowly while the output stage pulls X up. A 0.50 um header gives 0.214 VDD. Two in series (0.304 VDD) and a 0.50 um length (0.442 VDD) fail the limit.
- A wider header buys wake margin (0.103 VDD at 1.60 um) at the price of sleeping current. At the slow corner the cell draws 316, 439, 589 and 750 pA asleep at 0.50, 0.80, 1.20 and 1.60 um, about 390 pA more for each um of header, which is the off current of a lone 1 um PMOS at that corner (below).
- The points all keep the committed 16 sites except the thick-oxide header, which needs 21 sites (38.10 um2) for its ThickGateOx box and the space that thin diffusion must keep from it.

### The choice

| | Point | Energy-delay product, typ (fJ ns) | Rise, fall typ (ps) | Energy typ (fJ) | Asleep slow (pA) | Awake slow (pA) |
|---|---|---|---|---|---|---|
| Committed | `th23m_1` | 58.50 | 725, 289 | 57.72 | 438.71 | 257.05 |
| Least product | `th23m_1_w0p50` | 57.02 | 708, 312 | 55.86 | 315.84 | 255.61 |
| Least standby | `th23m_1_w0p50` | 57.02 | 708, 312 | 55.86 | 315.84 | 255.61 |

Six drawn points take part: the committed cell, its copy `th23m_1_w0p80`, the 0.50, 1.20 and 1.60 um widths and the 0.25 um length. The other three fail the wake limit. The 0.50 um header has the least product, 2.5% under the committed cell's, and it also sleeps with the least current at the slow corner of the points that take part, so both points of the rule are the same cell. The points that sleep lower still, two headers in series (286 pA) and a 0.50 um length (304 pA), fail the wake limit with today's output stage, which the output-stage sweep takes up next.

`th22m_1` drawn at the same header confirms the choice: its product falls from 37.38 to 36.71 fJ ns, its sleeping current at the slow corner from 428.67 to 305.80 pA, and its wake peak rises to 0.176 VDD. The committed order does not close with the narrower header, so the cell was drawn from a searched order, which came out one site narrower (9 sites, 16.33 um2).

At the chosen header the static cell leaks 1.60 (TH23) and 1.88 (TH22) times the sleeping twin at the typical corner, and 1.63 and 1.66 times at the slow corner, against 1.43, 1.61, 1.17 and 1.18 with the committed header.

No thin-oxide point makes sleep lower the VDD current below the awake figure at 125 C. The best is two headers in series, which sleeps at 1.10 times its awake current (286.15 against 260.40 pA), and the chosen header sleeps at 1.24 times (315.84 against 255.61 pA). With one thin-oxide threshold, sleep remains no standby mode at 125 C.

The thick-oxide header is the exception. Drawn as two 0.40 by 0.40 um `sg13_hv_pmos` fingers, it sleeps at 142 pA at the slow corner, 3.1 times below the committed cell, 3.6 times below the static `th23_1` and below its own awake figure. It cannot be used with today's output stage, because X rises to 0.99 VDD on wake: the thick header recovers `xb` so slowly (A to X fall 727 ps typ) that the output stage flips. A single 0.80 um finger does not fit the row, because NW.c1 (0.62 um of NWell around thick P+ diffusion), TGO.b (0.27 um from the ThickGateOx box to the VDD tie) and TGO.a (0.27 um of box past the diffusion) leave a band of 0.72 um at most between the NWell's lower edge and the tie.

The hand check of the length knob: a lone `sg13_lv_pmos`, W 1 um, off with the full supply across it, carries 42.04 pA at L 0.13 um and 4.67 pA at L 0.5 um at the typical corner, and 390.19 and 221.07 pA at the slow corner (`docs/sweep/keeper.csv`). In NULL asleep the header alone holds the supply, so lengthening the 0.80 um header should lower the cell's current by 0.8 x (42.04 - 4.67) = 29.9 pA (typ) and 0.8 x (390.19 - 221.07) = 135.3 pA (slow). The sweep gives 108.66 - 77.35 = 31.3 pA and 438.71 - 303.72 = 135.0 pA (`tests/test_sweep.py::test_sleeping_leakage_drop_of_a_longer_header_against_a_lone_pmos`). A 0.5 um length cuts the header's own current ninefold at 25 C but by only 1.8 times at 125 C.

### The header's keeper

A PMOS gated by X (`MP2` of `th22m_1`, `MP5` of `th23m_1`, 0.40 um) parallels the pull-up network and holds the header's source `ns` at VDD whenever X is low. A fault drawn at random removed it from `th22m_1`, and every check still passed. The sweep measures both cells with and without it, the device's line dropped from the extracted netlist, at both corners (`docs/sweep/keeper.csv`):

| Figure | `th22m_1` typ | `th22m_1` slow | `th23m_1` typ | `th23m_1` slow |
|---|---|---|---|---|
| `ns` asleep in DATA, with and without (V) | 1.200, 1.172 | 1.080, 1.053 | 1.200, 1.153 | 1.080, 1.039 |
| VDD current asleep in DATA (pA) | 56.42, 31.86 | 421.97, 304.97 | 56.42, 25.64 | 421.97, 268.15 |
| VDD current asleep in NULL (pA) | 77.31, 72.89 | 428.67, 427.25 | 108.66, 104.24 | 438.71, 437.28 |
| X rise on waking in DATA (ps) | 122.3, 100.6 | 204.5, 165.7 | 115.1, 100.9 | 189.6, 166.2 |
| Worst wake peak, set function false (VDD) | 0.104, 0.123 | 0.098, 0.116 | 0.144, 0.219 | 0.131, 0.202 |

Asleep in DATA the pull-up network is off. Without the keeper `ns` settles 27 to 47 mV below VDD, where the off pull-up and the off header leak equally, and the header then leaks less. With the keeper the full supply stands across the header, and the cell draws 1.4 to 2.2 times more. When the cell wakes in DATA, X is still low, so the keeper feeds VDD through the header into `xb` against the pull-down until X rises, which slows that wake by 14 to 39 ps. In NULL the pull-up network holds `ns` at VDD anyway, and the keeper changes the current by 6% at most.

What the keeper buys is margin on the wake glitch. When a cell wakes with its set function false, `xb` must recover through the header, and the keeper adds its drive to the pull-up's at `ns`: the worst peak of `th23m_1` is 0.144 VDD with it and 0.219 VDD without, and that of the chosen `th23m_1_w0p50` 0.214 and 0.287 VDD. No limit is crossed by its removal, so no spec row can fail without it, and the fault stays a listed miss in `signoff/pending`. The device stays because the wake peak is the figure that limits the header, and without it the chosen header would be 0.013 VDD from the limit.
