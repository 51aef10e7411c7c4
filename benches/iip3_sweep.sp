Vitra out-of-band IIP3 at one blocker level, tones at fLO+12 and fLO+22 MHz, fLO 433 MHz
.include $ROOT/spice/rx_frontend.spice
.param flo=433e6

* two blockers at the swept level and a -60 dBm in-band reference tone at fLO+4 MHz
.param level={blocker_dbm}
.param emf1={2*sqrt(0.1*pwr(10, level/10))} offset1=12e6
.param emf2={2*sqrt(0.1*pwr(10, level/10))} offset2=22e6
.param emf3=0.632m offset3=4e6
.include $ROOT/benches/rx_body.sp

.control
set num_threads=1
save bbip bbin bbqp bbqn
tran 20p 600n
wrdata iip3.txt v(bbip) v(bbin) v(bbqp) v(bbqn)
.endc
.end
