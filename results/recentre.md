<!-- written by tools/recentre.py (make recentre) -->

# Input match re-centred on the extracted core

The sweep runs the sp and noise benches on the extracted lna_core, with its fingers merged, at typ, slow_hot, fast_cold, slow_cold for each Lg, Ls and Cext of the grid (64 points, 512 ngspice runs). Lg and Ls are the lumped coils of the analog top, and Cext is the square cmim from the M1 gate to its source, given by its side. Cext is changed on its device line of the extracted netlist only, so its plates' wiring stays as drawn. A point meets the targets when its worst S21 is at least 12.5 dB, its NF is at most 2.0 dB at typ and 2.7 dB at every corner, and its worst S11 in band is at most -12.0 dB. Of the points that also keep 1 dB in hand on S11 and S21, the one with the lowest NF at typ is chosen.

Chosen: Lg 6.5 nH, Ls 0.15 nH and Cext 15 um square.

Worst over the four corners, best points first:

| Lg (nH) | Ls (nH) | Cext (um) | S11 (dB) | S21 (dB) | S12 (dB) | NF typ (dB) | NF (dB) | least mu | least margin (dB) | guarded |
|---|---|---|---|---|---|---|---|---|---|---|
| 6.5 | 0.15 | 15 | -13.16 | 14.18 | -36.89 | 1.74 | 2.33 | 1.042 | 0.26 | yes |
| 6 | 0.2 | 16 | -13.07 | 13.60 | -37.24 | 1.75 | 2.36 | 1.042 | 0.25 | yes |
| 6.5 | 0.2 | 15 | -14.04 | 13.98 | -36.88 | 1.75 | 2.34 | 1.042 | 0.25 | yes |
| 7 | 0.15 | 14 | -13.83 | 14.57 | -36.52 | 1.76 | 2.33 | 1.042 | 0.24 | yes |
| 6.5 | 0.25 | 15 | -14.32 | 13.77 | -36.87 | 1.76 | 2.35 | 1.042 | 0.24 | yes |
| 7 | 0.2 | 14 | -14.91 | 14.36 | -36.52 | 1.77 | 2.34 | 1.042 | 0.23 | yes |
| 7.5 | 0.1 | 13 | -13.41 | 15.19 | -36.13 | 1.78 | 2.33 | 1.042 | 0.22 | yes |
| 7 | 0.25 | 14 | -15.22 | 14.15 | -36.51 | 1.78 | 2.35 | 1.042 | 0.22 | yes |
| 7.5 | 0.15 | 13 | -14.50 | 14.97 | -36.14 | 1.78 | 2.34 | 1.042 | 0.22 | yes |
| 7.5 | 0.2 | 13 | -15.69 | 14.75 | -36.15 | 1.79 | 2.35 | 1.042 | 0.21 | yes |
| 7.5 | 0.25 | 13 | -16.05 | 14.54 | -36.16 | 1.80 | 2.36 | 1.042 | 0.20 | yes |
| 7 | 0.25 | 15 | -13.82 | 13.64 | -36.89 | 1.82 | 2.44 | 1.042 | 0.18 | yes |
| 7.5 | 0.2 | 14 | -13.34 | 14.22 | -36.56 | 1.83 | 2.42 | 1.042 | 0.17 | yes |
| 7.5 | 0.25 | 14 | -14.23 | 14.02 | -36.54 | 1.84 | 2.43 | 1.042 | 0.16 | yes |
| 6 | 0.1 | 13 | -8.10 | 15.28 | -36.27 | 1.66 | 2.18 | 1.042 | -3.90 | no |
