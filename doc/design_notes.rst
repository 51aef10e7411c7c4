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

Core layout
-----------

The core is drawn by layout/rx_core.py with the kit's PCells. Its area is 66,085 um2 (323.2 by
204.5 um). The banks form a 2 by 4 common-centroid array (C1 C2 C3 C4 over C4 C3 C2 C1) with their
bottom plates on the B nodes, the switches sit in a group ordered S1 S2 S3 S4 S4 S3 S2 S1 with LO
wires of equal length (52.24 um), and OUT runs on TopMetal2. Extracted capacitance against the
plan's budgets:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Budget
   * - OUT, beyond the inverter's own
     - 142 fF (85 fF to the supplies, 50 fF to the B nodes)
     - 0.3 pF
   * - RFIN, from the drawn core
     - 74 fF
     - 0.3 pF
   * - B1, B2, B3, B4
     - 128, 128, 127, 126 fF (adjacent pairs couple by 17 to 19 fF)
     - none

B1 and B4 carry 12 fF more than B2 and B3 because their units sit in the outer columns. I and Q
each get one outer and one inner node, so both channels see the same imbalance of about 0.1%.

One bank cannot be one capacitor
   The kit's DRC allows at most 5625 um2 for one MIM device and its PCell reaches 8 pF, so an
   11 pF bank or the 10 pF Cgp cannot be drawn as one. The schematic now has two equal units for
   each bank (60.555 um square) and for Cgp (57.735 um square), as separate instances, because LVS
   compares split units by area and perimeter and would not match them to one device.

Sizes off the 5 nm grid
   Schematic sizes such as 7.4231 um put device edges off the grid. The drawn sizes are snapped
   (Rb 7.425 um, RBN 38.19 um, Cgn 36.515 um), and the schematic carries the same values.

Via arrays and TopVia2
   Via arrays larger than 3 by 3 need 0.29 um spacing (V2.b1 to V4.b1), and TopVia2 cuts snapped
   edge by edge came out 0.895 or 0.905 um wide. Every array now uses 0.29 um and steps from a
   snapped origin by the exact pitch.

Substrate ties near the switches
   The far switches sat more than 20 um from a substrate tie (LU.b). Ties now flank the switch
   group on both sides, joined to VSS on Metal5.

The bottom plates load OUT at RF
   Each bank's bottom plate carries about 68 fF to the substrate. Through the 11 pF banks (15 ohm
   at 960 MHz) the B nodes follow OUT at RF, so the plates load OUT with about 0.42 pF in all,
   beyond the 0.3 pF budget, where the schematic had assumed 20 fF a node. Two larger units per
   bank instead of four, B lines cut at their own units and the OUT bar moved over the top row
   took S11 at slow and 960 MHz from -7.29 to -7.58 dB and the gain from 29.81 to 30.09 dB in rx960
   block runs on the extracted core. Turning the plates over would move the same load onto OUT.
   The rest needs the circuit, for example more current in the Gm stage.

Labels and wires that LVS caught
   The B labels were left off their Metal3 wires after the array shrank, and an RFIN wire in the
   redrawn schematic stopped short of S4. LVS and a comparison of the netlists with the old ones
   caught both.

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

cal_div was too heavy for the chip bench
   cal_div's 260 transistors nearly doubled the devices of the chip bench, whose every time step
   cost 1.85 times one of rx960 even after READY, when the divider is stopped. cal_div is now a
   SPICE level of seven div2 leaves (11 transistors each, a single-phase clocked flip-flop with QB
   fed back), div_gate (the EN gate on the LO phase and the reset) and div_select, 93 transistors
   in all with the same 1.5 fF on the I phase. Each stage is clocked by the QB of the one before,
   so the count rises from reset and the first CALCLK edge comes half a period after EN. chip took
   20.5 minutes at typical in a block run against about 27 before.

The floating Y node drooped
   With QB falling while CLK was high, the Miller charge of the output stage pulled the floating
   Y node from 1.2 to 0.82 V at typical, leaving the output PMOS near its threshold. A weak keeper
   MK (0.3/0.3 um, gate on QB) holds Y at 1.18 V.

The last stage lost its count at fast
   At fast, 433 MHz and DIVSEL high, CALCLK came out with a 40.7 ns period and 99% duty. The
   output stack had the Y device at QB and the clocked device at VSS, so Y's precharge shared
   QB's charge with the grounded middle node, and QB is the next stage's clock, which then sagged
   while it floated for 37 ns. With the clocked NMOS at QB and Y's NMOS at VSS, QB6 holds at
   1.318 V. Off-state leakage at ff and 85 C is about 1.9 nA/um (NMOS) and 4.3 nA/um (PMOS). The
   proof runs cover tt, slow, fast, ss at 1.08 V and 85 C, ff at 1.32 V and -40 C, and ff at
   1.08 V and 85 C, at 433 and 960 MHz and with both DIVSEL values.

The LO divider still found its symmetric state at slow
   The chip bench's nodeset did not keep the operating point off lo_div2's symmetric state (S1 and
   S1B both at 0.55 V) once cal_div changed, so LOI never toggled. The bench now sets the reset
   state with .ic, which holds it through the operating point. The receive-path decks keep their
   nodeset, which has held so far.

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
   them. It was tuned at typical, so its error at the other corners set the residual after
   release; it is now centred over the three corners (see the common-mode step at READY).

Mid-rail switches failed at slow
   Body effect at 1.08 V made a switch in series with Rin cut the slow-corner gain to 1.67, so that
   switch was removed. The remaining mid-rail switches have their PMOS wells on the switched node.

The offset was trimmed in another circuit than the one that runs
   The mute switch shorted the buffer inputs behind the coupling capacitors, where Rin gives them
   a DC path to SUM, so a buffer device's offset reached the output with a gain near 1 + Rf/Rin
   while muted and near 1 after release. The offset bench of the first circuit shows it: the step
   at the output when MUTE falls ranged from -22 to +34 mV over 20 samples at typical. MUTE now
   acts on the B nodes, which sit at 0 V: MMP and MMN (NMOS, W 10 um, 68 ohm at slow) hold INP and
   INN at VSS during the search. A single switch from INP to INN did the same at first, but it
   left the B nodes floating with OUT through the hold, and the common-mode step at READY was
   2.7% at slow against 2.4% with the B nodes held.

