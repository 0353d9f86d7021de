Boost droop over a long PH1 and terminal voltages of every device
.option klu

vvdd vdd 0 {vdd}
vcal cal 0 0
vsel sel 0 0
vtap tap 0 0.6

* phases through 20 ohm; the fourth PH1 is held for 2 us, as in a long reset
vph1 ph10 0 pwl(0 0 0.230n 0 0.270n {vdd} 2.630n {vdd} 2.670n 0 4.230n 0 4.270n {vdd} 6.630n {vdd} 6.670n 0 8.230n 0 8.270n {vdd} 10.630n {vdd} 10.670n 0 12.230n 0 12.270n {vdd} 2014.630n {vdd} 2014.670n 0 2016.230n 0 2016.270n {vdd} 2018.630n {vdd} 2018.670n 0 2020.230n 0 2020.270n {vdd} 2022.630n {vdd} 2022.670n 0)
rph1 ph10 ph1 20
vph1b ph1b0 0 pwl(0 {vdd} 0.230n {vdd} 0.270n 0 2.630n 0 2.670n {vdd} 4.230n {vdd} 4.270n 0 6.630n 0 6.670n {vdd} 8.230n {vdd} 8.270n 0 10.630n 0 10.670n {vdd} 12.230n {vdd} 12.270n 0 2014.630n 0 2014.670n {vdd} 2016.230n {vdd} 2016.270n 0 2018.630n 0 2018.670n {vdd} 2020.230n {vdd} 2020.270n 0 2022.630n 0 2022.670n {vdd})
rph1b ph1b0 ph1b 20
vph1e ph1e0 0 pwl(0 0 0.230n 0 0.270n {vdd} 2.580n {vdd} 2.620n 0 4.230n 0 4.270n {vdd} 6.580n {vdd} 6.620n 0 8.230n 0 8.270n {vdd} 10.580n {vdd} 10.620n 0 12.230n 0 12.270n {vdd} 2014.580n {vdd} 2014.620n 0 2016.230n 0 2016.270n {vdd} 2018.580n {vdd} 2018.620n 0 2020.230n 0 2020.270n {vdd} 2022.580n {vdd} 2022.620n 0)
rph1e ph1e0 ph1e 20
vph1eb ph1eb0 0 pwl(0 {vdd} 0.230n {vdd} 0.270n 0 2.580n 0 2.620n {vdd} 4.230n {vdd} 4.270n 0 6.580n 0 6.620n {vdd} 8.230n {vdd} 8.270n 0 10.580n 0 10.620n {vdd} 12.230n {vdd} 12.270n 0 2014.580n 0 2014.620n {vdd} 2016.230n {vdd} 2016.270n 0 2018.580n 0 2018.620n {vdd} 2020.230n {vdd} 2020.270n 0 2022.580n 0 2022.620n {vdd})
rph1eb ph1eb0 ph1eb 20
vph2 ph20 0 pwl(0 {vdd} 0.100n {vdd} 0.140n 0 2.730n 0 2.770n {vdd} 4.100n {vdd} 4.140n 0 6.730n 0 6.770n {vdd} 8.100n {vdd} 8.140n 0 10.730n 0 10.770n {vdd} 12.100n {vdd} 12.140n 0 2014.730n 0 2014.770n {vdd} 2016.100n {vdd} 2016.140n 0 2018.730n 0 2018.770n {vdd} 2020.100n {vdd} 2020.140n 0 2022.730n 0 2022.770n {vdd})
rph2 ph20 ph2 20
vph2b ph2b0 0 pwl(0 0 0.100n 0 0.140n {vdd} 2.730n {vdd} 2.770n 0 4.100n 0 4.140n {vdd} 6.730n {vdd} 6.770n 0 8.100n 0 8.140n {vdd} 10.730n {vdd} 10.770n 0 12.100n 0 12.140n {vdd} 2014.730n {vdd} 2014.770n 0 2016.100n 0 2016.140n {vdd} 2018.730n {vdd} 2018.770n 0 2020.100n 0 2020.140n {vdd} 2022.730n {vdd} 2022.770n 0)
rph2b ph2b0 ph2b 20

