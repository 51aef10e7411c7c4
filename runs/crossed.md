# Crossed corners

Made by make crossed on 2026-12-21 from commit 906f215:
signoff sim runs/crossed.toml rx960 loops dacstep comparator startup startup_dc startup_499 startup_960 --corner ss_hot,ff_cold,ff_low_hot,ss_fast_passives,ff_slow_passives -j 8.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential baseband gain, RF at fLO+4 MHz, fLO 960 MHz | at least 20 | 29.372 | dB | ss_hot | 29.372 | 31.995 | met on the schematic |
| S11 at 960 MHz | at most -6 | -7.5366 | dB | ss_hot | -14.992 | -7.5366 | met on the schematic |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 960 MHz | at least 15 | 18.845 | dB | ff_low_hot | 18.845 | 23.867 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz | at most 400 | 756.94 | ns | ss_hot | 226.01 | 756.94 | missed on the schematic |
| Supply current at typical, 1.2 V, 27 C, fLO 960 MHz | at most 6 | 6.0377 | mA | ff_cold | 3.8719 | 6.0377 | missed on the schematic |
| StrongARM comparator input offset, sigma over fixed-seed mismatch | at most 2.5 | 2.1269 | mV | ss_hot, sigma of 30 samples | 0.98315 | 2.1269 | met on the schematic |
| Phase margin of the Gm inverter's feedback loop | at least 45 | 59.27 | deg | ff_cold | 59.27 | 62.68 | met on the schematic |
| Phase margin of the baseband buffer's differential loop | at least 45 | 70.9 | deg | ss_hot | 70.9 | 70.9 | met on the schematic |
| Phase margin of the baseband buffer's common-mode loop | at least 45 | 66.46 | deg | ss_hot | 66.46 | 70.16 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz, source DC-coupled | at most 400 |  | ns |  |  |  | not measured |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source DC-coupled | at most 1 |  | % |  |  |  | not measured |
| DAC step at the buffer output fully settled over the step 74 ns after the code change, mute switch closed and LO held as in the search | at least 0.9, at most 1.1 | 0.99268 |  | ff_low_hot | 0.99268 | 1.0043 | met on the schematic |
| Settled DAC step with the mute switch open over the step with it closed, LO held | at least 0.95, at most 1.05 | 0.99965 |  | ff_low_hot | 0.99965 | 1 | met on the schematic |
| Settled DAC step at the buffer output, mute switch open, LO held, within 0.8 to 1.2 of 3.35 mV | at least 2.68, at most 4.02 | 3.98 | mV | ff_cold | 2.8159 | 3.98 | met on the schematic |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source behind 100 pF | at most 1 | 0.4532 | % | ff_low_hot | 0.3928 | 0.4532 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 499 MHz, DIVSEL low, source behind 100 pF | at most 400 |  | ns |  |  |  | not measured |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 499 MHz, DIVSEL low, source behind 100 pF | at most 1 |  | % |  |  |  | not measured |
| Enable to bias and baseband common mode within 1% of final, fLO 960 MHz, DIVSEL high, source behind 100 pF | at most 400 |  | ns |  |  |  | not measured |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 960 MHz, DIVSEL high, source behind 100 pF | at most 1 |  | % |  |  |  | not measured |

