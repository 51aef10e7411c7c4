Design notes
============

Each entry records a design failure met while the blocks were drawn, its cause and its fix, and
every place where the circuit departs from the plan. Figures come from block runs at the corner
named, unless they name a sign-off run.

Gm stage and bias
-----------------

The bias mirror's gate line floated
   One mirror device had its gate on the mirror line and its drain on the wrong node, so nothing
   was diode-connected. The operating point settled in a false 1 uA state and the start-up
   transient hid it. The device is now diode-connected, and start-up from all-zero is simulated at
   every corner.

The PMOS gate lost its gm at 433 MHz
   With Cgp at 2 pF its reactance, multiplied by the inverter's gain, was comparable to RF, so the
   PMOS gate saw the anti-phase OUT signal and S11 was -6.3 dB. Cgp is now 10 pF with RF at
   1.5 kOhm, which gives -9.5 dB at typical and keeps the gain.

The Gm stage's gm is below the 35 mS budget
   At 2.0 mA, 50 uA/um and L 0.13 um, gm/Id is about 14, so gm is 28.9 mS at typical and 23.4 mS at
   slow. The constant-gm reference holds its own device's gm, not the inverter's, and the rppd
   rises at slow. The gain and S11 rows still hold at every corner in the block runs, so the
   current was not raised.

S11 near the LO is limited by the 4-path network
   Zin is about 57 - 35j ohm at fLO+4 MHz. About half of the reactance is the bank capacitance seen
   4 MHz off the LO and multiplied by the loop gain. Smaller banks would improve the match but
   push the core pole past 11 MHz at fast.

LO path
-------

The divider was too slow at slow
   The first divide-by-2 could not complete a transition in half a 1.92 GHz period, and its NOR
   outputs had 300 ps edges. The latches, receiver and clock buffers were doubled, and each NOR
   became a NAND2 and an inverter.

A gap made of gate delay does not track the corners
   A gap built from gate delay grew 2.5 times from fast to slow, so the pulse vanished at slow at
   960 MHz while fast still overlapped by 2 to 6 ps. An rppd and cmim delay on the rising edge
   varies by only about 10% over the corners and fixed both.

Slow switch-gate edges
   A three-inverter taper gave 45 to 70 ps edges at slow. A five-stage taper gives 38 to 39 ps.

The drivers exceed their current budget
   The four drivers draw 1.41 mA at typical and 960 MHz against 0.6 mA in the plan, because the
   40 ps edge at slow needs the five-stage taper. A three-stage driver draws 0.88 mA but leaves no
   usable pulse at slow. The supply budget carries the extra 0.8 mA, which still leaves the 6 mA
   limit met in the block runs.

The divide-by-2 has a symmetric operating point
   Each period the divider's two latch pairs swap their states, so a state with S1 equal to S1B
   maps onto itself. The chip bench starts from an operating point with ON high, and at slow the
   solver settled there (S1 and S1B both at 0.55 V): LOI never toggled, CALCLK never ran and
   READY never rose. In the circuit EN low pulls S1 low and S1B high, so the divider always leaves
   reset in a valid state. The benches that start with ON high now set that state by a nodeset.

Baseband buffer
---------------

The gain was 1.9 at first
   A 0.13 um NMOS against the 20 kOhm load and Rf has too little gain. The PMOS was widened to
   192/0.3 um (moderate inversion), and Rf over Rin plus the source is 3.9 to absorb the loop error.

Rf alone put the output common mode at 0.27 to 0.42 V at slow
   With SUM on the PMOS gate, Rf sets the output at VDD minus the PMOS gate-source voltage. A
   resistive common-mode feedback now senses both outputs and injects current into both SUM
   nodes, so SUM stays wired to the PMOS gate and the DAC step keeps its sign (second review, case
   1). The DAC step at the strobe (74 ns) and settled agree within 5 to 7% with the same sign at
   every corner in the block runs.

