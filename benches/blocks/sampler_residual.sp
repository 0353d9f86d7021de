Residual on VS at the sample, every input level
.option klu

* supplies and the source
vvdd vdd 0 {vdd}
vopen open 0 {0.98*vdd}
vhalf half 0 {0.5*vdd}
vreset reset 0 0.55
vin ain0 0 pwl(0 0.6 8n 0.6 8.04n 0.3 16n 0.3 16.04n 0.45 24n 0.45 24.04n 0.6 32n 0.6 32.04n 0.75 40n 0.75 40.04n 0.9)
rin ain0 ain 100

* ladder taps through their Thevenin resistance, 1.2 kohm ladder
vt1 ideal1 0 0.3375
rt1 ideal1 t1 70
vt2 ideal2 0 0.3750
rt2 ideal2 t2 131
vt3 ideal3 0 0.4125
rt3 ideal3 t3 183
vt4 ideal4 0 0.4500
rt4 ideal4 t4 225
vt5 ideal5 0 0.4875
rt5 ideal5 t5 258
vt6 ideal6 0 0.5250
rt6 ideal6 t6 281
vt7 ideal7 0 0.5625
rt7 ideal7 t7 295
vt8 ideal8 0 0.6000
rt8 ideal8 t8 300
vt9 ideal9 0 0.6375
rt9 ideal9 t9 295
vt10 ideal10 0 0.6750
rt10 ideal10 t10 281
vt11 ideal11 0 0.7125
rt11 ideal11 t11 258
vt12 ideal12 0 0.7500
rt12 ideal12 t12 225
vt13 ideal13 0 0.7875
rt13 ideal13 t13 183
vt14 ideal14 0 0.8250
rt14 ideal14 t14 131
vt15 ideal15 0 0.8625
rt15 ideal15 t15 70

* phases through 20 ohm, 40 ps edges, CLK rising at every 4 ns
vph1 ph10 0 pulse(0 {vdd} 0.23n 40p 40p 2.36n 4n)
rph1 ph10 ph1 20
vph1b ph1b0 0 pulse({vdd} 0 0.23n 40p 40p 2.36n 4n)
rph1b ph1b0 ph1b 20
vph1e ph1e0 0 pulse(0 {vdd} 0.23n 40p 40p 2.31n 4n)
rph1e ph1e0 ph1e 20
vph1eb ph1eb0 0 pulse({vdd} 0 0.23n 40p 40p 2.31n 4n)
rph1eb ph1eb0 ph1eb 20
vph2 ph20 0 pulse({vdd} 0 0.10n 40p 40p 2.59n 4n)
rph2 ph20 ph2 20
vph2b ph2b0 0 pulse(0 {vdd} 0.10n 40p 40p 2.59n 4n)
rph2b ph2b0 ph2b 20
vcal cal 0 0
vsel sel 0 0

xdut ain t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vs cal sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel ph1 ph1b ph2 ph2b vdd 0 sampler

