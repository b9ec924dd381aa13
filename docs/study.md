# Static NCL against sleep-gated MTNCL on SG13G2

We compare two ways of building NULL Convention Logic threshold gates in IHP SG13G2: static NCL gates with hysteresis (`th22_1`, `th23_1`) and sleep-gated MTNCL gates (`th22m_1`, `th23m_1`) whose first stage and output stage each have an `sg13_lv_pmos` header. SG13G2 has one thin-oxide threshold flavour, so the header is the same device as the logic. Every figure here is measured on the netlists that `signoff extract signoff/central.toml` writes from the drawn cells, at the two sign-off corners.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| `typ_1p20V_25C` | `mos_tt` | 1.20 V | 25 C |
| `slow_1p08V_125C` | `mos_ss` | 1.08 V | 125 C |

The central pairs below are the cells as redrawn at the design that the output-stage sweep chose (a 0.50 um header, the 0.32 um output pull-up). All their figures but the wake peaks, which name their own run, come from one run of `signoff run signoff/central.toml` on the cells of the commit that redraws them, which ended in SIGNOFF PASS. Each bench prints its figures as `name = value`, and the run keeps them in `build/signoff/central/spec/table.md` and `values.csv`, with the corner of each. A bench is run alone with `signoff sim signoff/central.toml BENCH --corner CORNER`. The figures of the cells drawn with the 0.80 um header are the committed rows of the sweep tables below.

## Central pairs

### Standby leakage

The leakage bench of each pair (`leakage_th22`, `leakage_th23`) holds the static cell in NULL, and its sleep-gated twin in NULL with SLEEP asserted and with SLEEP released. Each current is measured by two routes:

- The supply route averages the VDD source current from 2 to 4 us of a transient that starts from the held state's operating point.
- The device route takes the same operating point, simulates every transistor alone at its four terminal voltages, and sums the current of each terminal on the VDD net.

Both routes run with `gmin` and `abstol` at 1e-18. The two routes agree to 1e-4% or better in every state, so the spec rows (`route_gap_pct` and `ratio_gap_pct`, at most 5%) pass with a wide margin. The gap is that small because both routes read the same models at the same operating point. It confirms the bookkeeping (every VDD terminal counted once, series stacks once, junction geometry carried over), not the device models. The device route's hand check on a lone inverter is in `tests/test_leakage.py`, where the sum of one off NMOS (16.2 pA) and the gate current of the on PMOS (17.7 pA) matches both routes to 0.1% at the typical corner.

VDD current in NULL (pA, supply route):

| Pair | Corner | Static | Sleep-gated asleep | SLEEP source asleep | Sleep-gated awake | Static over asleep | Static over awake |
|---|---|---|---|---|---|---|---|
| TH22 | typ | 124.36 | 66.10 | 25.27 | 71.02 | 1.88 | 1.75 |
| TH22 | slow | 506.98 | 305.80 | 4.88 | 214.62 | 1.66 | 2.36 |
| TH23 | typ | 155.66 | 97.45 | 25.27 | 106.42 | 1.60 | 1.46 |
| TH23 | slow | 514.59 | 315.84 | 4.88 | 255.61 | 1.63 | 2.01 |

The ratios are those that the bench prints (`ratio_asleep_supply`, `ratio_awake_supply`), VDD current over VDD current. SLEEP is held at VDD while asleep, so the SLEEP driver supplies the gate current of the four devices on SLEEP from its own supply. Counted against the sleeping cell, it brings the static over asleep ratio to 1.36 (TH22) and 1.27 (TH23) at the typical corner, and to 1.63 and 1.60 at the slow corner. These totals agree with the committed Liberty, which counts every source: 124.36 pA at 1.2 V is the 149.2 pW of `th22_1`, and (66.10 + 25.27) pA at 1.2 V is the 109.6 pW of `th22m_1` asleep. The data inputs sit at 0 V in NULL, so the gate current that flows out into their sources costs no power.

We read three things from the table:

- Sleep saves 37 to 47% of the VDD current at 25 C and 39 to 40% at 125 C. With the 0.80 um header it saved 30 to 38% and about 15%.
- At the slow corner the sleeping cell still draws 1.24 (TH23) to 1.42 (TH22) times what it draws awake in NULL. Awake, the off current flows through series stacks of off devices. Asleep, the lone thin-oxide header holds the whole supply across it.
- The paper's MTNCL multiplier leaks 150 times less than its NCL original ("Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power", Section 5.4.2). That figure rests on a high-Vt header, which SG13G2 does not have, and it is quoted here only as context.

### Energy per DATA-NULL cycle

The energy bench of each cell (`energy_CELL`) drives one DATA-NULL cycle with 0.0966 ns input edges and 5 fF on X, about one input of a central cell. The data inputs rise one at a time in port order and then fall in the same order. A sleep-gated cell wakes before its DATA and takes its NULL asleep: SLEEP falls, the inputs rise, SLEEP rises, and the inputs fall while the cell sleeps. Three cycles run from the start state's operating point, and the third is measured.

An ideal source gets back on a fall what it gave on the rise, so each input, SLEEP included, is charged with the charge it draws from the start of its rise to the start of its fall, times VDD. That is what a CMOS driver draws from its own supply. Leakage over the 18 to 24 ns cycle is a few aJ and stays in the supply figure.

Energy of one cycle (fJ):

