* Receive path with the LO held, for loop and noise benches

* supply and the filter stage's reference
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* 50 ohm source, pad capacitance and the ESD pair
vsource vs 0 0 ac 1
rsource vs vp 50
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* LO gates held by the driver's on-resistance, lo1 to lo4 set which path is on
vlo1 lo1_src 0 {lo1*vdd}
vlo2 lo2_src 0 {lo2*vdd}
vlo3 lo3_src 0 {lo3*vdd}
vlo4 lo4_src 0 {lo4*vdd}
rlo1 lo1_src lo1 100
rlo2 lo2_src lo2 100
rlo3 lo3_src lo3 100
rlo4 lo4_src lo4 100

* enabled and settled, MUTE and PRE set by mute and pre, the I code stepped from 32 to 32+dstep at tstep
vhigh high 0 {vdd}
ron high on 1k
rpd 0 pd 1k
rfast 0 fast 1k
vmute mute_src 0 {mute*vdd}
rmute mute_src mute 1k
vpre pre_src 0 {pre*vdd}
rpre pre_src pre 1k
rdac5 high dac5 1k
rdac 0 daclow 1k
vdac0i dac0i_src 0 pwl(0 0 {tstep} 0 {tstep+100p} {dstep*vdd})
rdac0i dac0i_src dac0i 1k

* the receive path as rx_frontend builds it, with the LO held
xbias vdd 0 pd on vbn irefi irefq bias
xcore vdd 0 vp lo1 lo2 lo3 lo4 b1 b2 b3 b4 vbn on fast rx_core
xbufi vdd 0 b1 b3 bbip bbin sumip sumin vbn mute fast on pre bb_buffer
xbufq vdd 0 b2 b4 bbqp bbqn sumqp sumqn vbn mute fast on pre bb_buffer
xdaci vdd 0 dac0i daclow daclow daclow daclow dac5 irefi sumip sumin on mute offset_dac
xdacq vdd 0 daclow daclow daclow daclow daclow dac5 irefq sumqp sumqn on mute offset_dac
xcmpi vdd 0 bbip bbin 0 cmpi strongarm
xcmpq vdd 0 bbqp bbqn 0 cmpq strongarm

* next filter stage on every output
rloadip bbip vref 20k
rloadin bbin vref 20k
rloadqp bbqp vref 20k
rloadqn bbqn vref 20k
cloadip bbip 0 0.5p
cloadin bbin 0 0.5p
cloadqp bbqp 0 0.5p
cloadqn bbqn 0 0.5p

