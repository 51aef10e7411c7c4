# Full calibration on transistors

Made by make fullcal on 2026-12-21 from commit 8cf789a:
signoff sim runs/fullcal.toml fullcal --corner tt --samples 2 -j 2.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual differential offset after a full calibration on transistors, fLO 433 MHz, two mismatch samples | at most 8 | 2.2864 | mV | tt sample 2 | 2.0176 | 2.2864 | met on the schematic |
| EN to READY of a full calibration on transistors, fLO 433 MHz | at most 2000 | 1406.1 | ns | tt sample 1 | 1406 | 1406.1 | met on the schematic |

```
fullcal tt mismatch: code_i=31..32(sigma 0.707), code_q=28..35(sigma 4.95), first_strobe_ns=593.19..593.2(sigma 0.00658), ready_ns=1406..1406.1(sigma 0.0251), residual_i_mv=-1.146..2.2864(sigma 2.43), residual_q_mv=0.2408..2.0176(sigma 1.26), residual_mv=2.0176..2.2864(sigma 0.19)
row full_calibration_residual, met on the schematic: 2.2864 mV (at most 8) at tt sample 2; 2 values from 2.0176 to 2.2864
row full_calibration_ready, met on the schematic: 1406.052 ns (at most 2000) at tt sample 1; 2 values from 1406 to 1406.1
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 4 more; runs in build/fullcal/spec
```
