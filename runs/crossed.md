# Crossed corners

Made by make crossed on 2026-12-21 from commit 1166ab9:
signoff sim runs/crossed.toml rx960 loops dacstep comparator startup startup_dc startup_499 startup_960 --corner ss_hot,ff_cold,ff_low_hot,ss_fast_passives,ff_slow_passives -j 5.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential baseband gain, RF at fLO+4 MHz, fLO 960 MHz | at least 20 | 29.037 | dB | ss_hot | 29.037 | 31.896 | met on the schematic |
| S11 at 960 MHz | at most -6 | -7.4649 | dB | ss_hot | -14.998 | -7.4649 | met on the schematic |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 960 MHz | at least 15 | 19.534 | dB | ff_low_hot | 19.534 | 24.275 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz | at most 400 | 644.85 | ns | ss_hot | 226 | 644.85 | missed on the schematic |
| Supply current at typical, 1.2 V, 27 C, fLO 960 MHz | at most 6 | 6.0377 | mA | ff_cold | 3.8719 | 6.0377 | missed on the schematic |
| StrongARM comparator input offset, sigma over fixed-seed mismatch | at most 2.5 | 2.1181 | mV | ss_hot, sigma of 30 samples | 0.92291 | 2.1181 | met on the schematic |
| Phase margin of the Gm inverter's feedback loop | at least 45 | 59 | deg | ff_cold | 59 | 62.39 | met on the schematic |
| Phase margin of the baseband buffer's differential loop | at least 45 | 70.9 | deg | ss_hot | 70.9 | 70.9 | met on the schematic |
| Phase margin of the baseband buffer's common-mode loop | at least 45 | 64.48 | deg | ss_hot | 64.48 | 69.72 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz, source DC-coupled | at most 400 |  | ns |  |  |  | not measured |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source DC-coupled | at most 1 |  | % |  |  |  | not measured |
| DAC step at the buffer output fully settled over the step 74 ns after the code change, mute switch closed and LO held as in the search | at least 0.9, at most 1.1 | 1.0089 |  | ff_slow_passives | 0.99376 | 1.0089 | met on the schematic |
| Settled DAC step with the mute switch open over the step with it closed, LO held | at least 0.95, at most 1.05 | 0.99965 |  | ff_low_hot | 0.99965 | 1 | met on the schematic |
| Settled DAC step at the buffer output, mute switch open, LO held, within 0.8 to 1.2 of 3.35 mV | at least 2.68, at most 4.02 | 3.98 | mV | ff_cold | 2.8159 | 3.98 | met on the schematic |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source behind 100 pF | at most 1 | 0.4086 | % | ff_slow_passives | 0.3469 | 0.4086 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 499 MHz, DIVSEL low, source behind 100 pF | at most 400 | 675.29 | ns | ss_hot | 196.63 | 675.29 | missed on the schematic |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 499 MHz, DIVSEL low, source behind 100 pF | at most 1 | 0.4111 | % | ff_slow_passives | 0.3011 | 0.4111 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 960 MHz, DIVSEL high, source behind 100 pF | at most 400 |  | ns |  |  |  | not measured |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 960 MHz, DIVSEL high, source behind 100 pF | at most 1 |  | % |  |  |  | not measured |

