Comparator input-referred noise
.include "../cells/slice.sp"

vsupply vsupply 0 {vdd}

* taps through the ladder's mid-scale Thevenin resistance
vtdn tdn0 0 0.5625
vtk tk1 0 dc 0.6 ac 1
vstep tk0 tk1 pulse(0 20u 0.2n 10p 10p 10n 20n)
vtup tup0 0 0.6375
rtdn tdn0 tdn 300
rtk tk0 tk 300
rtup tup0 tup 300

* held input, 0.6 pF for the other 14 input capacitors
vin in0 0 0.6
rin in0 vs 100
cvs vs 0 0.6p

* evaluation phases, latch not firing
vph1e ph1e0 0 0
vph1eb ph1eb0 0 {vdd}
vph1 ph10 0 0
vph1b ph1b0 0 {vdd}
vph2 ph20 0 {vdd}
vph2b ph2b0 0 0
vlat lat0 0 0
vph2l ph2l0 0 {vdd}
vph2lb ph2lb0 0 0
r1 ph1e0 ph1e 20
r2 ph1eb0 ph1eb 20
r3 ph10 ph1 20
r4 ph1b0 ph1b 20
r5 ph20 ph2 20
r6 ph2b0 ph2b 20
r7 lat0 lat 20
r8 ph2l0 ph2l 20
r9 ph2lb0 ph2lb 20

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

* slice in evaluation
xs vs tk tdn tup b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat c vsupply 0 slice
cc c 0 3f

* An inductor holds the open FG at the trip point, because it is a DC short and noiseless.
* With a 1 Tohm resistor instead, the operating point left the FG 0.4 V away from OUT. At
* 1 kHz the inductor is 6 Tohm, so the FG is free across the band.
lbias xs.out1 xs.fg 1e9

* The latch gates float in evaluation, so inductors to VSS hold them at their reset level.
lgatep xs.inp 0 1e12
lgaten xs.inn 0 1e12

* reset-state neighbours for the capacitance slices
vtdnr tdnr0 0 0.5625
vtkr tkr0 0 dc 0.6 ac 0
vtupr tupr0 0 0.6375
rtdnr tdnr0 tdnr 300
rtkr tkr0 tkr 300
rtupr tupr0 tupr 300
vinr inr0 0 dc 0.6 ac 0
rinr inr0 vsr 100
cvsr vsr 0 0.6p

* reset phases with the access switch just open
vph1er ph1er0 0 0
vph1ebr ph1ebr0 0 {vdd}
vph1r ph1r0 0 {vdd}
vph1br ph1br0 0 0
vph2r ph2r0 0 0
vph2br ph2br0 0 {vdd}
r1r ph1er0 ph1er 20
r2r ph1ebr0 ph1ebr 20
r3r ph1r0 ph1r 20
r4r ph1br0 ph1br 20
r5r ph2r0 ph2r 20
r6r ph2br0 ph2br 20
r7r lat0 latr 20
vph2lr ph2lr0 0 0
vph2lbr ph2lbr0 0 {vdd}
r8r ph2lr0 ph2lr 20
r9r ph2lbr0 ph2lbr 20

* gamma: output held at the trip point, FG free
xgamma vsr tkr tdnr tupr b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1r ph1br ph1er ph1ebr ph2r ph2br ph2lr ph2lbr latr cg vsupply 0 slice
cgc cg 0 3f
egamma xgamma.out1 0 xs.out1 0 1
lgamma xgamma.out1 xgamma.fg 1e9

* Cin: FG and output held, the FG current gives the capacitance to the driven plates
xcap vsr tkr tdnr tupr b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vsen ph1r ph1br ph1er ph1ebr ph2r ph2br ph2lr ph2lbr latr cc2 vsupply 0 slice
ccc cc2 0 3f
ecapout xcap.out1 0 xs.out1 0 1
ecapfg fgheld 0 xs.out1 0 1
vfgcurrent fgheld xcap.fg 0

btemperature temperature 0 v=temper

.control
let k_boltzmann = 1.380649e-23
let f_cap = 1e6
let t_eval = 1.3e-9

* find the evaluation bias
op
let temp_c = v(temperature)
let supply = v(vsupply)
let vm = v(xs.out1)
let inn = v(xs.inn)
let fg_offset = v(xs.fg) - v(xs.out1)
set supply_text = "$&supply"
set bias_plot = $curplot