* full-scale input steps at every CLK rise, then each input held through the long PH1
vina aina0 0 pwl(0 0.3 4.00n 0.30 4.04n 0.90 8.00n 0.90 8.04n 0.30 12.00n 0.30 12.04n 0.90)
rina aina0 aina 100
xcloada vsa 0 cap_cmim w=25u l=25u
xa aina tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap vsa cal sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel ph1 ph1b ph2 ph2b vdd 0 sampler
vinb ainb0 0 pwl(0 0.9 4.00n 0.90 4.04n 0.30 8.00n 0.30 8.04n 0.90 12.00n 0.90 12.04n 0.30)
rinb ainb0 ainb 100
xcloadb vsb 0 cap_cmim w=25u l=25u
xb ainb tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap vsb cal sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel ph1 ph1b ph2 ph2b vdd 0 sampler

.save v(aina) v(ainb) v(cal) v(ph1) v(ph1b) v(ph2) v(tap) v(vdd) v(vsa) v(vsb) v(xa.bottom) v(xa.gate) v(xa.hold) v(xa.m8) v(xa.m8b) v(xa.on) v(xa.stack) v(xa.top) v(xb.bottom) v(xb.gate) v(xb.hold) v(xb.m8) v(xb.m8b) v(xb.on) v(xb.stack) v(xb.top)

.control
tran 20p 2024.00n

* droop of the boosted gate against the held input
meas tran earlya find v(xa.gate) at=112.25n
meas tran latea find v(xa.gate) at=2004.60n
meas tran inputa find v(aina) at=2004.60n
meas tran earlyb find v(xb.gate) at=112.25n
meas tran lateb find v(xb.gate) at=2004.60n
meas tran inputb find v(ainb) at=2004.60n
let span_us = 1.8923
let droopa = (earlya - latea) / span_us * 1000
let droopb = (earlyb - lateb) / span_us * 1000
let boost_droop_mv_per_us = droopa
if droopb > droopa
  let boost_droop_mv_per_us = droopb
end
let boost_end_v = lateb - inputb
if latea - inputa < boost_end_v
  let boost_end_v = latea - inputa
end

* worst terminal difference of each device over the run, both instances; the tap
* switches and their gates only see nodes between VSS and VDD, so one figure covers them
let worst_terminal_v = 0
let charge_terminal_v = 0
let pair = vecmax(abs(v(xa.top) - v(xa.gate)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(xa.top) - v(vdd)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(vdd)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.top)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - v(xa.top)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(xb.top) - v(xb.gate)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(xb.top) - v(vdd)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(vdd)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.top)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - v(xb.top)))
if pair > charge_terminal_v
  let charge_terminal_v = pair
end
if charge_terminal_v > worst_terminal_v
  let worst_terminal_v = charge_terminal_v
end
let empty_terminal_v = 0
let pair = vecmax(abs(v(xa.bottom) - v(ph2)))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(xa.bottom) - 0))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(xa.bottom) - 0))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(ph2) - 0))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(ph2) - 0))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(xb.bottom) - v(ph2)))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(xb.bottom) - 0))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(xb.bottom) - 0))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(ph2) - 0))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
let pair = vecmax(abs(v(ph2) - 0))
if pair > empty_terminal_v
  let empty_terminal_v = pair
end
if empty_terminal_v > worst_terminal_v
  let worst_terminal_v = empty_terminal_v
end
let lift_terminal_v = 0
let pair = vecmax(abs(v(xa.gate) - v(xa.hold)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.top)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.top)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xa.hold) - v(xa.top)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xa.hold) - v(xa.top)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.hold)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.top)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.top)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(xb.top)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(xb.top)))
if pair > lift_terminal_v
  let lift_terminal_v = pair
