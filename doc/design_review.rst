Design review
=============

The plan was reviewed before design work. The review worked concrete cases at the worst corner
and reports only faults it could show. A second reading of the plan added the cases marked R2, a
review of the first circuit added those marked R3, a review of the signed-off receiver those marked
R4, and a review of the revised plan those marked R5. The table gives each failing case, its
severity, the fix as built, the test or run that covers it and where that stands. Figures name
their run in the datasheet. Cases of R4 and R5 not listed here are not built yet and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Test or run
     - Result
   * - DR1
     - A tied-gate inverter at ss, 1.08 V, -40 C draws 0.1 to 0.19 mA instead of 2 mA, because Vtn plus
       \|Vtp\| is 0.99 V, so S11 and gain fail.
     - fatal
     - Every inverter gm stage splits its gates. The NMOS gate is biased from VBN through rppd, the
       PMOS gate by feedback (RF in rx_core, Rf in bb_buffer).
     - rx433, rx960 at slow
     - met at slow: gain 32.8 and 31.3 dB, S11 -11.9 and -8.6 dB at 433 and 960 MHz
   * - DR2
     - EN high, READY, EN low, EN high: the synchroniser still holds 1 and no search runs.
     - serious
     - EN low or PD high clears the synchroniser, the sequencer and READY asynchronously and keeps the
       codes. cal_div runs on DIVEN, which is EN and not done.
     - logic bench: EN 1-0-1 after READY, EN low at each bit in both phases, EN while PD is high,
       power-up with PD high, and the Icarus reset test
     - met: 0 failures over 97 full calibrations (logic bench on commit 85ae572)
   * - DR3
     - Two synchroniser periods and one wait period put the first strobe at 321 to 385 ns at 7.8 MHz.
     - serious
     - One settle step after the synchroniser puts the first strobe 4 periods after EN, 512 ns at
       the shortest CALCLK period of 128 ns (3.5 periods were planned). With DIVSEL high it comes
       3 periods after EN, 400 ns at 133.3 ns (R3.6).
     - logic bench at 128, 147.8, 133.3 and 255.5 ns
     - met: first strobe at 512 ns and 400.0 ns at the shortest periods, 0 failures
   * - DR4
     - With a source open at DC only Rb discharges about 100 pF, so the common mode needs 0.7 to 3.5 us.
     - serious
     - FAST closes an NMOS clamp from RFIN to VSS while the LO runs.
     - startup (behind 100 pF) and startup_dc (DC-coupled)
     - met at tt, slow and fast, behind 100 pF and DC-coupled, comparators clocked: 228.0 ns at
       most in the CI run of commit ea62499; see R3.5
   * - DR5
     - A -30 dBm in-band tone leaves 4.4 mV at the output through the mute switch, so the residual
       reaches 10.4 mV.
     - serious
     - HOLD (LOEN low) keeps LO1 to LO4 low during the search, and MUTE stays closed.
     - chip with a -30 dBm tone; loops with all paths off
     - met: chip codes and READY as the decisions imply at every corner, gain 31.6 dB worst; the Gm loop with all paths off shows no ring
   * - DR6
     - AND-formed 25% pulses overlap for about 65 ps of a 260 ps pulse at fast.
     - serious
     - lo_pulse builds in a gap, so a gate rises only after its neighbour is below the switch threshold.
     - rx960 prints overlap_ps and width_ps
     - met: overlap 0 ps at every corner, width 163 to 229 ps at 960 MHz
   * - DR7
     - At fast the core pole reaches 8.4 to 11.4 MHz and gives only 12.6 to 14.7 dB of rejection.
     - serious
     - Rejection is budgeted at fast, and the buffer's second pole is set by rppd and cmim.
     - rx433, rx960 rejection at fast
     - met at fast: 20.4 and 19.5 dB at 433 and 960 MHz against 15 dB
   * - DR8
     - No half-LSB shift and 1 um2 DAC units put the residual at about 9.8 mV.
     - serious
     - offset_dac has an always-on half unit and units of at least 10 um2.
     - offset bench
     - see R3.2 and R3.3
   * - DR9
     - A purely resistive LPTV model sits 1.6 to 5 dB above the transistors.
     - serious
     - The model takes the Gm stage's two-port admittance at each LO harmonic from .ac runs of
       the extracted core, and the switch conductance's Fourier series from the LO at the switch
       gate. The fundamental alone still sat 3.9 dB low, so the harmonics up to the eleventh are
       kept (design notes).
     - model915 at every corner, which also prints the Gm stage's gm
     - met in block runs on commit 2696b49: 0.10, 0.02 and 0.31 dB at tt, slow and fast
   * - DR10
     - The first bench table came to about 620 CPU-minutes.
     - serious
     - Benches start near steady state and record at most one 500 ns window.
     - minutes of each bench in the CI run (Run time, below)
     - missed: 426 bench minutes against 400 planned, with the start-up's mismatch samples,
       and 59 minutes of CI against the 30 minute aim (CI run of bf6f943, table below, and R5.6)
   * - DR11
     - vlnggen reorders ports, so a miswired vitra_cal could still pass the function rows.
     - minor
     - A thin co-simulation top with one input vector and one output vector. The chip bench replays
       the two search steps from the comparator levels and fails on any other code or READY.
     - chip at every corner; the planted logic fault strobe_wrong_phase
     - met at tt, slow and fast: codes 32 and 32 and READY after the second step; the logic bench
       catches the fault with 3015 failures
   * - DR12
     - The kit's bondpad model is empty, so S11 would miss the pad.
     - minor
     - Every RF bench adds 150 fF of pad capacitance beside the ESD diode pair.
     - rx433, rx960
     - built
   * - R2.1
     - With both buffer gates AC-coupled, a DAC step seen at the strobe reverses sign once the gates
       return to bias, so a nulled offset drifts after READY.
     - serious
     - Each half's summing node is its PMOS gate and Rf closes the DC loop. Only the NMOS gate is
       AC-coupled.
     - dacstep at every corner: the step 74 ns after the code change and 2 us later
     - met: settled over strobe 0.93 to 0.95 with the same sign at every corner (row dac_step_settled)
   * - R2.2
     - No row is held on an extracted core and the plan has no layout, so extra wiring on OUT could
       pass unseen.
     - serious
     - The core is drawn by layout/rx_core.py, and every bench that holds it simulates its
       extracted netlist. signoff/rx_core.toml judges DRC, LVS and the core's S11 at 960 MHz.
     - signoff/rx_core.toml; every row of signoff/vitra.toml; the layout fault bank_unit_swapped
     - met in the sign-off run of commit cc95715: DRC clean, LVS match and core960 met at every
       corner (signoff/rx_core.toml, SIGNOFF PASS), and the layout fault is caught by LVS
   * - R2.3
     - PD pulsed with EN high leaves READY high on mid-scale codes, and PD during a search resumes
       at a lower bit.
     - serious
     - PD high clears the synchroniser, the sequencer and READY as EN low does, and resets the codes.
     - logic bench: PD pulsed with EN high after READY and at each bit
     - met: each gives a full calibration from mid-scale, 0 failures
   * - R3.1
     - The mute switch shorted the buffer inputs behind the coupling capacitors, where Rin gives
       them a DC path to SUM, so the offset trimmed while muted was not the offset after release
       (up to 27 mV apart on one sample at slow).
     - fatal
     - MUTE shorts the B nodes (MM), and MXP and MXN open the coupling capacitors from them during
       the search, so the buffer's DC network is the same during the search and after it.
     - offset bench, 20 samples at three corners, the model's codes read on transistors after
       release; dacstep with the mute switch open and closed
     - met at every corner over 20 samples in the CI run of commit 5cd29a0: the residual on
       transistors after release is at most 2.94, 3.05 and 3.05 mV at tt, slow and fast (model
       2.94, 3.03 and 3.04 mV), against 2.93, 2.14 and 4.11 mV in the CI run of bd8c378 (design notes,
       Leaf schematics); the DAC step with the mute switch open over closed is within 5%
       at every corner in the sign-off run of commit d883f63
   * - R3.2
     - The always-on half unit only moved the code, so the residual reached 9.1 mV at fast.
     - serious
     - The half unit is switched on by MUTE low, and sent to VSS during the search.
     - offset bench at three corners; the logic bench checks the residual with the half unit on
       after READY
     - met: the release step at code 32 averages 1.63 mV at tt against a mean step of 3.27 mV, half
       a step (offset bench, sign-off run of commit cc95715)
   * - R3.3
     - The DAC's PMOS enable switch passed VBP with its gate at 0 V, so the step at slow was
       0.90 mV against 3.07 mV at typical.
     - serious
     - An NMOS in parallel makes the switch a transmission gate, which passes the reference at
       every corner.
     - dacstep at three corners (row dac_step_size); the offset bench prints the range
     - the switch passes the reference at every corner; with the constant-gm reference alone the
       step at slow was 0.65 of typical (sign-off run of commit cc95715), so the bias cell gained a
       Vgs-over-R branch (design notes); the CI run of bd8c378 gives 3.32, 3.11 and 3.41 mV at
       tt, slow and fast, held by the row dac_step_size, and 2.82 to 3.98 mV at the crossings
   * - R3.4
     - The offset before trim was close to the DAC's range (sigma 30 mV muted at slow).
     - serious
     - The common-mode feedback mirrors, the largest term through Rf, are sized by area.
     - offset bench prints the offset before trim of every sample
     - offset before trim at most 17.8, 15.9 and 19.6 mV at tt, slow and fast, with a sigma of
       5.5 to 6.8 mV a channel over 20 samples (sign-off run of commit cc95715)
   * - R3.5
     - The measurement code passed cut and garbled input, misread the damping after a lone
       overshoot, took the start-up final value during HOLD, and let a settling tail bias the gain.
     - serious
     - Cut, shifted and garbled waveforms fail, the noise bench checks its frequency, the damping comes
       from the overshoot, the gain fit carries a settling tail, and the start-up band is referred
       to the final value after READY, which the run shows to be final.
     - unit tests; the start-up benches prove their final value in their own runs
     - the unit tests pass; the step at READY exceeded the 1% band at slow and fast until the
       coupling capacitors' precharge was mended (design notes); CI run of ea62499 at tt, slow
       and fast, comparators clocked: settle_ns 228.0 ns at most and the step at READY 0.34% at
       most, with the source behind 100 pF and DC-coupled; 0.41% at most at the crossings
       (Crossed corners)
   * - R3.6
     - With DIVSEL high READY came 9.5 periods after EN, 2.43 us at 501 MHz.
     - minor
     - vitra_cal drops the settle step when DIVSEL is high, so READY comes 8.5 periods after EN.
       The datasheet gives the calibration time over the band from the model.
     - logic bench (first strobe and READY with DIVSEL low and high); calibration bench
     - met at 433 MHz: 1466, 1476 and 1456 ns at tt, slow and fast (calibration bench on commit
       2696b49). The model still gives 2.23 us at 501 MHz and under 2 us only above about
       560 MHz, stated in the datasheet
   * - R3.7
     - Every leaf schematic was a grid of devices joined only by net labels.
     - minor
     - Every leaf cell is drawn with wires, and cal_div is built from the div2 leaf with div_gate
       and div_select. The six cells redrawn last have netlists identical to the grids'.
     - the schematics' PNGs (doc/schematic_CELL.png, make schematics) in the datasheet
     - built
   * - R4.2, R5.2
     - FAST charged both coupling capacitors of a buffer to one replica level, and the search then
       moved each summing node, so READY released the difference through Rin as a step of 5 to 50 mV.
     - serious
     - PRE, driven by CMPEN and delayed by about 3 ns, ties each capacitor's B side to the held B
       node in the low half of every search period, so each capacitor charges through Rin to its
       own summing node at the code searched.
     - release, 5 fixed-seed samples at tt, the first two with codes near both ends of the range,
       capacitors precharged at mid-scale (row release_step); loops with PRE high
     - met in the CI run of commit ea62499: the five samples settle within 8 mV in 0 to 68.9 ns
       after READY, with peaks of 6.3 to 20.0 mV (68.9 ns and 20.0 mV on the sample with codes 59
       and 4); loops with PRE high reads 67.4 to 68.7 degrees on the common-mode loop; startup
       228.0 ns at slow with steps at READY of 0.28 to 0.34%, comparators clocked. The design notes give the run with
       PRE held low, and runs/fullcal.md the full calibration.
   * - R4.3
     - core960 loaded the B nodes with a mute switch that no longer exists.
     - moderate
     - core960 loads each B node pair with the landed bb_buffer, PRE low as after READY, its
       outputs loaded by the next stage.
     - core960 at tt, slow and fast (signoff/rx_core.toml)
     - met: -11.17 dB at slow, -12.46 dB at fast (CI runs of commits ead3396 and 906f215, SIGNOFF
       PASS)
   * - R4.5
     - The offset bench took nan as a number, so a sample with a Q bit weight of nan passed.
     - serious
     - Every figure parser refuses a value that is not finite, and every worst-of pick refuses one
       too.
     - unit tests with nan, inf and -inf for each parser
     - met: the unit tests pass
   * - Kickback
     - Comparator resets dipped the common mode 3 to 5.5%, the last at READY.
     - serious
     - 20 kOhm, 0.3 pF gate filters; 16/1 um dummy behind a like filter.
     - startup, startup_dc, clocked
     - met, CI of ea62499: 228.0 ns, step 0.34%
   * - Mismatch start-up
     - A fast mismatch sample's first strobe and precharge lifted the common mode 1.43%: 609 ns.
     - serious
     - FASTD closes the series switch 91 to 156 ns after FAST.
     - startup, startup_dc, 5 samples a corner
     - met, CI of bf6f943: 222.2 ns
   * - R5.6
     - The bench table left no room in CI: 58 to 90 minutes, with chip and the start-up benches
       started last.
     - serious
     - The benches keep every corner, sample and figure and drop time points that no figure
       reads (design notes, Benches): the receive path reads 60 to 250 ns without a 20 ps step
       cap, the start-up benches stop 195 ns after READY, chip fits 50 ns after READY over 190 ns,
       the benches with the LO held take coarser steps, and the offset and comparator decks alter
       their sources instead of parsing the netlist again. The release and mismatch runs start
       before the short project benches, and make test runs the unit tests and both
       configurations side by side.
     - minutes of each bench in the CI run (Run time, below)
     - open: CI of commit bf6f943 took 59 minutes on 8 cores against the 45 minute aim, with
       chip's longest run 6.1 minutes, startup 9.0 and startup_dc 10.0, the start-up benches
       now with five samples at each corner. CI of ea62499, before those samples, took 47
       minutes. This is the second attempt at the aim. The first, on commit ead3396, cut chip and
       paused the start-up clock, and the landing's CI of 072a260 still took 89 minutes.

