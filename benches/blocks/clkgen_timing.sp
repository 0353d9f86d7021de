clkgen timing, power and reset with the loads of 15 slices at the far end of the column

* Column wire of one phase, 450 um of Metal2 in five sections, three slices on each
.subckt column NEAR FAR slice=17f
r1 NEAR n1 13.5
c1 n1 0 9f
cs1 n1 0 {3*slice}
r2 n1 n2 13.5
c2 n2 0 9f
cs2 n2 0 {3*slice}
r3 n2 n3 13.5
c3 n3 0 9f
cs3 n3 0 {3*slice}
r4 n3 n4 13.5
c4 n4 0 9f
cs4 n4 0 {3*slice}
r5 n4 FAR 13.5
c5 FAR 0 9f
cs5 FAR 0 {3*slice}
.ends column

vsup vsupply 0 {vdd}

* 250 MHz clock through 50 ohm, first rise at 1 ns
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clk_src clk 50

* Reset through 1 kohm with 100 ps edges: power-up release, then seven assertions after LAT,
* each released at a different point of the clock (0.3, 1.2, 1.95, 2.45, 2.7, 3.5, 3.95 ns
* after a rising edge)
vrst rst_src 0 pwl(0 0 7.25n 0 7.35n {vdd}
+ 30.475n {vdd} 30.575n 0 38.275n 0 38.375n {vdd}
+ 50.475n {vdd} 50.575n 0 59.175n 0 59.275n {vdd}
+ 70.475n {vdd} 70.575n 0 79.925n 0 80.025n {vdd}
+ 90.475n {vdd} 90.575n 0 100.425n 0 100.525n {vdd}
+ 110.475n {vdd} 110.575n 0 120.675n 0 120.775n {vdd}
+ 130.475n {vdd} 130.575n 0 141.475n 0 141.575n {vdd}
+ 150.475n {vdd} 150.575n 0 161.925n 0 162.025n {vdd})
rrst rst_src rst_n 1k

xclk clk rst_n ph1e ph1eb ph1 ph1b ph2 ph2b ph2l ph2lb lat vsupply 0 clkgen

* Sampler gates on the near end
csph1 ph1 0 30f
csph1b ph1b 0 30f
csph2 ph2 0 30f
csph2b ph2b 0 30f

* Slice gates along the column
xcph1e ph1e ph1e_far column slice=20f
xcph1eb ph1eb ph1eb_far column slice=20f
xcph1 ph1 ph1_far column slice=17f
xcph1b ph1b ph1b_far column slice=17f
xcph2 ph2 ph2_far column slice=17f
xcph2b ph2b ph2b_far column slice=17f
xcph2l ph2l ph2l_far column slice=8f
xcph2lb ph2lb ph2lb_far column slice=8f
xclat lat lat_far column slice=8f

.option klu

.control
save clk rst_n vsupply vsup#branch vclk#branch ph1e_far ph1eb_far ph1_far ph1b_far ph2_far ph2b_far ph2l_far ph2lb_far lat_far
echo clkgen_timing: power-up reset, then five cycles, measured in the fifth
tran 1p 23n

* Set thresholds from the supply
meas tran supply find v(vsupply) at=1n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
let failures = 0

* Preset every event so that a missed one shows
foreach name t_clk_rise t_clk_fall t_lat_rise t_lat_fall t_lat_next t_ph1e_rise t_ph1e_fall t_ph1eb_rise t_ph1eb_fall t_ph1_rise t_ph1_fall t_ph1b_rise t_ph1b_fall t_ph2_rise t_ph2_fall t_ph2b_rise t_ph2b_fall t_ph2l_rise t_ph2l_fall t_ph2lb_rise t_ph2lb_fall t_ph2_next_fall
  let $name = -1
end

