Switch on-resistance across the input range
.option klu

vvdd vdd 0 {vdd}
vcal cal 0 0
vsel sel 0 0
vtap tap 0 0.6

* one recharge in PH2, then PH1 held while the input ramps from 0.3 to 0.9 V
vph1 ph10 0 pwl(0 0 2.98n 0 3.02n {vdd})
rph1 ph10 ph1 20
vph1b ph1b0 0 pwl(0 {vdd} 2.98n {vdd} 3.02n 0)
rph1b ph1b0 ph1b 20
vph2 ph20 0 pwl(0 {vdd} 2.83n {vdd} 2.87n 0)
rph2 ph20 ph2 20
vph2b ph2b0 0 pwl(0 0 2.83n 0 2.87n {vdd})
rph2b ph2b0 ph2b 20
vin ain 0 pwl(0 0.3 8n 0.3 68n 0.9)

* VS held 10 mV above AIN, so the current gives the on-resistance
evs vs ain vsense 0 1
vsense vsense 0 10m
xdut ain tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap vsout cal sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel ph1 ph1b ph2 ph2b vdd 0 sampler
vmeter vs vsout 0

* tap switches, each at its own tap, with the sizes of cells/sampler.sp
vt1 tapin1 0 0.3375
xt1n tapin1 vdd tapout1 0 sg13_lv_nmos w=4u l=0.13u ng=2
xt1p tapin1 0 tapout1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
vtm1 tapout1 tapin1 10m
vt2 tapin2 0 0.3750
xt2n tapin2 vdd tapout2 0 sg13_lv_nmos w=3u l=0.13u ng=2
xt2p tapin2 0 tapout2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
vtm2 tapout2 tapin2 10m
vt3 tapin3 0 0.4125
xt3n tapin3 vdd tapout3 0 sg13_lv_nmos w=3u l=0.13u ng=2
xt3p tapin3 0 tapout3 vdd sg13_lv_pmos w=3u l=0.13u ng=2
vtm3 tapout3 tapin3 10m
vt4 tapin4 0 0.4500
xt4n tapin4 vdd tapout4 0 sg13_lv_nmos w=4u l=0.13u ng=2
xt4p tapin4 0 tapout4 vdd sg13_lv_pmos w=4u l=0.13u ng=2
vtm4 tapout4 tapin4 10m
vt5 tapin5 0 0.4875
xt5n tapin5 vdd tapout5 0 sg13_lv_nmos w=6u l=0.13u ng=4
xt5p tapin5 0 tapout5 vdd sg13_lv_pmos w=6u l=0.13u ng=4
vtm5 tapout5 tapin5 10m
vt6 tapin6 0 0.5250
xt6n tapin6 vdd tapout6 0 sg13_lv_nmos w=10u l=0.13u ng=6
xt6p tapin6 0 tapout6 vdd sg13_lv_pmos w=10u l=0.13u ng=6
vtm6 tapout6 tapin6 10m
vt7 tapin7 0 0.5625
xt7n tapin7 vdd tapout7 0 sg13_lv_nmos w=16u l=0.13u ng=8
xt7p tapin7 0 tapout7 vdd sg13_lv_pmos w=16u l=0.13u ng=8
vtm7 tapout7 tapin7 10m
vt8 tapin8 0 0.6000
xt8n tapin8 vdd tapout8 0 sg13_lv_nmos w=20u l=0.13u ng=10
xt8p tapin8 0 tapout8 vdd sg13_lv_pmos w=20u l=0.13u ng=10
vtm8 tapout8 tapin8 10m
vt9 tapin9 0 0.6375
xt9n tapin9 vdd tapout9 0 sg13_lv_nmos w=14u l=0.13u ng=8
xt9p tapin9 0 tapout9 vdd sg13_lv_pmos w=14u l=0.13u ng=8
vtm9 tapout9 tapin9 10m
vt10 tapin10 0 0.6750
xt10n tapin10 vdd tapout10 0 sg13_lv_nmos w=10u l=0.13u ng=6
xt10p tapin10 0 tapout10 vdd sg13_lv_pmos w=10u l=0.13u ng=6
vtm10 tapout10 tapin10 10m
vt11 tapin11 0 0.7125
xt11n tapin11 vdd tapout11 0 sg13_lv_nmos w=7u l=0.13u ng=4
xt11p tapin11 0 tapout11 vdd sg13_lv_pmos w=7u l=0.13u ng=4
vtm11 tapout11 tapin11 10m
vt12 tapin12 0 0.7500
xt12n tapin12 vdd tapout12 0 sg13_lv_nmos w=5u l=0.13u ng=2
xt12p tapin12 0 tapout12 vdd sg13_lv_pmos w=5u l=0.13u ng=2
vtm12 tapout12 tapin12 10m
vt13 tapin13 0 0.7875
xt13n tapin13 vdd tapout13 0 sg13_lv_nmos w=4u l=0.13u ng=2
xt13p tapin13 0 tapout13 vdd sg13_lv_pmos w=4u l=0.13u ng=2
vtm13 tapout13 tapin13 10m
vt14 tapin14 0 0.8250
xt14n tapin14 vdd tapout14 0 sg13_lv_nmos w=3u l=0.13u ng=2
xt14p tapin14 0 tapout14 vdd sg13_lv_pmos w=3u l=0.13u ng=2
vtm14 tapout14 tapin14 10m
vt15 tapin15 0 0.8625
xt15n tapin15 vdd tapout15 0 sg13_lv_nmos w=3u l=0.13u ng=2
xt15p tapin15 0 tapout15 vdd sg13_lv_pmos w=3u l=0.13u ng=2
vtm15 tapout15 tapin15 10m

