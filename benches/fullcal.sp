Vitra full calibration on transistors from EN through READY, fLO 433 MHz
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/spice/cal_div.spice
.include $ROOT/spice/vitra_rx.spice
.param flo=433e6

* supply and the filter stage's reference
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* 50 ohm source at rest, pad capacitance and the ESD pair
vsource vs 0 0
rsource vs vp 50
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* 2fLO clock through 100 ohm with 40 ps edges
vck2p ck2p_src 0 pulse(0 {vdd} 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
vck2n ck2n_src 0 pulse({vdd} 0 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
rck2p ck2p_src ck2p 100
rck2n ck2n_src ck2n 100

* power up with PD high, then EN at 20 ns; DIVSEL low below 500 MHz
vpd pd_src 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
rpd pd_src pd_pin 1k
ren en_src en_pin 1k
rdivsel 0 divsel 1k

* calibration logic from reset
aadc [calclk pd_pin en_pin divsel cmpi cmpq] [d_calclk d_pd d_en d_divsel d_cmpi d_cmpq] to_digital
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
acal [d_calclk d_pd d_en d_divsel d_cmpi d_cmpq]
+ [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_mute d_fast d_loen d_cmpen d_diven d_ready d_on] vitra_cal
.model vitra_cal d_cosim simulation="$ROOT/build/cosim/vitra_cal_run.so"
adac [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_mute d_fast d_loen d_cmpen d_diven d_ready d_on]
+ [i5 i4 i3 i2 i1 i0 q5 q4 q3 q2 q1 q0 mute fast loen cmpen diven ready on] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* the divide-by-2 starts in the state that EN's reset leaves it
.ic v(xdut.xfront.xdiv.s1)=0 v(xdut.xfront.xdiv.s1b)={vdd}

xdut vdd 0 vp ck2p ck2n on pd_pin divsel bbip bbin bbqp bbqn
+ i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5
+ mute fast loen cmpen diven calclk cmpi cmpq vitra_rx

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
save en_pin calclk cmpen cmpi cmpq mute ready i5 i4 i3 i2 i1 i0 q5 q4 q3 q2 q1 q0 bbip bbin bbqp bbqn
tran 100p 1900n
wrdata fullcal.txt v(en_pin) v(calclk) v(cmpen) v(cmpi) v(cmpq) v(mute) v(ready) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(bbip) v(bbin) v(bbqp) v(bbqn)
.endc
.end
