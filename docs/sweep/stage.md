<!-- written by make sweep (python3 -m thstudy.sweep) -->

Output-stage points at the chosen header `th23m_1_w0p50`; the choice is over every sg13_lv_pmos point of both rounds.

| Point | Design | Devices | Area (um2) | Corner | Rise (ps) | Fall (ps) | SLEEP to X fall, rise (ps) | Energy (fJ) | SLEEP part (fJ) | Asleep (pA) | Awake (pA) | Wake peak (VDD) | Entry peak (VDD) | Chain peak (VDD) | Flips | X max_capacitance (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `th23m_1_w0p50` | header width 0.50 um | 17 | 29.03 | typ | 708 | 312 | 105, 619 | 55.86 | 5.58 | 97.45 | 106.42 | 0.214 | 0.027 | 0.272 | 0 |  |
| `th23m_1_w0p50` | header width 0.50 um | 17 | 29.03 | slow | 1146 | 487 | 147, 999 | 44.80 | 4.40 | 315.84 | 255.61 | 0.205 | 0.038 | 0.256 | 0 | 0.0530 |
| `th23m_1_w0p50_o0p50` | header width 0.50 um, output pull-up 0.50 um | 17 | 29.03 | typ | 511 | 320 | 106, 418 | 55.02 | 5.75 | 109.05 | 113.91 | 0.345 | 0.028 | 0.410 | 0 |  |
| `th23m_1_w0p50_o0p50` | header width 0.50 um, output pull-up 0.50 um | 17 | 29.03 | slow | 807 | 500 | 148, 655 | 44.02 | 4.53 | 397.62 | 358.64 | 0.344 | 0.039 | 0.401 | 0 | 0.0834 |
| `th23m_1_w0p50_o0p80` | header width 0.50 um, output pull-up 0.80 um | 17 | 29.03 | typ | 373 | 327 | 106, 275 |  |  | 124.78 | 123.34 | 0.602 | 0.027 | 0.668 | 0 |  |
| `th23m_1_w0p50_o0p80` | header width 0.50 um, output pull-up 0.80 um | 17 | 29.03 | slow | 584 | 510 | 148, 422 |  |  | 521.94 | 519.54 | 0.603 | 0.039 | 0.661 | 0 |  |
| `th23m_1_w0p50_o0p50_late` | header width 0.50 um, output pull-up 0.50 um, woken late | 25 | 38.10 | typ | 763 | 360 | 107, 855 | 73.47 | 7.81 | 99.61 | 165.54 | 0.029 | 0.019 | 0.106 | 0 |  |
| `th23m_1_w0p50_o0p50_late` | header width 0.50 um, output pull-up 0.50 um, woken late | 25 | 38.10 | slow | 1208 | 563 | 151, 1356 | 59.04 | 6.15 | 453.15 | 447.85 | 0.029 | 0.028 | 0.108 | 0 | 0.0547 |
| `th23m_1_w0p50_o0p80_late` | header width 0.50 um, output pull-up 0.80 um, woken late | 25 | 38.10 | typ | 529 | 354 | 110, 639 | 72.06 | 8.64 | 102.25 | 185.95 | 0.025 | 0.022 | 0.106 | 0 |  |
| `th23m_1_w0p50_o0p80_late` | header width 0.50 um, output pull-up 0.80 um, woken late | 25 | 38.10 | slow | 828 | 554 | 155, 1006 | 57.94 | 6.80 | 565.34 | 573.67 | 0.024 | 0.031 | 0.108 | 0 | 0.0891 |
| `th23m_1_st2_o0p50_late` | 2 headers in series, output pull-up 0.50 um, woken late | 26 | 36.29 | typ | 735 | 374 | 107, 833 | 70.63 | 8.96 | 85.42 | 180.50 | 0.026 | 0.023 | 0.106 | 0 |  |
| `th23m_1_st2_o0p50_late` | 2 headers in series, output pull-up 0.50 um, woken late | 26 | 36.29 | slow | 1162 | 585 | 150, 1320 | 56.78 | 7.09 | 423.46 | 452.63 | 0.026 | 0.032 | 0.108 | 0 | 0.0549 |
| `th23m_1_st2_o0p80_late` | 2 headers in series, output pull-up 0.80 um, woken late | 26 | 38.10 | typ | 529 | 395 | 110, 636 | 72.60 | 9.68 | 88.06 | 200.92 | 0.028 | 0.028 | 0.106 | 0 |  |
| `th23m_1_st2_o0p80_late` | 2 headers in series, output pull-up 0.80 um, woken late | 26 | 38.10 | slow | 828 | 617 | 155, 1002 | 58.40 | 7.66 | 535.65 | 578.46 | 0.027 | 0.039 | 0.108 | 0 | 0.0887 |
| `th23m_1_hv_o0p50_late` | sg13_hv_pmos header, L 0.40 um, output pull-up 0.50 um, woken late | 26 | 47.17 | typ | 666 | 782 | 107, 794 | 66.37 | 8.87 | 76.48 | 159.60 | 0.817 | 0.020 | 0.589 | 0 |  |
| `th23m_1_hv_o0p50_late` | sg13_hv_pmos header, L 0.40 um, output pull-up 0.50 um, woken late | 26 | 47.17 | slow | 1046 | 1310 | 150, 1258 | 53.28 | 7.02 | 279.53 | 445.94 | 0.581 | 0.029 | 0.377 | 0 |  |
| `th23m_1_hv_o0p80_late` | sg13_hv_pmos header, L 0.40 um, output pull-up 0.80 um, woken late | 26 | 47.17 | typ | 479 | 841 | 109, 593 | 68.38 | 10.08 | 79.12 | 180.02 | 0.883 | 0.027 | 0.689 | 0 |  |
| `th23m_1_hv_o0p80_late` | sg13_hv_pmos header, L 0.40 um, output pull-up 0.80 um, woken late | 26 | 47.17 | slow | 743 | 1409 | 155, 931 | 54.93 | 7.98 | 391.72 | 571.77 | 0.692 | 0.037 | 0.484 | 0 |  |

Chosen: `th23m_1_w0p50`. Least standby: `th23m_1_w0p50`.
- `th23m_1_w0p32` takes no part: chain peak 0.344 VDD at typ_1p20V_25C, chain peak 0.354 VDD at slow_1p08V_125C, over 0.3 VDD or a flip.
- `th23m_1_w0p40` takes no part: chain peak 0.305 VDD at typ_1p20V_25C, over 0.3 VDD or a flip.
- `th23m_1_l0p25` takes no part: chain peak 0.306 VDD at typ_1p20V_25C, over 0.3 VDD or a flip.
- `th23m_1_l0p50` takes no part: wake peak 0.442 VDD at typ_1p20V_25C, wake peak 0.404 VDD at slow_1p08V_125C, chain peak 0.512 VDD at typ_1p20V_25C, chain peak 0.478 VDD at slow_1p08V_125C, over 0.3 VDD or a flip.
- `th23m_1_st2` takes no part: wake peak 0.304 VDD at typ_1p20V_25C, chain peak 0.371 VDD at typ_1p20V_25C, chain peak 0.353 VDD at slow_1p08V_125C, over 0.3 VDD or a flip.
- `th23m_1_w0p50_o0p50` takes no part: wake peak 0.345 VDD at typ_1p20V_25C, wake peak 0.344 VDD at slow_1p08V_125C, chain peak 0.410 VDD at typ_1p20V_25C, chain peak 0.401 VDD at slow_1p08V_125C, over 0.3 VDD or a flip.
- `th23m_1_w0p50_o0p80` takes no part: wake peak 0.602 VDD at typ_1p20V_25C, wake peak 0.603 VDD at slow_1p08V_125C, chain peak 0.668 VDD at typ_1p20V_25C, chain peak 0.661 VDD at slow_1p08V_125C, over 0.3 VDD or a flip.
