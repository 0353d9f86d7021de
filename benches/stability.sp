Reset loop stability of the comparator
.include "../cells/slice.sp"

vsupply vsupply 0 {vdd}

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

* reset phases: access switch and VS switch on, latch in reset
vph1 ph10 0 {vdd}
vph1b ph1b0 0 0
vph2 ph20 0 0
vph2b ph2b0 0 {vdd}
vph2l ph2l0 0 0
vph2lb ph2lb0 0 {vdd}
vlat lat0 0 0
vph1e ph1e0 0 {vdd}
vph1eb ph1eb0 0 0

* access switch of the open twin
vopen open0 0 0
vopenb openb0 0 {vdd}

* closed slice with its own neighbours
vtk tk0 0 0.6
vtdn tdn0 0 0.5625
vtup tup0 0 0.6375
rtk tk0 tk 300
rtdn tdn0 tdn 300
rtup tup0 tup 300
vin in0 0 0.6
rin in0 vs 100
cvs vs 0 0.6p
r1 ph10 ph1 20
r2 ph1b0 ph1b 20
r3 ph20 ph2 20
r4 ph2b0 ph2b 20
r5 lat0 lat 20
r6 ph1e0 ph1e 20
r7 ph1eb0 ph1eb 20
r8 ph2l0 ph2l 20
r9 ph2lb0 ph2lb 20
xclosed vs tk tdn tup b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat c vsupply 0 slice
cc c 0 3f
ifg 0 xclosed.fg dc 0 ac 0
iout 0 xclosed.out1 dc 0 ac 0

* open twin, FG held at the trip point through an inductor
rtko tk0 tko 300
rtdno tdn0 tdno 300
rtupo tup0 tupo 300
rino in0 vso 100
cvso vso 0 0.6p
r1o ph10 ph1o 20
r2o ph1b0 ph1bo 20
r3o ph20 ph2o 20
r4o ph2b0 ph2bo 20
r5o lat0 lato 20
r6o open0 ph1eo 20
r7o openb0 ph1ebo 20
r8o ph2l0 ph2lo 20
r9o ph2lb0 ph2lbo 20
xopen vso tko tdno tupo b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1o ph1bo ph1eo ph1ebo ph2o ph2bo ph2lo ph2lbo lato co vsupply 0 slice
cco co 0 3f
lopen xopen.out1 xopen.fg 1e9
ifgo 0 xopen.fg dc 0 ac 0
iouto 0 xopen.out1 dc 0 ac 0

* The latch sits in reset with its gates held at VSS, and its set-reset hold closes no loop
* through the comparator. The trim DAC and the plate switches close no loop either, so the FG
* inverter and its access switch form the only loop in reset.

.control
* bias, both slices at the trip point
op
let supply = v(vsupply)
let vm = v(xclosed.out1)
let open_offset_mv = (v(xopen.fg) - v(xclosed.fg)) * 1e3
let latch_low = max(v(xclosed.xlatch.op), v(xclosed.xlatch.on)) / supply
set bias_plot = $curplot

* current into FG
alter @ifg[acmag] = 1
alter @ifgo[acmag] = 1
ac dec 20 1k 100g
set fg_plot = $curplot

* current into OUT
alter @ifg[acmag] = 0
alter @ifgo[acmag] = 0
alter @iout[acmag] = 1
alter @iouto[acmag] = 1
ac dec 20 1k 100g
set out_plot = $curplot

* The loop cannot be opened without editing the cell, so the double-injection loop gain is
* built by superposition. A probe source in series with the switch at the FG end acts as
* the current y_switch * v into FG and out of OUT, and the probe's current injection is a
* current into FG. The switch admittance is the closed slice's transfer admittance less
* that of the open twin.

* node impedances of both slices
let z_ff = {$fg_plot}.v(xclosed.fg)
let z_of = {$fg_plot}.v(xclosed.out1)
let z_fo = v(xclosed.fg)
let z_oo = v(xclosed.out1)
let zo_ff = {$fg_plot}.v(xopen.fg)
let zo_of = {$fg_plot}.v(xopen.out1)
let zo_fo = v(xopen.fg)
let zo_oo = v(xopen.out1)

* switch admittance from the transfer admittances, closed less open
let y_closed = -z_fo / (z_ff * z_oo - z_fo * z_of)
let y_open = -zo_fo / (zo_ff * zo_oo - zo_fo * zo_of)
let y_switch = y_open - y_closed

* voltage injection
let v_forward = y_switch * (z_ff - z_fo)
let t_voltage = (1 - v_forward) / v_forward

* current injection, i_return arrives through the switch
let i_return = y_switch * (z_of - z_ff)
let t_current = -i_return / (1 + i_return)

let loop = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi

let unity_freq = 0
let unity_deg = 0
meas ac unity_freq when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1

let loop_gain_db = loop_db[0]
let low_deg = loop_deg[0]
let switch_ohm = 1 / real(y_switch[0])
let phase_margin_deg = 180 + unity_deg
let unity_gain_mhz = unity_freq * 1e-6
let vm = {$bias_plot}.vm
let open_offset_mv = {$bias_plot}.open_offset_mv
let latch_low = {$bias_plot}.latch_low

* fail the run on a missed crossing or a wrong bias
let failures = 0
if unity_freq < 1e3
  echo error: the loop gain never crossed 0 dB
  let failures = failures + 1
end
if abs(low_deg) > 10
  echo error: the loop gain at 1 kHz is not in phase
  let failures = failures + 1
end
if abs(open_offset_mv) > 1
  echo error: the open twin is not at the trip point
  let failures = failures + 1
end
if latch_low > 0.1
  echo error: the latch is not in reset
  let failures = failures + 1
end
if failures > 0
  quit 1
end

print vm open_offset_mv switch_ohm low_deg
print loop_gain_db unity_gain_mhz
print phase_margin_deg
.endc

.end
