<!-- written by make sweep (python3 -m thstudy.sweep) -->

Header points, with th22m_1 at the chosen points of both rounds.

| Point | Design | Devices | Area (um2) | Corner | Rise (ps) | Fall (ps) | SLEEP to X fall, rise (ps) | Energy (fJ) | SLEEP part (fJ) | Asleep (pA) | Awake (pA) | Wake peak (VDD) | Entry peak (VDD) | Chain peak (VDD) | Flips | X max_capacitance (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `th23m_1` | committed | 17 | 29.03 | typ | 725 | 289 | 105, 630 | 57.72 | 6.07 | 108.66 | 110.93 | 0.144 | 0.029 | 0.193 | 0 |  |
| `th23m_1` | committed | 17 | 29.03 | slow | 1177 | 450 | 148, 1020 | 46.52 | 4.79 | 438.71 | 257.05 | 0.131 | 0.041 | 0.182 | 0 | 0.0530 |
| `th23m_1_w0p32` | header width 0.32 um | 17 | 29.03 | typ | 689 | 336 | 105, 613 | 53.46 | 5.51 | 88.57 | 103.69 | 0.281 | 0.027 | 0.344 | 0 |  |
| `th23m_1_w0p32` | header width 0.32 um | 17 | 29.03 | slow | 1110 | 529 | 148, 986 | 42.66 | 4.35 | 234.92 | 254.75 | 0.295 | 0.039 | 0.354 | 0 | 0.0530 |
| `th23m_1_w0p40` | header width 0.40 um | 17 | 29.03 | typ | 692 | 317 | 105, 611 | 53.21 | 5.18 | 92.91 | 104.91 | 0.243 | 0.024 | 0.305 | 0 |  |
| `th23m_1_w0p40` | header width 0.40 um | 17 | 29.03 | slow | 1116 | 496 | 146, 984 | 42.52 | 4.08 | 271.94 | 255.13 | 0.242 | 0.035 | 0.298 | 0 | 0.0531 |
| `th23m_1_w0p50` | header width 0.50 um | 17 | 29.03 | typ | 708 | 312 | 105, 619 | 55.86 | 5.58 | 97.45 | 106.42 | 0.214 | 0.027 | 0.272 | 0 |  |
| `th23m_1_w0p50` | header width 0.50 um | 17 | 29.03 | slow | 1146 | 487 | 147, 999 | 44.80 | 4.40 | 315.84 | 255.61 | 0.205 | 0.038 | 0.256 | 0 | 0.0530 |
| `th23m_1_w0p80` | header width 0.80 um | 17 | 29.03 | typ | 725 | 289 | 105, 630 | 57.72 | 6.07 | 108.66 | 110.93 | 0.144 | 0.029 | 0.193 | 0 |  |
| `th23m_1_w0p80` | header width 0.80 um | 17 | 29.03 | slow | 1177 | 450 | 148, 1020 | 46.52 | 4.79 | 438.71 | 257.05 | 0.131 | 0.041 | 0.182 | 0 | 0.0530 |
| `th23m_1_w1p20` | header width 1.20 um | 18 | 29.03 | typ | 747 | 290 | 104, 626 | 59.61 | 5.66 | 128.67 | 115.37 | 0.137 | 0.024 | 0.184 | 0 |  |
| `th23m_1_w1p20` | header width 1.20 um | 18 | 29.03 | slow | 1218 | 451 | 146, 1015 | 48.23 | 4.46 | 588.76 | 258.48 | 0.135 | 0.034 | 0.185 | 0 | 0.0531 |
| `th23m_1_w1p60` | header width 1.60 um | 18 | 29.03 | typ | 762 | 285 | 105, 641 | 63.58 | 6.52 | 143.10 | 121.38 | 0.103 | 0.029 | 0.143 | 0 |  |
| `th23m_1_w1p60` | header width 1.60 um | 18 | 29.03 | slow | 1248 | 444 | 148, 1043 | 51.65 | 5.15 | 750.34 | 260.40 | 0.098 | 0.041 | 0.142 | 0 | 0.0529 |
| `th23m_1_l0p25` | header length 0.25 um | 17 | 29.03 | typ | 713 | 350 | 105, 619 | 57.63 | 6.17 | 81.06 | 117.80 | 0.245 | 0.030 | 0.306 | 0 |  |
| `th23m_1_l0p25` | header length 0.25 um | 17 | 29.03 | slow | 1158 | 541 | 148, 1001 | 46.48 | 4.88 | 362.08 | 259.05 | 0.211 | 0.042 | 0.273 | 0 | 0.0529 |
| `th23m_1_l0p50` | header length 0.50 um | 17 | 29.03 | typ | 698 | 443 | 105, 608 |  |  | 77.35 | 132.41 | 0.442 | 0.032 | 0.512 | 0 |  |
| `th23m_1_l0p50` | header length 0.50 um | 17 | 29.03 | slow | 1127 | 685 | 148, 979 | 47.25 | 5.44 | 303.72 | 263.57 | 0.404 | 0.044 | 0.478 | 0 |  |
| `th23m_1_st2` | 2 headers in series | 18 | 29.03 | typ | 703 | 353 | 105, 611 | 56.26 | 6.05 | 83.25 | 121.38 | 0.304 | 0.027 | 0.371 | 0 |  |
| `th23m_1_st2` | 2 headers in series | 18 | 29.03 | slow | 1136 | 551 | 147, 983 | 45.16 | 4.80 | 286.15 | 260.40 | 0.293 | 0.038 | 0.353 | 0 | 0.0530 |
| `th23m_1_hv` | sg13_hv_pmos header, L 0.40 um | 18 | 38.10 | typ | 647 | 727 | 104, 576 |  |  | 74.32 | 100.48 | 0.993 | 0.022 | 1.003 | 0 |  |
| `th23m_1_hv` | sg13_hv_pmos header, L 0.40 um | 18 | 38.10 | slow | 1036 | 1216 | 145, 920 |  |  | 142.22 | 253.71 | 0.983 | 0.032 | 0.973 | 0 |  |
| `th22m_1` | committed | 11 | 18.14 | typ | 701 | 166 | 105, 626 | 43.09 | 5.67 | 77.31 | 75.53 | 0.104 | 0.028 | 0.121 | 0 |  |
| `th22m_1` | committed | 11 | 18.14 | slow | 1129 | 252 | 148, 1012 | 34.68 | 4.47 | 428.67 | 216.06 | 0.098 | 0.040 | 0.123 | 0 | 0.0531 |
| `th22m_1_w0p50` | header width 0.50 um | 11 | 16.33 | typ | 695 | 187 | 105, 613 | 41.63 | 4.83 | 66.10 | 71.02 | 0.176 | 0.022 | 0.196 | 0 |  |
| `th22m_1_w0p50` | header width 0.50 um | 11 | 16.33 | slow | 1115 | 287 | 146, 985 | 33.32 | 3.79 | 305.80 | 214.62 | 0.169 | 0.031 | 0.195 | 0 | 0.0530 |

Chosen: `th23m_1_w0p50`. Least standby: `th23m_1_w0p50`.
- `th23m_1_w0p32` takes no part: chain peak 0.344 VDD at typ_1p20V_25C, chain peak 0.354 VDD at slow_1p08V_125C, over 0.3 VDD or a flip.
- `th23m_1_w0p40` takes no part: chain peak 0.305 VDD at typ_1p20V_25C, over 0.3 VDD or a flip.
- `th23m_1_l0p25` takes no part: chain peak 0.306 VDD at typ_1p20V_25C, over 0.3 VDD or a flip.
- `th23m_1_l0p50` takes no part: wake peak 0.442 VDD at typ_1p20V_25C, wake peak 0.404 VDD at slow_1p08V_125C, chain peak 0.512 VDD at typ_1p20V_25C, chain peak 0.478 VDD at slow_1p08V_125C, over 0.3 VDD or a flip.
- `th23m_1_st2` takes no part: wake peak 0.304 VDD at typ_1p20V_25C, chain peak 0.371 VDD at typ_1p20V_25C, chain peak 0.353 VDD at slow_1p08V_125C, over 0.3 VDD or a flip.
