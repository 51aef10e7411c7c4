# Out-of-band IIP3 sweep

Made by make iip3sweep on 2026-12-20 from commit 18a5db9:
signoff sim runs/iip3_sweep.toml iip3_sweep --corner tt -j 5, then /usr/bin/python3 -m vitra.iip3_sweep.
The table and the lines below are those runs' own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Out-of-band IIP3 from each blocker level, tones at fLO+12 and fLO+22 MHz, typical | at least -18 | -15.09 | dBm | tt blocker_dbm=-40 | -15.09 | -0.41 | met on the schematic (stretch) |

iip3_sweep: reading 5 runs in build/iip3sweep
| Blocker (dBm) | In-band gain (dB) | Product, input-referred (dBm) | IIP3 (dBm) |
|---|---|---|---|
| -40.0 | 32.84 | -89.82 | -15.09 |
| -35.0 | 32.82 | -85.88 | -9.56 |
| -30.0 | 32.70 | -82.37 | -3.81 |
| -25.0 | 32.57 | -74.18 | -0.41 |
| -20.0 | 29.35 | -48.52 | -5.74 |

slope_db_per_db = 1.886
iip3_fitted_dbm = 22.09
iip3_slope3_dbm = -6.92

```
iip3_sweep tt blocker_dbm=-40: blocker_dbm=-40, gain_db=32.84, product_dbm=-89.82, iip3_dbm=-15.09
iip3_sweep tt blocker_dbm=-35: blocker_dbm=-35, gain_db=32.82, product_dbm=-85.88, iip3_dbm=-9.56
iip3_sweep tt blocker_dbm=-30: blocker_dbm=-30, gain_db=32.7, product_dbm=-82.37, iip3_dbm=-3.81
iip3_sweep tt blocker_dbm=-25: blocker_dbm=-25, gain_db=32.57, product_dbm=-74.18, iip3_dbm=-0.41
iip3_sweep tt blocker_dbm=-20: blocker_dbm=-20, gain_db=29.35, product_dbm=-48.52, iip3_dbm=-5.74
row oob_iip3_sweep, met on the schematic: -15.09 dBm (at least -18) at tt blocker_dbm=-40; 5 values from -15.09 to -0.41
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 1 more; runs in build/iip3sweep/spec
```
