# Crossed corners

This record is not the output of `make crossed`. It comes from one direct run of four of that
target's benches, on commit be70978 on 2026-12-20, before the start-up benches, the mended
measurement code, the new cal_div and the B-node clamps were merged:

    signoff sim runs/crossed.toml rx960 loops dacstep comparator \
        --corner ss_hot,ff_cold,ff_low_hot,ss_fast_passives,ff_slow_passives -j 4

The corners are those of runs/crossed.toml: ss at 1.08 V and 85 C (ss_hot), ff at 1.32 V and
-40 C (ff_cold), ff at 1.08 V and 85 C (ff_low_hot), ss at 1.08 V and -40 C with the fast
resistor and capacitor corners (ss_fast_passives), and ff at 1.32 V and 85 C with the slow ones
(ff_slow_passives). The startup, startup_dc and chip benches were not run at these corners, so
the bias start-up, the common mode at READY and cal_div are not covered here.

The table and the lines below are that run's own output, misses included. Two misses need a
reading:

- rx960 at ff_cold misses S11 (-4.5 dB) and prints a quadrature of 43 degrees. Its waveforms
  show why: the baseband outputs sit at the rail for about 80 ns after the start and the Q pair
  is still 0.25 V apart at 300 ns, so the 100 to 300 ns window holds a settling tail and its
  gain, S11 and quadrature are not valid figures. The cause, found later at the slow corner, is
  the deck's start with three B nodes floating away from 0 V; the receive-path decks now set them
  to 0 V (design notes), but these crossings have not been run again. The gain of Q at
  ss_fast_passives (38.4 dB against 29.7 dB for I) is likely the same effect.
- The supply current row is stated at typical alone, so its value at ff_cold (6.14 mA) is no
  miss of that row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential baseband gain, RF at fLO+4 MHz, fLO 960 MHz | at least 20 | 29.181 | dB | ss_hot | 29.181 | 33.309 | met on the schematic |
| S11 at 960 MHz | at most -6 | -4.5282 | dB | ff_cold | -12.787 | -4.5282 | missed on the schematic |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 960 MHz | at least 15 | 18.541 | dB | ff_low_hot | 18.541 | 23.609 | met on the schematic |
| Supply current at typical, 1.2 V, 27 C, fLO 960 MHz | at most 6 | 6.1449 | mA | ff_cold | 3.8588 | 6.1449 | missed on the schematic |
| StrongARM comparator input offset, sigma over fixed-seed mismatch | at most 2.5 | 2.1119 | mV | ss_hot, sigma of 30 samples | 0.83083 | 2.1119 | met on the schematic |
| Phase margin of the Gm inverter's feedback loop | at least 45 | 52.59 | deg | ss_hot | 52.59 | 57.73 | met on the schematic |
| Phase margin of the baseband buffer's differential loop | at least 45 | 76.35 | deg | ss_hot | 76.35 | 76.35 | met on the schematic |
| Phase margin of the baseband buffer's common-mode loop | at least 45 | 66.36 | deg | ss_hot | 66.36 | 70.16 | met on the schematic |
| DAC step at the buffer output fully settled over the step 74 ns after the code change, mute switch closed and LO held as in the search | at least 0.9, at most 1.1 | 0.99257 |  | ff_low_hot | 0.99257 | 1.0039 | met on the schematic |
| Settled DAC step with the mute switch open over the step with it closed, LO held | at least 0.95, at most 1.05 | 1.0003 |  | ff_slow_passives | 0.99999 | 1.0003 | met on the schematic |

