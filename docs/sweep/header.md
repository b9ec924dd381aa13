<!-- written by make sweep (python3 -m thstudy.sweep) -->

| Point | Header | Area (um2) | Corner | Rise (ps) | Fall (ps) | SLEEP to X fall, rise (ps) | Energy (fJ) | SLEEP part (fJ) | Asleep (pA) | Awake (pA) | Wake peak (VDD) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `th23m_1` | committed | 29.03 | typ | 725 | 289 | 105, 630 | 57.72 | 6.07 | 108.66 | 110.93 | 0.144 |
| `th23m_1` | committed | 29.03 | slow | 1177 | 450 | 148, 1020 | 46.52 | 4.79 | 438.71 | 257.05 | 0.131 |
| `th23m_1_w0p50` | header width 0.50 um | 29.03 | typ | 708 | 312 | 105, 619 | 55.86 | 5.58 | 97.45 | 106.42 | 0.214 |
| `th23m_1_w0p50` | header width 0.50 um | 29.03 | slow | 1146 | 487 | 147, 999 | 44.80 | 4.40 | 315.84 | 255.61 | 0.205 |
| `th23m_1_w0p80` | header width 0.80 um | 29.03 | typ | 725 | 289 | 105, 630 | 57.72 | 6.07 | 108.66 | 110.93 | 0.144 |
| `th23m_1_w0p80` | header width 0.80 um | 29.03 | slow | 1177 | 450 | 148, 1020 | 46.52 | 4.79 | 438.71 | 257.05 | 0.131 |
| `th23m_1_w1p20` | header width 1.20 um | 29.03 | typ | 747 | 290 | 104, 626 | 59.61 | 5.66 | 128.67 | 115.37 | 0.137 |
| `th23m_1_w1p20` | header width 1.20 um | 29.03 | slow | 1218 | 451 | 146, 1015 | 48.23 | 4.46 | 588.76 | 258.48 | 0.135 |
| `th23m_1_w1p60` | header width 1.60 um | 29.03 | typ | 762 | 285 | 105, 641 | 63.58 | 6.52 | 143.10 | 121.38 | 0.103 |
| `th23m_1_w1p60` | header width 1.60 um | 29.03 | slow | 1248 | 444 | 148, 1043 | 51.65 | 5.15 | 750.34 | 260.40 | 0.098 |
| `th23m_1_l0p25` | header length 0.25 um | 29.03 | typ | 713 | 350 | 105, 619 | 57.63 | 6.17 | 81.06 | 117.80 | 0.245 |
| `th23m_1_l0p25` | header length 0.25 um | 29.03 | slow | 1158 | 541 | 148, 1001 | 46.48 | 4.88 | 362.08 | 259.05 | 0.211 |
| `th23m_1_l0p50` | header length 0.50 um | 29.03 | typ | 698 | 443 | 105, 608 |  |  | 77.35 | 132.41 | 0.442 |
| `th23m_1_l0p50` | header length 0.50 um | 29.03 | slow | 1127 | 685 | 148, 979 | 47.25 | 5.44 | 303.72 | 263.57 | 0.404 |
| `th23m_1_st2` | 2 headers in series | 29.03 | typ | 703 | 353 | 105, 611 | 56.26 | 6.05 | 83.25 | 121.38 | 0.304 |
| `th23m_1_st2` | 2 headers in series | 29.03 | slow | 1136 | 551 | 147, 983 | 45.16 | 4.80 | 286.15 | 260.40 | 0.293 |
| `th23m_1_hv` | sg13_hv_pmos header, L 0.40 um | 38.10 | typ | 647 | 727 | 104, 576 |  |  | 74.32 | 100.48 | 0.993 |
| `th23m_1_hv` | sg13_hv_pmos header, L 0.40 um | 38.10 | slow | 1036 | 1216 | 145, 920 |  |  | 142.22 | 253.71 | 0.983 |
| `th22m_1` | committed | 18.14 | typ | 701 | 166 | 105, 626 | 43.09 | 5.67 | 77.31 | 75.53 | 0.104 |
| `th22m_1` | committed | 18.14 | slow | 1129 | 252 | 148, 1012 | 34.68 | 4.47 | 428.67 | 216.06 | 0.098 |
| `th22m_1_w0p50` | header width 0.50 um | 16.33 | typ | 695 | 187 | 105, 613 | 41.63 | 4.83 | 66.10 | 71.02 | 0.176 |
| `th22m_1_w0p50` | header width 0.50 um | 16.33 | slow | 1115 | 287 | 146, 985 | 33.32 | 3.79 | 305.80 | 214.62 | 0.169 |

Chosen: `th23m_1_w0p50`. Least standby: `th23m_1_w0p50`.
- `th23m_1_l0p50` takes no part: wake peak 0.442 VDD at typ_1p20V_25C, 0.404 VDD at slow_1p08V_125C, over 0.3 VDD.
- `th23m_1_st2` takes no part: wake peak 0.304 VDD at typ_1p20V_25C, over 0.3 VDD.
- `th23m_1_hv` takes no part: wake peak 0.993 VDD at typ_1p20V_25C, 0.983 VDD at slow_1p08V_125C, over 0.3 VDD.
