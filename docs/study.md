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