* bank load: stand-in for the 15 comparators
* Each input capacitor moves from its tap onto VS at PH1 through a 600 ohm plate switch
* while a 1.5 kohm reset switch holds its floating gate at 0.55 V. A transmission gate
* of 600 ohm at slow mid-rail is 64u and would hang about 3.6 pF of channel on VS, so the
* plate switches are kit NMOS with an ideal bootstrapped gate drive (VS or the tap, plus VDD).
bplate plategate 0 v = v(ph1) / vdd * (v(vs) + vdd)
.subckt comparator_load VS TK RESET PLATEGATE STAY PH1E PH1EB VDD VSS
* plate switches, about 600 ohm at slow
xsv VS PLATEGATE plate VSS sg13_lv_nmos w=1.5u l=0.13u
xst TK STAY plate VSS sg13_lv_nmos w=1.5u l=0.13u
* Cin, 25 units
xcin1 fg plate cap_cmim w=1.14u l=1.16u
xcin2 fg plate cap_cmim w=1.14u l=1.16u
xcin3 fg plate cap_cmim w=1.14u l=1.16u
xcin4 fg plate cap_cmim w=1.14u l=1.16u
xcin5 fg plate cap_cmim w=1.14u l=1.16u
xcin6 fg plate cap_cmim w=1.14u l=1.16u
xcin7 fg plate cap_cmim w=1.14u l=1.16u
xcin8 fg plate cap_cmim w=1.14u l=1.16u
xcin9 fg plate cap_cmim w=1.14u l=1.16u
xcin10 fg plate cap_cmim w=1.14u l=1.16u
xcin11 fg plate cap_cmim w=1.14u l=1.16u
xcin12 fg plate cap_cmim w=1.14u l=1.16u
xcin13 fg plate cap_cmim w=1.14u l=1.16u
xcin14 fg plate cap_cmim w=1.14u l=1.16u
xcin15 fg plate cap_cmim w=1.14u l=1.16u
xcin16 fg plate cap_cmim w=1.14u l=1.16u
xcin17 fg plate cap_cmim w=1.14u l=1.16u
xcin18 fg plate cap_cmim w=1.14u l=1.16u
xcin19 fg plate cap_cmim w=1.14u l=1.16u
xcin20 fg plate cap_cmim w=1.14u l=1.16u
xcin21 fg plate cap_cmim w=1.14u l=1.16u
xcin22 fg plate cap_cmim w=1.14u l=1.16u
xcin23 fg plate cap_cmim w=1.14u l=1.16u
xcin24 fg plate cap_cmim w=1.14u l=1.16u
xcin25 fg plate cap_cmim w=1.14u l=1.16u
* reset loop, about 1.5 kohm at slow and 100 fF more on the floating gate with the
* reset switch's own channel
xrn RESET PH1E fg VSS sg13_lv_nmos w=16u l=0.13u ng=4
xrp RESET PH1EB fg VDD sg13_lv_pmos w=16u l=0.13u ng=4
* half-width dummies clocked in antiphase, as the comparator's access switch has
xdn fg PH1EB fg VSS sg13_lv_nmos w=8u l=0.13u ng=2
xdp fg PH1E fg VDD sg13_lv_pmos w=8u l=0.13u ng=2
xcfg fg VSS cap_cmim w=5.2u l=5.2u
.ends comparator_load
bstay1 stay1 0 v = v(ph2) / vdd * (v(t1) + vdd)
xload1 vs t1 reset plategate stay1 ph1e ph1eb vdd 0 comparator_load
bstay2 stay2 0 v = v(ph2) / vdd * (v(t2) + vdd)
xload2 vs t2 reset plategate stay2 ph1e ph1eb vdd 0 comparator_load
bstay3 stay3 0 v = v(ph2) / vdd * (v(t3) + vdd)
xload3 vs t3 reset plategate stay3 ph1e ph1eb vdd 0 comparator_load
bstay4 stay4 0 v = v(ph2) / vdd * (v(t4) + vdd)
xload4 vs t4 reset plategate stay4 ph1e ph1eb vdd 0 comparator_load
bstay5 stay5 0 v = v(ph2) / vdd * (v(t5) + vdd)
xload5 vs t5 reset plategate stay5 ph1e ph1eb vdd 0 comparator_load
bstay6 stay6 0 v = v(ph2) / vdd * (v(t6) + vdd)
xload6 vs t6 reset plategate stay6 ph1e ph1eb vdd 0 comparator_load
bstay7 stay7 0 v = v(ph2) / vdd * (v(t7) + vdd)
xload7 vs t7 reset plategate stay7 ph1e ph1eb vdd 0 comparator_load
bstay8 stay8 0 v = v(ph2) / vdd * (v(t8) + vdd)
xload8 vs t8 reset plategate stay8 ph1e ph1eb vdd 0 comparator_load
bstay9 stay9 0 v = v(ph2) / vdd * (v(t9) + vdd)
xload9 vs t9 reset plategate stay9 ph1e ph1eb vdd 0 comparator_load
bstay10 stay10 0 v = v(ph2) / vdd * (v(t10) + vdd)
xload10 vs t10 reset plategate stay10 ph1e ph1eb vdd 0 comparator_load
bstay11 stay11 0 v = v(ph2) / vdd * (v(t11) + vdd)
xload11 vs t11 reset plategate stay11 ph1e ph1eb vdd 0 comparator_load
bstay12 stay12 0 v = v(ph2) / vdd * (v(t12) + vdd)
xload12 vs t12 reset plategate stay12 ph1e ph1eb vdd 0 comparator_load
bstay13 stay13 0 v = v(ph2) / vdd * (v(t13) + vdd)
xload13 vs t13 reset plategate stay13 ph1e ph1eb vdd 0 comparator_load
bstay14 stay14 0 v = v(ph2) / vdd * (v(t14) + vdd)
xload14 vs t14 reset plategate stay14 ph1e ph1eb vdd 0 comparator_load
bstay15 stay15 0 v = v(ph2) / vdd * (v(t15) + vdd)
xload15 vs t15 reset plategate stay15 ph1e ph1eb vdd 0 comparator_load

.save v(open) v(half) v(ph1) v(ph1e) v(vs) v(ain0) v(ain) i(vin) v(xdut.gate) v(xdut.bottom)