```
rx960 ss_hot: idd=-0.0038588, idd_ma=3.8588, gain_db=29.181, gain_i_db=29.362, gain_q_db=29.181, quadrature_deg=89.35, rejection_db=23.599, s11_db=-7.5979, width_ps=198.28, overlap_ps=0
rx960 ff_cold: idd=-0.0061449, idd_ma=6.1449, gain_db=33.309, gain_i_db=33.309, gain_q_db=37.639, quadrature_deg=43.102, rejection_db=20.104, s11_db=-4.5282, width_ps=221.13, overlap_ps=0
rx960 ff_low_hot: idd=-0.0052281, idd_ma=5.2281, gain_db=29.967, gain_i_db=30.12, gain_q_db=29.967, quadrature_deg=88.404, rejection_db=18.541, s11_db=-11.413, width_ps=234.01, overlap_ps=0
rx960 ss_fast_passives: idd=-0.0041863, idd_ma=4.1863, gain_db=29.683, gain_i_db=29.683, gain_q_db=38.447, quadrature_deg=90.867, rejection_db=18.965, s11_db=-12.787, width_ps=233.39, overlap_ps=0
rx960 ff_slow_passives: idd=-0.0058662, idd_ma=5.8662, gain_db=31.282, gain_i_db=31.282, gain_q_db=31.355, quadrature_deg=88.265, rejection_db=23.609, s11_db=-10.625, width_ps=207.02, overlap_ps=0
comparator ss_hot mismatch: offset_mv=-4.2734..4.1328(sigma 2.11)
comparator ff_cold mismatch: offset_mv=-2.0391..2.1641(sigma 1.16)
comparator ff_low_hot mismatch: offset_mv=-2.3516..2.5547(sigma 1.37)
comparator ss_fast_passives mismatch: offset_mv=-1.8359..1.4297(sigma 0.831)
comparator ff_slow_passives mismatch: offset_mv=-3.1328..3.2734(sigma 1.64)
loops ss_hot: lna_off_pm_deg=76.35, lna_on_pm_deg=52.59, lna_pm_deg=52.59, buffer_dm_pm_deg=76.35, buffer_cm_pm_deg=66.36
loops ff_cold: lna_off_pm_deg=76.35, lna_on_pm_deg=57.73, lna_pm_deg=57.73, buffer_dm_pm_deg=76.35, buffer_cm_pm_deg=70.16
loops ff_low_hot: lna_off_pm_deg=76.35, lna_on_pm_deg=53.91, lna_pm_deg=53.91, buffer_dm_pm_deg=76.35, buffer_cm_pm_deg=67.2
loops ss_fast_passives: lna_off_pm_deg=76.35, lna_on_pm_deg=54.92, lna_pm_deg=54.92, buffer_dm_pm_deg=76.35, buffer_cm_pm_deg=68.97
loops ff_slow_passives: lna_off_pm_deg=76.35, lna_on_pm_deg=57.19, lna_pm_deg=57.19, buffer_dm_pm_deg=76.35, buffer_cm_pm_deg=68.56
dacstep ss_hot: closed_before=0.0013107, closed_strobe=0.0039582, closed_settled=0.0039685, strobe_closed_mv=2.6474, step_closed_mv=2.6578, settled_over_strobe=1.0039, open_before=0.0026394, open_settled=0.0052972, step_open_mv=2.6578, open_over_closed=1, half_unit_mv=1.3287
dacstep ff_cold: closed_before=0.0020766, closed_strobe=0.006267, closed_settled=0.0062554, strobe_closed_mv=4.1904, step_closed_mv=4.1787, settled_over_strobe=0.99722, open_before=0.004166, open_settled=0.0083447, step_open_mv=4.1787, open_over_closed=1, half_unit_mv=2.0893
dacstep ff_low_hot: closed_before=0.0018152, closed_strobe=0.0055036, closed_settled=0.0054761, strobe_closed_mv=3.6883, step_closed_mv=3.6609, settled_over_strobe=0.99257, open_before=0.0036384, open_settled=0.0072999, step_open_mv=3.6616, open_over_closed=1.0002, half_unit_mv=1.8231
dacstep ss_fast_passives: closed_before=0.0011065, closed_strobe=0.0034171, closed_settled=0.00341, strobe_closed_mv=2.3106, step_closed_mv=2.3035, settled_over_strobe=0.99693, open_before=0.0022583, open_settled=0.0045617, step_open_mv=2.3035, open_over_closed=0.99999, half_unit_mv=1.1517
dacstep ff_slow_passives: closed_before=0.0022113, closed_strobe=0.0066336, closed_settled=0.0066475, strobe_closed_mv=4.4223, step_closed_mv=4.4363, settled_over_strobe=1.0032, open_before=0.0044183, open_settled=0.008856, step_open_mv=4.4377, open_over_closed=1.0003, half_unit_mv=2.207
row gain_960, met on the schematic: 29.1812 dB (at least 20) at ss_hot; 5 values from 29.181 to 33.309
row s11_960, missed on the schematic: -4.5282 dB (at most -6) at ff_cold; 5 values from -12.787 to -4.5282, 1 outside
row rejection_960, met on the schematic: 18.5411 dB (at least 15) at ff_low_hot; 5 values from 18.541 to 23.609
row supply_current, missed on the schematic: 6.144908 mA (at most 6) at ff_cold; 5 values from 3.8588 to 6.1449, 1 outside
row comparator_offset, met on the schematic: 2.111922 mV (at most 2.5) at ss_hot, sigma of 30 samples; 5 values from 0.83083 to 2.1119
row stability_lna, met on the schematic: 52.59 deg (at least 45) at ss_hot; 5 values from 52.59 to 57.73
row stability_buffer_dm, met on the schematic: 76.35 deg (at least 45) at ss_hot; 5 values from 76.35 to 76.35
row stability_buffer_cm, met on the schematic: 66.36 deg (at least 45) at ss_hot; 5 values from 66.36 to 70.16
row dac_step_settled, met on the schematic: 0.992568 (at least 0.9, at most 1.1) at ff_low_hot; 5 values from 0.99257 to 1.0039
row dac_step_release, met on the schematic: 1.00032 (at least 0.95, at most 1.05) at ff_slow_passives; 5 values from 0.99999 to 1.0003
Not a sign-off. Schematic of offset_dac, strongarm, bias, lo_div2, lo_pulse and 1 more; runs in /tmp/crossed1/spec
```
