IIP3 and compression of hasp-lna
================================

Written by ``tools/iip3.py`` (``make iip3``), which runs ``benches/iip3_tones.sp`` through ``signoff sim`` on the whole circuit in its package, with lna_core and rf_detector extracted from their layouts (capacitance only) and the other cells as schematics, in normal mode with rf_out loaded by 50 ohm. Two tones at 2.43 and 2.45 GHz of equal available power sweep -45 to -28 dBm a tone, and the products at 2.41 and 2.47 GHz are read from the Fourier components of rf_out over the last 50 ns. A level is kept only where the IM3 slope to each neighbouring level is 3 within 0.3, and IIP3 is the mean input intercept of the kept levels. One tone at 2.43 GHz sweeps -40 to -11 dBm for the input 1 dB compression point, against the gain of the weakest tone. The model's figures come from the model bench (``signoff sim signoff/hasp-lna.toml model``) at the same corner.

| corner | transistor IIP3 (dBm) | levels kept | model IIP3 (dBm) | model less transistors (dB) | transistor input P1dB (dBm) | model input P1dB (dBm) | small-signal gain (dB) |
|---|---|---|---|---|---|---|---|
| typ, tt, 1.2 V, 27 C, passives typical | not read | 0 of 7 | -1.57 | not read | -16.48 | -17.03 | 16.01 |
| fast_cold, ff, 1.32 V, -40 C, res bcs, cap bcs | not read | 0 of 7 | -1.57 | not read | -17.17 | -17.53 | 16.74 |

Each level's figures are in ``results/iip3.csv``.

The transistor IIP3 was not read where no level kept an IM3 slope of 3 within 0.3: no two-tone level at typ has an IM3 slope of 3 within 0.3 (slopes -0.69 to 3.97); no two-tone level at fast_cold has an IM3 slope of 3 within 0.3 (slopes 0.83 to 4.90). The intercept of each level is in the table file.
