Vitra start-up from enable, source DC-coupled, fLO 433 MHz
.include $ROOT/spice/rx_frontend.spice
.param flo=433e6 divide=64 settle=1
.param rbypass=1m
.include $ROOT/benches/startup_body.sp

.control
set num_threads=1
save on mute xfront.vbn xfront.xbias.vr bbip bbin bbqp bbqn
* Stop about 195 ns after READY: 40 ns for its step to settle, then three 50 ns windows, long
* enough to average the LO ripple out of the final value's extrapolation
tran 100p 1610n
wrdata startup.txt v(on) v(mute) v(xfront.vbn) v(xfront.xbias.vr) (v(bbip)+v(bbin))/2 (v(bbqp)+v(bbqn))/2
.endc
.end
