# Full calibration on transistors

Made by make fullcal on 2026-12-20 from commit 5cd29a0:
signoff sim runs/fullcal.toml fullcal --corner tt --samples 2 -j 2.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual differential offset after a full calibration on transistors, fLO 433 MHz, two mismatch samples | at most 8 |  | mV |  |  |  | not measured |
| EN to READY of a full calibration on transistors, fLO 433 MHz | at most 2000 |  | ns |  |  |  | not measured |

```
fullcal tt mismatch: 2 of 2 runs failed: ngspice had not finished after 120 minutes (patience = 3 triples every time-out); see build/fullcal/spec/fullcal/tt_sample_1/run.log
row full_calibration_residual, not measured: 2 of 2 runs gave no value: at tt sample 1, ngspice had not finished after 120 minutes (patience = 3 triples every time-out); see build/fullcal/spec/fullcal/tt_sample_1/run.log
row full_calibration_ready, not measured: 2 of 2 runs gave no value: at tt sample 1, ngspice had not finished after 120 minutes (patience = 3 triples every time-out); see build/fullcal/spec/fullcal/tt_sample_1/run.log
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 4 more; runs in build/fullcal/spec
```
