clkgen timing and power with the loads of 15 slices

vsup vsupply 0 {vdd}

* 250 MHz clock through 50 ohm, high from 1 ns
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clk_src clk 50

xclk clk ph1e ph1eb ph1 ph1b ph2 ph2b lat vsupply 0 clkgen

* switch gates of 15 slices, then the wire along the column
cph1e ph1e 0 60f
cph1eb ph1eb 0 60f
cph1 ph1 0 250f
cph1b ph1b 0 250f
cph2 ph2 0 250f
cph2b ph2b 0 250f
clat lat 0 120f
cwph1e ph1e 0 45f
cwph1eb ph1eb 0 45f
cwph1 ph1 0 45f
cwph1b ph1b 0 45f
cwph2 ph2 0 45f
cwph2b ph2b 0 45f
cwlat lat 0 45f

.control
save clk lat ph1e ph1eb ph1 ph1b ph2 ph2b vsupply vsup#branch
echo clkgen_timing: three clock cycles, measured in the third
tran 2p 12.6n

* thresholds from the supply
meas tran supply find v(vsupply) at=1n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* preset every event so a missed one shows
let t_clk_rise = -1
let t_clk_fall = -1
let t_lat_rise = -1
let t_lat_fall = -1
let t_ph1e_rise = -1
let t_ph1e_fall = -1
let t_ph1eb_rise = -1
let t_ph1eb_fall = -1
let t_ph1_rise = -1
let t_ph1_fall = -1
let t_ph1b_rise = -1
let t_ph1b_fall = -1
let t_ph2_rise = -1
let t_ph2_fall = -1
let t_ph2b_rise = -1
let t_ph2b_fall = -1

* mid-swing crossings in the third cycle, CLK rising at 9 ns and falling at 11 ns
meas tran t_clk_rise when v(clk)=$&half rise=1 td=8.5n
meas tran t_clk_fall when v(clk)=$&half fall=1 td=8.5n
meas tran t_lat_rise when v(lat)=$&half rise=1 td=8.5n
meas tran t_lat_fall when v(lat)=$&half fall=1 td=8.5n
meas tran t_ph1e_rise when v(ph1e)=$&half rise=1 td=8.5n
meas tran t_ph1e_fall when v(ph1e)=$&half fall=1 td=8.5n
meas tran t_ph1eb_rise when v(ph1eb)=$&half rise=1 td=8.5n
meas tran t_ph1eb_fall when v(ph1eb)=$&half fall=1 td=8.5n
meas tran t_ph1_rise when v(ph1)=$&half rise=1 td=8.5n
meas tran t_ph1_fall when v(ph1)=$&half fall=1 td=8.5n
meas tran t_ph1b_rise when v(ph1b)=$&half rise=1 td=8.5n
meas tran t_ph1b_fall when v(ph1b)=$&half fall=1 td=8.5n
meas tran t_ph2_rise when v(ph2)=$&half rise=1 td=8.5n
meas tran t_ph2_fall when v(ph2)=$&half fall=1 td=8.5n
meas tran t_ph2b_rise when v(ph2b)=$&half rise=1 td=8.5n
meas tran t_ph2b_fall when v(ph2b)=$&half fall=1 td=8.5n