* Find mid-swing crossings of the cycle whose clock rises at 17 ns
meas tran t_clk_rise when v(clk)=$&half rise=1 td=16.5n
meas tran t_clk_fall when v(clk)=$&half fall=1 td=16.5n
meas tran t_lat_rise when v(lat_far)=$&half rise=1 td=16.5n
meas tran t_lat_fall when v(lat_far)=$&half fall=1 td=16.5n
meas tran t_lat_next when v(lat_far)=$&half rise=1 td=20.5n
meas tran t_ph2_fall when v(ph2_far)=$&half fall=1 td=16.5n
meas tran t_ph2b_rise when v(ph2b_far)=$&half rise=1 td=16.5n
meas tran t_ph1e_rise when v(ph1e_far)=$&half rise=1 td=16.5n
meas tran t_ph1eb_fall when v(ph1eb_far)=$&half fall=1 td=16.5n
meas tran t_ph1_rise when v(ph1_far)=$&half rise=1 td=16.5n
meas tran t_ph1b_fall when v(ph1b_far)=$&half fall=1 td=16.5n
meas tran t_ph1e_fall when v(ph1e_far)=$&half fall=1 td=18.5n
meas tran t_ph1eb_rise when v(ph1eb_far)=$&half rise=1 td=18.5n
meas tran t_ph1_fall when v(ph1_far)=$&half fall=1 td=18.5n
meas tran t_ph1b_rise when v(ph1b_far)=$&half rise=1 td=18.5n
meas tran t_ph2_rise when v(ph2_far)=$&half rise=1 td=18.5n
meas tran t_ph2b_fall when v(ph2b_far)=$&half fall=1 td=18.5n
meas tran t_ph2l_rise when v(ph2l_far)=$&half rise=1 td=18.5n
meas tran t_ph2lb_fall when v(ph2lb_far)=$&half fall=1 td=18.5n
meas tran t_ph2l_fall when v(ph2l_far)=$&half fall=1 td=20.5n
meas tran t_ph2lb_rise when v(ph2lb_far)=$&half rise=1 td=20.5n
meas tran t_ph2_next_fall when v(ph2_far)=$&half fall=1 td=20.5n

* Measure 10-90% edges at the far end, one of each after 17.6 ns
foreach name lat ph1e ph1eb ph1 ph1b ph2 ph2b ph2l ph2lb
  let edge_rise_$name = -1
  let edge_fall_$name = -1
  meas tran edge_rise_$name trig v({$name}_far) val=$&low rise=1 td=17.6n targ v({$name}_far) val=$&high rise=1 td=17.6n
  meas tran edge_fall_$name trig v({$name}_far) val=$&high fall=1 td=17.6n targ v({$name}_far) val=$&low fall=1 td=17.6n
end

* Average the supply and clock input currents over the cycle
let supply_current = 0
let clock_current = 0
meas tran supply_current avg i(vsup) from=17.025n to=21.025n
meas tran clock_current avg i(vclk) from=17.025n to=21.025n

* Check that every event was found
foreach name t_clk_rise t_clk_fall t_lat_rise t_lat_fall t_lat_next t_ph1e_rise t_ph1e_fall t_ph1eb_rise t_ph1eb_fall t_ph1_rise t_ph1_fall t_ph1b_rise t_ph1b_fall t_ph2_rise t_ph2_fall t_ph2b_rise t_ph2b_fall t_ph2l_rise t_ph2l_fall t_ph2lb_rise t_ph2lb_fall t_ph2_next_fall
  let value = $name
  if value < 0
    echo error: missed event $name
    let failures = failures + 1
  end
end
foreach name lat ph1e ph1eb ph1 ph1b ph2 ph2b ph2l ph2lb
  let value_rise = edge_rise_$name
  let value_fall = edge_fall_$name
  if value_rise < 0
    echo error: missed rising edge of $name
    let failures = failures + 1
  end
  if value_fall < 0
    echo error: missed falling edge of $name
    let failures = failures + 1
  end
end
if supply_current > -1e-6
  echo error: missed the supply current
  let failures = failures + 1
end

* Phase lengths and the sample instant
let ph1_ns = (t_ph1e_fall - t_ph1_rise) * 1e9
let ph2_ns = (t_lat_next - t_ph2_rise) * 1e9
let lat_ns = (t_lat_fall - t_lat_rise) * 1e9
let lat_delay_ns = (t_lat_rise - t_clk_rise) * 1e9
let ph2_hold_ns = (t_ph2_fall - t_lat_rise) * 1e9
let ph2l_lead_ns = (t_lat_next - t_ph2l_rise) * 1e9
let ph2l_fall_lag_ps = (t_ph2l_fall - t_ph2_next_fall) * 1e12
let sample_delay_ns = (t_ph1e_fall - t_clk_fall) * 1e9
let ph1e_lead_ps = (t_ph1_fall - t_ph1e_fall) * 1e12

