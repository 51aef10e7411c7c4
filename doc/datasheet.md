# Vitra receiver front-end

Vitra is a self-calibrating receiver front-end for 433 to 960 MHz on IHP SG13G2. You connect a
50 ohm antenna port with no external parts, a differential clock at twice the LO frequency and a
1.08 to 1.32 V supply, and you get differential I and Q baseband with at least 20 dB of gain. Within
2 us of enable at 433 MHz its own calibration removes the baseband offset, so the radio can
duty-cycle.

The receiver is a gain-boosted 4-path switched-capacitor network in the feedback of an inverter Gm
stage, after Lin, Mak and Martins, "A Sub-GHz Multi-ISM-Band ZigBee Receiver Using Function-Reuse and
Gain-Boosted N-Path Techniques for IoT Applications" (IEEE Journal of Solid-State Circuits, Dec.
2014), Section III.A. Four NMOS switches, driven by non-overlapping pulses a little under 25% wide,
connect RFIN to four MIM banks whose other plates sit on the inverter's output. The network sets
the input match, filters the RF at the inverter's input and output, and holds the baseband on the
banks. Baseband buffers amplify the I difference (B1 minus B3) and the Q difference (B2 minus B4).
A 6-bit current DAC per channel, a StrongARM comparator per channel and a successive-approximation
search in the calibration logic set both offset codes at once, one bit per calibration clock.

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

The 4-path core (rx_core) is drawn and extracted. Its schematic and layout are below. The
schematics of the other leaf cells are in doc/schematic_CELL.png.

![rx_core schematic](rx_core_schematic.png)