```
rx960 ss_hot: idd=-0.0038719, idd_ma=3.8719, gain_db=29.037, gain_i_db=29.132, gain_q_db=29.037, quadrature_deg=89.112, gain_imbalance_db=0.0955, phase_imbalance_deg=0.8883, rejection_db=24.275, s11_db=-7.4649, width_ps=196.57, overlap_ps=0
rx960 ff_cold: idd=-0.0060377, idd_ma=6.0377, gain_db=31.896, gain_i_db=31.896, gain_q_db=31.984, quadrature_deg=90.221, gain_imbalance_db=0.088, phase_imbalance_deg=0.2207, rejection_db=19.673, s11_db=-14.998, width_ps=221.25, overlap_ps=0
rx960 ff_low_hot: idd=-0.0052323, idd_ma=5.2323, gain_db=29.985, gain_i_db=30.069, gain_q_db=29.985, quadrature_deg=88.578, gain_imbalance_db=0.0842, phase_imbalance_deg=1.4216, rejection_db=19.534, s11_db=-12.004, width_ps=234.46, overlap_ps=0
rx960 ss_fast_passives: idd=-0.0039981, idd_ma=3.9981, gain_db=29.939, gain_i_db=29.939, gain_q_db=30.032, quadrature_deg=90.428, gain_imbalance_db=0.0936, phase_imbalance_deg=0.4284, rejection_db=19.661, s11_db=-10.547, width_ps=232.42, overlap_ps=6.9789
rx960 ff_slow_passives: idd=-0.0058651, idd_ma=5.8651, gain_db=31.175, gain_i_db=31.18, gain_q_db=31.175, quadrature_deg=89.516, gain_imbalance_db=0.0055, phase_imbalance_deg=0.4842, rejection_db=24.11, s11_db=-10.95, width_ps=206.17, overlap_ps=0
startup ss_hot: ready_ns=1404.2, vbn_ns=221.98, vbn_release_pct=0.1903, vbn_remaining_pct=-0.0002, vdac_ns=27.3, vdac_release_pct=-0.0337, vdac_remaining_pct=-0, cm_i_ns=644.47, cm_i_release_pct=0.343, cm_i_remaining_pct=-0.0018, cm_q_ns=644.85, cm_q_release_pct=0.3469, cm_q_remaining_pct=-0.0007, settle_ns=644.85, release_pct=0.3469
startup ff_cold: ready_ns=1404.2, vbn_ns=222.15, vbn_release_pct=0.3742, vbn_remaining_pct=-0.0006, vdac_ns=12.98, vdac_release_pct=-0.009, vdac_remaining_pct=-0, cm_i_ns=226, cm_i_release_pct=0.3252, cm_i_remaining_pct=-0.0938, cm_q_ns=226, cm_q_release_pct=0.3409, cm_q_remaining_pct=-0, settle_ns=226, release_pct=0.3742
startup ff_low_hot: ready_ns=1404.2, vbn_ns=221.91, vbn_release_pct=-0.2584, vbn_remaining_pct=-0.0012, vdac_ns=32.12, vdac_release_pct=0.0096, vdac_remaining_pct=-0, cm_i_ns=227.18, cm_i_release_pct=0.3617, cm_i_remaining_pct=-0.0009, cm_q_ns=227.18, cm_q_release_pct=0.376, cm_q_remaining_pct=-0.0078, settle_ns=227.18, release_pct=0.376
startup ss_fast_passives: ready_ns=1404.2, vbn_ns=221.94, vbn_release_pct=0.1622, vbn_remaining_pct=-0.0007, vdac_ns=28.87, vdac_release_pct=-0.0449, vdac_remaining_pct=-0.0002, cm_i_ns=226.86, cm_i_release_pct=0.3961, cm_i_remaining_pct=-0.1344, cm_q_ns=226.88, cm_q_release_pct=0.4031, cm_q_remaining_pct=-0.0059, settle_ns=226.88, release_pct=0.4031
startup ff_slow_passives: ready_ns=1404.2, vbn_ns=222.33, vbn_release_pct=0.4086, vbn_remaining_pct=-0.0004, vdac_ns=39.71, vdac_release_pct=-0.0081, vdac_remaining_pct=-0.0001, cm_i_ns=227.24, cm_i_release_pct=0.2894, cm_i_remaining_pct=-0.0026, cm_q_ns=227.25, cm_q_release_pct=0.2952, cm_q_remaining_pct=-0.0025, settle_ns=227.25, release_pct=0.4086
comparator ss_hot mismatch: offset_mv=-3.0703..3.6172(sigma 2.12)
comparator ff_cold mismatch: offset_mv=-1.7422..2.7266(sigma 1.12)
comparator ff_low_hot mismatch: offset_mv=-1.7578..3.1172(sigma 1.27)
comparator ss_fast_passives mismatch: offset_mv=-2.8203..1.6016(sigma 0.923)
comparator ff_slow_passives mismatch: offset_mv=-2.2266..3.2891(sigma 1.54)
loops ss_hot: lna_off_pm_deg=70.9, lna_on_pm_deg=62.39, lna_pm_deg=62.39, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=64.48, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=64.48
loops ff_cold: lna_off_pm_deg=70.9, lna_on_pm_deg=59, lna_pm_deg=59, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=69.72, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=69.72
loops ff_low_hot: lna_off_pm_deg=70.9, lna_on_pm_deg=61.43, lna_pm_deg=61.43, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=65.29, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=65.29
loops ss_fast_passives: lna_off_pm_deg=70.9, lna_on_pm_deg=61.22, lna_pm_deg=61.22, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=67.23, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=67.23
loops ff_slow_passives: lna_off_pm_deg=70.9, lna_on_pm_deg=59.51, lna_pm_deg=59.51, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=67.85, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=67.85
startup_dc ss_hot: the post of bench startup_dc exited with 1: post_startup: cm_q: value still moves by -0.204% after 1514.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
startup_dc ff_cold: ready_ns=1404.2, vbn_ns=222.15, vbn_release_pct=0.3707, vbn_remaining_pct=-0.0003, vdac_ns=12.98, vdac_release_pct=-0.009, vdac_remaining_pct=-0, cm_i_ns=226.02, cm_i_release_pct=0.3102, cm_i_remaining_pct=-0.0026, cm_q_ns=226.02, cm_q_release_pct=0.329, cm_q_remaining_pct=-0.1626, settle_ns=226.02, release_pct=0.3707
startup_dc ff_low_hot: ready_ns=1404.2, vbn_ns=221.91, vbn_release_pct=-0.2577, vbn_remaining_pct=0, vdac_ns=32.12, vdac_release_pct=0.0097, vdac_remaining_pct=-0, cm_i_ns=227.26, cm_i_release_pct=0.3239, cm_i_remaining_pct=-0.0219, cm_q_ns=227.26, cm_q_release_pct=0.3389, cm_q_remaining_pct=-0.0192, settle_ns=227.26, release_pct=0.3389
startup_dc ss_fast_passives: ready_ns=1404.2, vbn_ns=221.94, vbn_release_pct=-0.144, vbn_remaining_pct=0, vdac_ns=28.87, vdac_release_pct=-0.0449, vdac_remaining_pct=-0.0002, cm_i_ns=601.82, cm_i_release_pct=0.361, cm_i_remaining_pct=-0.0197, cm_q_ns=602.12, cm_q_release_pct=0.3706, cm_q_remaining_pct=-0.019, settle_ns=602.12, release_pct=0.3706
startup_dc ff_slow_passives: ready_ns=1404.2, vbn_ns=222.33, vbn_release_pct=0.4098, vbn_remaining_pct=0, vdac_ns=39.71, vdac_release_pct=-0.0081, vdac_remaining_pct=-0, cm_i_ns=227.31, cm_i_release_pct=0.2688, cm_i_remaining_pct=-0.063, cm_q_ns=227.32, cm_q_release_pct=0.2736, cm_q_remaining_pct=-0.0033, settle_ns=227.32, release_pct=0.4098
dacstep ss_hot: closed_before=0.0013876, closed_strobe=0.0041829, closed_settled=0.0042036, strobe_closed_mv=2.7953, step_closed_mv=2.8159, settled_over_strobe=1.0074, open_before=0.0027954, open_settled=0.0056112, step_open_mv=2.8159, open_over_closed=0.99998, half_unit_mv=1.4078
dacstep ff_cold: closed_before=0.0019785, closed_strobe=0.0059677, closed_settled=0.0059585, strobe_closed_mv=3.9892, step_closed_mv=3.98, settled_over_strobe=0.9977, open_before=0.0039685, open_settled=0.0079485, step_open_mv=3.98, open_over_closed=1, half_unit_mv=1.99
dacstep ff_low_hot: closed_before=0.0014663, closed_strobe=0.0044371, closed_settled=0.0044186, strobe_closed_mv=2.9708, step_closed_mv=2.9523, settled_over_strobe=0.99376, open_before=0.0029338, open_settled=0.005885, step_open_mv=2.9513, open_over_closed=0.99965, half_unit_mv=1.4675
dacstep ss_fast_passives: closed_before=0.0015177, closed_strobe=0.0047022, closed_settled=0.0046932, strobe_closed_mv=3.1846, step_closed_mv=3.1756, settled_over_strobe=0.99718, open_before=0.0031054, open_settled=0.006281, step_open_mv=3.1756, open_over_closed=0.99999, half_unit_mv=1.5878
dacstep ff_slow_passives: closed_before=0.0018496, closed_strobe=0.0055253, closed_settled=0.005558, strobe_closed_mv=3.6758, step_closed_mv=3.7084, settled_over_strobe=1.0089, open_before=0.003691, open_settled=0.0073982, step_open_mv=3.7072, open_over_closed=0.99966, half_unit_mv=1.8414
startup_499 ss_hot: ready_ns=1218.5, vbn_ns=192.67, vbn_release_pct=0.1844, vbn_remaining_pct=-0.0043, vdac_ns=27.31, vdac_release_pct=-0.0348, vdac_remaining_pct=-0.0001, cm_i_ns=675.29, cm_i_release_pct=0.2682, cm_i_remaining_pct=0.0003, cm_q_ns=672.35, cm_q_release_pct=0.3011, cm_q_remaining_pct=0.0104, settle_ns=675.29, release_pct=0.3011
startup_499 ff_cold: ready_ns=1218.5, vbn_ns=192.82, vbn_release_pct=0.3789, vbn_remaining_pct=0, vdac_ns=12.98, vdac_release_pct=-0.0091, vdac_remaining_pct=0, cm_i_ns=196.63, cm_i_release_pct=0.3198, cm_i_remaining_pct=0.0008, cm_q_ns=196.63, cm_q_release_pct=0.3192, cm_q_remaining_pct=-0.0009, settle_ns=196.63, release_pct=0.3789
startup_499 ff_low_hot: ready_ns=1218.5, vbn_ns=192.59, vbn_release_pct=-0.2228, vbn_remaining_pct=-0.0011, vdac_ns=32.12, vdac_release_pct=-0.0101, vdac_remaining_pct=0, cm_i_ns=197.57, cm_i_release_pct=0.3643, cm_i_remaining_pct=-0.0086, cm_q_ns=197.59, cm_q_release_pct=0.3484, cm_q_remaining_pct=-0.0244, settle_ns=197.59, release_pct=0.3643
startup_499 ss_fast_passives: ready_ns=1218.5, vbn_ns=192.62, vbn_release_pct=0.1689, vbn_remaining_pct=-0, vdac_ns=28.88, vdac_release_pct=-0.0463, vdac_remaining_pct=-0, cm_i_ns=197.44, cm_i_release_pct=0.3834, cm_i_remaining_pct=-0.0679, cm_q_ns=197.45, cm_q_release_pct=0.3602, cm_q_remaining_pct=-0.0002, settle_ns=197.45, release_pct=0.3834
startup_499 ff_slow_passives: ready_ns=1218.5, vbn_ns=193, vbn_release_pct=0.4111, vbn_remaining_pct=-0.0113, vdac_ns=39.71, vdac_release_pct=-0.0084, vdac_remaining_pct=-0, cm_i_ns=197.7, cm_i_release_pct=0.2896, cm_i_remaining_pct=-0.0021, cm_q_ns=197.73, cm_q_release_pct=0.2776, cm_q_remaining_pct=-0.0059, settle_ns=197.73, release_pct=0.4111
startup_960 ss_hot: the post of bench startup_960 exited with 1: post_startup: cm_q: value still moves by +0.303% after 1243.4 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_960/ss_hot/post.log
startup_960 ff_cold: ready_ns=1133.3, vbn_ns=200.44, vbn_release_pct=0.3913, vbn_remaining_pct=-0.0003, vdac_ns=12.98, vdac_release_pct=-0.0092, vdac_remaining_pct=0, cm_i_ns=204.24, cm_i_release_pct=0.3313, cm_i_remaining_pct=0.0062, cm_q_ns=204.24, cm_q_release_pct=0.3422, cm_q_remaining_pct=0.004, settle_ns=204.24, release_pct=0.3913
startup_960 ff_low_hot: ready_ns=1133.3, vbn_ns=200.2, vbn_release_pct=-0.2551, vbn_remaining_pct=0.0001, vdac_ns=32.07, vdac_release_pct=-0.0105, vdac_remaining_pct=0, cm_i_ns=205.23, cm_i_release_pct=0.3836, cm_i_remaining_pct=-0.0027, cm_q_ns=205.26, cm_q_release_pct=0.3817, cm_q_remaining_pct=-0.0073, settle_ns=205.26, release_pct=0.3836
startup_960 ss_fast_passives: ready_ns=1133.3, vbn_ns=200.23, vbn_release_pct=-0.1776, vbn_remaining_pct=0.0001, vdac_ns=28.89, vdac_release_pct=0.0563, vdac_remaining_pct=-0.0009, cm_i_ns=205.06, cm_i_release_pct=0.3866, cm_i_remaining_pct=-0.0004, cm_q_ns=205.08, cm_q_release_pct=0.3862, cm_q_remaining_pct=-0.0335, settle_ns=205.08, release_pct=0.3866
startup_960 ff_slow_passives: ready_ns=1133.3, vbn_ns=200.62, vbn_release_pct=0.4078, vbn_remaining_pct=-0.0018, vdac_ns=39.7, vdac_release_pct=-0.0083, vdac_remaining_pct=0, cm_i_ns=205.3, cm_i_release_pct=0.3123, cm_i_remaining_pct=0.0121, cm_q_ns=205.29, cm_q_release_pct=0.3225, cm_q_remaining_pct=0.0126, settle_ns=205.3, release_pct=0.4078
row gain_960, met on the schematic: 29.0368 dB (at least 20) at ss_hot; 5 values from 29.037 to 31.896
row s11_960, met on the schematic: -7.4649 dB (at most -6) at ss_hot; 5 values from -14.998 to -7.4649
row rejection_960, met on the schematic: 19.5344 dB (at least 15) at ff_low_hot; 5 values from 19.534 to 24.275
row startup_433, missed on the schematic: 644.85 ns (at most 400) at ss_hot; 5 values from 226 to 644.85, 1 outside
row supply_current, missed on the schematic: 6.037709 mA (at most 6) at ff_cold; 5 values from 3.8719 to 6.0377, 1 outside
row comparator_offset, met on the schematic: 2.118123 mV (at most 2.5) at ss_hot, sigma of 30 samples; 5 values from 0.92291 to 2.1181
row stability_lna, met on the schematic: 59 deg (at least 45) at ff_cold; 5 values from 59 to 62.39
row stability_buffer_dm, met on the schematic: 70.9 deg (at least 45) at ss_hot; 5 values from 70.9 to 70.9
row stability_buffer_cm, met on the schematic: 64.48 deg (at least 45) at ss_hot; 5 values from 64.48 to 69.72
row startup_433_dc, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_dc exited with 1: post_startup: cm_q: value still moves by -0.204% after 1514.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
row startup_release_dc, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_dc exited with 1: post_startup: cm_q: value still moves by -0.204% after 1514.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
row dac_step_settled, met on the schematic: 1.00888 (at least 0.9, at most 1.1) at ff_slow_passives; 5 values from 0.99376 to 1.0089
row dac_step_release, met on the schematic: 0.999645 (at least 0.95, at most 1.05) at ff_low_hot; 5 values from 0.99965 to 1
row dac_step_size, met on the schematic: 3.98 mV (at least 2.68, at most 4.02) at ff_cold; 5 values from 2.8159 to 3.98
row startup_release, met on the schematic: 0.4086 % (at most 1) at ff_slow_passives; 5 values from 0.3469 to 0.4086
row startup_499, missed on the schematic: 675.29 ns (at most 400) at ss_hot; 5 values from 196.63 to 675.29, 1 outside
row startup_release_499, met on the schematic: 0.4111 % (at most 1) at ff_slow_passives; 5 values from 0.3011 to 0.4111
row startup_960, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_960 exited with 1: post_startup: cm_q: value still moves by +0.303% after 1243.4 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_960/ss_hot/post.log
row startup_release_960, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_960 exited with 1: post_startup: cm_q: value still moves by +0.303% after 1243.4 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_960/ss_hot/post.log
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 1 more; runs in build/crossed/spec
```
