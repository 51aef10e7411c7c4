comparator offset by trim search
* inputs at VDD/2 through the buffer's output resistance and load
.param vos=0
.csparam middle={vdd/2}
vdd vdd 0 {vdd}
vp ps 0 {vdd/2 + vos*0.5e-3}
vn ns 0 {vdd/2 - vos*0.5e-3}
rp ps inp 1k
rn ns inn 1k
cp inp 0 0.5p
cn inn 0 0.5p
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 20n 40n)
xcmp vdd 0 inp inn clk out strongarm
cl out 0 10f
.options method=gear reltol=1e-4
.control
set num_threads=1
* binary search over +-16 mV, OUT high means the trial is above the offset
let low = -16
let high = 16
let step = 0
while step < 11
  let trial = (low + high)/2
  let vp_level = middle + trial*0.5e-3
  let vn_level = middle - trial*0.5e-3
  alter vp dc = $&vp_level
  alter vn dc = $&vn_level
  tran 20p 14n
  let decision = v(out)[length(v(out)) - 1]
  let vsupply = v(vdd)[0]
  if decision > vsupply/2
    let high = trial
  else
    let low = trial
  end
  destroy $curplot
  let step = step + 1
end
let offset = (low + high)/2
echo "offset_mv = $&offset"
.endc
.end