* stand-ins of the benches: bootstrapped plate switch and reset switch
vplate plate 0 0.6
eplategate plategate plate vdd 0 1
xplate plate plategate plateout 0 sg13_lv_nmos w=1.5u l=0.13u
vpm plateout plate 10m
vreset reset 0 0.55
xrn reset vdd resetout 0 sg13_lv_nmos w=16u l=0.13u ng=4
xrp reset 0 resetout vdd sg13_lv_pmos w=16u l=0.13u ng=4
vrm resetout reset 10m

.control
tran 50p 69n
let ron = 0.01 / abs(i(vmeter))
let input_switch_max_ohm = 0
let input_switch_min_ohm = 1e9
meas tran input_switch_30_ohm find ron at=8.00n
if input_switch_30_ohm > input_switch_max_ohm
  let input_switch_max_ohm = input_switch_30_ohm
end
if input_switch_30_ohm < input_switch_min_ohm
  let input_switch_min_ohm = input_switch_30_ohm
end
meas tran input_switch_45_ohm find ron at=23.00n
if input_switch_45_ohm > input_switch_max_ohm
  let input_switch_max_ohm = input_switch_45_ohm
end
if input_switch_45_ohm < input_switch_min_ohm
  let input_switch_min_ohm = input_switch_45_ohm
end
meas tran input_switch_60_ohm find ron at=38.00n
if input_switch_60_ohm > input_switch_max_ohm
  let input_switch_max_ohm = input_switch_60_ohm
end
if input_switch_60_ohm < input_switch_min_ohm
  let input_switch_min_ohm = input_switch_60_ohm
end
meas tran input_switch_75_ohm find ron at=53.00n
if input_switch_75_ohm > input_switch_max_ohm
  let input_switch_max_ohm = input_switch_75_ohm
end
if input_switch_75_ohm < input_switch_min_ohm
  let input_switch_min_ohm = input_switch_75_ohm
end
meas tran input_switch_90_ohm find ron at=68.00n
if input_switch_90_ohm > input_switch_max_ohm
  let input_switch_max_ohm = input_switch_90_ohm
