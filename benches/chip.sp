Vitra receiver with its calibration logic, fLO 868 MHz
.include $ROOT/spice/rx_frontend.spice
.include $ROOT/spice/cal_div.spice
.include $ROOT/spice/vitra_rx.spice
.param flo=868e6

* supply and the filter stage's reference
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* a -30 dBm tone at fLO+4 MHz from 50 ohm, pad capacitance and the ESD pair
vtone vs 0 sin(0 20m {flo+4e6})
rsource vs vp 50
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* 2fLO clock through 100 ohm with 40 ps edges
vck2p ck2p_src 0 pulse(0 {vdd} 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
vck2n ck2n_src 0 pulse({vdd} 0 0 40p 40p {1/(4*flo)-40p} {1/(2*flo)})
rck2p ck2p_src ck2p 100
rck2n ck2n_src ck2n 100

* static pins: enabled, DIVSEL high above 500 MHz
vhigh high 0 {vdd}
ren high en_pin 1k
rpd 0 pd_pin 1k
rdivsel high divsel 1k

* calibration logic, preset two steps before the end of the search
aadc [calclk pd_pin en_pin divsel cmpi cmpq] [d_calclk d_pd d_en d_divsel d_cmpi d_cmpq] to_digital
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
acal [d_calclk d_pd d_en d_divsel d_cmpi d_cmpq]
+ [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_mute d_fast d_loen d_cmpen d_diven d_ready d_on] vitra_cal
.model vitra_cal d_cosim simulation="$ROOT/build/cosim/vitra_cal_cosim.so"
adac [d_i5 d_i4 d_i3 d_i2 d_i1 d_i0 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_mute d_fast d_loen d_cmpen d_diven d_ready d_on]
+ [b_i5 i4 i3 i2 b_i1 i0 b_q5 q4 q3 q2 b_q1 q0 b_mute fast loen cmpen b_diven ready b_on] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* hold the preset's high outputs at the operating point
* d_cosim drives its outputs only from 1 ns on, so each output that the preset sets high gets a
* source in series that carries its level at the operating point and steps to zero as the bridge
* takes over. Without it the receiver would power up at the start of the run and the first
* strobe would fall within its start-up. DIVEN is held high too, so cal_div counts on from the
* preset count below.
vhold_i5 i5 b_i5 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold_i1 i1 b_i1 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold_q5 q5 b_q5 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold_q1 q1 b_q1 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold_mute mute b_mute pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold_on on b_on pwl(0 {vdd} 1n {vdd} 1.05n 0)
vhold_diven diven b_diven pwl(0 {vdd} 1n {vdd} 1.05n 0)

* preset cal_div 16 LO periods before the first CALCLK edge of the two steps
* From reset the ripple count needs 64 LO periods (74 ns) to the first rising CALCLK edge, which
* only waits out a strobe that decides within 5 ns. .ic sets the count to 48 (QB5 and QB6 low),
* with each stage's X and Y as its clock level leaves them: LOI starts low, so CK0 is high. CALCLK
* is then low at time zero and the logic sees no false edge. The second step still gets a whole
* CALCLK period counted on the transistors.
.ic v(xdut.xcaldiv.qb1)={vdd} v(xdut.xcaldiv.x1.y)=0 v(xdut.xcaldiv.x1.x)=0
.ic v(xdut.xcaldiv.qb2)={vdd} v(xdut.xcaldiv.x2.y)=0 v(xdut.xcaldiv.x2.x)=0
.ic v(xdut.xcaldiv.qb3)={vdd} v(xdut.xcaldiv.x3.y)=0 v(xdut.xcaldiv.x3.x)=0
.ic v(xdut.xcaldiv.qb4)={vdd} v(xdut.xcaldiv.x4.y)=0 v(xdut.xcaldiv.x4.x)=0
.ic v(xdut.xcaldiv.qb5)=0 v(xdut.xcaldiv.x5.y)={vdd} v(xdut.xcaldiv.x5.x)=0
.ic v(xdut.xcaldiv.qb6)=0 v(xdut.xcaldiv.x6.y)={vdd} v(xdut.xcaldiv.x6.x)={vdd}
.ic v(xdut.xcaldiv.qb7)={vdd} v(xdut.xcaldiv.x7.y)={vdd} v(xdut.xcaldiv.x7.x)=0

* the divide-by-2 starts in the state that EN's reset leaves it
* Its two latch pairs swap each period, so the symmetric solution (S1 = S1B) is also an operating
* point, and at slow the solver finds it: LOI then never toggles. EN low sets S1 low and S1B high.
* A nodeset is only a starting guess, and at slow the solver still reached the symmetric point, so
* .ic holds the state through the operating point and releases it at time zero.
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
* Keep the truncation-error tolerance at its default of 7, as in the benches without logic.
* ngspice lowers trtol to 1 for the whole circuit once any XSPICE device is present, which shortened
* the receiver's steps for the sake of the bridges and made the run 1.7 times as long.
set xtrtol=7
save vs bbip bbin bbqp bbqn calclk cmpi cmpq ready i5 i4 i3 i2 i1 i0 q5 q4 q3 q2 q1 q0
* Stop 7 ns after the gain window: READY near 168 ns, 50 ns to settle and 190 ns of window
tran 50p 415n
wrdata chip.txt v(calclk) v(cmpi) v(cmpq) v(ready) v(i5) v(i4) v(i3) v(i2) v(i1) v(i0) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(vs) v(bbip) v(bbin) v(bbqp) v(bbqn)
.endc
.end