Crossed corners
---------------

`make crossed` runs rx960, loops, dacstep, comparator, startup and startup_dc at five crossings
of the specification's ranges: ss at 1.08 V and 85 C, ff at 1.32 V and -40 C, ff at 1.08 V and
85 C, and ss and ff with the resistor and capacitor corners swapped. It also runs the start-up at
499 MHz (fLO/64) and at 960 MHz (fLO/128, no settle step), behind 100 pF. It is never part of CI.
Its last run, on commit a513924, is runs/crossed.md, misses included. Its start-up benches clock
both comparators from PRE, as the receiver does; that run had no mismatch sample of the start-up.

The step at READY is 0.24 to 0.41% at every crossing. The replica's error shows at the first
precharge of the search. What failed:

- At ss, 1.08 V, 85 C the first precharge pulls the output common mode down by 1.63 to 2.08% for
  about 70 ns, so startup and startup_dc read 670 ns (rows startup_433 and startup_433_dc,
  400 ns), startup_499 672 ns and startup_960 557 ns. The replica that precharges the coupling
  capacitors during FAST lies several mV from SUM there (design notes). Listed. On the cells of
  commit 0bf4a05, which hold the series switches closed after FAST, block runs at this crossing
  read 222.0 ns (startup and startup_dc), 192.7 ns (startup_499) and 200.3 ns (startup_960);
  make crossed was not rerun on them.
