Vitra out-of-band IIP3, -30 dBm tones at fLO+12 and fLO+22 MHz, fLO 433 MHz
.include $ROOT/spice/rx_frontend.spice
.param flo=433e6

* two blockers and a -60 dBm in-band reference tone at fLO+4 MHz
.param emf1=20m offset1=12e6 emf2=20m offset2=22e6 emf3=0.632m offset3=4e6
.include $ROOT/benches/rx_body.sp

.control
set num_threads=1
save bbip bbin bbqp bbqn
tran 20p 600n
wrdata iip3.txt v(bbip) v(bbin) v(bbqp) v(bbqn)
.endc
.end