* measure Cin and gamma from VS in reset, at 1 MHz where every switch has settled
alter @vtk[acmag] = 0
alter @vinr[acmag] = 1
ac lin 1 $&f_cap $&f_cap
let cin = mag(i(vfgcurrent)) / (2 * pi * f_cap * mag(v(xcap.xfg.plate)))
let gamma = mag(v(xgamma.fg)) / mag(v(xgamma.xfg.plate))
set reset_plot = $curplot

* measure the capacitance on TK in evaluation, Cin and the half-step unit
alter @vinr[acmag] = 0
alter @vtkr[acmag] = 1
alter @vph1r[dc] = 0
alter @vph1br[dc] = $supply_text
alter @vph2r[dc] = $supply_text
alter @vph2br[dc] = 0
ac lin 1 $&f_cap $&f_cap
let ctk = mag(i(vfgcurrent)) / (2 * pi * f_cap * mag(v(tkr)))
set evaluation_plot = $curplot

* find the gain from TK to the latch gates
alter @vtkr[acmag] = 0
alter @vtk[acmag] = 1
ac dec 20 1k 10g
let gain = mag(v(xs.inp) - v(xs.inn))
let gain_dc = gain[0]
let gain_db = db(gain / vecmax(gain))
let f_3db = 0
meas ac f_3db when gain_db=-3 fall=1
set gain_plot = $curplot

* This is an estimate. ngspice has no periodic noise analysis, so the evaluation stage runs
* in .noise at its evaluation operating point, and the kT/C that is frozen on the FG when
* the access switch opens is added from the measured capacitances.
noise v(xs.inp, xs.inn) vtk dec 20 1k 10g
set noise_plot = $curplot

* step TK and read the output when LAT rises
alter @lbias[inductance] = 1
alter @lgamma[inductance] = 1
alter @lgatep[inductance] = 1
alter @lgaten[inductance] = 1
tran 5p 2.2n
let out_diff = v(xs.inp) - v(xs.inn)
let step_in = v(tk0) - v(tk1)
let t_decide = 0.2e-9 + t_eval
let out_before = 0
let out_decide = 0
let step = 0
meas tran out_before find out_diff at=0.19n
meas tran out_decide find out_diff at=$&t_decide
meas tran step find step_in at=$&t_decide

* fail the run on a missed measure
let f_3db = {$gain_plot}.f_3db
let gamma = {$reset_plot}.gamma
let fg_offset = {$bias_plot}.fg_offset
let failures = 0
if abs(fg_offset) > 1e-3
  echo error: the FG is not at the trip point
  let failures = failures + 1
end
if f_3db < 1e6
  echo error: the gain never fell by 3 dB
  let failures = failures + 1
end
if step < 10e-6
  echo error: the input step was not found
  let failures = failures + 1
end
if abs(out_decide - out_before) < step
  echo error: the output did not follow the input step
  let failures = failures + 1
end
if gamma < 0.1
  echo error: no FG step in reset
  let failures = failures + 1
end
if failures > 0
  quit 1
end

* The output noise is integrated from 1 kHz to 10 GHz and referred to the input by the gain
* that a step reaches when LAT rises, 1.3 ns after PH2, because the stages have not settled
* by then (f_3db is printed). The band holds all of the output noise and overstates it: the
* latch fires before the output reaches its stationary variance, the auto-zero cancels
* flicker noise below the clock rate, and leakage and gate current noise integrate on the
* open FG for only one evaluation, not down to 1 kHz.
let gain_step = abs(out_decide - out_before) / step
let input_share = {$reset_plot}.cin / {$evaluation_plot}.ctk
let evaluation_mv = {$noise_plot}.onoise_total / (gain_step * input_share) * 1e3

* refer the kT/C on the FG through Cin
let temp_c = {$bias_plot}.temp_c
let cin = {$reset_plot}.cin
let cts = cin / gamma
let sampled_mv = sqrt(k_boltzmann * (temp_c + 273.15) * cts) / cin * 1e3

let input_noise_mv = sqrt(evaluation_mv^2 + sampled_mv^2)

let cin_ff = cin * 1e15
let cts_ff = cts * 1e15
let ctk_ff = {$evaluation_plot}.ctk * 1e15
let gain_dc = {$gain_plot}.gain_dc
let f_3db_mhz = f_3db * 1e-6
let vm = {$bias_plot}.vm
let inn = {$bias_plot}.inn

print temp_c vm inn
print gain_dc f_3db_mhz gain_step
print cin_ff cts_ff ctk_ff gamma input_share
print evaluation_mv sampled_mv
print input_noise_mv
.endc

.end