- The supply current is 6.04 mA at ff, 1.32 V, -40 C. The specification states the row at
  typical alone, where it is met; the crossed configuration applies every row at every corner.

Every other row is met at every crossing: the DAC step (2.82 to 3.98 mV against 2.68 to 4.02 mV),
the loops (59.1 degrees at least), the comparator's offset sigma (2.22 mV at most), and the
start-up (196.6 to 227.4 ns, 226.9 ns at ss, -40 C with fast passives, where the dip is 0.98%).
Earlier runs failed elsewhere and were mended: rx960 at ff and -40 C did not settle (floating B
nodes at the start of the deck), the step at READY was 1.15% at ff with slow passives before the
precharge of the coupling capacitors was mended, and with the gate filter alone in the
comparators startup and startup_dc at ff, 1.32 V, 85 C with slow passives could not show a final
value (design notes).

Run time
--------

The CI run of commit bf6f943 on 2026-12-22 took 59 minutes on 8 cores (make test, 3523 s, on a
clean clone with an empty home folder, with no other simulation on the machine). make test runs
the unit tests (117 s), the drawn core's configuration (spec 129 s) and the receiver's
configuration side by side. The receiver's rows took 3192 s and its three planted faults 323 s
after them. The minutes of each bench come from that run's folder (`python3 -m vitra.run_times
build/signoff/vitra`, which reads the time stamps of each run's command and log). The rx433 runs
include its five mismatch samples, the start-up benches five samples at each corner, offset
counts each of its 20 samples at each of three corners as a run, and runs of a planted fault are counted apart. The plan is the one made before the cuts.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run, min
     - Total, min
     - Planned, min
   * - calibration
     - 3
     - 1.8
     - 5.2
     - 6
   * - calibration, fault cal_div_taps_swapped
     - 3
     - 2.8
     - 8.0
     - not planned
   * - chip
     - 3
     - 6.1
     - 16.4
     - 60
   * - comparator
     - 90
     - 0.0
     - 3.9
     - 9
   * - dacstep
     - 3
     - 0.5
     - 1.5
     - 5
   * - flow
     - 1
     - 0.9
     - 0.9
     - 10
   * - iip3
     - 1
     - 6.7
     - 6.7
     - 12
   * - logic
     - 1
     - 0.0
     - 0.0
     - 2
   * - logic, fault strobe_wrong_phase
     - 1
     - 0.0
     - 0.0
     - not planned
   * - loops
     - 3
     - 0.9
     - 2.7
     - 4
   * - loops, fault buffer_cmfb_uncompensated
     - 3
     - 1.5
     - 4.3
     - not planned
   * - model915
     - 3
     - 4.1
     - 10.8
     - 30
   * - noise
     - 3
     - 0.9
     - 2.4
     - 1
   * - offset
     - 60
     - 0.3
     - 15.3
     - 60
   * - release
     - 5
     - 3.6
     - 17.4
     - 40
   * - rx433
     - 8
     - 3.8
     - 27.6
     - 48
   * - rx960
     - 3
     - 4.8
     - 13.4
     - 23
   * - startup
     - 18
     - 9.0
     - 139.7
     - 45
   * - startup_dc
     - 18
     - 10.0
     - 149.2
     - 45
   * - all
     - 230
     -
     - 425.6
     - 400

The start-up benches run five fixed-seed samples at each corner besides the nominal run (18
runs each, against 3 in the CI run of ea62499) and stop 195 ns after READY instead of 105 ns, so
together they take 289 CPU-minutes, against 75.8 in that run. chip (6.1 minutes), startup
(9.0) and startup_dc (10.0) each stay within 15 minutes with eight runs at once. The benches add
up to 426 CPU-minutes, about 53 minutes on 8 cores with no idle core. Most of a run's time
is the evaluation of 330 to 460 transistor models at about four Newton iterations a time point,
and the 2fLO clock's edges set most of the points while the LO runs.
