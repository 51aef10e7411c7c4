Vitra start-up from enable, fLO 433 MHz
.include $ROOT/spice/rx_frontend.spice
.param flo=433e6
.param rbypass=1m

* calibration clock period at fLO/64, and the logic's FAST and HOLD steps after EN
.param tcal={64/flo}
.param ton1=20n toff1=470n ton2=570n toff2=1020n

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

* 2fLO clock through 100 ohm with 40 ps edges
vck2p ck2p_src 0 pulse(0 {vdd} 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
vck2n ck2n_src 0 pulse({vdd} 0 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
rck2p ck2p_src ck2p 100
rck2n ck2n_src ck2n 100

* EN pulsed twice, with FAST, HOLD and MUTE as the calibration logic drives them
ven en_src 0 pwl(0 0 {ton1} 0 {ton1+100p} {vdd} {toff1} {vdd} {toff1+100p} 0
+ {ton2} 0 {ton2+100p} {vdd} {toff2} {vdd} {toff2+100p} 0)
vfast fast_src 0 pwl(0 0 {ton1} 0 {ton1+100p} {vdd} {ton1+1.5*tcal} {vdd} {ton1+1.5*tcal+100p} 0
+ {ton2} 0 {ton2+100p} {vdd} {ton2+1.5*tcal} {vdd} {ton2+1.5*tcal+100p} 0)
vloen loen_src 0 pwl(0 {vdd} {ton1+2.5*tcal} {vdd} {ton1+2.5*tcal+100p} 0 {toff1} 0 {toff1+100p} {vdd}
+ {ton2+2.5*tcal} {vdd} {ton2+2.5*tcal+100p} 0 {toff2} 0 {toff2+100p} {vdd})
ron en_src on 1k
rmute en_src mute 1k
rfast fast_src fast 1k
rloen loen_src loen 1k
rpd 0 pd 1k
rcmpen 0 cmpen 1k
vhigh high 0 {vdd}
rdac5 high dac5 1k
rdac 0 daclow 1k

* vitra_rx without cal_div, whose count the FAST and HOLD steps stand for
xfront vdd 0 vp ck2p ck2n on pd fast mute loen bbip bbin bbqp bbqn
+ sumip sumin sumqp sumqn irefi irefq loi rx_frontend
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

.control
set num_threads=1
save on xfront.vbn bbip bbin bbqp bbqn

* source DC-coupled
tran 50p 1040n
wrdata startup_dc.txt v(on) v(xfront.vbn) (v(bbip)+v(bbin))/2 (v(bbqp)+v(bbqn))/2

* source behind 100 pF
alterparam rbypass=1e15
reset
tran 50p 1040n
wrdata startup_ac.txt v(on) v(xfront.vbn) (v(bbip)+v(bbin))/2 (v(bbqp)+v(bbqn))/2
.endc
.end