Shorting the B nodes spoilt the step at the strobe
   With the B nodes shorted, the coupling capacitors (16 pF differential) loaded SUM through Rin
   for about 150 ns, and the settled step came out 1.22 times the step at the strobe. MXP and MXN
   (NMOS, W 20 um at first, now 8 um; see the common-mode step at READY) now open the coupling capacitors from the B nodes while MUTE is
   high, so Rin carries no current during the search, and MFYP and MFYN (W 4 um) let the replica
   precharge the capacitors during FAST. Settled over strobe is 0.99 to 1.01 at every corner, and
   the DC network is the same during the search and after it.

The step grew by 1.34 when the mute moved
   The old short had given the DAC current a DC path through both Rin. The reference device MR
   was widened from 52 to 65 um (130 units), which sets the step to 3.35 mV at typical.

The offset came from the common-mode feedback mirrors
   Splitting the offset in a scratch run of ten samples showed that the mismatch of the
   common-mode injection mirrors, which reaches the output through Rf, gave a sigma of 20.6 mV (I)
   at typical, against 4 mV from the NMOS current sources and the PMOS. The mirrors were
   lengthened (MKP and MKN 2/2 um, MCP and MCN 4/1 um), which brings that term to 7.1 mV. The
   common-mode margin stayed near 68 degrees.

Offset DAC and comparator
-------------------------

The DAC reference length
   An L 2 um reference raised the slow-corner LSB by 17%, and L 10 um made the bias line slow
   enough to drag the output common mode for 300 ns. The reference is L 5 um.

The DAC reference starved at slow
   The dacstep runs of the first CI run gave a step of 0.90 mV at slow against 3.07 mV at typical.
   The enable switch between the reference diode and IREF was a PMOS whose gate sat at 0 V while it
   passed VBP, 0.61 V at slow, so it limited the reference to 2.6 uA against 10.2 uA at typical. An
   NMOS (MSn, W 2 um) now sits in parallel with it, and the pair passes the whole current at every
   corner (IREFI at 0.45 V at slow).

The DAC step fell to 0.66 of typical at slow
   With the switch mended, the step was 3.35 mV at typical, 2.20 mV at slow and 4.51 mV at fast in
   block runs of dacstep, against a planned 0.8 to 1.2 of typical. The cause was the bias cell:
   the step is a current times Rf, and the constant-gm current goes as 1/(mu R^2), so the step
   went as 1/(mu R), low when cold and resistive, high when hot. Stacking two gate voltages in
   offset_dac does not fit in 1.08 V at slow. The bias cell now adds a second branch: MA's Vgs
   across R1 (rppd, like Rf), held there by the follower MB and the mirror MPZ, MPY, with MPO
   feeding the sum into M8. Its share of the step goes as Vgs times Rf/R1, high when cold, so the
   two shares cancel: M7 is 0.56 um instead of 1.6 um and the Vgs branch carries about 60% of IREF
   at typical. An operating-point scratch deck of the bias cell and a DAC reference diode, reading
   IREF times the resistance of Rf's geometry, gave 0.98 and 1.01 of typical at slow and fast and
   0.87 to 1.11 at the five crossed corners, against 0.69 and 1.33 before. The branch has its own
   start-up (MS5 to MS7, as for the constant-gm loop) and is cleared by ON (MD5, MD6). Without CY
   the loop through MPY ran as a relaxation oscillator with the start-up at fast (period about
   200 ns); 0.6 pF on VY holds it, and a transient from EN reached the operating point's IREF by
   100 ns at tt, slow and fast. The start-up benches now also print vdac_ns, the settling of M8's
   gate. Block runs of dacstep on the cells of commit 9d96447 (extracted core): 3.32 mV at
   typical, 3.11 mV at slow (0.94) and 3.41 mV at fast (1.03), the same as the CI run of bd8c378.
   A project row, dac_step_size, holds the step within 0.8 to 1.2 of the planned 3.35 mV at every
   corner.

The half unit did not round the search
   An always-on half unit only moved the code. Its switch MSH now takes MUTE as its gate, so the
   unit flows into OUTN only after READY, and MDH sends it to VSS during the search to keep its
   source in saturation. The release step at code 32 is exactly half a step in dacstep.

The comparator pair is 24 um2
   An 18 um2 pair gave an offset sigma of about 1.7 mV at typical and 2.4 mV at fast over 12
   seeds, too close to the 2.5 mV limit. The pair is 24/1 um, a PMOS pair because the common mode
   is 0.53 V at slow.

