# Crossed corners

Made by make crossed on 2026-12-22 from commit a513924:
signoff sim runs/crossed.toml rx960 loops dacstep comparator startup startup_dc startup_499 startup_960 --corner ss_hot,ff_cold,ff_low_hot,ss_fast_passives,ff_slow_passives -j 5.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential baseband gain, RF at fLO+4 MHz, fLO 960 MHz | at least 20 | 29.281 | dB | ss_hot | 29.281 | 31.97 | met on the schematic |
| S11 at 960 MHz | at most -6 | -7.5137 | dB | ss_hot | -15.003 | -7.5137 | met on the schematic |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 960 MHz | at least 15 | 19.198 | dB | ff_low_hot | 19.198 | 24.127 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz | at most 400 | 670.43 | ns | ss_hot | 226 | 670.43 | missed on the schematic |
| Supply current at typical, 1.2 V, 27 C, fLO 960 MHz | at most 6 | 6.0377 | mA | ff_cold | 3.8719 | 6.0377 | missed on the schematic |
| StrongARM comparator input offset, sigma over fixed-seed mismatch | at most 2.5 | 2.2183 | mV | ss_hot, sigma of 30 samples | 1.0208 | 2.2183 | met on the schematic |
| Phase margin of the Gm inverter's feedback loop | at least 45 | 59.14 | deg | ff_cold | 59.14 | 62.54 | met on the schematic |
| Phase margin of the baseband buffer's differential loop | at least 45 | 70.9 | deg | ss_hot | 70.9 | 70.9 | met on the schematic |
| Phase margin of the baseband buffer's common-mode loop | at least 45 | 65.6 | deg | ss_hot | 65.6 | 69.97 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz, source DC-coupled | at most 400 | 670.45 | ns | ss_hot | 226.02 | 670.45 | missed on the schematic |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source DC-coupled | at most 1 | 0.4067 | % | ff_slow_passives | 0.2568 | 0.4067 | met on the schematic |
| DAC step at the buffer output fully settled over the step 74 ns after the code change, mute switch closed and LO held as in the search | at least 0.9, at most 1.1 | 0.99298 |  | ff_low_hot | 0.99298 | 1.0055 | met on the schematic |
| Settled DAC step with the mute switch open over the step with it closed, LO held | at least 0.95, at most 1.05 | 0.99965 |  | ff_low_hot | 0.99965 | 1 | met on the schematic |
| Settled DAC step at the buffer output, mute switch open, LO held, within 0.8 to 1.2 of 3.35 mV | at least 2.68, at most 4.02 | 3.98 | mV | ff_cold | 2.8159 | 3.98 | met on the schematic |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source behind 100 pF | at most 1 | 0.4075 | % | ff_slow_passives | 0.2722 | 0.4075 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 499 MHz, DIVSEL low, source behind 100 pF | at most 400 | 672.33 | ns | ss_hot | 196.63 | 672.33 | missed on the schematic |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 499 MHz, DIVSEL low, source behind 100 pF | at most 1 | 0.4111 | % | ff_slow_passives | 0.2379 | 0.4111 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 960 MHz, DIVSEL high, source behind 100 pF | at most 400 | 556.84 | ns | ss_hot | 204.24 | 556.84 | missed on the schematic |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 960 MHz, DIVSEL high, source behind 100 pF | at most 1 | 0.4078 | % | ff_slow_passives | 0.2888 | 0.4078 | met on the schematic |

