# Full calibration on transistors

Made by make fullcal on 2026-12-22 from commit 0bf4a05:
signoff sim runs/fullcal.toml fullcal --corner tt --samples 2 -j 2.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual differential offset after a full calibration on transistors, fLO 433 MHz, two mismatch samples | at most 8 | 3.2494 | mV | tt sample 2 | 2.6829 | 3.2494 | met on the schematic |
| EN to READY of a full calibration on transistors, fLO 433 MHz | at most 2000 | 1406 | ns | tt sample 1 | 1406 | 1406 | met on the schematic |

```
fullcal tt mismatch: code_i=32, code_q=29..32(sigma 2.12), first_strobe_ns=593.17..593.2(sigma 0.0197), ready_ns=1406..1406(sigma 0.00361), residual_i_mv=2.6829..2.7713(sigma 0.0625), residual_q_mv=2.3176..3.2494(sigma 0.659), residual_mv=2.6829..3.2494(sigma 0.401)
row full_calibration_residual, met on the schematic: 3.2494 mV (at most 8) at tt sample 2; 2 values from 2.6829 to 3.2494
row full_calibration_ready, met on the schematic: 1406.038 ns (at most 2000) at tt sample 1; 2 values from 1406 to 1406
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 4 more; runs in build/fullcal/spec
```
