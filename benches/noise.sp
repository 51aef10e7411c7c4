Vitra noise figure estimate with the switches frozen per phase
.param lo1=0 lo2=0 lo3=0 lo4=0 mute=0 dstep=0 tstep=1
.include $ROOT/benches/frozen_body.sp

.control
set num_threads=1

* I channel with path 1 and path 3 frozen on, Q channel with paths 2 and 4
alterparam lo1=1
reset
noise v(bbip,bbin) vsource lin 1 4meg 4meg
wrdata noise_phase1.txt inoise_spectrum
alterparam lo1=0
alterparam lo3=1
reset
noise v(bbip,bbin) vsource lin 1 4meg 4meg
wrdata noise_phase3.txt inoise_spectrum
alterparam lo3=0
alterparam lo2=1
reset
noise v(bbqp,bbqn) vsource lin 1 4meg 4meg
wrdata noise_phase2.txt inoise_spectrum
alterparam lo2=0
alterparam lo4=1
reset
noise v(bbqp,bbqn) vsource lin 1 4meg 4meg
wrdata noise_phase4.txt inoise_spectrum
.endc
.end