* Non-overlaps: PH2 off to PH1E and PH1 on, PH1 off to PH2 on
let nonoverlap_rise_ps = (t_ph1e_rise - t_ph2_fall) * 1e12
let nonoverlap_rise_ph1_ps = (t_ph1_rise - t_ph2_fall) * 1e12
let nonoverlap_fall_ps = (t_ph2_rise - t_ph1_fall) * 1e12

* Skew of each complement pair, worse edge
let skew_on = t_ph1e_rise - t_ph1eb_fall
let skew_off = t_ph1e_fall - t_ph1eb_rise
compose skew_pair values $&skew_on $&skew_off
let skew_ph1e_ps = vecmax(abs(skew_pair)) * 1e12
let skew_on = t_ph1_rise - t_ph1b_fall
let skew_off = t_ph1_fall - t_ph1b_rise
compose skew_pair values $&skew_on $&skew_off
let skew_ph1_ps = vecmax(abs(skew_pair)) * 1e12
let skew_on = t_ph2_rise - t_ph2b_fall
let skew_off = t_ph2_fall - t_ph2b_rise
compose skew_pair values $&skew_on $&skew_off
let skew_ph2_ps = vecmax(abs(skew_pair)) * 1e12
let skew_on = t_ph2l_rise - t_ph2lb_fall
let skew_off = t_ph2l_fall - t_ph2lb_rise
compose skew_pair values $&skew_on $&skew_off
let skew_ph2l_ps = vecmax(abs(skew_pair)) * 1e12

* Slowest and fastest edge
let edge_max_ps = 0
let edge_min_ps = 1e6
foreach name lat ph1e ph1eb ph1 ph1b ph2 ph2b ph2l ph2lb
  let value_rise = edge_rise_$name * 1e12
  let value_fall = edge_fall_$name * 1e12
  compose edge_high values $&edge_max_ps $&value_rise $&value_fall
  compose edge_low values $&edge_min_ps $&value_rise $&value_fall
  let edge_max_ps = vecmax(edge_high)
  let edge_min_ps = vecmin(edge_low)
end

* Power from the clkgen supply, the phase loads' own share, and the clock pin's
let clkgen_power_mw = -supply_current * supply * 1e3
let load_capacitance = 2 * (15 * 20f + 45f) + 4 * (15 * 17f + 45f) + 4 * 30f + 2 * (15 * 8f + 45f) + (15 * 8f + 45f)
let load_power_mw = load_capacitance * supply * supply * 250e6 * 1e3
let clock_pin_power_mw = -clock_current * supply * 1e3

print ph1_ns ph2_ns lat_ns lat_delay_ns ph2_hold_ns ph2l_lead_ns ph2l_fall_lag_ps sample_delay_ns ph1e_lead_ps
print nonoverlap_rise_ps nonoverlap_rise_ph1_ps nonoverlap_fall_ps
print skew_ph1e_ps skew_ph1_ps skew_ph2_ps skew_ph2l_ps
print edge_min_ps edge_max_ps
print clkgen_power_mw load_power_mw clock_pin_power_mw

set timing_failures = "$&failures"
echo clkgen_timing: reset held and released at seven points of the clock
tran 5p 170n
meas tran supply find v(vsupply) at=1n
let half = 0.5 * supply
let failures = $timing_failures

* Hold during each reset, from 0.4 ns after RST_N falls to its rise
let hold_min = supply
let off_max = 0
compose reset_start values 0.2n 30.925n 50.925n 70.925n 90.925n 110.925n 130.925n 150.925n
compose reset_end values 7.3n 38.325n 59.225n 79.975n 100.475n 120.725n 141.525n 161.975n
let episode = 0
while episode < 8
  let start = reset_start[episode]
  let stop = reset_end[episode]
  foreach name ph1e ph1 ph1eb ph1b ph2 ph2b ph2l ph2lb lat
    let {$name}_min = -1
    let {$name}_max = -1
    meas tran {$name}_min min v({$name}_far) from=$&start to=$&stop
    meas tran {$name}_max max v({$name}_far) from=$&start to=$&stop
  end
  foreach name ph1e ph1 ph2b ph2lb
    let value_low = {$name}_min
    let value_high = supply - {$name}_max
    compose hold_pair values $&hold_min $&value_low
    let hold_min = vecmin(hold_pair)
    compose off_pair values $&off_max $&value_high
    let off_max = vecmax(off_pair)
  end
  foreach name ph1eb ph1b ph2 ph2l lat
    let value_high = {$name}_max
    let value_low = supply - {$name}_min
    compose hold_pair values $&hold_min $&value_low
    let hold_min = vecmin(hold_pair)
    compose off_pair values $&off_max $&value_high
    let off_max = vecmax(off_pair)
  end
  let episode = episode + 1
