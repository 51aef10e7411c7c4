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

RESULTS_TABLE

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with Verilator, xschem, and `signoff`,
the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. While
items stand in `signoff/pending`, a full run ends with SIGNOFF OPEN.

Run the receive path at 433 and 960 MHz and the whole circuit with its calibration logic at the
typical corner, and print their figures:

    make typical

Run the measurement tests and the full sign-off at every corner (this is what CI runs):

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells, xschem schematics with devices only |
| spice | rx_frontend and vitra_rx, the levels above the leaf cells |
| rtl | vitra_cal, the calibration sequencer |
| benches | ngspice decks and the co-simulation top of vitra_cal |
| vitra | measurement code that the benches call after each run |
| tests | tests of the measurement code, with their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the open items |
| doc | datasheet, design review and design notes |
