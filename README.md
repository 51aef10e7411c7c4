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

The datasheet (doc/datasheet.md) is the user guide: pins, operating conditions, the calibration
sequence with its timing, and the results of every row with its source and the run that made it.
In short, in the CI run of commit bf6f943, on the extracted core at the slow, typical and fast
corners, the receiver gives at least 29.9 dB of gain at 433 and 960 MHz, S11 of -7.6 dB or
below, at least 19.2 dB of rejection at fLO+50 MHz, and 4.9 mA at typical. Its calibration leaves
at most 4.9 mV of residual offset on 20 fixed-seed samples at each corner, and the model puts the
calibration time at 1.46 to 1.48 us at 433 MHz. The model's gain lies within 0.27 dB of the
transistors at 915 MHz. In the search the buffers hold each coupling capacitor at its own summing
node, so READY releases no charge stored at another code: on five fixed-seed samples at typical,
with codes near both ends of the DAC's range on two of them, the outputs stay within 8 mV of
their final values from at most 34.4 ns after READY. After FAST the buffers keep their series
switches closed for 91 to 156 ns, so that the first strobe of the search leaves the common mode
in its band on every mismatch sample. With both comparators clocked, as the receiver clocks them,
the bias and the output common mode settle within 1% in 222.3 ns at most and the step at READY
is 0.33% at most, without mismatch and on five fixed-seed samples at each corner. Both
configurations ended SIGNOFF PASS. make test took 59 minutes on 8 cores, more than the 45
minutes aimed at, and that stands open in signoff/pending (ci_time).

The noise figure is a stretch row that gates nothing, and its estimate (13.1 to 13.6 dB, frozen
.noise on the extracted core with the model's gain, CI run of bf6f943) misses the 8 dB goal. Runs at
crossed corners are in runs/crossed.md (make crossed on commit a513924, extracted core, comparators
clocked, no mismatch). There the first precharge of the search moved the common mode by more than
1% at ss, 1.08 V, 85 C, so the start-up time missed 400 ns at one of the five crossings (670 ns at
433 MHz), a listed miss. On the cells of commit 0bf4a05, block runs at that crossing read 222.0 ns
at 433 MHz without mismatch and 270.3 ns at most on five fixed-seed samples; make crossed was not
rerun on them.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with Verilator, Icarus Verilog, xschem,
KLayout's Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python3), the stock
OpenROAD flow under `$FLOW_HOME` (by default /opt/orfs/flow) with Yosys and OpenROAD, and
`signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. While
items stand in `signoff/pending`, a full run ends with SIGNOFF OPEN.

Run the receive path at 433 and 960 MHz and the whole circuit with its calibration logic at the
typical corner, and print their figures. The three benches run side by side on three cores
(`make typical TYPICAL_JOBS=1` runs them one after another), and their logs go to build/typical:

    make typical

Run the measurement tests and the full sign-off at every corner (this is what CI runs):

    make test

`make test` runs the unit tests, the sign-off of the drawn core (signoff/rx_core.toml: DRC, LVS,
extraction and the core's S11 at 960 MHz) and that of the receiver (signoff/vitra.toml) side by
side, so their lines interleave. It takes about an hour on 8 cores. The receiver's benches all
simulate the extracted core, which `make layout` draws into build/layout/rx_core.gds. The receiver's
configuration also runs the real-number model (model915 and calibration), the logic's testbench
and reset test (logic) and the OpenROAD flow of vitra_cal (flow).

These targets stay outside CI and record their results, misses too:

| Target | Does |
|---|---|
| `make fullcal` | a full calibration on transistors at 433 MHz, two fixed-seed samples, into runs/fullcal.md |
| `make iip3sweep` | the out-of-band IIP3 at five blocker levels with fitted slopes, into runs/iip3_sweep.md |
| `make crossed` | the short benches at five crossed corners, into runs/crossed.md |
| `make datasheet` | the datasheet's benches at typical and its plots in doc/ (after `make fullcal`) |
| `make plots`, `make schematics` | the core's layout and the leaf schematics as PNGs in doc/ |
| `make logic`, `make flow` | the logic's testbench and the OpenROAD flow on their own |

Plots need Debian's python3-matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells, xschem schematics with devices only |
| spice | rx_frontend and vitra_rx, the levels above the leaf cells |
| layout | the script that draws rx_core, and the scripts that plot it and the leaf schematics |
| rtl | vitra_cal, the calibration sequencer |
| model | the real-number model: the receive path's LPTV equations and the offset path |
| flow | the OpenROAD flow of vitra_cal: configuration, constraints and its script |
| benches | ngspice decks, the co-simulation tops of vitra_cal, and the model's and logic's testbenches |
| vitra | measurement code, and the command benches (offset, model915, calibration, noise, logic) |
| runs | results of the make targets that stay outside CI |
| tests | tests of the measurement code, with their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the open items |
| doc | datasheet with its plots and their script, design review and design notes |
