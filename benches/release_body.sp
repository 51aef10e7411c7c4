* Receive path over the last two search periods and across READY, fLO 433 MHz

* calibration clock period at fLO/64, the first rising edge of the bench and READY
.param tcal={64/flo}
.param tedge=2n
.param tready={tedge+2*tcal}
.csparam tready={tready}

* state of the control pins at time zero: FAST high for the precharge at mid-scale, or the search
* The operating points of the search hold PRE high, which ties each coupling capacitor to its B node
* and its summing node. Their DC solution is the same as with PRE low, and no node floats.
.param fast0=1 mute0=1 pre0=0 start_i=32 start_q=32 code_i=32 code_q=32

* supply and the filter stage's reference
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* 50 ohm source at rest, pad capacitance and the ESD pair
vsource vs 0 0
rsource vs vp 50
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* 2fLO clock through 100 ohm with 40 ps edges, started 20 ns before READY
* The divider only clocks cal_div and the gated pulses while HOLD is asserted, and cal_div is not
* in this bench, so holding the clock until just before READY saves the steps of its edges.
.param tclock={tready-20n}
vck2p ck2p_src 0 pulse(0 {vdd} {tclock} 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
vck2n ck2n_src 0 pulse({vdd} 0 {tclock} 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
rck2p ck2p_src ck2p 100
rck2n ck2n_src ck2n 100

* EN high, FAST falling at the first edge, HOLD and MUTE until READY
* PRE is the strobe's low half period of CALCLK, as vitra_cal drives CMPEN in the search.
vhigh high 0 {vdd}
ron high on 1k
rpd 0 pd 1k
vfast fast_src 0 pwl(0 {fast0*vdd} {tedge} {fast0*vdd} {tedge+100p} 0)
vmute mute_src 0 pwl(0 {mute0*vdd} {tready} {mute0*vdd} {tready+100p} 0)
vloen loen_src 0 pwl(0 0 {tready} 0 {tready+100p} {vdd})
vcmpen cmpen_src 0 pwl(0 {pre0*vdd} {tedge} {pre0*vdd} {tedge+100p} 0 {tedge+0.5*tcal} 0 {tedge+0.5*tcal+100p} {vdd} {tedge+tcal} {vdd} {tedge+tcal+100p} 0
+ {tedge+1.5*tcal} 0 {tedge+1.5*tcal+100p} {vdd} {tready} {vdd} {tready+100p} 0)
rfast fast_src fast 1k
rmute mute_src mute 1k
rloen loen_src loen 1k
rcmpen cmpen_src cmpen 1k

* codes from start_i and start_q to the searched codes at the first edge
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n+1))}
vi0 i0_src 0 pwl(0 {vdd*bit(start_i, 0)} {tedge} {vdd*bit(start_i, 0)} {tedge+100p} {vdd*bit(code_i, 0)})
vi1 i1_src 0 pwl(0 {vdd*bit(start_i, 1)} {tedge} {vdd*bit(start_i, 1)} {tedge+100p} {vdd*bit(code_i, 1)})
vi2 i2_src 0 pwl(0 {vdd*bit(start_i, 2)} {tedge} {vdd*bit(start_i, 2)} {tedge+100p} {vdd*bit(code_i, 2)})
vi3 i3_src 0 pwl(0 {vdd*bit(start_i, 3)} {tedge} {vdd*bit(start_i, 3)} {tedge+100p} {vdd*bit(code_i, 3)})
vi4 i4_src 0 pwl(0 {vdd*bit(start_i, 4)} {tedge} {vdd*bit(start_i, 4)} {tedge+100p} {vdd*bit(code_i, 4)})
vi5 i5_src 0 pwl(0 {vdd*bit(start_i, 5)} {tedge} {vdd*bit(start_i, 5)} {tedge+100p} {vdd*bit(code_i, 5)})
vq0 q0_src 0 pwl(0 {vdd*bit(start_q, 0)} {tedge} {vdd*bit(start_q, 0)} {tedge+100p} {vdd*bit(code_q, 0)})
vq1 q1_src 0 pwl(0 {vdd*bit(start_q, 1)} {tedge} {vdd*bit(start_q, 1)} {tedge+100p} {vdd*bit(code_q, 1)})
vq2 q2_src 0 pwl(0 {vdd*bit(start_q, 2)} {tedge} {vdd*bit(start_q, 2)} {tedge+100p} {vdd*bit(code_q, 2)})
vq3 q3_src 0 pwl(0 {vdd*bit(start_q, 3)} {tedge} {vdd*bit(start_q, 3)} {tedge+100p} {vdd*bit(code_q, 3)})
vq4 q4_src 0 pwl(0 {vdd*bit(start_q, 4)} {tedge} {vdd*bit(start_q, 4)} {tedge+100p} {vdd*bit(code_q, 4)})
vq5 q5_src 0 pwl(0 {vdd*bit(start_q, 5)} {tedge} {vdd*bit(start_q, 5)} {tedge+100p} {vdd*bit(code_q, 5)})
ri0 i0_src i0 1k
ri1 i1_src i1 1k
ri2 i2_src i2 1k
ri3 i3_src i3 1k
ri4 i4_src i4 1k
ri5 i5_src i5 1k
rq0 q0_src q0 1k
rq1 q1_src q1 1k
rq2 q2_src q2 1k
rq3 q3_src q3 1k
rq4 q4_src q4 1k
rq5 q5_src q5 1k