The comparators' reset kicked the common mode out of its band
   In vitra_rx one net, CMPEN, clocks both comparators and drives PRE. When it falls, the reset
   devices pull DP, DN, OP and ON to VSS and the tail turns off, so the channel charge of the 24/1 um
   PMOS pair leaves through its gates onto the baseband outputs. The start-up benches had held the
   comparators' clock low. Clocked from the PRE source, startup_dc at tt read the common mode last
   outside its 1% band at 1331 ns and a step of 4.41% at READY: every falling edge dipped the common
   mode by about 4.5% for 1 to 2 ns, and the sixth falls on the edge that raises READY. Alone, with
   each input driven through 200 ohm and 0.5 pF, the comparator moved its input common mode by
   -3.97%, -2.19% and -5.80% at the reset and by +1.14%, +0.67% and +1.81% at the strobe, at tt,
   slow and fast.

   Four cures were tried, first in the comparator-alone deck. A dummy PMOS of the pair's size on
   each gate, with source and drain on CLKB, holds the opposite channel charge, but it switches with
   the clock edge while the pair's charge follows the tail and the drains over about a nanosecond,
   and the pair's charge builds up through the evaluation rather than at the strobe. At tt it left
   -0.97% to +2.18% at the reset and added -5.00% at the strobe, and smaller dummies only traded
   one edge for the other.

   The second cure was a filter at each gate: 10 kOhm of rppd in series and 1 pF of cmim to VSS take
   the reset's charge onto the local capacitor, which hands it to the input over about 12 ns instead
   of 1 ns. Alone the kick fell to 0.14% at tt and 0.20% at fast. The start-up benches met their
   rows at tt, slow and fast (226.8 to 228.0 ns, steps at READY of 0.21 to 0.34%), but the filter
   only spreads the charge. The last reset, on the READY edge, still draws 58 to 189 fC from the
   outputs (slow to fast, both inputs), and the output common mode then drifted by about 0.004%
   every 10 ns after READY at ff, 1.32 V, 85 C with slow passives. There startup and startup_dc
   could not show their final value (make crossed on commit 9008875, whose record was replaced).

   The third cure added the charge back: each input also drove a 20/1 um dummy PMOS with source and
   drain on CLKB through its own 10 kOhm and 1 pF, so the dummy's charge reaches the input with the
   pair's time constant and the opposite sign. The start-up rows were met at every corner, but the
   two 1 pF branches on each output loaded the buffers. The two-pole fit of the buffer's response,
   which model915, calibration and noise use, then missed its gain at 4 MHz by -0.20 dB at fast,
   against the 0.2 dB that it allows (-0.02 dB with the unfiltered comparator), and those three
   benches stopped at fast in the CI run of commit 1aa5f69.

   The kept cure has 20 kOhm (rppd 0.5/38.8 um) and 0.3 pF (cmim 14.1 um square) on both paths, so
   the fit misses by -0.09 dB at fast (block run of model915). With the 20 um dummy, startup_dc at
   slow gave no value: the common mode still moved by -0.204% over the windows after READY, against
   0.2%. After READY the common mode rings, with the comparators held as well: it rises by about
   0.3% within 2 ns, passes its final value near 15 ns and rises by 0.03% again near 30 ns, and the
   three windows from 40 ns read the decay of that last hump as nearly linear. With a 16/1 um dummy
   the same run reads -0.017%, and the dummy is kept at 16 um. That check's margin rests on the
   phase of the ringing more than on the comparator: startup at fast reads -0.172%. The dummy's
   channel tracks the pair's charge over the corners, where a fixed capacitor from CLKB to each
   gate, also tried, cancels at one corner only: the pair's charge runs from 58 fC at slow to 189 fC
   at fast. At 16 um the net charge of a reset is 8, 28 and 51 fC at slow, tt and fast, and the kick
   alone is -0.03 to -0.15% at the reset and -0.11 to -0.30% at the strobe. The dummy sits on the
   input side of the gate filter, so its own mismatch does not reach the pair's gates: the offset
   sigma over 30 samples is 1.12, 1.01 and 1.75 mV at tt, slow and fast, against 0.96 to 1.56 mV
   without the filter (CI run of 906f215). The likely cause, not run apart, is the smaller gate
   capacitor, which lets the pair's own charge at the strobe move its gates further, so that the
   mismatch of that kick adds to the offset. It shows in the residual offset: the CI run of ea62499
   reads at most 5.28 mV on transistors (fast sample 10, whose Q comparator offset is 3.59 mV,
   against 2.88 mV and a residual of 1.77 mV on the same sample in the CI run of 1aa5f69, one LSB of
   3.5 mV apart), against the row's 8 mV. A 50 mV differential step at the input reaches the gates
   with a time constant of 7.5 ns at tt, 8.8 ns at slow and 6.3 ns at fast, a seventh of the
   shortest CALCLK half period (64 ns at 499 MHz).

   With the comparators clocked, block runs of startup and startup_dc at tt, slow and fast, and the
   CI run of ea62499, read the start-up at 226.8 to 228.0 ns and the step at READY at 0.28 to 0.34%,
   and in the block runs from 300 ns to READY the common mode stays within -0.50% to +0.58% of its
   final value. The largest swing is the precharge's own kick a few ns after each falling CMPEN
   edge.

   The comparator decks also showed that the offset depends on the state that the NOR latch holds
   from the operating point: at slow, 8 of 30 samples read about 1.3 mV apart between two netlists
   whose operating points settled the latch the other way. In the search the latch holds the
   previous decision, so the offset at slow moves by about 0.65 mV with it. This was not pursued.

The full calibration on transistors ran out of time
   The first make fullcal ran the whole receiver from EN through READY and 500 ns beyond with gear
   integration and reltol 1e-4, which the offset bench needs at its operating points. Both samples
   were still running after signoff's 120 minutes. Its record (runs/fullcal.md as of commit de89a7a)
   names commit 5cd29a0, the commit when it ended, though it started on the sources of commit
   7cf4f4e; the targets now name the commit they start from. The deck now uses the configuration's
   own integration and reltol of 1e-3, as the chip bench does, with 240 minutes allowed.

The outputs step apart at READY
   The second make fullcal (commit bab4d7a, runs/fullcal.md) calibrated both samples as the
   comparator decisions imply: READY at 1406 ns, the first strobe at 593 ns, codes 33 and 29 on
   sample 1 and 29 and 29 on sample 2. When READY starts the LO and opens the mute switch, the
   differential outputs step by up to 16 and 20 mV (sample 1) and decay over about 400 ns. The
   record averages 150 to 450 ns after READY and reads 5.33 mV at most, which still holds part of
   that tail: read from the same waveforms, the last 100 ns of the run average 0.44 and 2.69 mV
   (sample 1) and -0.03 and 0.56 mV (sample 2), still falling. The cause of the step was not
   traced at the time, and no row covered a differential step at READY. The cause was the charge
   that the coupling capacitors stored at another code (READY released the coupling capacitors'
   stored mismatch, above). With the first cut of the precharge, which also bypassed Rin, make
   fullcal on commit 8cf789a calibrated both samples to codes 31 and 35 and 32 and 28, READY came
   at 1406 ns, and the outputs stayed within 7.7 mV of their final values through READY. Without
   the bypass, make fullcal on commit 072a260 calibrated them to 32 and 29 and 31 and 29, READY
   came at 1406 ns, the outputs stayed within 7.4 mV of the mean of the run's last 50 ns from READY
   on, and the residual reads 2.7 and 2.2 mV. The release bench holds the step by a row.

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
   cal_div is stopped after READY and its 93 transistors would still cost every time step, so
   rx433, rx960, startup and iip3 instantiate rx_frontend, both offset_dac and both strongarm
   without it. Its 1.5 fF on the I phase is left out there. The chip bench runs vitra_rx with
   cal_div.

