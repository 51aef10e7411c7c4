Vitra feedback loops by step response, LO held
.param lo1=0 lo2=0 lo3=0 lo4=0 pre=0 mute=0 dstep=0 tstep=1

.include $ROOT/benches/frozen_body.sp

* small current steps: Gm loop at RFIN, buffer differential and common-mode loops at SUM
irfin 0 vp pulse(0 20u 20n 100p 100p 1 2)
idmp 0 sumip pulse(0 0.5u 220n 100p 100p 1 2)
idmn sumin 0 pulse(0 0.5u 220n 100p 100p 1 2)
icmp 0 sumqp pulse(0 0.5u 420n 100p 100p 1 2)
icmn 0 sumqn pulse(0 0.5u 420n 100p 100p 1 2)

.control
set num_threads=1
save vp bbip bbin bbqp bbqn

* all paths off
tran 20p 520n 0 100p
wrdata loops_off.txt v(vp) v(bbip)-v(bbin) (v(bbqp)+v(bbqn))/2

* path 1 frozen on
alterparam lo1=1
reset
tran 20p 520n 0 100p
wrdata loops_on.txt v(vp) v(bbip)-v(bbin) (v(bbqp)+v(bbqn))/2

* all paths off, mute switch closed and PRE high, as in a strobe half period
alterparam lo1=0
alterparam mute=1
alterparam pre=1
reset
tran 20p 520n 0 100p
wrdata loops_pre.txt v(vp) v(bbip)-v(bbin) (v(bbqp)+v(bbqn))/2
.endc
.end
