# Crossed corners

Made by make crossed on 2026-12-20 from commit 9d96447:
signoff sim runs/crossed.toml rx960 loops dacstep comparator startup startup_dc --corner ss_hot,ff_cold,ff_low_hot,ss_fast_passives,ff_slow_passives -j 8.
The table and the lines below are that run's own output, misses included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential baseband gain, RF at fLO+4 MHz, fLO 960 MHz | at least 20 | 29.323 | dB | ss_hot | 29.323 | 32.034 | met on the schematic |
| S11 at 960 MHz | at most -6 | -7.6654 | dB | ss_hot | -15.143 | -7.6654 | met on the schematic |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 960 MHz | at least 15 | 18.873 | dB | ss_fast_passives | 18.873 | 23.79 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz | at most 400 | 241.33 | ns | ss_hot | 226.01 | 241.33 | met on the schematic |
| Supply current at typical, 1.2 V, 27 C, fLO 960 MHz | at most 6 | 6.0445 | mA | ff_cold | 3.8702 | 6.0445 | missed on the schematic |
| StrongARM comparator input offset, sigma over fixed-seed mismatch | at most 2.5 | 2.1119 | mV | ss_hot, sigma of 30 samples | 0.83083 | 2.1119 | met on the schematic |
| Phase margin of the Gm inverter's feedback loop | at least 45 | 59.34 | deg | ff_cold | 59.34 | 62.75 | met on the schematic |
| Phase margin of the baseband buffer's differential loop | at least 45 | 70.9 | deg | ss_hot | 70.9 | 70.9 | met on the schematic |
| Phase margin of the baseband buffer's common-mode loop | at least 45 | 66.4 | deg | ss_hot | 66.4 | 70.17 | met on the schematic |
| DAC step at the buffer output fully settled over the step 74 ns after the code change, mute switch closed and LO held as in the search | at least 0.9, at most 1.1 | 0.9927 |  | ff_low_hot | 0.9927 | 1.0043 | met on the schematic |
| Settled DAC step with the mute switch open over the step with it closed, LO held | at least 0.95, at most 1.05 | 0.99965 |  | ff_low_hot | 0.99965 | 1 | met on the schematic |
| Settled DAC step at the buffer output, mute switch open, LO held, within 0.8 to 1.2 of 3.35 mV | at least 2.68, at most 4.02 | 3.98 | mV | ff_cold | 2.8159 | 3.98 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz, source DC-coupled | at most 400 |  | ns |  |  |  | not measured |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source behind 100 pF | at most 1 | 1.6157 | % | ss_hot | 0.3752 | 1.6157 | missed on the schematic |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source DC-coupled | at most 1 |  | % |  |  |  | not measured |