![rx_core layout, 323 by 205 um](rx_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V for the analog blocks and the logic |
| RFIN | input | 50 ohm RF input at DC 0 V, 433 to 960 MHz |
| CK2P, CK2N | input | differential rail-to-rail clock at 2fLO (866 MHz to 1.92 GHz) |
| BBIP, BBIN, BBQP, BBQN | output | differential I and Q baseband, common mode near VDD/2 |
| PD | input | high turns everything off and resets both codes to mid-scale |
| EN | input | a rising edge powers up and calibrates, low powers down and keeps the codes |
| DIVSEL | input | low for fLO below 500 MHz (CALCLK at fLO/64), high above (fLO/128) |
| READY | output | high once both codes are final |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| LO frequency | 433 to 960 MHz |
| Source | 50 ohm, DC-coupled or behind a series capacitor, with 150 fF of pad capacitance and the kit's 2 kV ESD pair |
| Clock | 2fLO through 100 ohm with 40 ps edges |
| Load on each baseband output | 20 kOhm to VDD/2 and 0.5 pF to ground (the next filter stage) |

## Calibration sequence

You start the receiver by raising EN with PD low. Hold DIVSEL at its level for the band before EN
rises. The sequence then runs by itself:

1. The bias starts and FAST closes the RFIN clamp and the buffers' bias paths. CALCLK starts from
   reset, so its first rising edge comes half a period after EN.
2. FAST opens when the enable synchroniser completes, 1.5 periods after EN. With DIVSEL low one
   settle step follows. For 91 to 156 ns after FAST opens the buffers' series switches stay
   closed, so each coupling capacitor charges to its own summing node before the search. The LO is
   then held (LOEN low) and MUTE shorts the buffer inputs on the B-node side of the coupling
   capacitors, so the search sees the offset of the circuit that will run after READY.
3. The search sets bit 5 down to bit 0 of both codes, one bit per period. The code changes on the
   rising edge of CALCLK and the comparators are strobed in its low phase. About 3 ns after each
   strobe, CMPEN also ties each coupling capacitor of the buffers between the held B node and its
   own summing node for the rest of the low phase. The capacitors therefore follow the summing
   nodes through the search, and READY releases no charge stored at another code.
4. After bit 0 the LO starts, MUTE opens, the DAC's half unit turns on, which rounds the search's
   result to half an LSB, and READY rises.

| Event, counted from EN | DIVSEL low (fLO/64) | DIVSEL high (fLO/128) |
|---|---|---|
| First CALCLK rising edge | 0.5 periods | 0.5 periods |
| FAST opens | 1.5 periods | 1.5 periods |
| LO held, search armed | 2.5 periods | 1.5 periods |
| First comparator strobe | 4 periods (512 ns at 500 MHz) | 3 periods (400 ns at 960 MHz) |
| READY | 9.5 periods (1.40 us at 433 MHz) | 8.5 periods (1.13 us at 960 MHz) |

EN low or PD high clears the synchroniser, the sequencer and READY at once. EN low keeps the codes,
so a later EN edge runs a full calibration from them, and PD high resets them to mid-scale. Note
that with only EN low at power-up the codes are unknown until the first search step sets them,
while the receiver is off.

The plot shows a full calibration on transistors at 433 MHz and typical conditions, with the logic
in co-simulation, on the extracted core and a fixed-seed mismatch sample (make fullcal on commit
0bf4a05, runs/fullcal.md). READY rises 1406 ns after EN and the first strobe comes at 593 ns.
The codes end at 32 and 29 on the first sample and 32 and 32 on the second. The outputs move when
FAST opens, in each strobe's low half period while the coupling capacitors are tied to their
summing nodes, and when READY starts the LO and opens the mute switch. From READY on they stay
within 4.8 mV of the mean of the run's last 50 ns on both samples, read from the same record.
The record's residual, averaged 150 to 450 ns after READY, is 2.7 and 3.2 mV on its two
samples.

![Full calibration on transistors](plot_calibration.png)

The calibration time, from EN until both codes are final and the gain is within 1 dB of its settled
value, comes from the real-number model with its parameters from block runs on the extracted
core. At 433 MHz it is 1.47 us at typical and 1.48 us at the slowest corner (CI run of commit
bf6f943). Over the band it follows the CALCLK period, and with DIVSEL high it exceeds 2 us from
501 MHz to about 560 MHz (2.23 us at 501 MHz, 2.06 us at 544 MHz, model at typical, make
datasheet on commit 0bf4a05), because the period there is up to 255.5 ns. The
specification's 2 us holds at 433 MHz, and from about 560 MHz up.

![Calibration time over the band, model](plot_calibration_time.png)

The plots in this datasheet are drawn by doc/plot_datasheet.py from the runs of `make datasheet`
on commit 0bf4a05 at typical conditions (offset at all three corners), and the calibration
sequence from `make fullcal` on the same commit.

## Start-up

From EN, the bias and the baseband common mode settle within 1% of their final value in 222.2 ns at
most, at tt, slow and fast, with the source behind 100 pF or DC-coupled and both comparators
clocked by CMPEN as in the receiver, without mismatch and on five fixed-seed mismatch samples at
each corner (block runs of startup and startup_dc, 36 runs, on the cells of commit 0bf4a05,
extracted core). From FAST's fall the buffers' series switches stay closed for 91 to 156 ns
(FASTD), so each coupling capacitor charges through Rin to its own summing node before the first
precharge of the search. Each comparator takes its inputs through 20 kOhm and 0.3 pF at each gate,
and a dummy device behind a like filter hands back the charge that the comparator's reset draws, so
from 300 ns to READY the common mode stays within -0.53% to +0.66% of its final value through every
reset and strobe of the search (the same runs). The LO runs until the search holds it, and READY
restarts it. The largest step of the bias and the common mode at READY is 0.33% of its final value
in the same runs: READY starts the LO and opens the mute switch, and the comparators' last reset
falls on the same edge. The plot shows VBN, the DAC reference and both common modes at typical with
the source behind 100 pF and the comparators clocked (bench startup, make datasheet on commit
0bf4a05). The I and Q common modes lie on top of each other.

![Start-up from EN, typical](plot_startup.png)

## Results

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of commit
bf6f943 on 2026-12-22 (`signoff run signoff/rx_core.toml` and `signoff run signoff/vitra.toml`
side by side with the unit tests; make test took 59 minutes on 8 cores). The table is that run's
spec/table.md with a column for the source of each figure. "Extracted core" means the
transistors of every leaf cell, with the 4-path core as its extracted netlist and the other cells as
schematics with estimated wire loads. The model rows take their parameters from block runs on the
same transistors at the same corner. Worst is the worst corner, the worst of 20 (offset) or 5 (gain with
mismatch, step at READY, start-up with mismatch) fixed-seed samples, or the sigma of 30. The logic rows run once, and signoff lists them under tt. The drawn core also
passes DRC and LVS and meets its own S11 row at 960 MHz (signoff/rx_core.toml). Both
configurations ended SIGNOFF PASS. The start-up benches clock both comparators from the PRE
source, as the receiver clocks them from CMPEN, so their rows read every reset and strobe.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Differential baseband gain, RF at fLO+4 MHz, fLO 433 MHz | at least 20 | 32.065 | dB | slow | 32.065 | 32.938 | extracted core | met |
| Differential baseband gain, RF at fLO+4 MHz, fLO 960 MHz | at least 20 | 29.999 | dB | slow | 29.999 | 31.175 | extracted core | met |
| S11 at 433 MHz | at most -6 | -11.391 | dB | slow | -16.498 | -11.391 | extracted core | met |
| S11 at 960 MHz | at most -6 | -7.6553 | dB | slow | -13.912 | -7.6553 | extracted core | met |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 433 MHz | at least 15 | 20.482 | dB | fast | 20.482 | 25.432 | extracted core | met |
| Tone at fLO+50 MHz below the fLO+4 MHz gain, fLO 960 MHz | at least 15 | 19.279 | dB | fast | 19.279 | 24.411 | extracted core | met |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz | at most 400 | 222.01 | ns | slow | 221.89 | 222.01 | extracted core, no mismatch | met |
| Supply current at typical, 1.2 V, 27 C, fLO 960 MHz | at most 6 | 4.8981 | mA | tt | 4.8981 | 4.8981 | extracted core | met |
| StrongARM comparator input offset, sigma over fixed-seed mismatch | at most 2.5 | 1.7465 | mV | fast, sigma of 30 samples | 1.0145 | 1.7465 | schematic (comparator alone) | met |
| Whole receiver with two calibration steps, differential gain at fLO 868 MHz, typical | at least 20 | 31.059 | dB | tt | 31.059 | 31.059 | extracted core | met |
| Whole receiver with two calibration steps, differential gain at fLO 868 MHz | at least 20 | 30.281 | dB | slow | 30.281 | 31.456 | extracted core | met |
| Phase margin of the Gm inverter's feedback loop | at least 45 | 60.25 | deg | fast | 60.25 | 60.83 | extracted core | met |
| Phase margin of the baseband buffer's differential loop | at least 45 | 70.9 | deg | tt | 70.9 | 70.9 | extracted core | met |
| Phase margin of the baseband buffer's common-mode loop | at least 45 | 67.4 | deg | slow | 67.4 | 68.72 | extracted core | met |
| Residual differential offset after calibration, per channel, model on transistor DAC step and comparator offset | at most 8 | 4.9138 | mV | fast sample 6 | 0.1532 | 4.9138 | model, with DAC steps and comparator offsets from the extracted core | met |
| Enable to both codes final with gain within 1 dB of settled, fLO 433 MHz, model | at most 2000 | 1476.4 | ns | slow | 1456.3 | 1476.4 | model, with block runs on the extracted core | met |
| Model gain against transistors at fLO 915 MHz | at most 1 | 0.2617 | dB | fast | 0.0416 | 0.2617 | model against the extracted core | met |
| Self-checking bench around the model and reset test with no unknown output | at most 0 | 0 |  | tt | 0 | 0 | RTL in Icarus | met |
| Worst setup slack of the routed calibration logic, slow and fast corners | at least 0 | 1.301 | ns | tt | 1.301 | 1.301 | routed logic (OpenROAD) | met |
| Worst hold slack of the routed calibration logic, slow and fast corners | at least 0 | 0.0909 | ns | tt | 0.0909 | 0.0909 | routed logic (OpenROAD) | met |
| Routing violations of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | routed logic (OpenROAD) | met |
| DSB noise figure, estimate from .noise with switches frozen per phase | at most 8 | 13.55 | dB | tt | 13.1 | 13.55 | estimate: frozen .noise on the extracted core, model gain | missed (stretch) |
| Out-of-band IIP3, tones at fLO+12 and fLO+22 MHz, typical | at least -18 | -4 | dBm | tt | -4 | -4 | extracted core | met (stretch) |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz, source DC-coupled | at most 400 | 222.01 | ns | slow | 221.9 | 222.01 | extracted core, no mismatch | met |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source DC-coupled | at most 1 | 0.3175 | % | fast | 0.2739 | 0.3175 | extracted core, no mismatch | met |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz, source behind 100 pF, fixed-seed mismatch | at most 400 | 222.23 | ns | fast sample 4 | 221.89 | 222.23 | extracted core | met |
| Enable to bias and baseband common mode within 1% of final, fLO 433 MHz, source DC-coupled, fixed-seed mismatch | at most 400 | 222.01 | ns | slow sample 1 | 221.89 | 222.01 | extracted core | met |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source behind 100 pF, fixed-seed mismatch | at most 1 | 0.3285 | % | fast sample 1 | 0.2713 | 0.3285 | extracted core | met |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source DC-coupled, fixed-seed mismatch | at most 1 | 0.3263 | % | fast sample 1 | 0.267 | 0.3263 | extracted core | met |
| Time from READY until each channel's differential output stays within 8 mV of its final value, coupling capacitors precharged at mid-scale, fLO 433 MHz | at most 200 | 34.34 | ns | tt sample 2 | 0 | 34.34 | extracted core | met |
| Differential baseband gain of the weaker channel, RF at fLO+4 MHz, fLO 433 MHz, fixed-seed mismatch | at least 20 | 32.659 | dB | tt sample 2 | 32.659 | 32.993 | extracted core | met |
| DAC step at the buffer output fully settled over the step 74 ns after the code change, mute switch closed and LO held as in the search | at least 0.9, at most 1.1 | 0.99268 |  | fast | 0.99268 | 1.0069 | extracted core | met |
| Settled DAC step with the mute switch open over the step with it closed, LO held | at least 0.95, at most 1.05 | 0.99974 |  | fast | 0.99974 | 0.99999 | extracted core | met |
| Settled DAC step at the buffer output, mute switch open, LO held, within 0.8 to 1.2 of 3.35 mV | at least 2.68, at most 4.02 | 3.1059 | mV | slow | 3.1059 | 3.4127 | extracted core | met |
| Residual differential offset after calibration, per channel, the model's codes applied on transistors with the mute switch open | at most 8 | 4.9195 | mV | fast sample 6 | 0.1532 | 4.9195 | extracted core | met |
| Largest step of bias and baseband common mode at READY, from its final value, fLO 433 MHz, source behind 100 pF | at most 1 | 0.3181 | % | fast | 0.2747 | 0.3181 | extracted core, no mismatch | met |

The start-up rows marked "no mismatch" run the nominal devices; the rows that end in "fixed-seed
mismatch" read the same start-up and step at READY on five samples at each corner, 222.23 ns and
0.329% at worst, the same figures as the block runs of commit 0bf4a05 (Start-up, above).

The model's gain against the RF offset is plotted with the transistor points of the rx433 and
model915 benches. The S11 plot shows the model's input match around 433 and 915 MHz and the
transistors at 433, 915 and 960 MHz.

![Gain against RF offset](plot_gain.png)

![S11 against frequency](plot_s11.png)

The residual offset after release, with the codes that the model's search found applied on the
transistors, is below 8 mV on every sample at every corner. Grey markers give the offset before
trim.

![Residual offset over 20 samples at three corners](plot_residual.png)

## Calibration logic

vitra_cal is synthesised and placed and routed by the stock OpenROAD flow on sg13g2_stdcell
(flow/vitra_cal, make flow) on a 100 by 100 um die with a 65 by 65 um core. It is timed at a
128 ns CALCLK period, the shortest, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library
corners with a 5% derate. Its self-checking testbench (benches/logic) runs 97 full calibrations
against the offset model, including the DAC's range ends, EN and PD at every step of the search,
and the first strobe time at the shortest and longest periods of both DIVSEL settings. An Icarus
reset test fails on any unknown output after reset.

## Real-number model

The model (model/) represents the 4-path network by its LPTV equations. The switch conductance is
taken from the LO waveform at the switch gate, and the Gm stage by its two-port admittance at each
LO harmonic that the four paths couple to, measured by .ac on the extracted core with every switch
off. With the fundamental alone the network is a series resistance and a parallel RLC at fLO. The
higher harmonics meet the Gm stage's capacitances rather than a short, which lowers the tank's
loss, so the model keeps them up to the eleventh. The buffer enters with its gain, coupling corner
and two poles, fitted to its .ac response. The offset path holds the DAC bit weights, the half unit
and the comparator offset, and the calibration model adds the divider's measured CALCLK timing and
the slowest start-up time constant of the bias. Every parameter comes from block simulations that
the same bench runs at the same corner.

## Noise and linearity

The noise figure is an estimate. ngspice has no periodic noise analysis, so the output noise is
taken by .noise with one switch frozen on at a time, and referred to the source through the running
network's conversion gain from the model, with both sidebands folding onto the baseband.

The out-of-band IIP3 uses two tones at fLO+12 and fLO+22 MHz and takes the in-band gain from a
-60 dBm tone at fLO+4 MHz, at 433 MHz and typical conditions. The row is judged at -30 dBm
blockers. make iip3sweep (runs/iip3_sweep.md, commit 18a5db9) repeats it from -40 to -20 dBm:

| Blockers (dBm) | In-band gain (dB) | Product, input-referred (dBm) | IIP3 (dBm) |
|---|---|---|---|
| -40 | 32.84 | -89.82 | -15.09 |
| -35 | 32.82 | -85.88 | -9.56 |
| -30 | 32.70 | -82.37 | -3.81 |
| -25 | 32.57 | -74.18 | -0.41 |
| -20 | 29.35 | -48.52 | -5.74 |

The product does not follow a slope of 3. It rises by only 0.7 to 0.8 dB per dB up to -30 dBm,
where it sits near a floor of about -90 dBm whose cause was not traced, and by 5 dB per dB from -25
to -20 dBm, where the gain compresses by 3.2 dB. The fitted slope over all five levels is 1.9, and
a line of slope 3 through them meets the blockers' line at -6.9 dBm. Below -30 dBm the intercept
read from one level is therefore pessimistic, and the stretch goal of -18 dBm is met at every level.

## Known limits

- The noise figure estimate misses the specification's stretch goal of 8 dB.
- The calibration time exceeds 2 us from 501 to about 560 MHz (above).
- At READY the differential outputs step by up to 14.9 mV and stay within 8 mV of their final
  values from at most 34.3 ns after it (five fixed-seed samples at typical, codes near both ends
  of the DAC's range on two, extracted core, CI run of bf6f943). In the full calibration on
  transistors (extracted core, make fullcal on commit 0bf4a05) they stay within 4.8 mV from READY
  on.
- The crossed corners were last run by make crossed on commit a513924 (runs/crossed.md,
  extracted core, comparators clocked, no mismatch), before the FAST release delay. There, at ss,
  1.08 V, 85 C, the first precharge of the search pulled the output common mode down by 1.6 to
  2.1% for about 70 ns, so the start-up read 670 ns (startup and startup_dc), 672 ns
  (startup_499) and 557 ns (startup_960) against 400 ns; every other crossing met the start-up
  rows without mismatch, and the step at READY was at most 0.41% at every crossing. On the cells
  of commit 0bf4a05, block runs at ss, 1.08 V, 85 C read 222.0 ns for startup and startup_dc
  without mismatch, 222.0 to 270.3 ns on five fixed-seed samples, and 192.7 and 200.3 ns for
  startup_499 and startup_960; the other crossings were not rerun on these cells. The supply
  current at ff, 1.32 V, -40 C is 6.04 mA, where the specification states it at typical.
- The out-of-band IIP3 estimate depends on the simulator's time step: -3.8 dBm with the bench's
  20 ps maximum step and -9.2 dBm with 50 ps, at typical on the extracted core (block runs, design
  notes), and -4.0 dBm with 20 ps in the CI run of bf6f943. A finer step was not run.
