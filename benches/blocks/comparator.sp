Comparator slice threshold, trim range and tap kick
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

vvsen vsen 0 {vdd}

* taps k-1, k, k+1 through the ladder's mid-scale Thevenin resistance
vtdn tdn0 0 0.5625
vtk tk0 0 0.6
vtup tup0 0 0.6375

* Each slice holds its test level after a first cycle 50 mV above or below the tap. The
* threshold is the mean of the two bisections, which straddle it by the latch's unresolved
* window, and the other slices are compared with the same first cycle.
* high
vhighb0 highb0 0 0
vhighbn0 highbn0 0 {vdd}
vhighb1 highb1 0 0
vhighbn1 highbn1 0 {vdd}
vhighb2 highb2 0 0
vhighbn2 highbn2 0 {vdd}
vhighb3 highb3 0 0
vhighbn3 highbn3 0 {vdd}
vhighb4 highb4 0 {vdd}
vhighbn4 highbn4 0 0
vhighb5 highb5 0 0
vhighbn5 highbn5 0 {vdd}
vhightest hightest 0 0.6
vhighprime highin hightest pwl(0 50m 2.9n 50m 3n 0)
rhighin highin highvs 100
chighvs highvs 0 0.6p
rhightk tk0 hightk 300
rhightdn tdn0 hightdn 300
rhightup tup0 hightup 300
xhigh highvs hightk hightdn hightup highb0 highb1 highb2 highb3 highb4 highb5 highbn0 highbn1 highbn2 highbn3 highbn4 highbn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat chigh vsupply 0 slice
cchigh chigh 0 3f

* low
vlowb0 lowb0 0 0
vlowbn0 lowbn0 0 {vdd}
vlowb1 lowb1 0 0
vlowbn1 lowbn1 0 {vdd}
vlowb2 lowb2 0 0
vlowbn2 lowbn2 0 {vdd}
vlowb3 lowb3 0 0
vlowbn3 lowbn3 0 {vdd}
vlowb4 lowb4 0 {vdd}
vlowbn4 lowbn4 0 0
vlowb5 lowb5 0 0
vlowbn5 lowbn5 0 {vdd}
vlowtest lowtest 0 0.6
vlowprime lowin lowtest pwl(0 -50m 2.9n -50m 3n 0)
rlowin lowin lowvs 100
clowvs lowvs 0 0.6p
rlowtk tk0 lowtk 300
rlowtdn tdn0 lowtdn 300
rlowtup tup0 lowtup 300
xlow lowvs lowtk lowtdn lowtup lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowbn0 lowbn1 lowbn2 lowbn3 lowbn4 lowbn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat clow vsupply 0 slice
cclow clow 0 3f

* the tap kicked at the start of PH2 in the test cycle, as the ladder does
* kick
vkickb0 kickb0 0 0
vkickbn0 kickbn0 0 {vdd}
vkickb1 kickb1 0 0
vkickbn1 kickbn1 0 {vdd}
vkickb2 kickb2 0 0
vkickbn2 kickbn2 0 {vdd}
vkickb3 kickb3 0 0
vkickbn3 kickbn3 0 {vdd}
vkickb4 kickb4 0 {vdd}
vkickbn4 kickbn4 0 0
vkickb5 kickb5 0 0
vkickbn5 kickbn5 0 {vdd}
vkicktest kicktest 0 0.6
vkickprime kickin kicktest pwl(0 50m 2.9n 50m 3n 0)
rkickin kickin kickvs 100
ckickvs kickvs 0 0.6p
vkickkick kicktk0 tk0 exp(0 17m 6.5n 10p 6.52n 0.45n)
rkicktk kicktk0 kicktk 300
rkicktdn tdn0 kicktdn 300
rkicktup tup0 kicktup 300
xkick kickvs kicktk kicktdn kicktup kickb0 kickb1 kickb2 kickb3 kickb4 kickb5 kickbn0 kickbn1 kickbn2 kickbn3 kickbn4 kickbn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat ckick vsupply 0 slice
cckick ckick 0 3f

