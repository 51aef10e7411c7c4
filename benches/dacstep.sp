Vitra DAC step at the buffer output, LO held, mute switch closed as in the search and open as after it
.param lo1=0 lo2=0 lo3=0 lo4=0 pre=0 mute=1 dstep=1 tstep=300n
.include $ROOT/benches/frozen_body.sp

.control
set num_threads=1
save bbip bbin

* I code from 32 to 33 at 300 ns, strobe 74 ns later, settled after 2 us
* Each figure is echoed right after its measures, because reset clears them.

* mute switch closed, as the search sees it
tran 1n 2.3u
let output = v(bbip) - v(bbin)
meas tran closed_before avg output from=250n to=299n
meas tran closed_strobe find output at=374n
meas tran closed_settled avg output from=2.2u to=2.3u
let strobe_closed_mv = 1e3*(closed_strobe - closed_before)
let step_closed_mv = 1e3*(closed_settled - closed_before)
let settled_over_strobe = step_closed_mv/strobe_closed_mv
echo "strobe_closed_mv = $&strobe_closed_mv"
echo "step_closed_mv = $&step_closed_mv"
echo "settled_over_strobe = $&settled_over_strobe"
set closed = $&step_closed_mv
set closed_level = $&closed_before

* mute switch open, as after READY
alterparam mute=0
reset
tran 1n 2.3u
let output = v(bbip) - v(bbin)
meas tran open_before avg output from=250n to=299n
meas tran open_settled avg output from=2.2u to=2.3u
let step_open_mv = 1e3*(open_settled - open_before)
let open_over_closed = step_open_mv/$closed
echo "step_open_mv = $&step_open_mv"
echo "open_over_closed = $&open_over_closed"

* release shift at code 32, the half unit alone if the offset is the same in both states
let half_unit_mv = 1e3*(open_before - $closed_level)
echo "half_unit_mv = $&half_unit_mv"
.endc
.end
