* Vitra start-up from enable through calibration to normal operation

* calibration clock period, the EN edge and READY
* DIVSEL low divides by 64 with one settle step, DIVSEL high by 128 with none.
.param tcal={divide/flo}
.param ton=10n
.param tready={ton+(8.5+settle)*tcal}

* supply and the filter stage's reference
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* 50 ohm source, DC-coupled or behind 100 pF, pad capacitance and the ESD pair
vsource vs 0 0
rsource vs vx 50
csource vx vp 100p
rcoupling vx vp {rbypass}
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* 2fLO clock through 100 ohm with 40 ps edges, paused while HOLD keeps the LO pulses low
* Through HOLD the divider only clocks cal_div, which this bench leaves out, and its edges set most
* of the run's time steps. The clock stops 10 ns into HOLD and starts again 20 ns before READY, so
* the divider runs when the LO pulses start. Each source is two pulse trains in series.
.param tpause={ton+(1.5+settle)*tcal+10n}
.param tresume={tready-20n}
.param cycles={floor(tpause*2*flo)}
vck2p ck2p_first 0 pulse(0 {vdd} 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)} {cycles})
vck2pr ck2p_src ck2p_first pulse(0 {vdd} {tresume} 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
vck2n ck2n_first 0 pulse({vdd} 0 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)} {cycles})
vck2nr ck2n_src ck2n_first pulse(0 {-vdd} {tresume} 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
rck2p ck2p_src ck2p 100
rck2n ck2n_src ck2n 100

* EN, FAST, LOEN, MUTE and the buffers' PRE as vitra_cal drives them
* FAST falls with the synchroniser at 1.5 periods and HOLD starts after the settle step. PRE follows
* CMPEN, high in the low half of each of the six search periods, and READY starts the LO and
* releases MUTE.
.param tsearch={ton+(3+settle)*tcal}
ven en_src 0 pwl(0 0 {ton} 0 {ton+100p} {vdd})
vfast fast_src 0 pwl(0 0 {ton} 0 {ton+100p} {vdd} {ton+1.5*tcal} {vdd} {ton+1.5*tcal+100p} 0)
vloen loen_src 0 pwl(0 {vdd} {ton+(1.5+settle)*tcal} {vdd} {ton+(1.5+settle)*tcal+100p} 0 {tready} 0 {tready+100p} {vdd})
vmute mute_src 0 pwl(0 0 {ton} 0 {ton+100p} {vdd} {tready} {vdd} {tready+100p} 0)
vpre pre_src 0 pwl(0 0
+ {tsearch} 0 {tsearch+100p} {vdd} {tsearch+0.5*tcal} {vdd} {tsearch+0.5*tcal+100p} 0
+ {tsearch+tcal} 0 {tsearch+tcal+100p} {vdd} {tsearch+1.5*tcal} {vdd} {tsearch+1.5*tcal+100p} 0
+ {tsearch+2*tcal} 0 {tsearch+2*tcal+100p} {vdd} {tsearch+2.5*tcal} {vdd} {tsearch+2.5*tcal+100p} 0
+ {tsearch+3*tcal} 0 {tsearch+3*tcal+100p} {vdd} {tsearch+3.5*tcal} {vdd} {tsearch+3.5*tcal+100p} 0
+ {tsearch+4*tcal} 0 {tsearch+4*tcal+100p} {vdd} {tsearch+4.5*tcal} {vdd} {tsearch+4.5*tcal+100p} 0
+ {tsearch+5*tcal} 0 {tsearch+5*tcal+100p} {vdd} {tready} {vdd} {tready+100p} 0)
ron en_src on 1k
rfast fast_src fast 1k
rloen loen_src loen 1k
rmute mute_src mute 1k
rpre pre_src pre 1k
rpd 0 pd 1k

* comparators clocked by PRE as vitra_rx wires them, codes held at mid-scale
vhigh high 0 {vdd}
rdac5 high dac5 1k
rdac 0 daclow 1k

* vitra_rx without cal_div, whose count the control steps stand for
xfront vdd 0 vp ck2p ck2n on pd fast mute loen bbip bbin bbqp bbqn
+ sumip sumin sumqp sumqn irefi irefq loi pre rx_frontend
xdaci vdd 0 daclow daclow daclow daclow daclow dac5 irefi sumip sumin on mute offset_dac
xdacq vdd 0 daclow daclow daclow daclow daclow dac5 irefq sumqp sumqn on mute offset_dac
xcmpi vdd 0 bbip bbin pre cmpi strongarm
xcmpq vdd 0 bbqp bbqn pre cmpq strongarm

* next filter stage on every output
rloadip bbip vref 20k
rloadin bbin vref 20k
rloadqp bbqp vref 20k
rloadqn bbqn vref 20k
cloadip bbip 0 0.5p
cloadin bbin 0 0.5p
cloadqp bbqp 0 0.5p
cloadqn bbqn 0 0.5p