The common-mode feedback rang at 38 MHz
   The loop break at the PMOS gate reported 109 degrees, but the inverter loop dominates there
   and hides the common-mode feedback. The loops bench showed a 38 MHz ring whose half-cycle peaks
   fell by only 0.37. A break at the sense-pair gate gave 41 to 52 degrees, limited by the pole of
   the 100 kOhm sense node. A 50 fF cmim across each sense resistor cancels that pole and gives 80
   to 88 degrees. The planted fault (tests/faults) removes these two capacitors.

Releasing FAST moved the common mode by 10 to 18%
   Shorting Rf, or tying the coupling-capacitor node to the output, left the coupling capacitors
   about 130 mV off the SUM level. A replica of the SUM level, on only during FAST, now charges
   them. It is tuned at typical, so its error at the other corners sets the residual after release
   (0.2 to 0.5%).

Mid-rail switches failed at slow
   Body effect at 1.08 V made a switch in series with Rin cut the slow-corner gain to 1.67, so that
   switch was removed. The remaining mid-rail switches have their PMOS wells on the switched node.

Offset DAC and comparator
-------------------------

The DAC reference length
   An L 2 um reference raised the slow-corner LSB by 17%, and L 10 um made the bias line slow
   enough to drag the output common mode for 300 ns. The reference is L 5 um.

The DAC reference starves at slow (open)
   The dacstep runs of the CI run give a step of 0.90 mV at slow against 3.07 mV at typical. The
   operating points of the same deck show why: the enable switch between the reference diode and
   IREF is a PMOS whose gate is at 0 V while it passes VBP, 0.61 V at slow. Its gate-source voltage
   is then near the threshold, so it limits the current: IREFI falls to 0.04 V and the reference
   current is 2.6 uA instead of the 10.2 uA of typical. The switch is to become a transmission gate; until then the
   offset row, which is not built yet, carries this in its pending reason.

The comparator pair is 24 um2
   An 18 um2 pair gave an offset sigma of about 1.7 mV at typical and 2.4 mV at fast over 12
   seeds, too close to the 2.5 mV limit. The pair is 24/1 um, a PMOS pair because the common mode
   is 0.53 V at slow.

Calibration logic
-----------------

The logic leaves HOLD inverted and gates three more pins
   lo_pulse gates with an active-high enable, so vitra_cal drives LOEN, which is HOLD inverted.
   It also drives DIVEN (EN and PD low and not done) for cal_div, ON (EN and PD low) for the
   analog enables, so PD turns every block off, and CMPEN, the strobe, which is the low phase of
   CALCLK during the search. These are standard-cell gates of the logic, not analog parts.

PD now clears the sequence as EN low does
   PD pulsed with EN high left READY high on mid-scale codes (second review, case 3). PD high now
   clears the synchroniser, the sequencer and READY asynchronously and resets the codes, so PD
   falling with EN high starts a full calibration.

FAST is released one step before HOLD
   FAST opens when the synchroniser completes (1.5 CALCLK periods after EN) and HOLD rises one
   period later, so the bias nodes recover from the release before the first strobe at 3.5
   periods.

Benches
-------

The receive-path benches leave cal_div out
   cal_div is stopped after READY and its 260 transistors would cost about 40% of every step, so
   rx433, rx960, startup and iip3 instantiate rx_frontend, both offset_dac and both strongarm
   without it. Its 1.5 fF on the I phase is left out there. The chip bench runs vitra_rx with
   cal_div.

Phase margin from the step response
   The loop of the Gm stage and the buffer's loops are closed inside their cells, so the loops
   bench cannot break them. It applies small current steps at RFIN and at the SUM nodes and reads
   the decay of the ring between successive half-cycle peaks. The slowest decay gives a damping
   ratio and a second-order equivalent phase margin. After a lone overshoot the damping is bounded
   by the 1% floor, and a step with no overshoot counts as critically damped (76 degrees). Each of
   these choices can only lower the printed margin.

The noise figure estimate reads high
   The frozen-phase .noise run sees a 4 MHz signal gain of about 13 dB with one switch held on,
   far below the 31 to 33 dB conversion gain of the running 4-path network, so the estimate (28 to
   31 dB) says little about the real noise figure. It is a stretch row and gates nothing. A better
   estimate needs the LPTV conversion gain in the same run.