* 10-90% edges at the loads
let edge_lat_rise = -1
let edge_lat_fall = -1
let edge_ph1e_rise = -1
let edge_ph1e_fall = -1
let edge_ph1eb_rise = -1
let edge_ph1eb_fall = -1
let edge_ph1_rise = -1
let edge_ph1_fall = -1
let edge_ph1b_rise = -1
let edge_ph1b_fall = -1
let edge_ph2_rise = -1
let edge_ph2_fall = -1
let edge_ph2b_rise = -1
let edge_ph2b_fall = -1
meas tran edge_lat_rise trig v(lat) val=$&low rise=1 td=8.5n targ v(lat) val=$&high rise=1 td=8.5n
meas tran edge_lat_fall trig v(lat) val=$&high fall=1 td=8.5n targ v(lat) val=$&low fall=1 td=8.5n
meas tran edge_ph1e_rise trig v(ph1e) val=$&low rise=1 td=8.5n targ v(ph1e) val=$&high rise=1 td=8.5n
meas tran edge_ph1e_fall trig v(ph1e) val=$&high fall=1 td=8.5n targ v(ph1e) val=$&low fall=1 td=8.5n
meas tran edge_ph1eb_rise trig v(ph1eb) val=$&low rise=1 td=8.5n targ v(ph1eb) val=$&high rise=1 td=8.5n
meas tran edge_ph1eb_fall trig v(ph1eb) val=$&high fall=1 td=8.5n targ v(ph1eb) val=$&low fall=1 td=8.5n
meas tran edge_ph1_rise trig v(ph1) val=$&low rise=1 td=8.5n targ v(ph1) val=$&high rise=1 td=8.5n
meas tran edge_ph1_fall trig v(ph1) val=$&high fall=1 td=8.5n targ v(ph1) val=$&low fall=1 td=8.5n
meas tran edge_ph1b_rise trig v(ph1b) val=$&low rise=1 td=8.5n targ v(ph1b) val=$&high rise=1 td=8.5n
meas tran edge_ph1b_fall trig v(ph1b) val=$&high fall=1 td=8.5n targ v(ph1b) val=$&low fall=1 td=8.5n
meas tran edge_ph2_rise trig v(ph2) val=$&low rise=1 td=8.5n targ v(ph2) val=$&high rise=1 td=8.5n
meas tran edge_ph2_fall trig v(ph2) val=$&high fall=1 td=8.5n targ v(ph2) val=$&low fall=1 td=8.5n
meas tran edge_ph2b_rise trig v(ph2b) val=$&low rise=1 td=8.5n targ v(ph2b) val=$&high rise=1 td=8.5n
meas tran edge_ph2b_fall trig v(ph2b) val=$&high fall=1 td=8.5n targ v(ph2b) val=$&low fall=1 td=8.5n

* supply current over one whole cycle
let supply_current = 0
meas tran supply_current avg i(vsup) from=8.5n to=12.5n

* every output crosses mid-swing exactly six times in three cycles, so any more is a glitch
let glitches = 0
let points = length(time)
foreach name lat ph1e ph1eb ph1 ph1b ph2 ph2b
  let level = v($name) - half
  let product = level[0,points-2] * level[1,points-1]
  let crossings = mean(product lt 0) * (points - 1)
  if crossings ne 6
    echo $name crosses mid-swing $&crossings times
    let glitches = glitches + 1
  end
end

* count events that were not found
let missed_events = 0
foreach name t_clk_rise t_clk_fall t_lat_rise t_lat_fall t_ph1e_rise t_ph1e_fall t_ph1eb_rise t_ph1eb_fall t_ph1_rise t_ph1_fall t_ph1b_rise t_ph1b_fall t_ph2_rise t_ph2_fall t_ph2b_rise t_ph2b_fall edge_lat_rise edge_lat_fall edge_ph1e_rise edge_ph1e_fall edge_ph1eb_rise edge_ph1eb_fall edge_ph1_rise edge_ph1_fall edge_ph1b_rise edge_ph1b_fall edge_ph2_rise edge_ph2_fall edge_ph2b_rise edge_ph2b_fall
  let value = $name
  if value < 0
    echo missed event $name
    let missed_events = missed_events + 1
  end
end
if supply_current > -1e-6
  echo missed the supply current
  let missed_events = missed_events + 1
end

* edges in ps
let lat_rise_ps = edge_lat_rise * 1e12
let lat_fall_ps = edge_lat_fall * 1e12
let ph1e_rise_ps = edge_ph1e_rise * 1e12
let ph1e_fall_ps = edge_ph1e_fall * 1e12
let ph1eb_rise_ps = edge_ph1eb_rise * 1e12
let ph1eb_fall_ps = edge_ph1eb_fall * 1e12
let ph1_rise_ps = edge_ph1_rise * 1e12
let ph1_fall_ps = edge_ph1_fall * 1e12
let ph1b_rise_ps = edge_ph1b_rise * 1e12
let ph1b_fall_ps = edge_ph1b_fall * 1e12
let ph2_rise_ps = edge_ph2_rise * 1e12
let ph2_fall_ps = edge_ph2_fall * 1e12
let ph2b_rise_ps = edge_ph2b_rise * 1e12
let ph2b_fall_ps = edge_ph2b_fall * 1e12

