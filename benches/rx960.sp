Vitra receive path, -50 dBm tones at +4 and +50 MHz, fLO 960 MHz
.include $ROOT/spice/rx_frontend.spice
.param flo=960e6
.param emf1=2m offset1=4e6 emf2=2m offset2=50e6 emf3=0 offset3=1e6
.include $ROOT/benches/rx_body.sp

.control
set num_threads=1
save vs vp bbip bbin bbqp bbqn xfront.lo1 xfront.lo2 xfront.lo3 xfront.lo4 vdd#branch
tran 100p 255n

* supply current over the window
meas tran idd avg vdd#branch from=60n to=250n
let idd_ma = -idd*1e3
print idd_ma

* waveforms for the gain, rejection, S11 and LO figures
wrdata rx.txt v(vs) v(vp) v(bbip) v(bbin) v(bbqp) v(bbqn)
wrdata lo.txt v(xfront.lo1) v(xfront.lo2) v(xfront.lo3) v(xfront.lo4)
.endc
.end