The receive-path benches started with three B nodes floating
   In the first CI run of the repaired offset path, S11 at 433 MHz and slow read -5.7 dB and the
   quadrature of rx960 at slow 60 degrees. The operating point at the start of rx_body has the LO
   stopped with one pulse high, so three B nodes float, and at slow they settled near 0.54 V. The
   first LO pulses pulled them to 0 V and drove both buffers into the rail for about 200 ns, well
   into the 100 to 300 ns window. The decks now set the B nodes to 0 V, where the running LO holds
   them, with .ic. Block runs after the change give S11 of -11.3 dB (433 MHz) and -7.6 dB (960
   MHz) at slow, with the quadrature within 1 degree of 90. The same start explained a miss of
   rx960 at ff and -40 C in the first crossed-corner run; the run of 9d96447 in runs/crossed.md
   gives 32.0 dB and -15.1 dB there.

The offset bench searches on the model and trims the transistors
   Each sample runs three decks and one logic simulation in its own folder (vitra/offset.py). The
   path deck holds the whole receive path with the LO held and finds eight operating points: code
   32 with the mute switch closed and open, and each bit toggled with it open. A second deck finds
   both comparators' offsets by a binary search at the path's output common mode. vitra_cal then
   searches against the offset model (model/baseband_offset.sv) in Icarus, and the path deck runs
   again with the codes that it found and the mute switch open. The second path run repeats the
   first operating point and fails unless it agrees within 1 uV, which shows that both runs drew
   the same mismatch.

The comparator offsets come from a deck of their own
   A trim search needs transients, and a transient of the whole path per trial would cost about a
   minute a sample. The comparators are therefore simulated alone, with the sample's seed and the
   path's output common mode. Their offsets are draws of the same statistics, not the offsets of
   the two instances inside the path deck.

The residual is read at an operating point
   The codes are applied with the LO held, the mute switch open and the half unit on, which is the
   buffer's DC network after READY. The running LO is not simulated there. The coupling capacitors
   keep any DC at the B nodes out of the buffer, so the LO cannot move this offset, but a DC error
   from charge injection at the buffer inputs would not be seen.

The model's search drives its pins only after time zero
   vitra_cal clears asynchronously on PD high or EN low. Icarus sees no edge on a clear that is
   already high at time zero, so a bench that holds PD high from time zero leaves every register
   unknown. The search bench drives PD and EN from the first nanosecond. The reset test of the
   logic bench must do the same, or the logic must clear on a level.

Phase margin from the step response
   The loop of the Gm stage and the buffer's loops are closed inside their cells, so the loops
   bench cannot break them. It applies small current steps at RFIN and at the SUM nodes and reads
   the decay of the ring between successive half-cycle peaks. The slowest decay gives a damping
   ratio and a second-order equivalent phase margin.

A lone overshoot was read as a decay to the floor
   After a lone overshoot the damping used to be bounded by the 1% floor, so a loop with damping
   0.8 (70 degrees) read 15 degrees and one with 0.9 read above its true margin. A lone overshoot
   below 10% now gives the damping of a second-order step with that overshoot, which is exact. A
   step with no overshoot above the floor reads as a 1% overshoot (damping 0.826, 70.9 degrees),
   never above the true margin. A lone hump above 10% with no second peak cannot be a second-order
   ring, whose next peak would then rise above the floor, so it is bounded by the ring that would
   just stay under the floor. The buffer's common-mode step is such a hump (32%, decaying in about
   10 ns, with 0.09% undershoot) and reads 67.3 degrees at typical. Read from its overshoot alone
   it would give 36.8 degrees.

The gain fit was biased by a settling tail
   A 10 mV tail with a 100 ns time constant moved the fitted gain by up to 0.95 dB. The fit now
   adds one decaying exponential, with its time constant searched from 0.05 to 2 windows, and
   keeps it only if it halves the slow residual, so a ripple near the tones leaves the plain fit
   alone. On rx433 at typical the tail moves the gain by +0.03 dB.

Cut and garbled waveforms passed
   A cut lo.txt still gave a width and an overlap, and a garbled first line was dropped as a
   header. Every window measurement now fails when the waveform does not cover its window, lo.txt
   must share rx.txt's time axis, and a first line is a header only if it holds exactly one name a
   column and no number. The noise bench reads its frequency field and fails unless it is the 4 MHz
   that the bench asks for.

The start-up final value was taken during HOLD
   The final value was the mean of the last 20 ns before EN fell, during HOLD, so a 3%, 1 us tail
   read 212 ns instead of 1099 ns. The start-up benches now run from EN through READY at 1404 ns,
   with FAST, HOLD and MUTE driven as vitra_cal drives them at 433 MHz, and take as final the mean
   of the last of three 50 ns windows that start 100 ns after READY. The figure fails unless the
   change still to come, extrapolated through the three windows, stays below 0.2%. The source
   behind 100 pF (startup) and DC-coupled (startup_dc) are two benches that run side by side. The
   second EN pulse of the old deck is gone, because the bench drives the logic's pins itself and
   cannot show that vitra_cal recalibrates. That case belongs to the logic bench.