.control
tran 10p 48n

* measure VS against its source at every sample after the first two; a missed
* sample leaves its figure at -1 and lowers samples_found
let worst = 0
let count = 0
let vs3 = -1
meas tran vs3 find v(vs) when v(ph1e)=v(open) fall=3
if vs3 > 0
  let error3 = abs(vs3 - 0.3) * 1000
  let count = count + 1
  if error3 > worst
    let worst = error3
  end
end
let vs4 = -1
meas tran vs4 find v(vs) when v(ph1e)=v(open) fall=4
if vs4 > 0
  let error4 = abs(vs4 - 0.3) * 1000
  let count = count + 1
  if error4 > worst
    let worst = error4
  end
end
let vs5 = -1
meas tran vs5 find v(vs) when v(ph1e)=v(open) fall=5
if vs5 > 0
  let error5 = abs(vs5 - 0.45) * 1000
  let count = count + 1
  if error5 > worst
    let worst = error5
  end
end
let vs6 = -1
meas tran vs6 find v(vs) when v(ph1e)=v(open) fall=6
if vs6 > 0
  let error6 = abs(vs6 - 0.45) * 1000
  let count = count + 1
  if error6 > worst
    let worst = error6
  end
end
let vs7 = -1
meas tran vs7 find v(vs) when v(ph1e)=v(open) fall=7
if vs7 > 0
  let error7 = abs(vs7 - 0.6) * 1000
  let count = count + 1
  if error7 > worst
    let worst = error7
  end
end
let vs8 = -1
meas tran vs8 find v(vs) when v(ph1e)=v(open) fall=8
if vs8 > 0
  let error8 = abs(vs8 - 0.6) * 1000
  let count = count + 1
  if error8 > worst
    let worst = error8
  end
end
let vs9 = -1
meas tran vs9 find v(vs) when v(ph1e)=v(open) fall=9
if vs9 > 0
  let error9 = abs(vs9 - 0.75) * 1000
  let count = count + 1
  if error9 > worst
    let worst = error9
  end
end
let vs10 = -1
meas tran vs10 find v(vs) when v(ph1e)=v(open) fall=10
if vs10 > 0
  let error10 = abs(vs10 - 0.75) * 1000
  let count = count + 1
  if error10 > worst
    let worst = error10
  end
end
let vs11 = -1
meas tran vs11 find v(vs) when v(ph1e)=v(open) fall=11
if vs11 > 0
  let error11 = abs(vs11 - 0.9) * 1000
  let count = count + 1
  if error11 > worst
    let worst = error11
  end
end
let vs12 = -1
meas tran vs12 find v(vs) when v(ph1e)=v(open) fall=12
if vs12 > 0
  let error12 = abs(vs12 - 0.9) * 1000
  let count = count + 1
  if error12 > worst
    let worst = error12
  end
end
let vs_error_mv = worst

* chain time constant from the step to 0.9 V, and the charge that VS takes per volt
let early = -1
meas tran early find v(vs) at=41.6n
let late = -1
meas tran late find v(vs) at=42.1n
let chain_tau_ns = 0.5 / ln((0.9 - early) / (0.9 - late))
let qstep = -1
meas tran qstep integ i(vin) from=40n to=44n
let qhold = -1
meas tran qhold integ i(vin) from=44n to=48n
let vs_capacitance_pf = (qhold - qstep) / 0.15 * 1e12

* turn-off: PH1 falling to the gate within 0.4 V of AIN, at 0.9 V
let overdrive = v(xdut.gate) - v(ain)
let phaseend = -1
meas tran phaseend when v(ph1)=v(half) fall=11
let gateend = -1
meas tran gateend when overdrive=0.4 fall=11
let turnoff_ns = -1
if phaseend > 0 & gateend > phaseend
  let turnoff_ns = (gateend - phaseend) * 1e9
end

* turn-on: PH1 rising to the gate 0.4 V above AIN, and the bottom plate just before
let phasestart = -1
meas tran phasestart when v(ph1)=v(half) rise=11
let gatestart = -1
meas tran gatestart when overdrive=0.4 rise=11
let turnon_ns = -1
if phasestart > 0 & gatestart > phasestart
  let turnon_ns = (gatestart - phasestart) * 1e9
end
let bottom_start_mv = -1
meas tran bottom_start_mv find v(xdut.bottom) at=40.2n
let bottom_start_mv = bottom_start_mv * 1000
let samples_found = count
print error3 error4 error5 error6 error7 error8 error9 error10 error11 error12
print vs_error_mv samples_found chain_tau_ns vs_capacitance_pf turnon_ns turnoff_ns bottom_start_mv
.endc
.end
