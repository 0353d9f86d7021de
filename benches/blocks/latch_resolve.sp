Latch resolution near the threshold
.include "../../cells/slice.sp"

vsupply vsupply 0 {vdd}

* phases through 20 ohm, the converter's timing shifted 0.25 ns earlier to start in reset
vph1e ph1e0 0 pulse({vdd} 0 2.35n 40p 40p 1.61n 4n)
vph1eb ph1eb0 0 pulse(0 {vdd} 2.35n 40p 40p 1.61n 4n)
vph1 ph10 0 pulse({vdd} 0 2.40n 40p 40p 1.56n 4n)
vph1b ph1b0 0 pulse(0 {vdd} 2.40n 40p 40p 1.56n 4n)
vph2 ph20 0 pulse(0 {vdd} 2.50n 40p 40p 1.33n 4n)
vph2b ph2b0 0 pulse({vdd} 0 2.50n 40p 40p 1.33n 4n)
vph2l ph2l0 0 pulse(0 {vdd} 3.30n 40p 40p 0.53n 4n)
vph2lb ph2lb0 0 pulse({vdd} 0 3.30n 40p 40p 0.53n 4n)
vlat lat0 0 pulse(0 {vdd} 3.80n 40p 40p 0.96n 4n)
r1 ph1e0 ph1e 20
r2 ph1eb0 ph1eb 20
r3 ph10 ph1 20
r4 ph1b0 ph1b 20
r5 ph20 ph2 20
r6 ph2b0 ph2b 20
r7 ph2l0 ph2l 20
r8 ph2lb0 ph2lb 20
r9 lat0 lat 20

* trim code 10000, h clear
vb4 b4 0 {vdd}
vbn4 bn4 0 0
vb0 b0 0 0
vbn0 bn0 0 {vdd}
vb1 b1 0 0
vbn1 bn1 0 {vdd}
vb2 b2 0 0
vbn2 bn2 0 {vdd}
vb3 b3 0 0
vbn3 bn3 0 {vdd}
vb5 b5 0 0
vbn5 bn5 0 {vdd}
vvsen vsen 0 {vdd}

* taps k-1, k, k+1 through the ladder's mid-scale Thevenin resistance
vtdn tdn0 0 0.5625
vtk tk0 0 0.6
vtup tup0 0 0.6375

* held test level after a first cycle that decides high, and one that decides low
vtesthigh testhigh 0 0.6
vprimehigh inhigh testhigh pwl(0 50m 2.9n 50m 3n 0)
xhigh vsh tkh tdnh tuph b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat ch vsupply 0 slice
rinh inhigh vsh 100
cvsh vsh 0 0.6p
rtkh tk0 tkh 300
rtdnh tdn0 tdnh 300
rtuph tup0 tuph 300
cch ch 0 3f

vtestlow testlow 0 0.6
vprimelow inlow testlow pwl(0 -50m 2.9n -50m 3n 0)
xlow vsl tkl tdnl tupl b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat cl vsupply 0 slice
rinl inlow vsl 100
cvsl vsl 0 0.6p
rtkl tk0 tkl 300
rtdnl tdn0 tdnl 300
rtupl tup0 tupl 300
ccl cl 0 3f

.save v(ch) v(cl) v(lat) v(vsupply)

.control
option klu
tran 5p 1n
let supply = -1
meas tran supply find v(vsupply) at=0.5n
set first_plot = $curplot
setplot const
let half = 0.5 * {$first_plot}.supply
let low_limit = 0.2 * {$first_plot}.supply
let high_limit = 0.8 * {$first_plot}.supply
let failures = 0

* Bisect the held test level over 12 steps within 60 mV of the tap, after a first cycle on
* either side. The two results straddle the threshold by the latch's unresolved window.
let low_high = 0.54
let high_high = 0.66
let low_low = 0.54
let high_low = 0.66
let step = 0
while step < 12
  let level_high = (low_high + high_high) / 2
  let level_low = (low_low + high_low) / 2
  alter vtesthigh dc = $&level_high
  alter vtestlow dc = $&level_low
  tran 5p 8.75n
  let decide_high = -1
  let decide_low = -1
  meas tran decide_high find v(ch) at=8.7n
  meas tran decide_low find v(cl) at=8.7n
  set run_plot = $curplot
  setplot const
  let decide_high = {$run_plot}.decide_high
  let decide_low = {$run_plot}.decide_low
  if decide_high < -0.5 | decide_low < -0.5
    echo error: missed decision
    let failures = failures + 1
  end
  if decide_high > half
    let high_high = level_high
  else
    let low_high = level_high
  end
  if decide_low > half
    let high_low = level_low
  else
    let low_low = level_low
  end
  destroy $run_plot
  let step = step + 1
end
let threshold = (low_high + high_high + low_low + high_low) / 4
let window_mv = abs(low_high + high_high - low_low - high_low) / 2 * 1e3
let threshold_mv = (threshold - 0.6) * 1e3
print threshold_mv window_mv

* test 1 mV above the threshold after a low decision, and 1 mV below after a high one
let above = threshold + 1e-3
let below = threshold - 1e-3
alter vtestlow dc = $&above
alter vtesthigh dc = $&below
tran 5p 9.2n
let rise_at = -1
let fall_at = -1
let lat_at = -1
let rise_min = -1
let fall_max = -1
meas tran lat_at when v(lat)=$&const.half rise=2
meas tran rise_at when v(cl)=$&const.high_limit rise=1 from=7.7n
meas tran fall_at when v(ch)=$&const.low_limit fall=1 from=7.7n
meas tran rise_min min v(cl) from=8.3n to=9.2n
meas tran fall_max max v(ch) from=8.3n to=9.2n
set test_plot = $curplot
setplot const
let lat_at = {$test_plot}.lat_at
let rise_ns = ({$test_plot}.rise_at - lat_at) * 1e9
let fall_ns = ({$test_plot}.fall_at - lat_at) * 1e9
let rise_min = {$test_plot}.rise_min
let fall_max = {$test_plot}.fall_max
if lat_at < 7e-9 | rise_ns < 0 | fall_ns < 0
  echo error: the latch output did not cross its limit
  let failures = failures + 1
end
if rise_min < high_limit | fall_max > low_limit
  echo error: runt on C after the first 0.5 ns of LAT
  let failures = failures + 1
end
print rise_ns fall_ns rise_min fall_max
if failures > 0
  quit 1
end
let resolve_ns = max(rise_ns, fall_ns)
print threshold_mv window_mv rise_ns fall_ns rise_min fall_max
print resolve_ns
.endc

.end