The common mode stepped at READY
   settle_ns counts from EN until READY when a signal is already in its band there, and the step
   that READY causes, when MUTE falls and the LO starts, is printed apart as release_pct and held
   by its own row. In the CI run of cc95715 that step was 2.43% at slow and 1.13% at fast, and
   with the source DC-coupled the slow run had not settled by its end. Scratch runs at slow with
   READY moved to 700 ns and the buffer's inner nodes probed split it: with the LO started alone
   the common mode did not move, with MUTE released alone it rose as with both. The cause was the
   precharge of the coupling capacitors. During FAST the replica drives their X side while MFYP
   and MFYN hold the Y side at VSS; after FAST, Y floats and follows X, so any difference between
   X at the end of FAST and SUM's settled level stays on Y through the search. At READY, MXP and
   MXN tie Y to the B node at 0 V and the capacitors pass that difference to SUM through Rin. Y sat
   at +10.6 mV at slow and +4.9 mV at fast, and the common mode rose by 14 and 7.6 mV. At slow
   the 8 um transmission gate from the replica to X passed little at mid-rail (its NMOS is off
   and its PMOS near threshold; about 11 kOhm from the charging current at 200 ns), so X ended
   FAST 10 mV short. At fast the replica sat 4.7 mV below SUM, because Rf carries the
   common-mode feedback's current, about 2 uA at slow, 7 uA at typical and 13 uA at fast.
   Fixes: the PMOS of MFXP and MFXN is 32 um (4 fingers), MNR is 3.25 um instead of 3.45 um, which
   put Y at -1.7, -2.5 and +0.6 mV at slow, typical and fast in the scratch runs, and MXP and MXN
   are 8 um instead of 20 um (80 ohm at slow beside Rin's 3 kOhm), because their gate charge at
   READY alone dipped the common mode by 3 to 6 mV within 3 ns. A dummy NMOS on each Y node,
   driven by MUTE, did not lower the step further and was left out. Block runs of startup and
   startup_dc at tt, slow and fast on commit 577bbb4: release_pct 0.34 to 0.47%, settle_ns 226.8
   to 227.1 ns, and each run's final value is shown final.

READY released the coupling capacitors' stored mismatch
   During FAST both coupling capacitors of a buffer charge to the one replica level SUMR, and after
   FAST their B side floats. Each capacitor therefore kept its own half's SUM minus SUMR, and the
   search then moved SUM by the output offset over the half's open-loop gain (about 0.13 mV a code at
   typical). READY tied the B side back to the B node and passed the difference through Rin. In the
   release bench with PRE held low, which is the old circuit, the two samples with codes near the
   ends of the range stepped by 13 to 26 mV and stayed outside 8 mV for 93 to 267 ns (scratch runs of
   commit 8cf789a at tt). The buffer now takes PRE, which vitra_rx drives from CMPEN. In the low half
   of each search period, after the strobe, the NAND of MUTE and the delayed PRE closes the series
   switch onto the B node that MUTE holds at 0 V, so each capacitor charges through Rin to its own
   summing node at the code being searched. The code changes on the next rising edge, where PRE
   ends, so the strobe still sees the buffer without the capacitor's load (dacstep is unchanged).
   RPD and CPD delay PRE by about 3 ns, so the comparator has decided before the precharge moves
   SUM. The last precharge holds the bit-0 trial code, one LSB at most from the final code, which is
   0.13 mV at SUM. The MUTE inverter became the NAND, because MUTEB drove nothing else. In the
   release bench the two samples with codes near the ends now settle within 8 mV in 0 and 68.8 ns,
   with peaks of 6.5 to 18.0 mV, and the common-mode loop reads 68.7 degrees with PRE high (block
   runs of commit ead3396 at tt). The bench applies the codes two periods before READY, so it sees
   two precharges where the search has six.

