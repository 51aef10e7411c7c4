# Vitra

Vitra is a self-calibrating receiver front-end for 433 to 960 MHz on IHP SG13G2. It takes a
matched 50 ohm input with no external parts and delivers differential I/Q baseband with at least
20 dB of gain. A gain-boosted 4-path switched-capacitor network sits in the feedback of an inverter
Gm stage, where it sets the input match, filters the RF at the inverter's input and output, and
holds the baseband on its capacitors. Baseband buffers amplify the I and Q differences. A 6-bit
current DAC per channel, a StrongARM comparator and a successive-approximation search in
SystemVerilog remove the baseband offset within 2 us of enable.

```
  RFIN --+-- Rb, FAST clamp
         +-- Cgn --> NMOS gate <-- VBN (bias)
         +-- Cgp --> PMOS gate <-- RF from OUT       inverter --> OUT
         +-- S1..S4 -- B1..B4 --||C1..C4-- OUT
  B1,B3 --> bb_buffer I --> BBIP/BBIN --> strongarm I --+
  B2,B4 --> bb_buffer Q --> BBQP/BBQN --> strongarm Q --+--> vitra_cal --> codes, MUTE, FAST, LOEN, READY
                 ^ SUM <-- offset_dac I, Q
  CK2P/CK2N --> lo_div2 --> 4 x lo_pulse (LOEN) --> LO1..LO4
                    +--> cal_div (fLO/64 or fLO/128) --> CALCLK
```

## Results

Figures of the sign-off run that `.ci/run` made on a clean clone of commit bd8c378 on 2026-12-20
(`signoff run signoff/rx_core.toml`, which ended SIGNOFF PASS, then `signoff run
signoff/vitra.toml`; make test took 50 minutes on 8 cores). The table is that run's
spec/table.md with a column for the source of each figure. The 4-path core (rx_core) is drawn and
extracted, and every bench that holds it simulates its extracted netlist with the other leaf cells
as schematics with estimated wire loads ("extracted core"). The comparator bench holds no core
("schematic"). The residual offset row is the model's: vitra_cal searches against the offset
model, whose parameters come from the transistors of each sample with the extracted core. The
offset bench also applies the codes that it found on the transistors, and that residual is its
own row. Worst is the worst corner, the worst of 20 fixed-seed samples, or the sigma of 30.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Differential baseband gain, RF at fLO+4 MHz, fLO 433 MHz | at least 20 | 32.144 | dB | slow | 32.144 | 33.027 | extracted core | met |
| Differential baseband gain, RF at fLO+4 MHz, fLO 960 MHz | at least 20 | 30.13 | dB | slow | 30.13 | 31.243 | extracted core | met |
| S11 at 433 MHz | at most -6 | -11.613 | dB | slow | -16.373 | -11.613 | extracted core | met |
| S11 at 960 MHz | at most -6 | -7.743 | dB | slow | -14.106 | -7.743 | extracted core | met |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 433 MHz | at least 15 | 20.208 | dB | fast | 20.208 | 25.189 | extracted core | met |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 960 MHz | at least 15 | 18.968 | dB | fast | 18.968 | 24.202 | extracted core | met |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz | at most 400 | 227.99 | ns | slow | 226.78 | 227.99 | extracted core | met |
| Supply current at typical, 1.2 V, 27 C, fLO 960 MHz | at most 6 | 4.8956 | mA | tt | 4.8956 | 4.8956 | extracted core | met |
| StrongARM comparator input offset, sigma over fixed-seed mismatch | at most 2.5 | 1.6374 | mV | fast, sigma of 30 samples | 0.83083 | 1.6374 | schematic | met |
| Whole receiver with two calibration steps, differential gain at fLO 868 MHz, typical | at least 20 | 31.138 | dB | tt | 31.138 | 31.138 | extracted core | met |
| Whole receiver with two calibration steps, differential gain at fLO 868 MHz | at least 20 | 30.391 | dB | slow | 30.391 | 31.438 | extracted core | met |
| Phase margin of the Gm inverter's feedback loop | at least 45 | 60.45 | deg | fast | 60.45 | 61 | extracted core | met |
| Phase margin of the baseband buffer's differential loop | at least 45 | 70.9 | deg | tt | 70.9 | 70.9 | extracted core | met |
| Phase margin of the baseband buffer's common-mode loop | at least 45 | 68.17 | deg | slow | 68.17 | 69.02 | extracted core | met |
| Residual differential offset after calibration, per channel, model on transistor DAC step and comparator offset | at most 8 | 4.1063 | mV | fast sample 15 | 0.0574 | 4.1063 | model, transistor figures with the extracted core | met |
| Enable to both codes final with gain within 1 dB of settled, fLO 433 MHz, model | at most 2000 |  | ns |  |  |  | not built | not measured |
| Model gain against transistors at fLO 915 MHz | at most 1 |  | dB |  |  |  | not built | not measured |
| Self-checking bench around the model and reset test with no unknown output | at most 0 |  |  |  |  |  | not built | not measured |
| Worst setup slack of the routed calibration logic, slow and fast corners | at least 0 |  | ns |  |  |  | not built | not measured |
| Worst hold slack of the routed calibration logic, slow and fast corners | at least 0 |  | ns |  |  |  | not built | not measured |
| Routing violations of the calibration logic | at most 0 |  |  |  |  |  | not built | not measured |
| DSB noise figure, estimate from .noise with switches frozen per phase | at most 8 | 29.82 | dB | fast | 26.52 | 29.82 | extracted core | missed (stretch) |
| Out-of-band IIP3, tones at fLO+12 and fLO+22 MHz, typical | at least -18 | -3.81 | dBm | tt | -3.81 | -3.81 | extracted core | met (stretch) |
| DAC step at the buffer output fully settled over the step 74 ns after the code change, mute switch closed and LO held as in the search | at least 0.9, at most 1.1 | 0.99232 |  | fast | 0.99232 | 1.0065 | extracted core | met |
| Settled DAC step with the mute switch open over the step with it closed, LO held | at least 0.95, at most 1.05 | 0.99974 |  | fast | 0.99974 | 0.99999 | extracted core | met |
| Settled DAC step at the buffer output, mute switch open, LO held, within 0.8 to 1.2 of 3.35 mV | at least 2.68, at most 4.02 | 3.1059 | mV | slow | 3.1059 | 3.4127 | extracted core | met |
| Differential baseband gain of the weaker channel, RF at fLO+4 MHz, fLO 433 MHz, fixed-seed mismatch | at least 20 | 31.957 | dB | tt sample 5 | 31.957 | 33.079 | extracted core | met |
| Residual differential offset after calibration, per channel, the model's codes applied on transistors with the mute switch open | at most 8 | 4.1063 | mV | fast sample 15 | 0.0574 | 4.1063 | extracted core | met |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz, source DC-coupled | at most 400 | 227.95 | ns | slow | 226.78 | 227.95 | extracted core | met |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source behind 100 pF | at most 1 | 0.4716 | % | tt | 0.3432 | 0.4716 | extracted core | met |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source DC-coupled | at most 1 | 0.4559 | % | tt | 0.341 | 0.4559 | extracted core | met |