end
if lift_terminal_v > worst_terminal_v
  let worst_terminal_v = lift_terminal_v
end
let holdup_terminal_v = 0
let pair = vecmax(abs(v(xa.hold) - v(xa.on)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xa.hold) - v(vdd)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xa.hold) - v(vdd)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xa.on) - v(vdd)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xa.on) - v(vdd)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(xb.on)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(vdd)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(vdd)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xb.on) - v(vdd)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
let pair = vecmax(abs(v(xb.on) - v(vdd)))
if pair > holdup_terminal_v
  let holdup_terminal_v = pair
end
if holdup_terminal_v > worst_terminal_v
  let worst_terminal_v = holdup_terminal_v
end
let holddown_terminal_v = 0
let pair = vecmax(abs(v(xa.hold) - v(xa.on)))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xa.hold) - v(xa.bottom)))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xa.hold) - 0))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xa.on) - v(xa.bottom)))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xa.on) - 0))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xa.bottom) - 0))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(xb.on)))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(xb.bottom)))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - 0))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xb.on) - v(xb.bottom)))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xb.on) - 0))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
let pair = vecmax(abs(v(xb.bottom) - 0))
if pair > holddown_terminal_v
  let holddown_terminal_v = pair
end
if holddown_terminal_v > worst_terminal_v
  let worst_terminal_v = holddown_terminal_v
end
let off_terminal_v = 0
let pair = vecmax(abs(v(xa.stack) - v(ph1b)))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(xa.stack) - 0))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(xa.stack) - 0))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - 0))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - 0))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(xb.stack) - v(ph1b)))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(xb.stack) - 0))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(xb.stack) - 0))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - 0))
if pair > off_terminal_v
  let off_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - 0))
if pair > off_terminal_v
  let off_terminal_v = pair
end
if off_terminal_v > worst_terminal_v
  let worst_terminal_v = off_terminal_v
end
let follow_terminal_v = 0
let pair = vecmax(abs(v(xa.bottom) - v(xa.gate)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(xa.bottom) - v(aina)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(aina)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.bottom)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(aina) - v(xa.bottom)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(xb.bottom) - v(xb.gate)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(xb.bottom) - v(ainb)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(ainb)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.bottom)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
let pair = vecmax(abs(v(ainb) - v(xb.bottom)))
if pair > follow_terminal_v
  let follow_terminal_v = pair
end
if follow_terminal_v > worst_terminal_v
  let worst_terminal_v = follow_terminal_v
end
let track_terminal_v = 0
let pair = vecmax(abs(v(xa.hold) - v(xa.gate)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xa.hold) - v(xa.bottom)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xa.hold) - v(xa.bottom)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.bottom)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.bottom)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(xb.gate)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(xb.bottom)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xb.hold) - v(xb.bottom)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.bottom)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.bottom)))
if pair > track_terminal_v
  let track_terminal_v = pair
end
if track_terminal_v > worst_terminal_v
  let worst_terminal_v = track_terminal_v
end
let cascode_terminal_v = 0
let pair = vecmax(abs(v(xa.gate) - v(vdd)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.stack)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.bottom)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - v(xa.stack)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - v(xa.bottom)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(xa.stack) - v(xa.bottom)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(vdd)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.stack)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.bottom)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - v(xb.stack)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - v(xb.bottom)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
let pair = vecmax(abs(v(xb.stack) - v(xb.bottom)))
if pair > cascode_terminal_v
  let cascode_terminal_v = pair
end
if cascode_terminal_v > worst_terminal_v
  let worst_terminal_v = cascode_terminal_v