The Rin bypass kicked the common mode
   The first cut also closed a transmission gate from X to SUM during PRE (NMOS 8 um, PMOS 32 um), so
   the capacitor charged with about 70 ns instead of about 160 ns through Rin. Its gate charge landed
   on SUM at each PRE edge, and with PRE driven in the start-up bench the output common mode spiked by
   2.7% at slow for a few ns at every edge, 2.8% at READY, where the row allows 1% (block run of
   commit 0344437). The bypass is gone. The release bench's first cut with it gave 6.3 to 14.1 ns
   and peaks of 10.6 to 13.1 mV on five samples at tt (block run of commit 8cf789a). The same run
   showed a kick at each strobe that was read as about 1% at slow and left out of the start-up
   benches. It was the comparators' reset, 3 to 5.5% of the common mode, and the start-up benches
   now clock the comparators (the comparators' reset kicked the common mode out of its band, above).

The replica misses at ss, 1.08 V and 85 C
   With the precharge in the strobe half periods, the crossed-corner run of 906f215
   (runs/crossed.md) reads a step at READY of 0.39% at ss, 1.08 V, 85 C, against 1.62% in the run
   of 9d96447. The replica's error now shows at the first precharge of the search, where each
   coupling capacitor moves from the replica level to its own summing node: the common mode dips by
   1.79% for about 80 ns there, and by 1.10% at ss, 1.08 V, -40 C with fast passives, so the
   start-up time reads 757 and 604 ns at those two crossings. At the three locked corners the dip
   stays within the 1% band (0.55% at tt in the CI run of ead3396). Before the precharge, the same
   error showed at READY: the crossed-corner run of 9d96447 gave a step at READY of 1.62% at ss,
   1.08 V, 85 C, and 0.82 to 0.88% at ss, 1.08 V, -40 C with fast passives; with the source
   DC-coupled the ss, 85 C run is not final by its end. The five other crossings and the three
   locked corners stay within 0.5%. In a scratch run at ss and 85 C, Y sat at -7.0 mV before
   READY: the replica then lies 5.5 mV above SUM, the other way from fast. The replica's error
   has two parts that change with the corner: Rf carries the common-mode feedback's current, and
   the replica's drains sit at other voltages than the buffer's (SUMR against OUT), so channel-length
   modulation weighs differently. A second attempt, in scratch runs only, fed copies of the
   feedback's injection devices (MCP and MKP, gates on CX and CW) into SUMR and made MNR equal to
   MNP: Y was -0.9 mV at ss and 85 C, +0.8 mV at ss, -40 C with fast passives and +1.9 mV at slow,
   but +6.5 mV at fast, where the step grew to 1.38%. It was not kept, because it misses at a
   locked corner. The next attempt is a replica with its own Rf and a separate drain node, so that
   its drains sit where the buffer's do; it must still precharge 32 pF within FAST. With both
   comparators clocked and the kickback filter of the comparators, make crossed on commit a513924
   reads the dip at ss, 1.08 V, 85 C at 1.63% (startup), 2.08% (startup_499) and 1.82%
   (startup_960), and the start-up there at 670, 672 and 557 ns. At ss, -40 C with fast passives
   the dip is 0.98%, inside the band, and the start-up reads 226.9 ns. The replica still errs, but
   since the FAST release delay (the first strobe on a mismatch sample, below) each capacitor
   reaches its own summing node before the first precharge, so the error no longer shows there:
   block runs at ss, 1.08 V, 85 C on commit 0bf4a05 read 222.0, 192.7 and 200.3 ns for startup,
   startup_499 and startup_960. make crossed was not run on those cells.

The first strobe lifted the common mode out of its band on a mismatch sample
   After FAST the B side of each coupling capacitor floated until the first precharge of the
   search, so each capacitor kept its half's summing node minus the replica level, and the
   mismatch of MNR against MNP (3.25/0.13 and 3.6/0.13 um) made that several mV. With the
   start-up bench run on five fixed-seed samples (block run at ff, 1.32 V, 85 C, fast passives, on
   the cells of commit 701a735), sample 4 read 608.7 ns: Y sat at +4.4 to +7.5 mV before the
   first strobe, and there the common mode rose to +1.43% (Q) and +1.01% (I) within 10 ns, the
   precharge's step and the strobe's charge, which the gate filters hand over in the same
   interval. The start-up benches ran no mismatch sample, so they read 227 ns at fast.

   The fix closes the series switch from FAST's fall for a while (FASTD), so each capacitor
   charges through Rin to its own summing node while the common mode settles from FAST's release,
   and the first precharge finds little left to move. FASTB charges CFD (cmim) through RFD (rppd,
   0.5/600 um); MFEn resets it while FAST is high, MFEp ends the window at the first delayed PRE,
   and the switch's gate is a NAND3 of MUTE, the delayed PRE and FASTD. Attempts:

   1. CFD 33 um (scratch run): the window lasted 195 to 337 ns, and all five fast samples read
      221.9 ns. Not kept: at 960 MHz with DIVSEL high the first strobe comes 200 ns after FAST,
      and a window still open there would hold the switch through the search's first decision.
   2. CFD 22 um, kept: the window lasts 91, 117 and 156 ns at ff and 85 C, tt and ss (delay deck
      alone), so it ends before that strobe. In the first block runs the start-up read 221.9 to
      222.0 ns on every sample at tt, slow and fast, but the nominal run at fast gave no value:
      the final value's extrapolation read -0.235% still to come on cm_q, against 0.2%.
   3. The extrapolation, not the circuit: in a run of that corner to 2000 ns, the means of cm_q
      over 20 ns windows lie within -0.006% to +0.028% of its final value (the mean from 1900 to
      2000 ns) from 40 ns after READY on, and wander by about 0.01% from one window to the next.
      Where the first step between the window means is smaller than the second, the estimator
      takes the slowest decay it allows (0.95 a window) and multiplies the second step by 19, so
      0.012% read as 0.235%. Before the fix, sample 1 at fast gave no value
      the same way (-0.30%). The start-up benches now stop 195 ns after READY and read three 50 ns
      windows from 40 ns after it; the share of the band allowed to remain is unchanged, and a
      50 ns window also lets the estimator see a slower tail (20 windows is 1 us).

   Block runs of startup and startup_dc with five fixed-seed samples at tt, slow and fast (36
   runs, the cells and benches of commit 0bf4a05) read 221.89 to 222.23 ns (222.23 ns on fast
   sample 4, whose first strobe now moves the common mode by -0.38% to +0.38%) and steps at READY
   of 0.27 to 0.33%. From 300 ns to READY the common mode stays within -0.53% to +0.66% of its
   final value, and the extrapolation leaves at most 0.048% to come. At ss, 1.08 V, 85 C, where
   the first precharge had dipped the common mode by 1.6 to 2.1%, block runs of the same cut
   (runs/crossed.toml, corner ss_hot) read 222.0 ns for startup and startup_dc without mismatch
   and 222.0 to 270.3 ns on five samples, with the common mode within -0.85% to +0.49% of final
   from 300 ns to READY; startup_499 and startup_960 there read 192.7 and 200.3 ns without
   mismatch. Block runs at tt on the same commit: chip reads 31.06 dB with codes 32 and 32, the
   release bench 0 to 34.3 ns with peaks of 4.1 to 14.9 mV on its five samples, and dacstep a
   step of 3.318 mV with the mute switch open.

VBN sets the start-up time
   VBN settles at 222 ns at most corners because it kicks by more than 1% when FAST opens at 1.5
   periods. The bias has settled by about 200 ns before that. The common mode followed FAST's
   release at 226 to 228 ns and set settle_ns. With the FAST release delay it settles at 66 to
   222.2 ns, so VBN sets settle_ns at 221.9 to 222.0 ns, and the I common mode of one sample at
   fast at 222.2 ns (block runs of commit 0bf4a05, five samples at each corner).

The noise figure estimate read high
   The frozen-phase .noise run sees a 4 MHz signal gain of about 13 dB with one switch held on,
   far below the 31 to 33 dB conversion gain of the running 4-path network, so the estimate that
   referred the output noise through it read 26.5 to 29.8 dB (CI run of bd8c378). The noise bench
   now takes the output density of each frozen phase and refers it through the running gain that
   the model gives at 915 MHz, with both sidebands folding onto the baseband. A block run at tt on
   commit b703a5a gives 13.5 dB. It is still an estimate, and it misses the stretch goal of 8 dB.

The benches spent their time on steps that no figure needs
   In the CI run of ead3396 the receiver's sign-off took 100 minutes with other runs on the
   machine, and its benches added up to about 690 CPU-minutes. Nearly all of it is the load of
   330 to 460 transistor models at every time point (86% of one rx433 run, at about four Newton
   iterations a point), so the cuts remove time points and decks, not accuracy where a figure is
   read:

   - rx433, rx960 and the transistor run of model915 had a 20 ps maximum step, which set two thirds
     of their points. They now take the steps that the clock edges and the error control give, and
     read their window from 60 to 250 ns instead of 100 to 300 ns (0.76 periods of 4 MHz, above the
     0.75 that the fit needs). On the CI run's own records the shorter window moves the gains by
     0.07 dB at most and S11 by 0.2 dB at most. rx433 at tt took 6.1 CPU-minutes against 10.5 for
     the old deck, with its gain 0.02 dB and S11 0.1 dB away (block runs of b898029's decks).
   - The start-up benches stopped 105 ns after READY and read the final value in three 20 ns
     windows from 40 ns after it. The step at READY is over within 20 ns, and on the CI run's
     records the settling times moved by 0.07 ns and the step by 0.03 points of a percent. The
     20 ns windows let the LO ripple pass for a drift, so the benches now stop 195 ns after READY
     with three 50 ns windows (the first strobe on a mismatch sample, above).
   - chip waits 50 ns after READY and fits over 190 ns, so it stops at 415 ns. On the CI run's
     records the gain moves by 0.02 dB at most. Its 20 ps maximum step is now 50 ps (31.11 dB at tt
     against 31.09 dB).
   - dacstep holds the LO, so its 100 ps maximum step is now 1 ns. The figures at tt are the same
     to the fourth digit, in 2.6 minutes against 10.7.
   - loops applies its steps at 20, 220 and 420 ns and stops at 520 ns. The Gm step still gets 200 ns
     before the buffer's differential step, because it moves the B nodes too.
   - The offset and comparator decks set their sources with alter, so a netlist is parsed once and
     not once a state. An offset sample took 38 to 49 s against 92 s, with the same residuals.
   - The calibration bench runs cal_div to 1.75 periods of fLO/128 with a 50 ps step, long enough
     for the second CALCLK edge of a divider that picks the wrong tap (452.7 ns of 527 ns), and
     the bias start-up with the LO held at a 1 ns step.

   Two runs were tried and not kept. A clock with tanh edges in place of the trapezoidal one had
   29% fewer points but only 10% less time, and it moved the I/Q balance by 0.6 dB. A run with KLU
   took 5% less time.
   The benches of the CI run of ea62499 add up to 329 CPU-minutes, about 41 minutes on eight cores
   with no idle core, and make test took 47 minutes, so CI still misses the 45 minutes aimed at with
   every bench and corner kept (Run time in the design review). The CI run of 906f215 read 428
   CPU-minutes and 64 minutes with two make fullcal runs beside it for its last 37 minutes.

The flow failed under make test's parallel jobs
   When make test started running the unit tests and both configurations side by side (make -j 3),
   signoff passed make's flags on to the flow bench, and the stock flow, which is not safe with
   parallel jobs, stopped on a missing floorplan SDC (first CI attempt on commit 246d123, stopped
   after 35 minutes). The flow script now drops MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the
   flow, and make test gives signoff none of them. The CI run of 906f215 routed the logic with its
   rows met.

The start-up benches keep a 100 ps step through HOLD
   The common mode kicks up at each falling PRE edge, about 4 ns after it, when the delayed PRE
   opens the series switches. Its size depends on the step: at the first falling edge at tt it
   reads +0.61% with a 20 ps maximum step, +0.69% with 100 ps, +0.28% with 200 ps, +1.12% with
   300 ps and +1.56% with 1 ns (block runs, and the CI run of ead3396 for 100 ps). From 300 ps on
   it crosses the 1% band and the start-up time reads about 1264 ns, so the benches keep the 100 ps
   step, which reads the kick within 0.1 points of the 20 ps run.

The IIP3 estimate depends on the step
   iip3 at tt reads -3.8 dBm with its 20 ps maximum step and -9.2 dBm with 50 ps (block run): the
   third-order product reads -82.4 dBm against -71.6 dBm, so most of it at 50 ps is numerical. The
   bench keeps 20 ps. No run with a finer step was made, so whether 20 ps has converged is not
   known. The row is a stretch row and is met either way.

Real-number model
-----------------

The fundamental alone sat 3.9 dB below the transistors
   The first model kept only the fundamental of the 4-path network: each switch's conductance
   over an LO period gives its mean g0 and fundamental g1, and the network is a series resistance
   1/(4 g0) with a parallel RLC at fLO. At 915 MHz and typical it gave 27.2 dB against 31.1 dB on
   the transistors, and an input at RFIN 1.3 dB too low. The tank's loss, g0 + gb - g1^2/g0, is a
   small difference of large terms (1.2 mS out of 8 mS), and it assumes that the harmonics the
   paths draw at 3fLO, 5fLO and above see a short. They see the Gm stage's capacitances and the
   source instead, so less charge is lost to them. The model now solves the harmonics 1, -3, 5,
   -7, 9 and -11 together with the baseband, each closed by the Gm stage's two-port measured at
   that frequency on the extracted core. In block runs of model915 on commit 2696b49 the error is
   0.10, 0.02 and 0.31 dB at tt, slow and fast, and the model's S11 at 919 MHz is -11.33 dB
   against -11.20 dB on the transistors at tt.

The buffer is a band-pass
   The coupling capacitors and Rin put a high-pass corner at 1.0 to 1.5 MHz, so a fit of a gain
   and two poles found no real poles. The fit now has the coupling corner too, and it is checked
   against the response at 4 MHz within 0.2 dB before the model uses it.

The switch gate swings beyond the rails
   The LO at the switch gate rings from -0.05 to 1.27 V at typical, so the first conductance sweep
   from 0 to VDD did not cover it. The sweep runs from -0.2 V to VDD + 0.2 V, and a gate outside
   it stops the bench.

OUT is not a port of rx_core
   The Gm stage's two-port needs a current into OUT. The bench copies rx_core from the run's
   netlist, extracted, with OUT as one more port, and fails if OUT is missing.

Tool traps in the model
   Braces are not evaluated inside .control, so the sweep's end is written as a number. solve is a
   SystemVerilog keyword, and Icarus has no unpacked structs, so a complex value is two doubles
   packed into one vector.

The calibration time exceeds 2 us above 500 MHz
   With DIVSEL high READY comes 8.5 periods after EN, and the gain needs another 60 ns to come
   within 1 dB (tank and buffer poles). The model gives 2.23 us at 501 MHz and 2.06 us at 544 MHz,
   under 2 us from about 560 MHz (calibration bench at tt). The locked row holds at 433 MHz only.

A circuit fault that the model must see
   tests/faults/cal_div_taps_swapped.patch swaps the divider taps at cal_div's select, so DIVSEL
   low picks fLO/128. The calibration bench measures CALCLK on cal_div's transistors, so the model
   reads a 295.6 ns period and READY at 2.81 us: calibration_time reads 2870 ns at tt on commit
   2696b49 with the patch, against 1466 ns without it.

The full calibration on transistors ran out of time
   The first make fullcal ran the whole receiver from EN through READY and 500 ns beyond with gear
   integration and reltol 1e-4, which the offset bench needs at its operating points. Both samples
   were still running after signoff's 120 minutes. Its record (runs/fullcal.md as of commit de89a7a)
   names commit 5cd29a0, the commit when it ended, though it started on the sources of commit
   7cf4f4e; the targets now name the commit they start from. The deck now uses the configuration's
   own integration and reltol of 1e-3, as the chip bench does, with 240 minutes allowed.

The outputs step apart at READY
   The second make fullcal (commit bab4d7a, runs/fullcal.md) calibrated both samples as the
   comparator decisions imply: READY at 1406 ns, the first strobe at 593 ns, codes 33 and 29 on
   sample 1 and 29 and 29 on sample 2. When READY starts the LO and opens the mute switch, the
   differential outputs step by up to 16 and 20 mV (sample 1) and decay over about 400 ns. The
   record averages 150 to 450 ns after READY and reads 5.33 mV at most, which still holds part of
   that tail: read from the same waveforms, the last 100 ns of the run average 0.44 and 2.69 mV
   (sample 1) and -0.03 and 0.56 mV (sample 2), still falling. The cause of the step was not
   traced at the time, and no row covered a differential step at READY. The cause was the charge
   that the coupling capacitors stored at another code (READY released the coupling capacitors'
   stored mismatch, above). With the first cut of the precharge, which also bypassed Rin, make
   fullcal on commit 8cf789a calibrated both samples to codes 31 and 35 and 32 and 28, READY came
   at 1406 ns, and the outputs stayed within 7.7 mV of their final values through READY. Without
   the bypass, make fullcal on commit 072a260 calibrated them to 32 and 29 and 31 and 29, READY
   came at 1406 ns, the outputs stayed within 7.4 mV of the mean of the run's last 50 ns from READY
   on, and the residual reads 2.7 and 2.2 mV. The release bench holds the step by a row.

Calibration logic
-----------------

The first strobe with DIVSEL high has no margin at 960 MHz
   The first strobe comes exactly 3 periods after EN, 400.0 ns at 960 MHz. The testbench accepts
   it, but an LO above 960 MHz would put it under 400 ns. With DIVSEL low it comes 4 periods after
   EN (512 ns at 500 MHz), not 3.5 periods as planned, because the search starts one period after
   the settle step.

Codes with EN low alone at power-up
   With PD low from power-up the codes stay unknown until the first search step writes all six
   bits, which it does before the first strobe while the receiver is off. The reset test checks
   that nothing is unknown once that step has run. The PD reset of the codes is an edge in the
   RTL, so testbenches raise PD after time zero.

Icarus reduction of unknowns
   In Icarus 13, $isunknown of a concatenation returned 1 for known values. The testbenches test
   the XOR reduction against 1'bx instead.

Constraints of the flow
   A 10 ns bound from the static pins to the outputs was read as an output delay of 123 ns, and
   CMPEN, the clock gated by the search, was timed as data against the next rising edge. The
   static pins are now bounded to the registers' data and reset pins, and CALCLK to CMPEN has a
   2 ns bound of its own. OpenSTA infers no clock-gating check on CMPEN's gate, so the flow does
   not prove that CMPEN cannot glitch; the argument in the RTL (search and done change only while
   CALCLK is high) stands for it. The 5% derate is in the SDC, so repair sees it, and again in the
   report. In this OpenROAD, worst slack per corner comes from sta::worst_slack_scene.

Leaf schematics
---------------

Drawn again with wires
   bias, lo_div2, lo_pulse, bb_buffer, offset_dac and strongarm were redrawn as circuits. Each new
   netlist was compared device by device with the old one, and all six are identical. xschem
   orders a subcircuit's ports by the order of its pin instances in the file, and a pin or wire end
   that lies on another wire joins it: a draft of strongarm reordered the ports and a draft of
   lo_div2 shorted S1B to S1, and the comparison caught both. The planted buffer fault was
   rewritten for the new drawing, and its netlist differs from the design's by CSP and CSN alone.

The same seeds gave other samples
   The CI run of commit 5cd29a0 gives other offsets sample by sample than that of bd8c378, with
   the same seeds: the worst residual after release moved from 4.11 mV at fast to 3.05 mV at slow
   and fast, and the worst rx433 mismatch sample from 31.96 to 32.76 dB. The redrawn netlists hold
   the same devices in another order, and the likely cause is that each device then draws another
   share of the seeded mismatch. This was not traced further.