| Cell | Corner | Supply | Data inputs | SLEEP | Total |
|---|---|---|---|---|---|
| `th22_1` | typ | 30.16 | 13.27 | | 43.43 |
| `th22m_1` | typ | 30.56 | 6.24 | 4.83 | 41.63 |
| `th23_1` | typ | 39.74 | 16.51 | | 56.25 |
| `th23m_1` | typ | 34.42 | 14.99 | 5.27 | 54.68 |
| `th22_1` | slow | 24.61 | 10.37 | | 34.98 |
| `th22m_1` | slow | 24.66 | 4.86 | 3.79 | 33.32 |
| `th23_1` | slow | 32.17 | 12.87 | | 45.04 |
| `th23m_1` | slow | 27.95 | 11.71 | 4.15 | 43.82 |

At 5 fF the sleep-gated cells now spend 2.7 to 4.7% less energy per cycle than their static twins: TH22 4.1% (typ) and 4.7% (slow) less, TH23 2.8% and 2.7% less. With the 0.80 um header TH23 spent 2.6 to 3.3% more. SLEEP is 10 to 12% of the sleep-gated total. The paper's 1.8 times lower active energy for MTNCL (Section 5.4.2 of the same paper) is not seen in these cells.

The SLEEP charge is compared with a hand calculation in `tests/test_energy.py` at the typical corner. The capacitance on SLEEP of `th23m_1` comes to 3.76 fF (2.66 fF of gate on the two headers and two sleep NMOS, with the oxide thickness and effective lengths of the kit's PSP cards, and 1.10 fF of extracted wiring), which gives 4.51 fC at 1.2 V. The schematic run draws 4.08 fC, 0.90 of the estimate.

### Wake glitch

In sleep the first-stage node `xb` is held low. When SLEEP falls the output stage, a NOR of `xb` and SLEEP, pulls X up until `xb` recovers, although the set function is false. The wake bench of each sleep-gated cell (`wake_th22m_1`, `wake_th23m_1`) starts asleep in every input state whose set function is false, lets SLEEP fall at each of the five slews of the characterisation grid, and takes the highest X. X is loaded by the smallest input capacitance in the library and no wire (2.18 fF typ, 2.08 fF slow), because a lighter load gives a higher peak. A second figure loads X with pin A of `th22_1` and the median routed wire of the central block. The same bench lets SLEEP rise at every slew in every state in which X is low awake and takes the highest X on entry to sleep.

Peak of X over VDD, from the run of `make test` on the sources of commit 200af58, whose central sign-off ended in SIGNOFF PASS:

| Cell | Corner | Lightest load | Worst state | Wired load | Highest X asleep | Entry |
|---|---|---|---|---|---|---|
| `th22m_1` | typ | 0.180 | A high | 0.122 | 0.000 | 0.022 |
| `th22m_1` | slow | 0.173 | A high | 0.119 | 0.000 | 0.032 |
| `th23m_1` | typ | 0.216 | C high | 0.143 | 0.000 | 0.025 |
| `th23m_1` | slow | 0.206 | C high | 0.142 | 0.000 | 0.036 |

Every peak meets the 0.3 VDD limit (`wake_CELL_peak`, `wake_CELL_entry_peak`). The worst SLEEP slew on wake is 0.3294 ns, except for `th23m_1` at the slow corner, where it is 1.263 ns. The entry peak is highest at the fastest slew (0.0186 ns) in every state, which is SLEEP coupling onto X through the gates of the output stage.

The chain bench (`wake_chain`) wakes two chains of three sleep-gated gates, each driving an input of the next: `th23m_1` with C high, `th22m_1` with B high, then `th23m_1` with C high. Each gate is one input short of firing, so a glitch on the chained input pushes it towards the set function. Each chain ends in a `th22_1` register gate with its request held high, and a third `th22_1` is the completion gate on the ends of both chains. SLEEP reaches each gate through its own delay, with the skew between neighbours swept over eleven points from minus to plus one `sg13g2_buf_1` delay (149.2 ps typ, 217.9 ps slow, from the kit's Liberty at 0.0966 ns and 0.0234 pF). Every skew is run with SLEEP slews of 0.0966, 0.3294 and 1.263 ns.

| Corner | Highest X in the chain | Where | Second gate | Third gate | Receiver flips |
|---|---|---|---|---|---|
| typ | 0.297 | first gate, 0.3294 ns, skew -59.7 ps | 0.167 | 0.112 | 0 |
| slow | 0.283 | first gate, 0.3294 ns, skew -87.2 ps | 0.168 | 0.111 | 0 |

The chain meets the 0.3 VDD limit, at the typical corner by 0.003 VDD, and no receiver's X rises past 0.002 VDD after the first SLEEP edge. The glitch does not grow along the chain. The first gate peaks higher in the chain than alone on a capacitor (0.297 against 0.216 VDD, typ), because its load is the input of the second gate, which wakes at nearly the same time. The chain bench is therefore the bench that bounds the glitch, and it is the limit that the choice of the header ran into (below). The chain is three gates deep and the skew reaches one buffer delay until the demonstrator gives its longest sleep-gated path and its SLEEP skew, and both stand in `signoff/pending`.

## Four-input pair

`th44_1` and `th44m_1` are the first four-input cells. The sleep-gated one copies the header, keeper and output stage that the output-stage sweep chose. The static one shares one parallel network of four devices between Go-to-NULL and Hold-NULL, and another between Go-to-DATA and Hold-DATA, so that its pull-up is (A'+B'+C'+D')(X' + A'B'C'D'). That is the static NCL gate's function exactly, at the 20 transistors of Table I of "Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power". Each input then gates one shared and one chain device in each network, and the order search finds an order in which every column carries one gate net through both rows. Written with separate networks, as in the paper, the cell had no closing order in 814 attempts of a probe with the earlier generator. The go-to paths are five devices deep instead of four.

| Cell | Transistors (Table I) | Sites | Area (um2) | Metal2 (um2) | Search |
|---|---|---|---|---|---|
| `th44_1` | 20 (20) | 15 | 27.22 | 0.33 | 553 s |
| `th44m_1` | 15 | 12 | 21.77 | none | 27 s |

`th44_1` first closed at 12 sites in 5 s, but a probe of OpenROAD's pin access, with the cell alone at each of the seven phases between the 0.48 um sites and the 0.42 um Metal2 tracks and in four orientations, found no access point for X at 16 of the 28 placements and for A at 4, because the cell's own Metal2 jumpers stood where the router lands on the pin. The plan is therefore searched with `--pins clear`, which holds Metal2 half a track pitch each side of every pin's landing, and the redrawn cell has access on every pin at all 28 placements. `th44m_1` has no jumpers and passed the probe as drawn, as did the four central cells.

The figures below but the delays come from `signoff run signoff/library.toml` under `taskset -c 0,1` on the cells of commit 25c277f, in which every check but `rebuilt` passed (`rebuilt` failed on LEF files of the drawn test cases in `build/lef`, which have since moved to `build/drawn/lef`). The corner of each figure is given with it. Delays are A to X at 0.0966 ns and 23.4 fF from the Liberty in `views/lib`, which `make characterise models` wrote in commit 200af58. Energy is one DATA-NULL cycle at 5 fF, and leakage is VDD current in NULL by the supply route, which the device route matches within 2e-5%.

| Figure | Corner | `th44_1` | `th44m_1` | Sleep-gated over static |
|---|---|---|---|---|
| A to X rise (ps) | typ | 302.3 | 979.5 | 3.24 |
| A to X fall (ps) | typ | 370.9 | 210.7 | 0.57 |
| A to X rise (ps) | slow | 481.8 | 1693.9 | 3.52 |
| A to X fall (ps) | slow | 578.0 | 321.6 | 0.56 |
| Energy per cycle (fJ) | typ | 53.00 | 56.87 | 1.07 |
| Energy per cycle (fJ) | slow | 42.30 | 47.58 | 1.12 |
| Leakage in NULL (pA) | typ | 165.90 | 87.00 asleep, 90.56 awake | 0.52, 0.55 |
| Leakage in NULL (pA) | slow | 516.80 | 312.49 asleep, 210.11 awake | 0.60, 0.41 |

The energy splits into supply, data inputs and SLEEP as 28.95, 24.05 and 0 fJ for `th44_1` and 40.35, 11.86 and 4.65 fJ for `th44m_1` at the typical corner. Each input of the static cell gates two PMOS and two NMOS, so its inputs cost twice what those of the sleep-gated cell cost, while the sleep-gated cell's supply pays for the keeper's fight with the pull-down. SLEEP itself draws 25.27 pA (typ) and 4.88 pA (slow) asleep.

Two results differ from the central pairs:

- The sleep-gated rise is 1.40 (typ) to 1.51 (slow) times that of `th23m_1`. While X is still low, the keeper MP4 and the header feed `xb` against a pull-down four devices deep, and `xb` falls slowly until X turns the keeper off. The pull-down was drawn at the width of the central cells, 0.54 um, and was not swept. With slow NMOS and fast PMOS at 1.08 V it does not fire at all.
- At 5 fF the sleep-gated cell spends 7 to 12% more energy than the static one, where the central sleep-gated cells spent 3 to 5% less.

The wake bench tries all 15 false states. In the run of `make test` on the sources of commit 200af58, X peaks at 0.249 VDD (typ) and 0.238 VDD (slow) at the lightest load, at 0.167 to 0.169 VDD with the wired load, and on entry to sleep at 0.018 (typ) and 0.026 VDD (slow). The library's chain bench first woke `th44m_1` with B, C and D high as the first gate of chain A and `th22m_1` with B high as the first gate of chain B, with the central chain's SLEEP slews, skews and receivers. Its highest X was 0.242 VDD (typ) and 0.249 VDD (slow), and no receiver switched. Those were not the worst states, and in the worst one the chain misses the limit (section "TH24comp and THxor0 pairs").

The sequence bench runs the covering walk, 169 samples for `th44_1` and 193 for `th44m_1`, with no mismatch at either corner. For `th44_1` the hand count is 30 pairs of input state and stored X (15 with X low, 15 with X high), with 60 rising steps from the pairs with X low and 32 falling steps from those with X high, so 92 steps to take. The walk takes 168 changes, which is the least possible, because each of the 24 falls from a three-high state needs a DATA-NULL cycle of its own (`tests/test_sequence.py`).

## TH24comp and THxor0 pairs

TH24comp, (A + B)(C + D), is the gate that Early Completion is built from, and THxor0, AB + CD, gives the rails of a dual-rail XOR. Both sleep-gated cells copy the header, keeper and output stage that the output-stage sweep chose, and their first stages are the plain series-parallel networks of the set function and its complement, at the 15 transistors of Table I of "Multi-Threshold Asynchronous Circuit Design for Ultra-Low Power". Both static cells share devices between blocks, as the four-input cells do.

- `th24comp_1` has the pull-down (A+B)(C+D+X) + X(C+D) and the pull-up A'B'(X' + C'D') + X'C'D', which conducts in exactly the states in which the pull-down does not without being its dual. With the dual pull-up, every order that closed left A and B without an access point for a block router, because the cell's own Metal2 jumpers stood above them. The new pull-up closed at 16 sites with access on every pin at all 28 placements of the pin-access probe.
- `thxor0_1` has the pull-up (X' + A'B'C'D')(A'+B')(C'+D'). It is searched with its pins kept clear and passed the same probe.

| Cell | Transistors (Table I) | Sites | Area (um2) | Metal2 (um2) |
|---|---|---|---|---|
| `th24comp_1` | 18 (18) | 16 | 29.03 | 1.29 |
| `th24compm_1` | 15 (15) | 12 | 21.77 | none |
| `thxor0_1` | 20 (20) | 17 | 30.84 | 1.48 |
| `thxor0m_1` | 15 (15) | 11 | 19.96 | none |

The figures below but the delays come from `signoff run signoff/library.toml` on the cells of commit c41297f, which ended in SIGNOFF OPEN with every check passed but two rows of `spec`, the chain peaks below, both in `signoff/pending`. Delays are A to X at 0.0966 ns and 23.4 fF from the Liberty in `views/lib`, which `make characterise models` wrote in commit 200af58. Energy is one DATA-NULL cycle at 5 fF, and leakage is VDD current in NULL by the supply route, which the device route matches within 2e-5%.

| Figure | Corner | `th24comp_1` | `th24compm_1` | `thxor0_1` | `thxor0m_1` |
|---|---|---|---|---|---|
| A to X rise (ps) | typ | 261.3 | 709.4 | 270.5 | 710.3 |
| A to X fall (ps) | typ | 415.2 | 266.7 | 545.9 | 273.6 |
| A to X rise (ps) | slow | 404.2 | 1143.4 | 424.8 | 1144.7 |
| A to X fall (ps) | slow | 656.8 | 414.1 | 867.0 | 423.4 |
| Energy per cycle (fJ) | typ | 59.87 | 50.27 | 59.98 | 51.97 |
| Energy per cycle (fJ) | slow | 48.07 | 40.27 | 48.04 | 41.73 |
| Leakage in NULL (pA) | typ | 159.19 | 87.00 asleep, 94.55 awake | 169.13 | 87.00 asleep, 94.55 awake |
| Leakage in NULL (pA) | slow | 541.51 | 312.49 asleep, 240.94 awake | 535.43 | 312.49 asleep, 241.10 awake |

Static over sleep-gated leakage is 1.83 asleep and 1.68 awake for TH24comp and 1.94 and 1.79 for THxor0 at the typical corner, and 1.73, 2.25, 1.71 and 2.22 at the slow corner. Asleep, both sleep-gated cells draw the same current to five digits, and so does `th44m_1` (87.00 and 312.49 pA), so the header, keeper and output stage that they share set it.

Unlike the TH44 pair, each sleep-gated cell spends less energy than its static twin, 16% less for TH24comp and 13% less for THxor0 at both corners. Each input of a static cell gates two devices in each network, so the static cells' inputs take 18.28 and 24.26 fJ of their cycle (typ), against 11.78 and 10.45 fJ.

`thxor0_1` falls 1.47 (typ) and 1.50 (slow) times slower than `th44_1`. Its shared pull-up puts the Go-to-NULL chain in series with both parallel pairs, so in NULL X falls through six PMOS in series, where the plain form with Go-to-NULL beside Hold-NULL has the same 20 transistors and a path four deep. `th24comp_1` falls through four. The sleep-gated rises, 709 and 710 ps (typ), are those of a 0.32 um output pull-up in series with its sleep device into 23.4 fF, as in the other sleep-gated cells.

The sequence benches run the covering walks, 97 samples for `th24comp_1`, 113 for `thxor0_1` and 193 for each sleep-gated cell, with no mismatch at either corner. For `thxor0_1` the hand count is 24 pairs of input state and stored X and 76 legal steps, and 112 changes is the least walk, because the 4 falls from ABCD, the 8 other falls from three-high states and the 8 falls with X low from AC, AD, BC and BD each need a cycle of their own (`tests/test_sequence.py`).

### Wake glitch in the worst state

The wake bench tries the 7 false states of TH24comp and the 9 of THxor0. In the run of `make test` on the sources of commit 200af58, X peaks at the lightest load at 0.259 (typ) and 0.246 VDD (slow) for `th24compm_1`, both with A and B high, and at 0.201 and 0.200 VDD for `thxor0m_1`, both with A and C high. With the wired load the peaks are 0.175 and 0.171, and 0.135 and 0.139 VDD. On entry to sleep X reaches 0.021 and 0.029, and 0.033 and 0.047 VDD.

The worst state is the one that hangs the most pull-down nodes on `xb` while the header recovers it. With A and B high, the two top devices of `th24compm_1` join `n1` and the drains of C and D to `xb`, and with C and D high instead, `n1` sits at VSS and X peaks at 0.188 VDD. The count of high inputs does not predict this, and the chain bench had picked its first gates by that count, which put `th44m_1` in B, C and D high (0.179 VDD alone) instead of A, B and C high (0.249 VDD). The chain bench now screens each first gate itself, in every false state at its three SLEEP slews on the grid's lightest load (1 fF), and starts the chain in the state with the highest peak. The central chain keeps `th23m_1` with C high and its figures.

| Chain | Corner | First gate of chain A, state, lone peak | First gate of chain B, state, lone peak | Highest X in the chain | Receiver flips |
|---|---|---|---|---|---|
| `wake_chain_library` | typ | `th44m_1`, A B C high, 0.312 | `th22m_1`, A high, 0.225 | 0.326, first gate A, 0.3294 ns, skew -59.7 ps | 0 |
| `wake_chain_library` | slow | `th44m_1`, A B C high, 0.294 | `th22m_1`, A high, 0.215 | 0.318, first gate A, 0.3294 ns, skew -87.2 ps | 0 |
| `wake_chain_comp_xor` | typ | `th24compm_1`, A B high, 0.326 | `thxor0m_1`, A C high, 0.255 | 0.341, first gate A, 0.3294 ns, skew -29.8 ps | 0 |
| `wake_chain_comp_xor` | slow | `th24compm_1`, A B high, 0.306 | `thxor0m_1`, A C high, 0.244 | 0.330, first gate A, 0.3294 ns, skew -87.2 ps | 0 |

Both library chains miss the 0.3 VDD limit at their first gate, at both corners, and no receiver switches. `thxor0m_1` and `th22m_1` stay below it. The header and output stage were chosen on the central pair, whose deepest pull-down is three devices, and no four-input point was swept. A sleep-gated four-input gate whose top inputs are high while the others are low therefore wakes past the limit in a chain, and the two rows stand open in `signoff/pending` until a design meets them. Each chain of two functions took 137 s for both corners on two cores (`signoff sim signoff/library.toml wake_chain_comp_xor -j 2` under `taskset -c 0,1`), the screen included.

## Header sweep

The first stage of each sleep-gated cell is cut from VDD in sleep by one `sg13_lv_pmos` header (`MP6` of `th23m_1`, `MP3` of `th22m_1`, 0.80 um by 0.13 um). We sweep that device alone, one knob at a time from the committed cell, to give the sleep-gated topology its best header in this kit before more sleep-gated functions copy it. Every point is drawn on `th23m_1`, the larger cell, and `th22m_1` is drawn at the chosen and the least-standby points.

| Point | Header |
|---|---|
| `th23m_1` | committed, 0.80 by 0.13 um |
| `th23m_1_w0p32`, `_w0p40`, `_w0p50`, `_w1p20`, `_w1p60` | width 0.32, 0.40, 0.50, 1.20 and 1.60 um; above 1.12 um, the deepest PMOS diffusion of the row, as two fingers in parallel; 0.32 um is the narrowest PMOS whose diffusion takes a contact on the row grid |
| `th23m_1_l0p25`, `_l0p50` | length 0.25 and 0.50 um at 0.80 um |
| `th23m_1_st2` | two 0.80 by 0.13 um headers in series |
| `th23m_1_hv` | `sg13_hv_pmos`, 0.80 by 0.40 um (the kit's least hv length) |

`python3 -m thstudy.sweep` writes each point's CDL from the committed one, changing the header's lines and the subcircuit's name and nothing else, and never reads a layout. The cell generator draws the point from the committed plan with the header's columns changed, and `signoff run build/sweep/sweep.toml --only drc,lvs` checks it. `signoff extract build/sweep/sweep.toml --to build/sweep/extracted` then writes its netlist, which leaves the signed-off netlists in `build/extracted/` alone. A point that fails `drc` or `lvs` is listed with its failure and takes no part in the choice.

Each point is measured at both corners on its extracted netlist with the central benches and the characteriser:

- area, from the drawn cell's boundary;
- A to X rise and fall, and SLEEP to X (SLEEP falling with the set function true, and rising), at 0.0966 ns input slew and 23.4 fF, from the characteriser's grid;
- energy of one DATA-NULL cycle at 5 fF from the energy bench, with the SLEEP part;
- VDD current in NULL asleep and awake, from the characteriser's leakage states;
- the wake peak from the wake bench at the lightest load, over every state whose set function is false and every slew of the grid;
- the entry peak from the same bench, SLEEP rising in every state in which X is low awake;
- the chain bench's worst peak and receiver flips, with the point as the first gate of both chains and the committed cells after it;
- X's `max_capacitance` at the slow corner, from the characteriser's full grid, as the Liberty derives it.

### How a point is chosen

The rule was written before any figure of the sweep was read:

1. A point takes part if it has an `sg13_lv_pmos` header, passed `drc` and `lvs`, and at both corners its wake peak, its entry peak and the chain's worst peak are at most 0.3 VDD and no receiver of the chain flips.
2. Of those, the chosen point has the least energy-delay product at the typical corner: the total energy of one DATA-NULL cycle (supply, data inputs and SLEEP) times the sum of the A to X rise and fall delays.
3. Products within 1% of the least count as equal, and among equal products the point with the least VDD current asleep in NULL at the slow corner is chosen.
4. The least-standby point is the point that takes part with the least VDD current asleep in NULL at the slow corner.

The first header sweep held only the wake peak in rule 1. The entry and chain limits and the refusal of a thick-oxide header were added from the statement of the output-stage sweep's work item, after seven points of its exploratory run had been read (the narrow headers, three late-woken points and one wider pull-up) and before its full run. They leave out one point that the first run took part with, `th23m_1_l0p25` (chain peak 0.306 VDD), and they do not move the choice.

An energy-delay product never pays delay for leakage, and a longer or stacked header always costs delay, so rule 2 alone could never pick a leakage knob. The study therefore gives the sleep-gated topology at both points, each with its delay, energy and leakage. A point with a figure missing or unreadable stops the choice, rather than dropping out of it.

### Sweep figures

Every figure below comes from one run of `make sweep` on commit d4666b4, before the central cells were redrawn (36.7 minutes on 8 cores; tables `docs/sweep/header.csv` and `stage.csv`). That run timed each arc one preamble phase after the last input moved, where the committed Liberty now times a sleep-gated arc from the held state. The held start adds about 3% to the A to X fall of `th23m_1` at 0.0966 ns and 23.4 fF, so the falls and products of both sweeps read low by about that much. The sweep was not run again. Every drawn point passed `drc` and `lvs`. Every figure of the points that the first header sweep also drew is the same to the printed digit in both runs. The committed rows are read from `build/extracted/` of that commit, the cells drawn with the 0.80 um header. `th23m_1_w0p80` is the committed header written, drawn and extracted again by the sweep under its own name, and it gives every figure of `th23m_1` to the printed digit, so it is left out of the table below. The entry peak, the chain and the load limit are in `docs/sweep/header.md`.

| Point | Area (um2) | Corner | Rise (ps) | Fall (ps) | SLEEP to X fall, rise (ps) | Energy (fJ) | SLEEP part (fJ) | Asleep (pA) | Awake (pA) | Wake peak (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|
| `th23m_1` | 29.03 | typ | 725 | 289 | 105, 630 | 57.72 | 6.07 | 108.66 | 110.93 | 0.144 |
| | | slow | 1177 | 450 | 148, 1020 | 46.52 | 4.79 | 438.71 | 257.05 | 0.131 |
| `th23m_1_w0p32` | 29.03 | typ | 689 | 336 | 105, 613 | 53.46 | 5.51 | 88.57 | 103.69 | 0.281 |
| | | slow | 1110 | 529 | 148, 986 | 42.66 | 4.35 | 234.92 | 254.75 | 0.295 |
| `th23m_1_w0p40` | 29.03 | typ | 692 | 317 | 105, 611 | 53.21 | 5.18 | 92.91 | 104.91 | 0.243 |
| | | slow | 1116 | 496 | 146, 984 | 42.52 | 4.08 | 271.94 | 255.13 | 0.242 |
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

Five drawn points take part: the committed cell, its copy `th23m_1_w0p80`, and the 0.50, 1.20 and 1.60 um widths. The 0.50 um header has the least product, 2.5% under the committed cell's, and it also sleeps with the least current at the slow corner of the points that take part, so both points of the rule are the same cell.

The narrower headers have lower products still, 53.69 fJ ns at 0.40 um and 54.80 fJ ns at 0.32 um, and at 0.32 um the cell sleeps below its awake figure at 125 C (234.92 against 254.75 pA), the first thin-oxide point to do so. Both fail the chain. The first gate of the chain peaks at 0.305 VDD (0.40 um, typ) and 0.344 to 0.354 VDD (0.32 um), although each meets the wake limit alone (0.243 and 0.295 VDD). The 0.25 um length fails the chain in the same way (0.306 VDD), and two headers in series (286 pA) and a 0.50 um length (304 pA) fail the wake limit itself. So 0.50 um is not the edge of the swept range but the narrowest header that the chain allows, and the narrower and longer headers are left to the output-stage sweep, which tries to buy the wake margin back.

`th22m_1` drawn at the same header confirms the choice: its product falls from 37.38 to 36.71 fJ ns, its sleeping current at the slow corner from 428.67 to 305.80 pA, and its wake peak rises to 0.176 VDD. The committed order does not close with the narrower header, so the cell was drawn from a searched order, which came out one site narrower (9 sites, 16.33 um2). Its chain peaks at 0.196 VDD.

At the chosen header the static cell leaks 1.60 (TH23) and 1.88 (TH22) times the sleeping twin at the typical corner, and 1.63 and 1.66 times at the slow corner, against 1.43, 1.61, 1.17 and 1.18 with the committed header.

Among the thin-oxide points only the 0.32 um header, which fails the chain, makes sleep lower the VDD current below the awake figure at 125 C. The chosen header sleeps at 1.24 times its awake current (315.84 against 255.61 pA). With one thin-oxide threshold, sleep remains no standby mode at 125 C.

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

## Output-stage sweep

The wake limit forced the output pull-up down to 0.32 um, so the sleep-gated cells rise 2.3 to 3.4 times slower than their static twins, and the header sweep stopped at 0.50 um because the chain's glitch grows as the header narrows. The output-stage sweep tries to buy that margin back at the chosen header: a wider output pull-up, and an output stage that is woken after the first stage has recovered `xb`. Every point is drawn on `th23m_1` and measured as the header points, and the choice is made by the same rule over every `sg13_lv_pmos` point of both sweeps.

### The late-woken stage

The late-woken stage holds X low while SLEEP or a delayed copy of it (`sd`) is high. X is the NOR of `xb`, SLEEP and `sd`, so only the fall of SLEEP reaches the stage late, and on entry to sleep SLEEP itself turns the stage off before `xb` falls. The pull-up is three PMOS in series with the `xb` device next to X, so the two inner nodes charge through the SLEEP and `sd` devices while `xb` recovers and have no path into X once `xb` is high. An NMOS on `sd` (0.30 um) joins the pull-down.

The delay is made inside the cell from its own devices, so that no timing between pins is assumed. `sn` is SLEEP inverted and `sd` is `sn` inverted. The devices that move on the wake edge, the PMOS that lift `sn` and the NMOS that drop `sd`, are stacks of two. Asleep each stack is off with the whole supply across it, and two devices in series leak less than one. The stacks also lengthen the wake delay. The devices of the entry edge are single, because SLEEP covers that edge. Every device of the delay element is the row's least contacted width (PMOS 0.32 um, NMOS 0.30 um). The stage and its delay add eight transistors (25 in `th23m_1`). The sweep writes the CDL with these reasons in it, and refuses a late-woken point whose CDL lacks the delay element.

| Point | Design |
|---|---|
| `th23m_1_w0p50_o0p50`, `_o0p80` | chosen header, output pull-up 0.50 and 0.80 um |
| `th23m_1_w0p50_o0p50_late`, `_o0p80_late` | chosen header, stage woken late, pull-up 0.50 and 0.80 um |
| `th23m_1_st2_o0p50_late`, `_o0p80_late` | two 0.80 um headers in series, the thin-oxide header that sleeps lowest, woken late |
| `th23m_1_hv_o0p50_late`, `_o0p80_late` | the two-finger `sg13_hv_pmos` header, woken late; a study point beyond the brief, not offered to the choice |

The committed order closes every point with the delay element placed to the left of the output stage and Metal2 jumpers allowed. `th23m_1_st2_o0p50_late` closed only with no spare columns and three negotiations, the first setting of the sweep's fallback list. The late-woken cells are 21 sites wide (38.10 um2), `th23m_1_st2_o0p50_late` 20 sites, and the thick-oxide ones 26 sites (47.17 um2), against 16 sites for the header points.

### Figures

From the same run of `make sweep` on commit d4666b4 (`docs/sweep/stage.md`). Rise and fall are A to X at 0.0966 ns and 23.4 fF, energy is one DATA-NULL cycle at 5 fF with SLEEP counted, and the currents are from VDD in NULL. The chain is the committed chain with the point as the first gate of both chains. The delay is SLEEP at half VDD to `sd` at half VDD on a wake in NULL, and the load limit is X's `max_capacitance` at the slow corner.

| Point | Corner | Rise (ps) | Fall (ps) | SLEEP to X rise (ps) | Energy (fJ) | Asleep (pA) | Awake (pA) | Wake | Entry | Chain | Delay (ps) | Load limit (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `th23m_1_w0p50` | typ | 708 | 312 | 619 | 55.86 | 97.45 | 106.42 | 0.214 | 0.027 | 0.272 | | |
| | slow | 1146 | 487 | 999 | 44.80 | 315.84 | 255.61 | 0.205 | 0.038 | 0.256 | | 0.0530 |
| `th23m_1_w0p50_o0p50` | typ | 511 | 320 | 418 | 55.02 | 109.05 | 113.91 | 0.345 | 0.028 | 0.410 | | |
| | slow | 807 | 500 | 655 | 44.02 | 397.62 | 358.64 | 0.344 | 0.039 | 0.401 | | 0.0834 |
| `th23m_1_w0p50_o0p80` | typ | 373 | 327 | 275 | (X flips) | 124.78 | 123.34 | 0.602 | 0.027 | 0.668 | | |
| | slow | 584 | 510 | 422 | (X flips) | 521.94 | 519.54 | 0.603 | 0.039 | 0.661 | | |
| `th23m_1_w0p50_o0p50_late` | typ | 763 | 360 | 855 | 73.47 | 99.61 | 165.54 | 0.029 | 0.019 | 0.106 | 211 | |
| | slow | 1208 | 563 | 1356 | 59.04 | 453.15 | 447.85 | 0.029 | 0.028 | 0.108 | 325 | 0.0547 |
| `th23m_1_w0p50_o0p80_late` | typ | 529 | 354 | 639 | 72.06 | 102.25 | 185.95 | 0.025 | 0.022 | 0.106 | 204 | |
| | slow | 828 | 554 | 1006 | 57.94 | 565.34 | 573.67 | 0.024 | 0.031 | 0.108 | 313 | 0.0891 |
| `th23m_1_st2_o0p50_late` | typ | 735 | 374 | 833 | 70.63 | 85.42 | 180.50 | 0.026 | 0.023 | 0.106 | 202 | |
| | slow | 1162 | 585 | 1320 | 56.78 | 423.46 | 452.63 | 0.026 | 0.032 | 0.108 | 309 | 0.0549 |
| `th23m_1_st2_o0p80_late` | typ | 529 | 395 | 636 | 72.60 | 88.06 | 200.92 | 0.028 | 0.028 | 0.106 | 216 | |
| | slow | 828 | 617 | 1002 | 58.40 | 535.65 | 578.46 | 0.027 | 0.039 | 0.108 | 333 | 0.0887 |
| `th23m_1_hv_o0p50_late` | typ | 666 | 782 | 794 | 66.37 | 76.48 | 159.60 | 0.817 | 0.020 | 0.589 | 202 | |
| | slow | 1046 | 1310 | 1258 | 53.28 | 279.53 | 445.94 | 0.581 | 0.029 | 0.377 | 309 | (not read) |
| `th23m_1_hv_o0p80_late` | typ | 479 | 841 | 593 | 68.38 | 79.12 | 180.02 | 0.883 | 0.027 | 0.689 | 202 | |
| | slow | 743 | 1409 | 931 | 54.93 | 391.72 | 571.77 | 0.692 | 0.037 | 0.484 | 308 | (not read) |

Receivers never flipped in any chain. The load limit of the thick-oxide points was not read, because the characteriser's run of an A fall did not settle, and the energy of `th23m_1_w0p50_o0p80` is missing because X moves by 0.27 to 0.33 V when SLEEP falls.

### The choice

The rule chooses `th23m_1_w0p50` again, at 57.02 fJ ns, and it is also the least-standby point. The wider pull-ups fail the wake limit alone (0.345 and 0.602 VDD), although the 0.50 um pull-up has the least product of all (45.69 fJ ns). Every late-woken thin-oxide point meets every limit with a wide margin (wake 0.029 VDD at most, chain 0.108 VDD), but none comes near the product of the chosen point:

| Point | Product, typ (fJ ns) | Energy over the chosen | Rise over the chosen | Asleep slow (pA) |
|---|---|---|---|---|
| `th23m_1_w0p50` | 57.02 | 1.00 | 1.00 | 315.84 |
| `th23m_1_w0p50_o0p80_late` | 63.67 | 1.29 | 0.75 | 565.34 |
| `th23m_1_st2_o0p80_late` | 67.07 | 1.30 | 0.75 | 535.65 |
| `th23m_1_st2_o0p50_late` | 78.39 | 1.26 | 1.04 | 423.46 |
| `th23m_1_w0p50_o0p50_late` | 82.49 | 1.32 | 1.08 | 453.15 |

We read the late-woken stage as follows:

- It does what it was built for. The glitch falls from 0.214 to 0.029 VDD at most, in the chain from 0.272 to 0.108 VDD, and a 0.80 um pull-up rises 25% faster (529 against 708 ps, typ).
- It costs 26 to 32% more energy per cycle. SLEEP toggles every cycle, so the delay element and the three-device pull-up switch every cycle, and the stacked inverters pass their slow edges on to each other with both devices conducting. The SLEEP part alone rises from 5.58 to 7.81 to 9.68 fJ.
- It sleeps higher at 125 C, 423 to 565 pA against 316 pA, and awake it draws 448 to 578 pA against 256 pA. The stacks keep the delay element's off devices in series asleep, but the element's single devices and the wider pull-up add their off current, and the sweep did not split the parts. Two headers in series, which the late stage brings within every limit, sleep at 423 pA with the 0.50 um pull-up, more than the chosen cell.
- It takes eight more transistors and 31% more area (38.10 against 29.03 um2 at the same plan).

The committed output stage therefore stays, and `th22m_1` and `th23m_1` are redrawn at the 0.50 um header with new plans from the order search: `th23m_1` in its committed order with no spare columns (15 sites, 27.22 um2), `th22m_1` in the order that the header sweep found (9 sites, 16.33 um2). The central pair figures above are those of the redrawn cells. Drawn with the other redrawn cells after it, the first gate of the chain peaks at 0.297 VDD at the typical corner, against 0.272 VDD with the 0.80 um cells after it in the sweep, so the chain holds the chosen header 0.003 VDD from its limit. A narrower header or a weaker keeper would take the chain past the limit.

### The thick-oxide point

With the late-woken stage the thick-oxide header still fails the wake limit (0.58 to 0.88 VDD). The delay element wakes the stage 200 to 330 ps after SLEEP falls, while the thick header recovers `xb` in 780 to 1410 ps (the A to X fall). It sleeps at 280 pA at the slow corner with the 0.50 um pull-up, against 142 pA with the committed stage, because the delay element and the wider pull-up add their own off current, and 392 pA with the 0.80 um pull-up. What the paper's high-Vt header would be worth in this kit is therefore at most 1.13 times less sleeping current than the chosen thin-oxide cell at 125 C with this stage, and only with a delay about four times longer, which was not drawn. With the committed stage it would be 2.2 times less, but X flips on wake.

### Hand check of the delay

`tests/test_delay.py` compares the delay element of `th23m_1_w0p50_o0p80_late`, as its schematic, with C x VDD / I for each inverter: the node's gates and junctions as C, and the on current of the stack that pulls it, with half VDD across it, as I. The estimate is 65.5 + 36.7 ps at the typical corner and 105.9 + 63.1 ps at the slow corner, and the schematic gives 132.1 and 190.9 ps, 1.30 and 1.13 times the estimate. A step would move each node halfway in half that time, but the input of each stage ramps, so the stacks reach their full current late. The extracted cell gives 204 and 313 ps, because its wiring adds to both nodes.
