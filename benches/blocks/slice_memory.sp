Comparator slice settling and decision memory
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

* input sequence over the range, a new level in each PH2
vseq seq0 0 pwl(0 0.6 2.9n 0.6 3n 0.3 6.9n 0.3 7n 0.9 10.9n 0.9 11n 0.45 14.9n 0.45 15n 0.75
+ 18.9n 0.75 19n 0.6 22.9n 0.6 23n 0.9 26.9n 0.9 27n 0.3)
xspread vss tks tdns tups b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat cs vsupply 0 slice
rins seq0 vss 100
cvss vss 0 0.6p
rtks tk0 tks 300
rtdns tdn0 tdns 300
rtups tup0 tups 300
ccs cs 0 3f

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

.save v(xspread.fg) v(xspread.out1) v(ph1e) v(vsupply) v(ch) v(cl) v(cs) v(vss)

.control
option klu

* Run the input sequence and read the FG as PH1E starts to fall. The access switch is open
* by 0.9 VDD, and the plate switch has not yet moved.
tran 5p 30.5n
set sequence_plot = $curplot
let supply = -1
meas tran supply find v(vsupply) at=1n
setplot const
let half = 0.5 * {$sequence_plot}.supply
let opening = 0.9 * {$sequence_plot}.supply
let failures = 0
let samples = vector(7)
let index = 0
while index < 7
  let edge = index + 2
  setplot $sequence_plot
  let fg_at = -1
  meas tran fg_at find v(xspread.fg) when v(ph1e)=$&const.opening fall=$&const.edge
  setplot const
  let fg_at = {$sequence_plot}.fg_at
  let samples[index] = fg_at
  if fg_at < 0
    echo error: missed sample $&edge
    let failures = failures + 1
  end
  let index = index + 1
end
print samples
let fg_spread_mv = (vecmax(samples) - vecmin(samples)) * 1e3

* Bisect the held test level over 12 steps within 60 mV of the tap. Each run has a first
* cycle 50 mV above or below the tap, then the test cycle.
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
  let prime_high = -1
  let prime_low = -1
  let decide_high = -1
  let decide_low = -1
  meas tran prime_high find v(ch) at=4.7n
  meas tran prime_low find v(cl) at=4.7n
  meas tran decide_high find v(ch) at=8.7n
  meas tran decide_low find v(cl) at=8.7n
  set run_plot = $curplot
  setplot const
  let prime_high = {$run_plot}.prime_high
  let prime_low = {$run_plot}.prime_low
  let decide_high = {$run_plot}.decide_high
  let decide_low = {$run_plot}.decide_low
  if prime_high < half
    echo error: the first cycle did not decide high
    let failures = failures + 1
  end
  if prime_low > half | prime_low < -0.5
    echo error: the first cycle did not decide low
    let failures = failures + 1
  end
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
let threshold_after_high = (low_high + high_high) / 2
let threshold_after_low = (low_low + high_low) / 2
if high_high > 0.6599 | low_high < 0.5401 | high_low > 0.6599 | low_low < 0.5401
  echo error: a threshold lies outside the search window
  let failures = failures + 1
end
if failures > 0
  quit 1
end
let memory_mv = abs(threshold_after_high - threshold_after_low) * 1e3
let threshold_high_mv = (threshold_after_high - 0.6) * 1e3
let threshold_low_mv = (threshold_after_low - 0.6) * 1e3
print threshold_high_mv threshold_low_mv
print fg_spread_mv
print memory_mv
.endc

.end
