* Receive path with its calibration analog idle after READY

* supply and the filter stage's reference
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* three tones from 50 ohm, pad capacitance and the ESD pair
vtone1 vs vmid1 sin(0 {emf1} {flo+offset1})
vtone2 vmid1 vmid2 sin(0 {emf2} {flo+offset2})
vtone3 vmid2 0 sin(0 {emf3} {flo+offset3})
rsource vs vp 50
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* 2fLO clock through 100 ohm with 40 ps edges
vck2p ck2p_src 0 pulse(0 {vdd} 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
vck2n ck2n_src 0 pulse({vdd} 0 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
rck2p ck2p_src ck2p 100
rck2n ck2n_src ck2n 100

* static control pins as the calibration logic leaves them after READY, codes at mid-scale
vhigh high 0 {vdd}
ron high on 1k
rpd 0 pd 1k
rmute 0 mute 1k
rfast 0 fast 1k
rloen high loen 1k
rcmpen 0 cmpen 1k
rdac5 high dac5 1k
rdac 0 daclow 1k

* the divide-by-2 starts in the state that EN's reset leaves it, not at its symmetric operating point
.nodeset v(xfront.xdiv.s1)=0 v(xfront.xdiv.s1b)=1

* the B nodes start at 0 V, where the running LO holds them
* With the LO stopped at the operating point three B nodes float, and at slow they settled near
* 0.54 V. The first LO pulses then pulled them to 0 V and drove the buffers into the rail for
* 200 ns, well into the measuring window.
.ic v(xfront.b1)=0 v(xfront.b2)=0 v(xfront.b3)=0 v(xfront.b4)=0

* vitra_rx without cal_div, which is stopped after READY
xfront vdd 0 vp ck2p ck2n on pd fast mute loen bbip bbin bbqp bbqn
+ sumip sumin sumqp sumqn irefi irefq loi cmpen rx_frontend
xdaci vdd 0 daclow daclow daclow daclow daclow dac5 irefi sumip sumin on mute offset_dac
xdacq vdd 0 daclow daclow daclow daclow daclow dac5 irefq sumqp sumqn on mute offset_dac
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
