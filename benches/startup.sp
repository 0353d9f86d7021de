Comparator reset from either rail
.include "../cells/slice.sp"

vsupply vsupply 0 {vdd}

* phases from ideal-edged sources, 4 ns period
* The clock generator is left out, so the first reset phase has its normal length. The
* converter's timing is shifted 0.25 ns earlier to start the bench in reset.
vph1e ph1e0 0 pulse({vdd} 0 2.35n 40p 40p 1.61n 4n)
vph1eb ph1eb0 0 pulse(0 {vdd} 2.35n 40p 40p 1.61n 4n)
vph1 ph10 0 pulse({vdd} 0 2.40n 40p 40p 1.56n 4n)
vph1b ph1b0 0 pulse(0 {vdd} 2.40n 40p 40p 1.56n 4n)
vph2 ph20 0 pulse(0 {vdd} 2.50n 40p 40p 1.33n 4n)
vph2b ph2b0 0 pulse({vdd} 0 2.50n 40p 40p 1.33n 4n)
vph2l ph2l0 0 pulse(0 {vdd} 3.30n 40p 40p 0.53n 4n)
vph2lb ph2lb0 0 pulse({vdd} 0 3.30n 40p 40p 0.53n 4n)
vlat lat0 0 pulse(0 {vdd} 3.80n 40p 40p 0.96n 4n)

* taps and held input
vtdn tdn0 0 0.5625
vtk tk0 0 0.6
vtup tup0 0 0.6375
vin in0 0 0.6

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

* slice with its FG starting at 0 V, each slice on its own source resistors
rtdnl tdn0 tdnl 300
rtkl tk0 tkl 300
rtupl tup0 tupl 300
rinl in0 vsl 100
cvsl vsl 0 0.6p
r1l ph1e0 ph1el 20
r2l ph1eb0 ph1ebl 20
r3l ph10 ph1l 20
r4l ph1b0 ph1bl 20
r5l ph20 ph2l 20
r6l ph2b0 ph2bl 20
r8l ph2l0 ph2ll 20
r9l ph2lb0 ph2lbl 20
r7l lat0 latl 20
xlow vsl tkl tdnl tupl b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1l ph1bl ph1el ph1ebl ph2l ph2bl ph2ll ph2lbl latl cl vsupply 0 slice
ccl cl 0 3f

* slice with its FG starting at VDD
rtdnh tdn0 tdnh 300
rtkh tk0 tkh 300
rtuph tup0 tuph 300
rinh in0 vsh 100
cvsh vsh 0 0.6p
r1h ph1e0 ph1eh 20
r2h ph1eb0 ph1ebh 20
r3h ph10 ph1h 20
r4h ph1b0 ph1bh 20
r5h ph20 ph2h 20
r6h ph2b0 ph2bh 20
r8h ph2l0 ph2lh 20
r9h ph2lb0 ph2lbh 20
r7h lat0 lath 20
xhigh vsh tkh tdnh tuph b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1h ph1bh ph1eh ph1ebh ph2h ph2bh ph2lh ph2lbh lath ch vsupply 0 slice
cch ch 0 3f

* start each FG at a rail
.ic v(xlow.fg)=0 v(xhigh.fg)={vdd}

.save v(xlow.fg) v(xhigh.fg) v(ph1el) v(ph1eh) v(vsupply)
.option klu

.control
* run seven cycles
tran 5p 27n

let supply = -1
meas tran supply find v(vsupply) at=1n
let half = 0.5 * supply

* read the FG as PH1E falls in the first, sixth and seventh cycles
let low_first = -1
let low_sixth = -1
let low_final = -1
let high_first = -1
let high_sixth = -1
let high_final = -1
meas tran low_first find v(xlow.fg) when v(ph1el)=$&half fall=1
meas tran low_sixth find v(xlow.fg) when v(ph1el)=$&half fall=6
meas tran low_final find v(xlow.fg) when v(ph1el)=$&half fall=7
meas tran high_first find v(xhigh.fg) when v(ph1eh)=$&half fall=1
meas tran high_sixth find v(xhigh.fg) when v(ph1eh)=$&half fall=6
meas tran high_final find v(xhigh.fg) when v(ph1eh)=$&half fall=7
let start_low = v(xlow.fg)[0]
let start_high = v(xhigh.fg)[0] / supply

* fail the run on a missed measure, a wrong start or an unsettled final level
let failures = 0
foreach name supply low_first low_sixth low_final high_first high_sixth high_final
  let value = $name
  if value < 0
    echo error: missed measure $name
    let failures = failures + 1
  end
end
if start_low > 0.01
  echo error: the low FG did not start at 0 V
  let failures = failures + 1
end
if start_high < 0.99
  echo error: the high FG did not start at VDD
  let failures = failures + 1
end
let final_drift_mv = max(abs(low_final - low_sixth), abs(high_final - high_sixth)) * 1e3
if final_drift_mv > 0.1
  echo error: the final FG level has not settled
  let failures = failures + 1
end
if failures > 0
  quit 1
end

* compare the first reset with the last
let error_low_mv = (low_first - low_final) * 1e3
let error_high_mv = (high_first - high_final) * 1e3
let fg_error_mv = max(abs(error_low_mv), abs(error_high_mv))
let final_spread_mv = (high_final - low_final) * 1e3
print low_final high_final final_spread_mv final_drift_mv
print error_low_mv error_high_mv
print fg_error_mv
.endc

.end
