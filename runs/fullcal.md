# Full calibration on transistors

Made by make fullcal on 2026-12-21 from commit 1166ab9:
signoff sim runs/fullcal.toml fullcal --corner tt --samples 2 -j 2.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual differential offset after a full calibration on transistors, fLO 433 MHz, two mismatch samples | at most 8 | 2.6956 | mV | tt sample 1 | 2.1815 | 2.6956 | met on the schematic |
| EN to READY of a full calibration on transistors, fLO 433 MHz | at most 2000 | 1406 | ns | tt sample 2 | 1406 | 1406 | met on the schematic |

```
fullcal tt mismatch: code_i=31..32(sigma 0.707), code_q=29, first_strobe_ns=593.19..593.2(sigma 0.01), ready_ns=1406..1406(sigma 0.00714), residual_i_mv=-2.1815..2.6956(sigma 3.45), residual_q_mv=1.1739..2.0804(sigma 0.641), residual_mv=2.1815..2.6956(sigma 0.364)
row full_calibration_residual, met on the schematic: 2.6956 mV (at most 8) at tt sample 1; 2 values from 2.1815 to 2.6956
row full_calibration_ready, met on the schematic: 1406.042 ns (at most 2000) at tt sample 2; 2 values from 1406 to 1406
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 4 more; runs in build/fullcal/spec
```