* the divide-by-2 holds the state that EN's reset leaves it, and the B nodes sit at 0 V
* The LO is held at every operating point, so after READY nothing else sets the B nodes' level.
.ic v(xfront.xdiv.s1)=0 v(xfront.xdiv.s1b)={vdd}
.ic v(xfront.b1)=0 v(xfront.b2)=0 v(xfront.b3)=0 v(xfront.b4)=0

* vitra_rx without cal_div, whose count the control steps stand for
xfront vdd 0 vp ck2p ck2n on pd fast mute loen bbip bbin bbqp bbqn
+ sumip sumin sumqp sumqn irefi irefq loi cmpen rx_frontend
xdaci vdd 0 i0 i1 i2 i3 i4 i5 irefi sumip sumin on mute offset_dac
xdacq vdd 0 q0 q1 q2 q3 q4 q5 irefq sumqp sumqn on mute offset_dac
xcmpi vdd 0 bbip bbin cmpen cmpi strongarm
xcmpq vdd 0 bbqp bbqn cmpen cmpq strongarm

* next filter stage on every output
rloadip bbip vref 20k
rloadin bbin vref 20k
rloadqp bbqp vref 20k
rloadqn bbqn vref 20k
cloadip bbip 0 0.5p
cloadin bbin 0 0.5p
cloadqp bbqp 0 0.5p
cloadqn bbqn 0 0.5p

.control
set num_threads=1

* search both codes on the transistors, mute switch closed and LO held as in the search
* The output rises with the code, so a trial bit is kept while the output stays below zero.
alterparam fast0=0
alterparam pre0=1
let code_i = 0
let code_q = 0
let weight = 32
while weight >= 1
  let trial_i = code_i + weight
  let trial_q = code_q + weight
  alterparam start_i = $&trial_i
  alterparam start_q = $&trial_q
  reset
  op
  if v(bbip) - v(bbin) < 0
    let code_i = trial_i
  end
  if v(bbqp) - v(bbqn) < 0
    let code_q = trial_q
  end
  destroy $curplot
  let weight = floor(weight/2)
end
echo "found_i = $&code_i"
echo "found_q = $&code_q"

* take the codes near the ends of the range where the command asks for them
if force_i >= 0
  let code_i = force_i
end
if force_q >= 0
  let code_q = force_q
end
echo "code_i = $&code_i"
echo "code_q = $&code_q"

* final outputs with the codes applied, mute switch open and the half unit on
alterparam mute0=0
alterparam start_i = $&code_i
alterparam start_q = $&code_q
reset
op
let final_i = v(bbip) - v(bbin)
let final_q = v(bbqp) - v(bbqn)
let final_i_mv = 1e3*final_i
let final_q_mv = 1e3*final_q
echo "final_i_mv = $&final_i_mv"
echo "final_q_mv = $&final_q_mv"
set final_i = "$&final_i"
set final_q = "$&final_q"
destroy $curplot

* precharge at mid-scale during FAST, then the searched codes, two strobes and READY
alterparam fast0=1
alterparam mute0=1
alterparam pre0=0
alterparam start_i=32
alterparam start_q=32
alterparam code_i = $&code_i
alterparam code_q = $&code_q
reset
save bbip bbin bbqp bbqn
let tstop = tready + 215e-9
tran 200p $&tstop
let final_i_level = v(bbip)*0 + $final_i
let final_q_level = v(bbip)*0 + $final_q
wrdata release.txt v(bbip)-v(bbin) v(bbqp)-v(bbqn) final_i_level final_q_level
let ready_ns = 1e9*tready
echo "ready_ns = $&ready_ns"
.endc
