# Full calibration on transistors

Made by make fullcal on 2026-12-22 from commit a513924:
signoff sim runs/fullcal.toml fullcal --corner tt --samples 2 -j 2.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual differential offset after a full calibration on transistors, fLO 433 MHz, two mismatch samples | at most 8 | 2.7009 | mV | tt sample 1 | 2.1808 | 2.7009 | met on the schematic |
| EN to READY of a full calibration on transistors, fLO 433 MHz | at most 2000 | 1406 | ns | tt sample 2 | 1406 | 1406 | met on the schematic |

```
fullcal tt mismatch: code_i=31..32(sigma 0.707), code_q=29, first_strobe_ns=593.19..593.19(sigma 0.00198), ready_ns=1406..1406(sigma 0.0017), residual_i_mv=-2.1808..2.7009(sigma 3.45), residual_q_mv=1.17..2.072(sigma 0.638), residual_mv=2.1808..2.7009(sigma 0.368)
row full_calibration_residual, met on the schematic: 2.7009 mV (at most 8) at tt sample 1; 2 values from 2.1808 to 2.7009
row full_calibration_ready, met on the schematic: 1406.034 ns (at most 2000) at tt sample 2; 2 values from 1406 to 1406
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 4 more; runs in build/fullcal/spec
```
