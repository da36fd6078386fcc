IIP3 and compression of hasp-lna
================================

Written by ``tools/iip3.py`` (``make iip3``), which runs ``benches/iip3_tones.sp`` through ``signoff sim`` on the whole circuit in its package, with lna_core and rf_detector extracted from their layouts (capacitance only) and the other cells as schematics, with rf_out loaded by 50 ohm, in receive (gs_en low) and in low gain (gs_en high). Two tones at 2.43 and 2.45 GHz of equal available power sweep -45 to -28 dBm a tone in receive and -33 to -16 dBm in low gain, and the products at 2.41 and 2.47 GHz are read from the Fourier components of rf_out over the last 50 ns. A level is kept only where the IM3 slope to each neighbouring level is 3 within 0.3, and IIP3 is the mean input intercept of the kept levels. One tone at 2.43 GHz sweeps -40 to -11 dBm in receive and -30 to -5 dBm in low gain for the input 1 dB compression point, against the gain of the weakest tone. The model's figures come from the model bench (``signoff sim signoff/hasp-lna.toml model``) at the same corner.

| gain | corner | transistor IIP3 (dBm) | levels kept | model IIP3 (dBm) | model less transistors (dB) | transistor input P1dB (dBm) | model input P1dB (dBm) | small-signal gain (dB) |
|---|---|---|---|---|---|---|---|---|
| receive | typ, tt, 1.2 V, 27 C, passives typical | not read | 0 of 7 | -2.11 | not read | -16.23 | -16.70 | 15.72 |
| receive | fast_cold, ff, 1.32 V, -40 C, res bcs, cap bcs | not read | 0 of 7 | -2.76 | not read | -17.05 | -17.27 | 16.46 |
| low | typ, tt, 1.2 V, 27 C, passives typical | 1.28 | 7 of 7 | 14.42 | +13.13 | -8.62 | -9.02 | 3.61 |
| low | slow_hot, ss, 1.08 V, 125 C, res wcs, cap wcs | -0.57 | 7 of 7 | 0.03 | +0.60 | -10.44 | -10.46 | 2.35 |
| low | fast_cold, ff, 1.32 V, -40 C, res bcs, cap bcs | 1.18 | 7 of 7 | 4.49 | +3.31 | -8.31 | -8.39 | 4.37 |
| low | slow_cold, ss, 1.08 V, -40 C, res wcs, cap wcs | 0.29 | 4 of 7 | 5.62 | +5.33 | -8.93 | -8.35 | 1.57 |

Each level's figures are in ``results/iip3.csv``.

The transistor IIP3 was not read where no level kept an IM3 slope of 3 within 0.3: no two-tone level in receive gain at typ has an IM3 slope of 3 within 0.3 (slopes -0.81 to 4.01); no two-tone level in receive gain at fast_cold has an IM3 slope of 3 within 0.3 (slopes 0.07 to 4.67). The intercept of each level is in the table file.