```
rx960 ss_hot: idd=-0.0038719, idd_ma=3.8719, gain_db=29.372, gain_i_db=29.456, gain_q_db=29.372, quadrature_deg=89.152, gain_imbalance_db=0.0837, phase_imbalance_deg=0.8479, rejection_db=23.867, s11_db=-7.5366, width_ps=196.57, overlap_ps=0
rx960 ff_cold: idd=-0.0060377, idd_ma=6.0377, gain_db=31.995, gain_i_db=31.995, gain_q_db=32.064, quadrature_deg=90.349, gain_imbalance_db=0.0685, phase_imbalance_deg=0.3487, rejection_db=19.046, s11_db=-14.992, width_ps=221.25, overlap_ps=0
rx960 ff_low_hot: idd=-0.0052323, idd_ma=5.2323, gain_db=30.159, gain_i_db=30.184, gain_q_db=30.159, quadrature_deg=88.444, gain_imbalance_db=0.0255, phase_imbalance_deg=1.5563, rejection_db=18.845, s11_db=-12.022, width_ps=234.46, overlap_ps=0
rx960 ss_fast_passives: idd=-0.0039982, idd_ma=3.9982, gain_db=30.096, gain_i_db=30.096, gain_q_db=30.148, quadrature_deg=90.637, gain_imbalance_db=0.0521, phase_imbalance_deg=0.6372, rejection_db=18.93, s11_db=-10.575, width_ps=232.61, overlap_ps=6.9526
rx960 ff_slow_passives: idd=-0.0058651, idd_ma=5.8651, gain_db=31.433, gain_i_db=31.433, gain_q_db=31.442, quadrature_deg=89.486, gain_imbalance_db=0.0086, phase_imbalance_deg=0.5144, rejection_db=23.777, s11_db=-11.052, width_ps=206.17, overlap_ps=0
startup ss_hot: ready_ns=1404.2, vbn_ns=221.98, vbn_release_pct=0.1904, vbn_remaining_pct=-0.0002, vdac_ns=27.3, vdac_release_pct=-0.0337, vdac_remaining_pct=-0, cm_i_ns=756.94, cm_i_release_pct=0.3815, cm_i_remaining_pct=-0.0001, cm_q_ns=756.92, cm_q_release_pct=0.3928, cm_q_remaining_pct=-0.0532, settle_ns=756.94, release_pct=0.3928
startup ff_cold: ready_ns=1404.2, vbn_ns=222.15, vbn_release_pct=0.3726, vbn_remaining_pct=-0.0006, vdac_ns=12.98, vdac_release_pct=-0.009, vdac_remaining_pct=-0, cm_i_ns=226.01, cm_i_release_pct=0.4042, cm_i_remaining_pct=-0.0063, cm_q_ns=226.01, cm_q_release_pct=0.4253, cm_q_remaining_pct=-0.1504, settle_ns=226.01, release_pct=0.4253
startup ff_low_hot: ready_ns=1404.2, vbn_ns=221.91, vbn_release_pct=-0.2583, vbn_remaining_pct=-0.0024, vdac_ns=32.13, vdac_release_pct=0.0096, vdac_remaining_pct=-0, cm_i_ns=227.18, cm_i_release_pct=0.4319, cm_i_remaining_pct=-0.1908, cm_q_ns=227.18, cm_q_release_pct=0.4532, cm_q_remaining_pct=-0.009, settle_ns=227.18, release_pct=0.4532
startup ss_fast_passives: ready_ns=1404.2, vbn_ns=221.94, vbn_release_pct=0.1574, vbn_remaining_pct=-0.0008, vdac_ns=28.87, vdac_release_pct=-0.0449, vdac_remaining_pct=-0.0002, cm_i_ns=603.39, cm_i_release_pct=0.4385, cm_i_remaining_pct=-0.01, cm_q_ns=603.63, cm_q_release_pct=0.4466, cm_q_remaining_pct=-0.0114, settle_ns=603.63, release_pct=0.4466
startup ff_slow_passives: ready_ns=1404.2, vbn_ns=222.33, vbn_release_pct=0.4095, vbn_remaining_pct=-0.0004, vdac_ns=39.71, vdac_release_pct=-0.0081, vdac_remaining_pct=-0, cm_i_ns=227.38, cm_i_release_pct=0.3428, cm_i_remaining_pct=-0.083, cm_q_ns=227.39, cm_q_release_pct=0.3525, cm_q_remaining_pct=-0.053, settle_ns=227.39, release_pct=0.4095
comparator ss_hot mismatch: offset_mv=-3.4922..3.5859(sigma 2.13)
comparator ff_cold mismatch: offset_mv=-1.8203..2.5703(sigma 1.09)
comparator ff_low_hot mismatch: offset_mv=-1.8203..3.1172(sigma 1.28)
comparator ss_fast_passives mismatch: offset_mv=-2.7734..1.4297(sigma 0.983)
comparator ff_slow_passives mismatch: offset_mv=-2.5391..3.3047(sigma 1.55)
loops ss_hot: lna_off_pm_deg=70.9, lna_on_pm_deg=62.68, lna_pm_deg=62.68, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=66.92, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=66.46
loops ff_cold: lna_off_pm_deg=70.9, lna_on_pm_deg=59.27, lna_pm_deg=59.27, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=70.16, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=70.16
loops ff_low_hot: lna_off_pm_deg=70.9, lna_on_pm_deg=61.97, lna_pm_deg=61.97, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=67.21, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=67.02
loops ss_fast_passives: lna_off_pm_deg=70.9, lna_on_pm_deg=61.44, lna_pm_deg=61.44, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=68.55, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=68.55
loops ff_slow_passives: lna_off_pm_deg=70.9, lna_on_pm_deg=59.74, lna_pm_deg=59.74, buffer_dm_pre_pm_deg=70.9, buffer_cm_pre_pm_deg=68.69, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=68.69
startup_dc ss_hot: the post of bench startup_dc exited with 1: post_startup: cm_q: value still moves by -0.212% after 1514.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
startup_dc ff_cold: ready_ns=1404.2, vbn_ns=222.15, vbn_release_pct=0.3745, vbn_remaining_pct=-0.0003, vdac_ns=12.98, vdac_release_pct=-0.009, vdac_remaining_pct=-0, cm_i_ns=226.03, cm_i_release_pct=0.389, cm_i_remaining_pct=-0.0033, cm_q_ns=226.03, cm_q_release_pct=0.4101, cm_q_remaining_pct=-0.0237, settle_ns=226.03, release_pct=0.4101
startup_dc ff_low_hot: ready_ns=1404.2, vbn_ns=221.91, vbn_release_pct=-0.2585, vbn_remaining_pct=0, vdac_ns=32.13, vdac_release_pct=0.0096, vdac_remaining_pct=-0, cm_i_ns=227.26, cm_i_release_pct=0.3897, cm_i_remaining_pct=-0.0096, cm_q_ns=227.26, cm_q_release_pct=0.4091, cm_q_remaining_pct=-0.0339, settle_ns=227.26, release_pct=0.4091
startup_dc ss_fast_passives: ready_ns=1404.2, vbn_ns=221.94, vbn_release_pct=0.1521, vbn_remaining_pct=0, vdac_ns=28.87, vdac_release_pct=-0.0449, vdac_remaining_pct=-0.0002, cm_i_ns=604.14, cm_i_release_pct=0.4028, cm_i_remaining_pct=-0.0179, cm_q_ns=604.22, cm_q_release_pct=0.417, cm_q_remaining_pct=-0.0228, settle_ns=604.22, release_pct=0.417
startup_dc ff_slow_passives: ready_ns=1404.2, vbn_ns=222.33, vbn_release_pct=0.4073, vbn_remaining_pct=-0, vdac_ns=39.71, vdac_release_pct=-0.0081, vdac_remaining_pct=-0, cm_i_ns=227.45, cm_i_release_pct=0.3206, cm_i_remaining_pct=-0.0234, cm_q_ns=227.45, cm_q_release_pct=0.3297, cm_q_remaining_pct=-0.0086, settle_ns=227.45, release_pct=0.4073
dacstep ss_hot: closed_before=0.0013876, closed_strobe=0.0041936, closed_settled=0.0042036, strobe_closed_mv=2.806, step_closed_mv=2.8159, settled_over_strobe=1.0035, open_before=0.0027954, open_settled=0.0056112, step_open_mv=2.8159, open_over_closed=0.99998, half_unit_mv=1.4078
dacstep ff_cold: closed_before=0.0019785, closed_strobe=0.0059698, closed_settled=0.0059585, strobe_closed_mv=3.9913, step_closed_mv=3.98, settled_over_strobe=0.99718, open_before=0.0039685, open_settled=0.0079485, step_open_mv=3.98, open_over_closed=1, half_unit_mv=1.99
dacstep ff_low_hot: closed_before=0.0014663, closed_strobe=0.0044403, closed_settled=0.0044186, strobe_closed_mv=2.9741, step_closed_mv=2.9523, settled_over_strobe=0.99268, open_before=0.0029338, open_settled=0.005885, step_open_mv=2.9513, open_over_closed=0.99965, half_unit_mv=1.4675
dacstep ss_fast_passives: closed_before=0.0015177, closed_strobe=0.0047041, closed_settled=0.0046932, strobe_closed_mv=3.1864, step_closed_mv=3.1756, settled_over_strobe=0.99661, open_before=0.0031054, open_settled=0.006281, step_open_mv=3.1756, open_over_closed=0.99999, half_unit_mv=1.5878
dacstep ff_slow_passives: closed_before=0.0018496, closed_strobe=0.005542, closed_settled=0.005558, strobe_closed_mv=3.6925, step_closed_mv=3.7084, settled_over_strobe=1.0043, open_before=0.003691, open_settled=0.0073982, step_open_mv=3.7072, open_over_closed=0.99967, half_unit_mv=1.8414
startup_499 ss_hot: the post of bench startup_499 exited with 1: post_startup: cm_q: value still moves by +0.369% after 1328.5 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_499/ss_hot/post.log
startup_499 ff_cold: ready_ns=1218.5, vbn_ns=192.82, vbn_release_pct=0.3786, vbn_remaining_pct=0.0009, vdac_ns=12.98, vdac_release_pct=-0.0091, vdac_remaining_pct=0, cm_i_ns=196.64, cm_i_release_pct=0.4059, cm_i_remaining_pct=-0.0008, cm_q_ns=196.65, cm_q_release_pct=0.3862, cm_q_remaining_pct=-0.0009, settle_ns=196.65, release_pct=0.4059
startup_499 ff_low_hot: ready_ns=1218.5, vbn_ns=192.59, vbn_release_pct=-0.2219, vbn_remaining_pct=-0.0015, vdac_ns=32.12, vdac_release_pct=-0.0101, vdac_remaining_pct=0, cm_i_ns=197.61, cm_i_release_pct=0.4394, cm_i_remaining_pct=-0.0109, cm_q_ns=197.63, cm_q_release_pct=0.4117, cm_q_remaining_pct=-0.0348, settle_ns=197.63, release_pct=0.4394
startup_499 ss_fast_passives: ready_ns=1218.5, vbn_ns=192.62, vbn_release_pct=0.1676, vbn_remaining_pct=0, vdac_ns=28.88, vdac_release_pct=-0.0457, vdac_remaining_pct=-0.0002, cm_i_ns=197.52, cm_i_release_pct=0.4299, cm_i_remaining_pct=-0.0069, cm_q_ns=197.52, cm_q_release_pct=0.4049, cm_q_remaining_pct=-0.0029, settle_ns=197.52, release_pct=0.4299
startup_499 ff_slow_passives: ready_ns=1218.5, vbn_ns=193, vbn_release_pct=0.4114, vbn_remaining_pct=-0.0006, vdac_ns=39.71, vdac_release_pct=-0.0084, vdac_remaining_pct=-0, cm_i_ns=197.88, cm_i_release_pct=0.3529, cm_i_remaining_pct=-0.0528, cm_q_ns=197.91, cm_q_release_pct=0.3346, cm_q_remaining_pct=-0.0219, settle_ns=197.91, release_pct=0.4114
startup_960 ss_hot: the post of bench startup_960 exited with 1: post_startup: cm_i: value still moves by +0.210% after 1243.4 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_960/ss_hot/post.log
startup_960 ff_cold: ready_ns=1133.3, vbn_ns=200.44, vbn_release_pct=0.3927, vbn_remaining_pct=-0.0003, vdac_ns=12.98, vdac_release_pct=-0.0091, vdac_remaining_pct=0, cm_i_ns=204.25, cm_i_release_pct=0.4005, cm_i_remaining_pct=0.0039, cm_q_ns=204.25, cm_q_release_pct=0.413, cm_q_remaining_pct=0.0024, settle_ns=204.25, release_pct=0.413
startup_960 ff_low_hot: ready_ns=1133.3, vbn_ns=200.2, vbn_release_pct=-0.2542, vbn_remaining_pct=0.0001, vdac_ns=32.1, vdac_release_pct=-0.0105, vdac_remaining_pct=0, cm_i_ns=205.27, cm_i_release_pct=0.4473, cm_i_remaining_pct=-0.0048, cm_q_ns=205.29, cm_q_release_pct=0.4483, cm_q_remaining_pct=-0.012, settle_ns=205.29, release_pct=0.4483
startup_960 ss_fast_passives: ready_ns=1133.3, vbn_ns=200.23, vbn_release_pct=-0.1776, vbn_remaining_pct=0.0001, vdac_ns=28.89, vdac_release_pct=0.0563, vdac_remaining_pct=-0.0009, cm_i_ns=205.13, cm_i_release_pct=0.4248, cm_i_remaining_pct=-0.0125, cm_q_ns=205.14, cm_q_release_pct=0.4241, cm_q_remaining_pct=-0.1286, settle_ns=205.14, release_pct=0.4248
startup_960 ff_slow_passives: ready_ns=1133.3, vbn_ns=200.62, vbn_release_pct=0.4094, vbn_remaining_pct=-0.0017, vdac_ns=39.7, vdac_release_pct=-0.0084, vdac_remaining_pct=0, cm_i_ns=205.48, cm_i_release_pct=0.3591, cm_i_remaining_pct=0.0064, cm_q_ns=205.48, cm_q_release_pct=0.3722, cm_q_remaining_pct=0.0071, settle_ns=205.48, release_pct=0.4094
row gain_960, met on the schematic: 29.3724 dB (at least 20) at ss_hot; 5 values from 29.372 to 31.995
row s11_960, met on the schematic: -7.5366 dB (at most -6) at ss_hot; 5 values from -14.992 to -7.5366
row rejection_960, met on the schematic: 18.8449 dB (at least 15) at ff_low_hot; 5 values from 18.845 to 23.867
row startup_433, missed on the schematic: 756.94 ns (at most 400) at ss_hot; 5 values from 226.01 to 756.94, 2 outside
row supply_current, missed on the schematic: 6.037705 mA (at most 6) at ff_cold; 5 values from 3.8719 to 6.0377, 1 outside
row comparator_offset, met on the schematic: 2.126857 mV (at most 2.5) at ss_hot, sigma of 30 samples; 5 values from 0.98315 to 2.1269
row stability_lna, met on the schematic: 59.27 deg (at least 45) at ff_cold; 5 values from 59.27 to 62.68
row stability_buffer_dm, met on the schematic: 70.9 deg (at least 45) at ss_hot; 5 values from 70.9 to 70.9
row stability_buffer_cm, met on the schematic: 66.46 deg (at least 45) at ss_hot; 5 values from 66.46 to 70.16
row startup_433_dc, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_dc exited with 1: post_startup: cm_q: value still moves by -0.212% after 1514.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
row startup_release_dc, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_dc exited with 1: post_startup: cm_q: value still moves by -0.212% after 1514.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
row dac_step_settled, met on the schematic: 0.992684 (at least 0.9, at most 1.1) at ff_low_hot; 5 values from 0.99268 to 1.0043
row dac_step_release, met on the schematic: 0.999646 (at least 0.95, at most 1.05) at ff_low_hot; 5 values from 0.99965 to 1
row dac_step_size, met on the schematic: 3.98 mV (at least 2.68, at most 4.02) at ff_cold; 5 values from 2.8159 to 3.98
row startup_release, met on the schematic: 0.4532 % (at most 1) at ff_low_hot; 5 values from 0.3928 to 0.4532
row startup_499, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_499 exited with 1: post_startup: cm_q: value still moves by +0.369% after 1328.5 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_499/ss_hot/post.log
row startup_release_499, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_499 exited with 1: post_startup: cm_q: value still moves by +0.369% after 1328.5 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_499/ss_hot/post.log
row startup_960, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_960 exited with 1: post_startup: cm_i: value still moves by +0.210% after 1243.4 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_960/ss_hot/post.log
row startup_release_960, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_960 exited with 1: post_startup: cm_i: value still moves by +0.210% after 1243.4 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_960/ss_hot/post.log
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 1 more; runs in build/crossed/spec
```
