Vitra DAC step at the buffer output, LO held and inputs muted as in the search
.param lo1=0 lo2=0 lo3=0 lo4=0 mute=1 dstep=1 tstep=300n
.include $ROOT/benches/frozen_body.sp

.control
set num_threads=1
save bbip bbin
tran 100p 2.3u
let output = v(bbip) - v(bbin)

* I code from 32 to 33 at 300 ns, strobe 74 ns later, settled after 2 us
meas tran before avg output from=250n to=299n
meas tran strobe find output at=374n
meas tran settled avg output from=2.2u to=2.3u
let strobe_mv = 1e3*(strobe - before)
let settled_mv = 1e3*(settled - before)
let settled_over_strobe = settled_mv/strobe_mv
print strobe_mv settled_mv settled_over_strobe
.endc
.end
