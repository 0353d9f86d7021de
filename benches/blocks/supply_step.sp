Threshold shift of one slice from supply movement between auto-zero and decision
* Review case C1. In conversion the other 14 slices' gain stages draw current while they
* auto-zero and stop when they saturate early in the evaluation, so the supply current
* steps down between the sample (PH1E falling) and this slice's decision. Through the
* stated supply impedance (rsup in VDD, rsupn in VSS) that step moves VDD and VSS, and
* the floating-gate inverter's trip point moves with them after the sample.
* Two runs with the same ramp: the others' current held constant (istep=0), and stepping
* as in conversion (istep=1). thr_shift_mv is the magnitude of the difference of the two
* thresholds, read to one ramp step (0.4 mV).
.param rsup=0.5 rsupn=0.5 iothers=0.6m istep=0
.param code4=1 code3=0 code2=0 code1=0 code0=0 half=0
.include "../../cells/slice.sp"
vdd0 vdd0 0 {vdd}
rvdd vdd0 vsupply {rsup}
rvss vssm 0 {rsupn}
* the other slices' current: drawn in reset, stopping 0.2 ns after PH2 rises
bothers vsupply vssm i = {iothers} * (1 - {istep} * v(stepwave))
vstep stepwave 0 pulse(0 1 2.85n 100p 100p 1.17n 4n)

* taps k-1, k, k+1 through the ladder's mid-scale Thevenin resistance
vtdn tdn0 0 0.5625
vtk tk0 0 0.6
vtup tup0 0 0.6375
rtdn tdn0 tdn 300
rtk tk0 tk 300
rtup tup0 tup 300

* held input ramp through 100 ohm, 0.4 mV a cycle; a 0.6 pF stand-in for the other 14 Cin
vin in0 0 pwl(0 0.57 4.5n 0.57 324.5n 0.602)
rin in0 vs 100
cvs vs 0 0.6p

* phases: CLK rises at 4n*k, PH1E falls (the sample) 0.6 ns after CLK falls; real edges
* through 20 ohm into the slice's gates, referred to the macro's own VSS
vph1e ph1e0 vssm pulse({vdd} 0 2.58n 40p 40p 1.58n 4n)
vph1eb ph1eb0 vssm pulse(0 {vdd} 2.58n 40p 40p 1.58n 4n)
vph1 ph10 vssm pulse({vdd} 0 2.63n 40p 40p 1.53n 4n)
vph1b ph1b0 vssm pulse(0 {vdd} 2.63n 40p 40p 1.53n 4n)
vph2 ph20 vssm pulse(0 {vdd} 2.73n 40p 40p 1.33n 4n)
vph2b ph2b0 vssm pulse({vdd} 0 2.73n 40p 40p 1.33n 4n)
vph2l ph2l0 vssm pulse(0 {vdd} 3.48n 40p 40p 0.58n 4n)
vph2lb ph2lb0 vssm pulse({vdd} 0 3.48n 40p 40p 0.58n 4n)
vlat lat0 vssm pulse(0 {vdd} 0.03n 40p 40p 0.96n 4n)
r1 ph1e0 ph1e 20
r2 ph1eb0 ph1eb 20
r3 ph10 ph1 20
r4 ph1b0 ph1b 20
r5 ph20 ph2 20
r6 ph2b0 ph2b 20
r7 ph2l0 ph2l 20
r8 ph2lb0 ph2lb 20
r9 lat0 lat 20

vb4 b4 vssm {code4*vdd}
vbn4 bn4 vssm {(1-code4)*vdd}
vb3 b3 vssm {code3*vdd}
vbn3 bn3 vssm {(1-code3)*vdd}
vb2 b2 vssm {code2*vdd}
vbn2 bn2 vssm {(1-code2)*vdd}
vb1 b1 vssm {code1*vdd}
vbn1 bn1 vssm {(1-code1)*vdd}
vb0 b0 vssm {code0*vdd}
vbn0 bn0 vssm {(1-code0)*vdd}
vb5 b5 vssm {half*vdd}
vbn5 bn5 vssm {(1-half)*vdd}
vvsen vsen vssm {vdd}

xs vs tk tdn tup b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat c vsupply vssm slice
cc c vssm 3f

.save v(c) v(vsupply) v(vssm)
.option klu

.control
* threshold = ramp value at the sample (PH1E falling, 1.4 ns before the clock edge that fires LAT)
* of the first high decision
tran 400p 328n
meas tran t0 when v(c)=0.6 rise=1 td=20n
set t0v = $&t0
alterparam istep=1
reset
tran 400p 328n
meas tran t1 when v(c)=0.6 rise=1 td=20n
meas tran dv1 pp v(vsupply) from=100n to=300n
let slope = 0.032/320n
let ts0 = 4n*floor($t0v/4n) - 1.4n
let ts1 = 4n*floor(t1/4n) - 1.4n
let thr0_mv = 1000*(0.57 + (ts0 - 4.5n)*slope)
let thr1_mv = 1000*(0.57 + (ts1 - 4.5n)*slope)
let thr_shift_mv = abs(thr1_mv - thr0_mv)
let supply_pp_mv = 1000*dv1
echo "thr0_mv = $&thr0_mv"
echo "thr1_mv = $&thr1_mv"
echo "supply_pp_mv = $&supply_pp_mv"
echo "thr_shift_mv = $&thr_shift_mv"
.endc
.end