end
let reset_hold_min_v = hold_min
let reset_off_max_v = off_max
if reset_hold_min_v < 0.9 * supply
  echo error: a phase left its reset level during reset
  let failures = failures + 1
end
if reset_off_max_v > 0.1 * supply
  echo error: a phase moved off its reset level during reset
  let failures = failures + 1
end

* First PH2 and LAT after each release
let resume_max_ns = 0
let episode = 0
while episode < 8
  let stop = reset_end[episode]
  let t_resume = -1
  meas tran t_resume when v(lat_far)=$&half rise=1 td=$&stop
  if t_resume < 0
    echo error: LAT did not resume after release $&episode
    let failures = failures + 1
  end
  let resume_ns = (t_resume - stop) * 1e9
  compose resume_pair values $&resume_max_ns $&resume_ns
  let resume_max_ns = vecmax(resume_pair)
  let episode = episode + 1
end

* Shortest high pulse of each phase over the whole run, and shortest low pulse of PH1E and PH1
let points = length(time)
foreach name lat ph2 ph2l ph1eb ph1b ph2lb ph1e ph1 ph2b
  let level = v({$name}_far) - half
  let rising = (level[0,points-2] lt 0) * (level[1,points-1] ge 0)
  let falling = (level[0,points-2] ge 0) * (level[1,points-1] lt 0)
  let rises = floor(mean(rising) * (points - 1) + 0.5)
  let falls = floor(mean(falling) * (points - 1) + 0.5)
  let pulses = min(rises, falls)
  let shortest = 1
  let index = 1
  while index <= pulses
    let t_up = -1
    let t_down = -1
    meas tran t_up when v({$name}_far)=$&half rise=$&index
    meas tran t_down when v({$name}_far)=$&half fall=$&index
    let width = abs(t_down - t_up)
    compose width_pair values $&shortest $&width
    let shortest = vecmin(width_pair)
    let index = index + 1
  end
  let {$name}_shortest_ns = shortest * 1e9
  let {$name}_pulses = pulses
end
let runt_lat_ns = lat_shortest_ns
compose runt_pair values $&ph2_shortest_ns $&ph2b_shortest_ns
let runt_ph2_ns = vecmin(runt_pair)
compose runt_pair values $&ph2l_shortest_ns $&ph2lb_shortest_ns
let runt_ph2l_ns = vecmin(runt_pair)
compose runt_pair values $&ph1e_shortest_ns $&ph1eb_shortest_ns
let runt_ph1e_low_ns = vecmin(runt_pair)
compose runt_pair values $&ph1_shortest_ns $&ph1b_shortest_ns
let runt_ph1_low_ns = vecmin(runt_pair)
if runt_lat_ns < 0.8
  echo error: LAT runt
  let failures = failures + 1
end
if runt_ph2_ns < 1.1
  echo error: PH2 runt
  let failures = failures + 1
end
if runt_ph2l_ns < 0.4
  echo error: PH2L runt
  let failures = failures + 1
end
if runt_ph1e_low_ns < 1.0
  echo error: PH1E off for too short a time
  let failures = failures + 1
end
if runt_ph1_low_ns < 1.0
  echo error: PH1 off for too short a time
  let failures = failures + 1
end

print lat_pulses ph2_pulses ph2l_pulses ph1e_pulses
print reset_hold_min_v reset_off_max_v resume_max_ns
print runt_lat_ns runt_ph2_ns runt_ph2l_ns runt_ph1e_low_ns runt_ph1_low_ns
print failures
if failures > 0
  quit 1
end
.endc

.end
