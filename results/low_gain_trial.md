# Low-gain trial on the schematic at slow_hot

Written by `make trial`, which runs `signoff sim signoff/hasp-lna.toml BENCH --corner slow_hot --schematic` for each bench below and keeps the line it printed.

```
noise_low slow_hot: nf_db=6.4272
sp_low slow_hot: supply_ma=6.549, mid_v=0.37728, drain_v=1.0549, steer_v=0.98271, s21_db=2.2726, s11_db=-15.709, s12_db=-51.479, mu_min=1.0424, mu_min_ghz=0.01, mu_rf_min=1.1235, mu_rf_ghz=1, s21_high_db=14.29, step_db=12.017
noise slow_hot: nf_db=2.2978
sp slow_hot: supply_ma=6.5461, gate_v=0.68208, mid_v=0.37651, drain_v=0.98573, s21_db=14.29, s11_db=-20.605, s12_db=-37.911, mu_min=1.0424, mu_min_ghz=0.01, mu_rf_min=1.1229, mu_rf_ghz=1
```