* sequence on the true phases
let lat_delay_ps = (t_lat_rise - t_clk_rise) * 1e12
let lat_width_ps = (t_lat_fall - t_lat_rise) * 1e12
let ph1e_lead_ps = (t_ph1_fall - t_ph1e_fall) * 1e12
let nonoverlap_fall_ps = (t_ph2_rise - t_ph1_fall) * 1e12
compose first_on values $&t_ph1_rise $&t_ph1e_rise
let nonoverlap_rise_ps = (vecmin(first_on) - t_ph2_fall) * 1e12
let ph2_hold_ps = (t_ph2_fall - t_lat_rise) * 1e12
let ph1_width_ps = (t_ph1_fall - t_ph1_rise) * 1e12

* the same on the complements
let ph1eb_lead_ps = (t_ph1b_rise - t_ph1eb_rise) * 1e12
let nonoverlap_fall_b_ps = (t_ph2b_fall - t_ph1b_rise) * 1e12
compose first_on_b values $&t_ph1b_fall $&t_ph1eb_fall
let nonoverlap_rise_b_ps = (vecmin(first_on_b) - t_ph2b_rise) * 1e12
let ph2b_hold_ps = (t_ph2b_rise - t_lat_rise) * 1e12

* transmission gates: off once both gates are off, on once either gate is on
compose ph1e_edges_off values $&t_ph1e_fall $&t_ph1eb_rise
compose ph1_edges_off values $&t_ph1_fall $&t_ph1b_rise
compose ph2_edges_on values $&t_ph2_rise $&t_ph2b_fall
compose ph2_edges_off values $&t_ph2_fall $&t_ph2b_rise
compose ph1_edges_on values $&t_ph1_rise $&t_ph1b_fall $&t_ph1e_rise $&t_ph1eb_fall
let tg_lead_ps = (vecmin(ph1_edges_off) - vecmax(ph1e_edges_off)) * 1e12
let tg_nonoverlap_fall_ps = (vecmin(ph2_edges_on) - vecmax(ph1_edges_off)) * 1e12
let tg_nonoverlap_rise_ps = (vecmin(ph1_edges_on) - vecmax(ph2_edges_off)) * 1e12
let tg_hold_ps = (vecmin(ph2_edges_off) - t_lat_rise) * 1e12

* skew between each phase and its complement
let skew_ph1e_off = abs(t_ph1e_fall - t_ph1eb_rise)
let skew_ph1e_on = abs(t_ph1e_rise - t_ph1eb_fall)
let skew_ph1_off = abs(t_ph1_fall - t_ph1b_rise)
let skew_ph1_on = abs(t_ph1_rise - t_ph1b_fall)
let skew_ph2_off = abs(t_ph2_fall - t_ph2b_rise)
let skew_ph2_on = abs(t_ph2_rise - t_ph2b_fall)
compose skews values $&skew_ph1e_off $&skew_ph1e_on $&skew_ph1_off $&skew_ph1_on $&skew_ph2_off $&skew_ph2_on
let complement_skew_ps = vecmax(skews) * 1e12

let power_mw = -supply_current * supply * 1e3

print missed_events glitches
print lat_delay_ps lat_width_ps ph2_hold_ps ph2b_hold_ps tg_hold_ps
print ph1e_lead_ps ph1eb_lead_ps tg_lead_ps
print nonoverlap_fall_ps nonoverlap_fall_b_ps tg_nonoverlap_fall_ps
print nonoverlap_rise_ps nonoverlap_rise_b_ps tg_nonoverlap_rise_ps
print complement_skew_ps ph1_width_ps
print lat_rise_ps lat_fall_ps ph1e_rise_ps ph1e_fall_ps ph1eb_rise_ps ph1eb_fall_ps
print ph1_rise_ps ph1_fall_ps ph1b_rise_ps ph1b_fall_ps
print ph2_rise_ps ph2_fall_ps ph2b_rise_ps ph2b_fall_ps
print power_mw
.endc

.end