* trim codes 00000 and 11111, h clear
* zero
vzerob0 zerob0 0 0
vzerobn0 zerobn0 0 {vdd}
vzerob1 zerob1 0 0
vzerobn1 zerobn1 0 {vdd}
vzerob2 zerob2 0 0
vzerobn2 zerobn2 0 {vdd}
vzerob3 zerob3 0 0
vzerobn3 zerobn3 0 {vdd}
vzerob4 zerob4 0 0
vzerobn4 zerobn4 0 {vdd}
vzerob5 zerob5 0 0
vzerobn5 zerobn5 0 {vdd}
vzerotest zerotest 0 0.6
vzeroprime zeroin zerotest pwl(0 50m 2.9n 50m 3n 0)
rzeroin zeroin zerovs 100
czerovs zerovs 0 0.6p
rzerotk tk0 zerotk 300
rzerotdn tdn0 zerotdn 300
rzerotup tup0 zerotup 300
xzero zerovs zerotk zerotdn zerotup zerob0 zerob1 zerob2 zerob3 zerob4 zerob5 zerobn0 zerobn1 zerobn2 zerobn3 zerobn4 zerobn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat czero vsupply 0 slice
cczero czero 0 3f

* full
vfullb0 fullb0 0 {vdd}
vfullbn0 fullbn0 0 0
vfullb1 fullb1 0 {vdd}
vfullbn1 fullbn1 0 0
vfullb2 fullb2 0 {vdd}
vfullbn2 fullbn2 0 0
vfullb3 fullb3 0 {vdd}
vfullbn3 fullbn3 0 0
vfullb4 fullb4 0 {vdd}
vfullbn4 fullbn4 0 0
vfullb5 fullb5 0 0
vfullbn5 fullbn5 0 {vdd}
vfulltest fulltest 0 0.6
vfullprime fullin fulltest pwl(0 50m 2.9n 50m 3n 0)
rfullin fullin fullvs 100
cfullvs fullvs 0 0.6p
rfulltk tk0 fulltk 300
rfulltdn tdn0 fulltdn 300
rfulltup tup0 fulltup 300
xfull fullvs fulltk fulltdn fulltup fullb0 fullb1 fullb2 fullb3 fullb4 fullb5 fullbn0 fullbn1 fullbn2 fullbn3 fullbn4 fullbn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat cfull vsupply 0 slice
ccfull cfull 0 3f

.save v(chigh) v(clow) v(ckick) v(czero) v(cfull) v(kicktk0) v(vsupply)

.control
option klu
tran 5p 1n
let supply = -1
meas tran supply find v(vsupply) at=0.5n
set first_plot = $curplot
setplot const
let half = 0.5 * {$first_plot}.supply
let failures = 0

* bisect each slice's test level over 12 steps within 100 mV of the tap
let low = unitvec(5) * 0.5
let high = unitvec(5) * 0.7
let step = 0
while step < 12
  let level = (low + high) / 2
  let l0 = level[0]
  let l1 = level[1]
  let l2 = level[2]
  let l3 = level[3]
  let l4 = level[4]
  alter vhightest dc = $&l0
  alter vlowtest dc = $&l1
  alter vkicktest dc = $&l2
  alter vzerotest dc = $&l3
  alter vfulltest dc = $&l4
  tran 5p 8.75n
  let d0 = -1
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  let residue = -1
  meas tran d0 find v(chigh) at=8.7n
  meas tran d1 find v(clow) at=8.7n
  meas tran d2 find v(ckick) at=8.7n
  meas tran d3 find v(czero) at=8.7n
  meas tran d4 find v(cfull) at=8.7n
  meas tran residue find v(kicktk0) at=7.8n
  set run_plot = $curplot
  setplot const
  let decide = vector(5)
  let decide[0] = {$run_plot}.d0
  let decide[1] = {$run_plot}.d1
  let decide[2] = {$run_plot}.d2
  let decide[3] = {$run_plot}.d3
  let decide[4] = {$run_plot}.d4
  let kick_residue_mv = ({$run_plot}.residue - 0.6) * 1e3
  if vecmin(decide) < -0.5
    echo error: missed decision
    let failures = failures + 1
  end
  let index = 0
  while index < 5
    if decide[index] > half
      let high[index] = level[index]
    else
      let low[index] = level[index]
    end
    let index = index + 1
  end
  destroy $run_plot
  let step = step + 1
end
let found = (low + high) / 2
print found
if vecmax(high) > 0.6999 | vecmin(low) < 0.5001
  echo error: a threshold lies outside the search window
  let failures = failures + 1
end
if failures > 0
  quit 1
end

* figures, all in mV against the tap
let threshold = (found[0] + found[1]) / 2
let threshold_mv = (threshold - 0.6) * 1e3
let window_mv = (found[1] - found[0]) * 1e3
let trim_step_mv = (found[4] - found[3]) / 31 * 1e3
let trim_range_mv = (found[4] - found[3]) / 2 * 1e3
let injection_mv = threshold_mv - trim_step_mv / 2
let kick_shift_mv = (found[2] - found[0]) * 1e3
print threshold_mv window_mv trim_step_mv trim_range_mv kick_residue_mv
print injection_mv
print kick_shift_mv
.endc

.end