The drawn core has its own row, the S11 at 960 MHz of the extracted core alone (bench core960), met
in the same run with DRC and LVS clean. Its layout and schematic are in doc/rx_core_layout.png and
doc/rx_core_schematic.png.

Open items, each in `signoff/pending` with its reason: the calibration time and the model's
agreement wait for the rest of the real-number model, and the logic bench and the OpenROAD flow of
vitra_cal are not built. The settling rows count from EN until READY, and the step at READY has
its own rows. The DAC's reference follows the resistors, so its step holds within 0.8 to 1.2 of
the planned 3.35 mV at every corner (row dac_step_size, design notes). The noise figure row is a
stretch row and gates nothing: its frozen-phase estimate does not see the 4-path conversion gain,
so the noise figure is not known yet. Runs at crossed corners are in runs/crossed.md, made by
`make crossed` on commit 9d96447 with the extracted core: there the step at READY is 1.62% at ss,
1.08 V, 85 C, a listed miss (design review, Crossed corners).

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with Verilator, Icarus Verilog, xschem,
KLayout's Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python3), and `signoff`, the
project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. While
items stand in `signoff/pending`, a full run ends with SIGNOFF OPEN.

Run the receive path at 433 and 960 MHz and the whole circuit with its calibration logic at the
typical corner, and print their figures:

    make typical

Run the measurement tests and the full sign-off at every corner (this is what CI runs):

    make test

`make test` signs off the drawn core first (signoff/rx_core.toml: DRC, LVS, extraction and the
core's S11 at 960 MHz), then the receiver (signoff/vitra.toml), whose benches all simulate the
extracted core, which `make layout` draws into build/layout/rx_core.gds. Two targets stay outside
CI. `make plots` draws the core's layout and schematic into doc/, and `make crossed` runs the
short benches at crossed corners and writes runs/crossed.md, misses too.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells, xschem schematics with devices only |
| spice | rx_frontend and vitra_rx, the levels above the leaf cells |
| layout | the script that draws rx_core, and the one that plots it |
| rtl | vitra_cal, the calibration sequencer |
| model | the real-number model, so far its baseband offset path |
| benches | ngspice decks, the co-simulation top of vitra_cal and the model's search bench |
| vitra | measurement code that the benches call after each run, and the offset bench |
| runs | results of the make targets that stay outside CI |
| tests | tests of the measurement code, with their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the open items |
| doc | datasheet, design review and design notes |
