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

The table below is that of the sign-off run that `.ci/run` made on a clean clone of commit
af7392b on 2026-12-20, before the offset path was repaired, the core was drawn and cal_div was
rebuilt, so it describes the first circuit on schematics. No sign-off run of the present revision
has finished yet. Block runs and the partial sign-off run of commit cc95715 give the present
figures in the design review (doc/design_review.rst, cases R2.2 and R3.1 to R3.7), and the design
notes give the causes of every change.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential baseband gain, RF at fLO+4 MHz, fLO 433 MHz | at least 20 | 32.848 | dB | slow | 32.848 | 33.643 | met on the schematic |
| Differential baseband gain, RF at fLO+4 MHz, fLO 960 MHz | at least 20 | 31.287 | dB | slow | 31.287 | 32.372 | met on the schematic |
| S11 at 433 MHz | at most -6 | -11.884 | dB | slow | -15.205 | -11.884 | met on the schematic |
| S11 at 960 MHz | at most -6 | -8.6414 | dB | slow | -14.469 | -8.6414 | met on the schematic |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 433 MHz | at least 15 | 20.393 | dB | fast | 20.393 | 25.557 | met on the schematic |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 960 MHz | at least 15 | 19.5 | dB | fast | 19.5 | 25.147 | met on the schematic |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz | at most 400 | 335.02 | ns | slow | 222.07 | 335.02 | met on the schematic |
| Supply current at typical, 1.2 V, 27 C, fLO 960 MHz | at most 6 | 4.8694 | mA | tt | 4.8694 | 4.8694 | met on the schematic |
| StrongARM comparator input offset, sigma over fixed-seed mismatch | at most 2.5 | 1.6374 | mV | fast, sigma of 30 samples | 0.83083 | 1.6374 | met on the schematic |
| Whole receiver with two calibration steps, differential gain at fLO 868 MHz, typical | at least 20 | 32.269 | dB | tt | 32.269 | 32.269 | met on the schematic |
| Whole receiver with two calibration steps, differential gain at fLO 868 MHz | at least 20 | 31.556 | dB | slow | 31.556 | 32.561 | met on the schematic |
| Phase margin of the Gm inverter's feedback loop | at least 45 | 54.58 | deg | slow | 54.58 | 56.41 | met on the schematic |
| Phase margin of the baseband buffer's differential loop | at least 45 | 76.35 | deg | tt | 76.35 | 76.35 | met on the schematic |
| Phase margin of the baseband buffer's common-mode loop | at least 45 | 65.85 | deg | slow | 65.85 | 68.01 | met on the schematic |
| Residual differential offset after calibration, per channel, model on transistor DAC step and comparator offset | at most 8 |  | mV |  |  |  | not measured |
| Enable to both codes final with gain within 1 dB of settled, fLO 433 MHz, model | at most 2000 |  | ns |  |  |  | not measured |
| Model gain against transistors at fLO 915 MHz | at most 1 |  | dB |  |  |  | not measured |
| Self-checking bench around the model and reset test with no unknown output | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed calibration logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed calibration logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the calibration logic | at most 0 |  |  |  |  |  | not measured |
| DSB noise figure, estimate from .noise with switches frozen per phase | at most 8 | 30.58 | dB | fast | 27.78 | 30.58 | missed on the schematic (stretch) |
| Out-of-band IIP3, tones at fLO+12 and fLO+22 MHz, typical | at least -18 | -9.25 | dBm | tt | -9.25 | -9.25 | met on the schematic (stretch) |
| DAC step at the buffer output fully settled over the step 74 ns after the code change, muted with the LO held | at least 0.9, at most 1.1 | 0.93343 |  | tt | 0.93343 | 0.94699 | met on the schematic |

Since that run the offset bench and the model's offset path have been built, and the residual
offset rows are met at three corners in the runs named in the design review. Open items stand in
`signoff/pending` with their reasons: the calibration time and the model's agreement wait for the
rest of the real-number model, the logic bench and the OpenROAD flow of vitra_cal are not built,
and the common-mode step when READY releases MUTE and starts the LO exceeds the 1% start-up band
at slow and fast. The noise figure row is a stretch row and gates nothing.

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