end
let in_terminal_v = 0
let pair = vecmax(abs(v(aina) - v(xa.gate)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(aina) - v(vsa)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(aina) - v(xa.bottom)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(vsa)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(xa.gate) - v(xa.bottom)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(vsa) - v(xa.bottom)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(ainb) - v(xb.gate)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(ainb) - v(vsb)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(ainb) - v(xb.bottom)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(vsb)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(xb.gate) - v(xb.bottom)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
let pair = vecmax(abs(v(vsb) - v(xb.bottom)))
if pair > in_terminal_v
  let in_terminal_v = pair
end
if in_terminal_v > worst_terminal_v
  let worst_terminal_v = in_terminal_v
end
let well_terminal_v = 0
let pair = vecmax(abs(v(xa.bottom) - v(vdd)))
if pair > well_terminal_v
  let well_terminal_v = pair
end
let pair = vecmax(abs(v(xa.bottom) - 0))
if pair > well_terminal_v
  let well_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - 0))
if pair > well_terminal_v
  let well_terminal_v = pair
end
let pair = vecmax(abs(v(xb.bottom) - v(vdd)))
if pair > well_terminal_v
  let well_terminal_v = pair
end
let pair = vecmax(abs(v(xb.bottom) - 0))
if pair > well_terminal_v
  let well_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - 0))
if pair > well_terminal_v
  let well_terminal_v = pair
end
if well_terminal_v > worst_terminal_v
  let worst_terminal_v = well_terminal_v
end
let boost_terminal_v = 0
let pair = vecmax(abs(v(xa.top) - v(xa.bottom)))
if pair > boost_terminal_v
  let boost_terminal_v = pair
end
let pair = vecmax(abs(v(xb.top) - v(xb.bottom)))
if pair > boost_terminal_v
  let boost_terminal_v = pair
end
if boost_terminal_v > worst_terminal_v
  let worst_terminal_v = boost_terminal_v
end
let enable_gate_terminal_v = 0
let pair = vecmax(abs(v(xa.on) - v(ph1b)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(xa.on) - v(cal)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(xa.on) - v(vdd)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(xa.on) - 0))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - v(cal)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - v(vdd)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - 0))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(cal) - v(vdd)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(cal) - 0))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - 0))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(xb.on) - v(ph1b)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(xb.on) - v(cal)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(xb.on) - v(vdd)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(xb.on) - 0))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - v(cal)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - v(vdd)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(ph1b) - 0))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(cal) - v(vdd)))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(cal) - 0))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - 0))
if pair > enable_gate_terminal_v
  let enable_gate_terminal_v = pair
end
if enable_gate_terminal_v > worst_terminal_v
  let worst_terminal_v = enable_gate_terminal_v
end
let tap_switch_terminal_v = 0
let pair = vecmax(abs(v(tap) - v(vsa)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - v(xa.m8)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - v(xa.m8b)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - v(vdd)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vsa) - v(xa.m8)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vsa) - v(xa.m8b)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vsa) - v(vdd)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vsa) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xa.m8) - v(xa.m8b)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xa.m8) - v(vdd)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xa.m8) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xa.m8b) - v(vdd)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xa.m8b) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - v(vsb)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - v(xb.m8)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - v(xb.m8b)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - v(vdd)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(tap) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vsb) - v(xb.m8)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vsb) - v(xb.m8b)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vsb) - v(vdd)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vsb) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xb.m8) - v(xb.m8b)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xb.m8) - v(vdd)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xb.m8) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xb.m8b) - v(vdd)))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(xb.m8b) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
let pair = vecmax(abs(v(vdd) - 0))
if pair > tap_switch_terminal_v
  let tap_switch_terminal_v = pair
end
if tap_switch_terminal_v > worst_terminal_v
  let worst_terminal_v = tap_switch_terminal_v
end
let rating_v = 1.5
print boost_droop_mv_per_us droopa droopb boost_end_v
print charge_terminal_v empty_terminal_v lift_terminal_v holdup_terminal_v holddown_terminal_v off_terminal_v follow_terminal_v track_terminal_v cascode_terminal_v in_terminal_v well_terminal_v boost_terminal_v enable_gate_terminal_v tap_switch_terminal_v
print worst_terminal_v rating_v
.endc
.end