```
rx960 ss_hot: idd=-0.0038702, idd_ma=3.8702, gain_db=29.323, gain_i_db=29.441, gain_q_db=29.323, quadrature_deg=88.385, gain_imbalance_db=0.1184, phase_imbalance_deg=1.6153, rejection_db=23.79, s11_db=-7.6654, width_ps=198.27, overlap_ps=0
rx960 ff_cold: idd=-0.0060445, idd_ma=6.0445, gain_db=32.034, gain_i_db=32.067, gain_q_db=32.034, quadrature_deg=89.66, gain_imbalance_db=0.0337, phase_imbalance_deg=0.34, rejection_db=19.1, s11_db=-15.143, width_ps=220.95, overlap_ps=0
rx960 ff_low_hot: idd=-0.0052305, idd_ma=5.2305, gain_db=30.195, gain_i_db=30.222, gain_q_db=30.195, quadrature_deg=89.542, gain_imbalance_db=0.027, phase_imbalance_deg=0.4576, rejection_db=18.874, s11_db=-11.842, width_ps=234.01, overlap_ps=0
rx960 ss_fast_passives: idd=-0.0039975, idd_ma=3.9975, gain_db=30.021, gain_i_db=30.105, gain_q_db=30.021, quadrature_deg=89.047, gain_imbalance_db=0.0833, phase_imbalance_deg=0.9534, rejection_db=18.873, s11_db=-10.664, width_ps=233.36, overlap_ps=0
rx960 ff_slow_passives: idd=-0.005869, idd_ma=5.869, gain_db=31.395, gain_i_db=31.395, gain_q_db=31.428, quadrature_deg=89.643, gain_imbalance_db=0.0327, phase_imbalance_deg=0.3566, rejection_db=23.776, s11_db=-11.262, width_ps=207.02, overlap_ps=0
startup ss_hot: ready_ns=1404.2, vbn_ns=221.98, vbn_release_pct=0.1987, vbn_remaining_pct=0.0245, vdac_ns=27.3, vdac_release_pct=-0.0349, vdac_remaining_pct=-0.0001, cm_i_ns=241.33, cm_i_release_pct=-1.5708, cm_i_remaining_pct=0.0402, cm_q_ns=241.31, cm_q_release_pct=-1.6157, cm_q_remaining_pct=0.0379, settle_ns=241.33, release_pct=1.6157
startup ff_cold: ready_ns=1404.2, vbn_ns=222.15, vbn_release_pct=0.3752, vbn_remaining_pct=-0, vdac_ns=12.98, vdac_release_pct=-0.009, vdac_remaining_pct=0, cm_i_ns=226.01, cm_i_release_pct=-0.1041, cm_i_remaining_pct=-0.0064, cm_q_ns=226.01, cm_q_release_pct=0.1331, cm_q_remaining_pct=-0.0149, settle_ns=226.01, release_pct=0.3752
startup ff_low_hot: ready_ns=1404.2, vbn_ns=221.91, vbn_release_pct=-0.2598, vbn_remaining_pct=0.003, vdac_ns=32.13, vdac_release_pct=-0.01, vdac_remaining_pct=-0, cm_i_ns=227.11, cm_i_release_pct=-0.4951, cm_i_remaining_pct=0.0037, cm_q_ns=227.12, cm_q_release_pct=-0.4608, cm_q_remaining_pct=0.0084, settle_ns=227.12, release_pct=0.4951
startup ss_fast_passives: ready_ns=1404.2, vbn_ns=221.94, vbn_release_pct=0.1882, vbn_remaining_pct=0.0006, vdac_ns=28.87, vdac_release_pct=-0.0452, vdac_remaining_pct=-0, cm_i_ns=226.82, cm_i_release_pct=-0.8177, cm_i_remaining_pct=0.0054, cm_q_ns=226.82, cm_q_release_pct=-0.8752, cm_q_remaining_pct=0.0038, settle_ns=226.82, release_pct=0.8752
startup ff_slow_passives: ready_ns=1404.2, vbn_ns=222.33, vbn_release_pct=0.4128, vbn_remaining_pct=-0.0024, vdac_ns=39.71, vdac_release_pct=-0.0081, vdac_remaining_pct=-0, cm_i_ns=227.43, cm_i_release_pct=0.3407, cm_i_remaining_pct=-0.0058, cm_q_ns=227.43, cm_q_release_pct=0.3966, cm_q_remaining_pct=-0.0074, settle_ns=227.43, release_pct=0.4128
comparator ss_hot mismatch: offset_mv=-4.2734..4.1328(sigma 2.11)
comparator ff_cold mismatch: offset_mv=-2.0391..2.1641(sigma 1.16)
comparator ff_low_hot mismatch: offset_mv=-2.3516..2.5547(sigma 1.37)
comparator ss_fast_passives mismatch: offset_mv=-1.8359..1.4297(sigma 0.831)
comparator ff_slow_passives mismatch: offset_mv=-3.1328..3.2734(sigma 1.64)
loops ss_hot: lna_off_pm_deg=70.9, lna_on_pm_deg=62.75, lna_pm_deg=62.75, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=66.4
loops ff_cold: lna_off_pm_deg=70.9, lna_on_pm_deg=59.34, lna_pm_deg=59.34, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=70.17
loops ff_low_hot: lna_off_pm_deg=70.9, lna_on_pm_deg=62.04, lna_pm_deg=62.04, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=67
loops ss_fast_passives: lna_off_pm_deg=70.9, lna_on_pm_deg=61.51, lna_pm_deg=61.51, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=68.89
loops ff_slow_passives: lna_off_pm_deg=70.9, lna_on_pm_deg=59.82, lna_pm_deg=59.82, buffer_dm_pm_deg=70.9, buffer_cm_pm_deg=68.55
dacstep ss_hot: closed_before=0.0013876, closed_strobe=0.0041934, closed_settled=0.0042036, strobe_closed_mv=2.8057, step_closed_mv=2.8159, settled_over_strobe=1.0036, open_before=0.0027954, open_settled=0.0056112, step_open_mv=2.8159, open_over_closed=0.99998, half_unit_mv=1.4078
dacstep ff_cold: closed_before=0.0019785, closed_strobe=0.0059695, closed_settled=0.0059585, strobe_closed_mv=3.991, step_closed_mv=3.98, settled_over_strobe=0.99724, open_before=0.0039685, open_settled=0.0079485, step_open_mv=3.98, open_over_closed=1, half_unit_mv=1.99
dacstep ff_low_hot: closed_before=0.0014663, closed_strobe=0.0044403, closed_settled=0.0044186, strobe_closed_mv=2.974, step_closed_mv=2.9523, settled_over_strobe=0.9927, open_before=0.0029338, open_settled=0.005885, step_open_mv=2.9513, open_over_closed=0.99965, half_unit_mv=1.4675
dacstep ss_fast_passives: closed_before=0.0015177, closed_strobe=0.0047035, closed_settled=0.0046932, strobe_closed_mv=3.1858, step_closed_mv=3.1756, settled_over_strobe=0.99679, open_before=0.0031054, open_settled=0.006281, step_open_mv=3.1756, open_over_closed=0.99999, half_unit_mv=1.5878
dacstep ff_slow_passives: closed_before=0.0018496, closed_strobe=0.005542, closed_settled=0.005558, strobe_closed_mv=3.6924, step_closed_mv=3.7084, settled_over_strobe=1.0043, open_before=0.003691, open_settled=0.0073982, step_open_mv=3.7072, open_over_closed=0.99967, half_unit_mv=1.8414
startup_dc ss_hot: the post of bench startup_dc exited with 1: post_startup: cm_i: value still moves by +0.227% after 1664.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
startup_dc ff_cold: ready_ns=1404.2, vbn_ns=222.15, vbn_release_pct=0.3779, vbn_remaining_pct=-0, vdac_ns=12.98, vdac_release_pct=-0.009, vdac_remaining_pct=0, cm_i_ns=226, cm_i_release_pct=-0.1043, cm_i_remaining_pct=-0.0082, cm_q_ns=226.01, cm_q_release_pct=0.1519, cm_q_remaining_pct=-0.0091, settle_ns=226.01, release_pct=0.3779
startup_dc ff_low_hot: ready_ns=1404.2, vbn_ns=221.91, vbn_release_pct=-0.259, vbn_remaining_pct=-0, vdac_ns=32.13, vdac_release_pct=-0.01, vdac_remaining_pct=-0, cm_i_ns=227.09, cm_i_release_pct=-0.4765, cm_i_remaining_pct=0.0104, cm_q_ns=227.09, cm_q_release_pct=-0.4364, cm_q_remaining_pct=0.0357, settle_ns=227.09, release_pct=0.4765
startup_dc ss_fast_passives: ready_ns=1404.2, vbn_ns=221.94, vbn_release_pct=0.1831, vbn_remaining_pct=-0.0001, vdac_ns=28.87, vdac_release_pct=-0.0455, vdac_remaining_pct=-0, cm_i_ns=226.79, cm_i_release_pct=-0.7973, cm_i_remaining_pct=0.0388, cm_q_ns=226.8, cm_q_release_pct=-0.8537, cm_q_remaining_pct=0.0456, settle_ns=226.8, release_pct=0.8537
startup_dc ff_slow_passives: ready_ns=1404.2, vbn_ns=222.33, vbn_release_pct=0.4113, vbn_remaining_pct=0, vdac_ns=39.71, vdac_release_pct=-0.0081, vdac_remaining_pct=-0, cm_i_ns=227.51, cm_i_release_pct=0.3169, cm_i_remaining_pct=-0.0747, cm_q_ns=227.5, cm_q_release_pct=0.381, cm_q_remaining_pct=-0.0708, settle_ns=227.51, release_pct=0.4113
row gain_960, met on the schematic: 29.3227 dB (at least 20) at ss_hot; 5 values from 29.323 to 32.034
row s11_960, met on the schematic: -7.6654 dB (at most -6) at ss_hot; 5 values from -15.143 to -7.6654
row rejection_960, met on the schematic: 18.8732 dB (at least 15) at ss_fast_passives; 5 values from 18.873 to 23.79
row startup_433, met on the schematic: 241.33 ns (at most 400) at ss_hot; 5 values from 226.01 to 241.33
row supply_current, missed on the schematic: 6.044517 mA (at most 6) at ff_cold; 5 values from 3.8702 to 6.0445, 1 outside
row comparator_offset, met on the schematic: 2.111922 mV (at most 2.5) at ss_hot, sigma of 30 samples; 5 values from 0.83083 to 2.1119
row stability_lna, met on the schematic: 59.34 deg (at least 45) at ff_cold; 5 values from 59.34 to 62.75
row stability_buffer_dm, met on the schematic: 70.9 deg (at least 45) at ss_hot; 5 values from 70.9 to 70.9
row stability_buffer_cm, met on the schematic: 66.4 deg (at least 45) at ss_hot; 5 values from 66.4 to 70.17
row dac_step_settled, met on the schematic: 0.992696 (at least 0.9, at most 1.1) at ff_low_hot; 5 values from 0.9927 to 1.0043
row dac_step_release, met on the schematic: 0.999646 (at least 0.95, at most 1.05) at ff_low_hot; 5 values from 0.99965 to 1
row dac_step_size, met on the schematic: 3.98 mV (at least 2.68, at most 4.02) at ff_cold; 5 values from 2.8159 to 3.98
row startup_433_dc, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_dc exited with 1: post_startup: cm_i: value still moves by +0.227% after 1664.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
row startup_release, missed on the schematic: 1.6157 % (at most 1) at ss_hot; 5 values from 0.3752 to 1.6157, 1 outside
row startup_release_dc, not measured: 1 of 5 runs gave no value: at ss_hot, the post of bench startup_dc exited with 1: post_startup: cm_i: value still moves by +0.227% after 1664.3 ns, more than 0.200%, so it is not final; see build/crossed/spec/startup_dc/ss_hot/post.log
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 1 more; runs in build/crossed/spec
```