end
if input_switch_90_ohm < input_switch_min_ohm
  let input_switch_min_ohm = input_switch_90_ohm
end
let boost = v(xdut.gate) - v(ain)
meas tran boost_v find boost at=38n
let input_switch_spread_pct = (input_switch_max_ohm / input_switch_min_ohm - 1) * 100
let tapr1 = 0.01 / abs(i(vtm1))
meas tran tap1_ohm find tapr1 at=68n
let tapr2 = 0.01 / abs(i(vtm2))
meas tran tap2_ohm find tapr2 at=68n
let tapr3 = 0.01 / abs(i(vtm3))
meas tran tap3_ohm find tapr3 at=68n
let tapr4 = 0.01 / abs(i(vtm4))
meas tran tap4_ohm find tapr4 at=68n
let tapr5 = 0.01 / abs(i(vtm5))
meas tran tap5_ohm find tapr5 at=68n
let tapr6 = 0.01 / abs(i(vtm6))
meas tran tap6_ohm find tapr6 at=68n
let tapr7 = 0.01 / abs(i(vtm7))
meas tran tap7_ohm find tapr7 at=68n
let tapr8 = 0.01 / abs(i(vtm8))
meas tran tap8_ohm find tapr8 at=68n
let tapr9 = 0.01 / abs(i(vtm9))
meas tran tap9_ohm find tapr9 at=68n
let tapr10 = 0.01 / abs(i(vtm10))
meas tran tap10_ohm find tapr10 at=68n
let tapr11 = 0.01 / abs(i(vtm11))
meas tran tap11_ohm find tapr11 at=68n
let tapr12 = 0.01 / abs(i(vtm12))
meas tran tap12_ohm find tapr12 at=68n
let tapr13 = 0.01 / abs(i(vtm13))
meas tran tap13_ohm find tapr13 at=68n
let tapr14 = 0.01 / abs(i(vtm14))
meas tran tap14_ohm find tapr14 at=68n
let tapr15 = 0.01 / abs(i(vtm15))
meas tran tap15_ohm find tapr15 at=68n
let tap_max_ohm = 0
if tap1_ohm > tap_max_ohm
  let tap_max_ohm = tap1_ohm
end
if tap2_ohm > tap_max_ohm
  let tap_max_ohm = tap2_ohm
end
if tap3_ohm > tap_max_ohm
  let tap_max_ohm = tap3_ohm
end
if tap4_ohm > tap_max_ohm
  let tap_max_ohm = tap4_ohm
end
if tap5_ohm > tap_max_ohm
  let tap_max_ohm = tap5_ohm
end
if tap6_ohm > tap_max_ohm
  let tap_max_ohm = tap6_ohm
end
if tap7_ohm > tap_max_ohm
  let tap_max_ohm = tap7_ohm
end
if tap8_ohm > tap_max_ohm
  let tap_max_ohm = tap8_ohm
end
if tap9_ohm > tap_max_ohm
  let tap_max_ohm = tap9_ohm
end
if tap10_ohm > tap_max_ohm
  let tap_max_ohm = tap10_ohm
end
if tap11_ohm > tap_max_ohm
  let tap_max_ohm = tap11_ohm
end
if tap12_ohm > tap_max_ohm
  let tap_max_ohm = tap12_ohm
end
if tap13_ohm > tap_max_ohm
  let tap_max_ohm = tap13_ohm
end
if tap14_ohm > tap_max_ohm
  let tap_max_ohm = tap14_ohm
end
if tap15_ohm > tap_max_ohm
  let tap_max_ohm = tap15_ohm
end
let plater = 0.01 / abs(i(vpm))
let resetr = 0.01 / abs(i(vrm))
meas tran plate_ohm find plater at=68n
meas tran reset_ohm find resetr at=68n
print input_switch_max_ohm input_switch_min_ohm input_switch_spread_pct boost_v
print tap_max_ohm plate_ohm reset_ohm
.endc
.end