```
rx960 ss_hot: idd=-0.0038719, idd_ma=3.8719, gain_db=29.281, gain_i_db=29.366, gain_q_db=29.281, quadrature_deg=89.266, gain_imbalance_db=0.0847, phase_imbalance_deg=0.7335, rejection_db=24.127, s11_db=-7.5137, width_ps=196.57, overlap_ps=0
rx960 ff_cold: idd=-0.0060377, idd_ma=6.0377, gain_db=31.97, gain_i_db=31.97, gain_q_db=32.035, quadrature_deg=90.257, gain_imbalance_db=0.0649, phase_imbalance_deg=0.2565, rejection_db=19.364, s11_db=-15.003, width_ps=221.25, overlap_ps=0
rx960 ff_low_hot: idd=-0.0052323, idd_ma=5.2323, gain_db=30.108, gain_i_db=30.15, gain_q_db=30.108, quadrature_deg=88.533, gain_imbalance_db=0.0415, phase_imbalance_deg=1.4666, rejection_db=19.198, s11_db=-12.017, width_ps=234.47, overlap_ps=0
rx960 ss_fast_passives: idd=-0.0039981, idd_ma=3.9981, gain_db=30.055, gain_i_db=30.055, gain_q_db=30.12, quadrature_deg=90.603, gain_imbalance_db=0.0655, phase_imbalance_deg=0.6027, rejection_db=19.315, s11_db=-10.59, width_ps=232.48, overlap_ps=6.9801
rx960 ff_slow_passives: idd=-0.0058651, idd_ma=5.8651, gain_db=31.36, gain_i_db=31.36, gain_q_db=31.366, quadrature_deg=89.499, gain_imbalance_db=0.0061, phase_imbalance_deg=0.5012, rejection_db=23.984, s11_db=-11.029, width_ps=206.17, overlap_ps=0
startup ss_hot: ready_ns=1404.2, vbn_ns=221.98, vbn_release_pct=0.1877, vbn_remaining_pct=-0.0001, vdac_ns=27.3, vdac_release_pct=-0.0337, vdac_remaining_pct=-0, cm_i_ns=670.43, cm_i_release_pct=0.2697, cm_i_remaining_pct=-0.0012, cm_q_ns=670.43, cm_q_release_pct=0.2775, cm_q_remaining_pct=-0.0004, settle_ns=670.43, release_pct=0.2775
startup ff_cold: ready_ns=1404.2, vbn_ns=222.15, vbn_release_pct=0.3783, vbn_remaining_pct=-0.0006, vdac_ns=12.98, vdac_release_pct=-0.009, vdac_remaining_pct=-0, cm_i_ns=226, cm_i_release_pct=0.2129, cm_i_remaining_pct=-0.0172, cm_q_ns=226, cm_q_release_pct=0.229, cm_q_remaining_pct=-0.023, settle_ns=226, release_pct=0.3783
startup ff_low_hot: ready_ns=1404.2, vbn_ns=221.91, vbn_release_pct=-0.2615, vbn_remaining_pct=-0.0026, vdac_ns=32.13, vdac_release_pct=0.0097, vdac_remaining_pct=-0, cm_i_ns=227.18, cm_i_release_pct=0.2557, cm_i_remaining_pct=-0.0152, cm_q_ns=227.18, cm_q_release_pct=0.2722, cm_q_remaining_pct=-0.0098, settle_ns=227.18, release_pct=0.2722
startup ss_fast_passives: ready_ns=1404.2, vbn_ns=221.94, vbn_release_pct=0.1565, vbn_remaining_pct=-0.0007, vdac_ns=28.87, vdac_release_pct=-0.0449, vdac_remaining_pct=-0.0002, cm_i_ns=226.88, cm_i_release_pct=0.3072, cm_i_remaining_pct=-0.0049, cm_q_ns=226.89, cm_q_release_pct=0.3196, cm_q_remaining_pct=-0.04, settle_ns=226.89, release_pct=0.3196
startup ff_slow_passives: ready_ns=1404.2, vbn_ns=222.33, vbn_release_pct=0.4075, vbn_remaining_pct=-0.0004, vdac_ns=39.71, vdac_release_pct=-0.0081, vdac_remaining_pct=-0.0001, cm_i_ns=227.31, cm_i_release_pct=0.1876, cm_i_remaining_pct=-0.0036, cm_q_ns=227.32, cm_q_release_pct=0.1948, cm_q_remaining_pct=-0.0192, settle_ns=227.32, release_pct=0.4075
comparator ss_hot mismatch: offset_mv=-2.9453..4.0547(sigma 2.22)
comparator ff_cold mismatch: offset_mv=-2.0547..3.0703(sigma 1.28)
comparator ff_low_hot mismatch: offset_mv=-2.0703..3.3672(sigma 1.43)
comparator ss_fast_passives mismatch: offset_mv=-3.1016..1.6484(sigma 1.02)
comparator ff_slow_passives mismatch: offset_mv=-2.4297..3.6641(sigma 1.71)
loops ss_hot: lna_off_pm_deg=70.9, lna_on_pm_deg=62.54, lna_pm_deg=62.54, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=66.08, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=65.6
loops ff_cold: lna_off_pm_deg=70.9, lna_on_pm_deg=59.14, lna_pm_deg=59.14, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=69.97, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=69.97
loops ff_low_hot: lna_off_pm_deg=70.9, lna_on_pm_deg=61.92, lna_pm_deg=61.92, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=66.51, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=66.4
loops ss_fast_passives: lna_off_pm_deg=70.9, lna_on_pm_deg=61.34, lna_pm_deg=61.34, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=68.04, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=68.04
loops ff_slow_passives: lna_off_pm_deg=70.9, lna_on_pm_deg=59.63, lna_pm_deg=59.63, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=68.35, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=68.35
startup_dc ss_hot: ready_ns=1404.2, vbn_ns=221.98, vbn_release_pct=0.1856, vbn_remaining_pct=0.0028, vdac_ns=27.3, vdac_release_pct=-0.0336, vdac_remaining_pct=-0, cm_i_ns=670.45, cm_i_release_pct=0.2458, cm_i_remaining_pct=-0.0091, cm_q_ns=670.45, cm_q_release_pct=0.2568, cm_q_remaining_pct=-0.1008, settle_ns=670.45, release_pct=0.2568
startup_dc ff_cold: ready_ns=1404.2, vbn_ns=222.15, vbn_release_pct=0.3705, vbn_remaining_pct=-0.0003, vdac_ns=12.98, vdac_release_pct=-0.009, vdac_remaining_pct=-0, cm_i_ns=226.02, cm_i_release_pct=0.194, cm_i_remaining_pct=-0.0245, cm_q_ns=226.02, cm_q_release_pct=0.2113, cm_q_remaining_pct=-0.0013, settle_ns=226.02, release_pct=0.3705
startup_dc ff_low_hot: ready_ns=1404.2, vbn_ns=221.91, vbn_release_pct=-0.2588, vbn_remaining_pct=-0, vdac_ns=32.13, vdac_release_pct=0.0096, vdac_remaining_pct=-0, cm_i_ns=227.25, cm_i_release_pct=0.2196, cm_i_remaining_pct=-0.0173, cm_q_ns=227.26, cm_q_release_pct=0.2349, cm_q_remaining_pct=-0.0426, settle_ns=227.26, release_pct=0.2588
startup_dc ss_fast_passives: ready_ns=1404.2, vbn_ns=221.94, vbn_release_pct=0.1496, vbn_remaining_pct=0, vdac_ns=28.87, vdac_release_pct=-0.0449, vdac_remaining_pct=-0.0002, cm_i_ns=226.93, cm_i_release_pct=0.2768, cm_i_remaining_pct=-0.0061, cm_q_ns=226.95, cm_q_release_pct=0.2855, cm_q_remaining_pct=-0.1136, settle_ns=226.95, release_pct=0.2855
startup_dc ff_slow_passives: ready_ns=1404.2, vbn_ns=222.33, vbn_release_pct=0.4067, vbn_remaining_pct=-0.0002, vdac_ns=39.71, vdac_release_pct=-0.0081, vdac_remaining_pct=-0.0001, cm_i_ns=227.37, cm_i_release_pct=0.1688, cm_i_remaining_pct=-0.0356, cm_q_ns=227.37, cm_q_release_pct=0.1776, cm_q_remaining_pct=-0.0053, settle_ns=227.37, release_pct=0.4067
dacstep ss_hot: closed_before=0.0013876, closed_strobe=0.0041912, closed_settled=0.0042036, strobe_closed_mv=2.8035, step_closed_mv=2.8159, settled_over_strobe=1.0044, open_before=0.0027954, open_settled=0.0056112, step_open_mv=2.8159, open_over_closed=0.99998, half_unit_mv=1.4078
dacstep ff_cold: closed_before=0.0019785, closed_strobe=0.0059692, closed_settled=0.0059585, strobe_closed_mv=3.9907, step_closed_mv=3.98, settled_over_strobe=0.99731, open_before=0.0039685, open_settled=0.0079485, step_open_mv=3.98, open_over_closed=1, half_unit_mv=1.99
dacstep ff_low_hot: closed_before=0.0014663, closed_strobe=0.0044394, closed_settled=0.0044186, strobe_closed_mv=2.9732, step_closed_mv=2.9523, settled_over_strobe=0.99298, open_before=0.0029338, open_settled=0.005885, step_open_mv=2.9513, open_over_closed=0.99965, half_unit_mv=1.4675
dacstep ss_fast_passives: closed_before=0.0015177, closed_strobe=0.0047036, closed_settled=0.0046933, strobe_closed_mv=3.186, step_closed_mv=3.1756, settled_over_strobe=0.99675, open_before=0.0031054, open_settled=0.006281, step_open_mv=3.1756, open_over_closed=0.99999, half_unit_mv=1.5878
dacstep ff_slow_passives: closed_before=0.0018496, closed_strobe=0.0055377, closed_settled=0.005558, strobe_closed_mv=3.6881, step_closed_mv=3.7084, settled_over_strobe=1.0055, open_before=0.003691, open_settled=0.0073982, step_open_mv=3.7072, open_over_closed=0.99967, half_unit_mv=1.8414
startup_499 ss_hot: ready_ns=1218.5, vbn_ns=192.67, vbn_release_pct=0.1828, vbn_remaining_pct=-0.0036, vdac_ns=27.31, vdac_release_pct=-0.0348, vdac_remaining_pct=-0.0001, cm_i_ns=672.33, cm_i_release_pct=-0.2063, cm_i_remaining_pct=0.002, cm_q_ns=669.88, cm_q_release_pct=0.2379, cm_q_remaining_pct=0.0075, settle_ns=672.33, release_pct=0.2379
startup_499 ff_cold: ready_ns=1218.5, vbn_ns=192.82, vbn_release_pct=0.3788, vbn_remaining_pct=0.0001, vdac_ns=12.98, vdac_release_pct=-0.0091, vdac_remaining_pct=0, cm_i_ns=196.63, cm_i_release_pct=0.2046, cm_i_remaining_pct=-0.004, cm_q_ns=196.63, cm_q_release_pct=0.1962, cm_q_remaining_pct=0.002, settle_ns=196.63, release_pct=0.3788
startup_499 ff_low_hot: ready_ns=1218.5, vbn_ns=192.59, vbn_release_pct=-0.2264, vbn_remaining_pct=-0.0013, vdac_ns=32.12, vdac_release_pct=-0.0101, vdac_remaining_pct=0, cm_i_ns=197.59, cm_i_release_pct=0.2653, cm_i_remaining_pct=-0.0104, cm_q_ns=197.6, cm_q_release_pct=0.2425, cm_q_remaining_pct=-0.0313, settle_ns=197.6, release_pct=0.2653
startup_499 ss_fast_passives: ready_ns=1218.5, vbn_ns=192.62, vbn_release_pct=0.167, vbn_remaining_pct=-0, vdac_ns=28.89, vdac_release_pct=-0.0459, vdac_remaining_pct=-0, cm_i_ns=197.48, cm_i_release_pct=0.3026, cm_i_remaining_pct=-0.1821, cm_q_ns=197.49, cm_q_release_pct=0.2823, cm_q_remaining_pct=-0.0045, settle_ns=197.49, release_pct=0.3026
startup_499 ff_slow_passives: ready_ns=1218.5, vbn_ns=193, vbn_release_pct=0.4111, vbn_remaining_pct=-0.0006, vdac_ns=39.71, vdac_release_pct=-0.0084, vdac_remaining_pct=-0, cm_i_ns=197.79, cm_i_release_pct=0.1924, cm_i_remaining_pct=-0.0018, cm_q_ns=197.81, cm_q_release_pct=0.1811, cm_q_remaining_pct=-0.0037, settle_ns=197.81, release_pct=0.4111
startup_960 ss_hot: ready_ns=1133.3, vbn_ns=200.28, vbn_release_pct=-0.2089, vbn_remaining_pct=0.0064, vdac_ns=27.3, vdac_release_pct=0.0408, vdac_remaining_pct=-0.0049, cm_i_ns=555.93, cm_i_release_pct=0.2898, cm_i_remaining_pct=0.0062, cm_q_ns=556.84, cm_q_release_pct=0.2718, cm_q_remaining_pct=0.1934, settle_ns=556.84, release_pct=0.2898
startup_960 ff_cold: ready_ns=1133.3, vbn_ns=200.44, vbn_release_pct=0.3912, vbn_remaining_pct=-0.0003, vdac_ns=12.98, vdac_release_pct=-0.0092, vdac_remaining_pct=0, cm_i_ns=204.24, cm_i_release_pct=0.2365, cm_i_remaining_pct=0.0038, cm_q_ns=204.24, cm_q_release_pct=0.2421, cm_q_remaining_pct=0.0021, settle_ns=204.24, release_pct=0.3912
startup_960 ff_low_hot: ready_ns=1133.3, vbn_ns=200.2, vbn_release_pct=-0.2582, vbn_remaining_pct=0.0001, vdac_ns=32.1, vdac_release_pct=-0.0105, vdac_remaining_pct=0, cm_i_ns=205.25, cm_i_release_pct=0.2888, cm_i_remaining_pct=-0.0031, cm_q_ns=205.27, cm_q_release_pct=0.2833, cm_q_remaining_pct=-0.0081, settle_ns=205.27, release_pct=0.2888
startup_960 ss_fast_passives: ready_ns=1133.3, vbn_ns=200.23, vbn_release_pct=-0.1788, vbn_remaining_pct=0.0001, vdac_ns=28.89, vdac_release_pct=0.0563, vdac_remaining_pct=-0.0008, cm_i_ns=205.1, cm_i_release_pct=0.322, cm_i_remaining_pct=-0.0811, cm_q_ns=205.12, cm_q_release_pct=0.3159, cm_q_remaining_pct=-0.0004, settle_ns=205.12, release_pct=0.322
startup_960 ff_slow_passives: ready_ns=1133.3, vbn_ns=200.62, vbn_release_pct=0.4078, vbn_remaining_pct=-0.0007, vdac_ns=39.7, vdac_release_pct=-0.0083, vdac_remaining_pct=0, cm_i_ns=205.39, cm_i_release_pct=0.23, cm_i_remaining_pct=0.0813, cm_q_ns=205.38, cm_q_release_pct=0.2366, cm_q_remaining_pct=0.0475, settle_ns=205.39, release_pct=0.4078
row gain_960, met on the schematic: 29.2808 dB (at least 20) at ss_hot; 5 values from 29.281 to 31.97
row s11_960, met on the schematic: -7.5137 dB (at most -6) at ss_hot; 5 values from -15.003 to -7.5137
row rejection_960, met on the schematic: 19.1985 dB (at least 15) at ff_low_hot; 5 values from 19.198 to 24.127
row startup_433, missed on the schematic: 670.43 ns (at most 400) at ss_hot; 5 values from 226 to 670.43, 1 outside
row supply_current, missed on the schematic: 6.037706 mA (at most 6) at ff_cold; 5 values from 3.8719 to 6.0377, 1 outside
row comparator_offset, met on the schematic: 2.218315 mV (at most 2.5) at ss_hot, sigma of 30 samples; 5 values from 1.0208 to 2.2183
row stability_lna, met on the schematic: 59.14 deg (at least 45) at ff_cold; 5 values from 59.14 to 62.54
row stability_buffer_dm, met on the schematic: 70.9 deg (at least 45) at ss_hot; 5 values from 70.9 to 70.9
row stability_buffer_cm, met on the schematic: 65.6 deg (at least 45) at ss_hot; 5 values from 65.6 to 69.97
row startup_433_dc, missed on the schematic: 670.45 ns (at most 400) at ss_hot; 5 values from 226.02 to 670.45, 1 outside
row startup_release_dc, met on the schematic: 0.4067 % (at most 1) at ff_slow_passives; 5 values from 0.2568 to 0.4067
row dac_step_settled, met on the schematic: 0.99298 (at least 0.9, at most 1.1) at ff_low_hot; 5 values from 0.99298 to 1.0055
row dac_step_release, met on the schematic: 0.999646 (at least 0.95, at most 1.05) at ff_low_hot; 5 values from 0.99965 to 1
row dac_step_size, met on the schematic: 3.98 mV (at least 2.68, at most 4.02) at ff_cold; 5 values from 2.8159 to 3.98
row startup_release, met on the schematic: 0.4075 % (at most 1) at ff_slow_passives; 5 values from 0.2722 to 0.4075
row startup_499, missed on the schematic: 672.33 ns (at most 400) at ss_hot; 5 values from 196.63 to 672.33, 1 outside
row startup_release_499, met on the schematic: 0.4111 % (at most 1) at ff_slow_passives; 5 values from 0.2379 to 0.4111
row startup_960, missed on the schematic: 556.84 ns (at most 400) at ss_hot; 5 values from 204.24 to 556.84, 1 outside
row startup_release_960, met on the schematic: 0.4078 % (at most 1) at ff_slow_passives; 5 values from 0.2888 to 0.4078
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 1 more; runs in build/crossed/spec
```
