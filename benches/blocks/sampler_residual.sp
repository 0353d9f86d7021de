Residual on VS at the sample, from AIN and from the calibration mux
.include "../../cells/slice.sp"
.include "../../cells/bank.sp"
.include "../../cells/bhiroq.sp"

* input held on tap 4 (0.45 V), where the other plates kick VS hardest; conversion
* for 10 cycles, then calibration of comparator 4 through the mux
vvdd vdd0 0 {vdd}
rvdd vdd0 vsupply 0.5
vhalf half 0 {0.5*vdd}
vrefh refh0 0 0.9
rrefh refh0 refh 10
vrefl refl0 0 0.3
rrefl refl0 refl 10
vclk clk0 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
rclk clk0 clk 50
vrst rst_n 0 {vdd}
vin ain0 0 0.45
rin ain0 ain 100

* controller outputs from sources: trim code 10000, CAL and SEL4 from cycle 10
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vt5 trim5 0 0
vt6 trim6 0 0
vt7 trim7 0 0
vt8 trim8 0 0
vt9 trim9 0 0
vt10 trim10 0 {vdd}
vt11 trim11 0 0
vt12 trim12 0 0
vt13 trim13 0 0
vt14 trim14 0 0
vt15 trim15 0 0
vt16 trim16 0 {vdd}
vt17 trim17 0 0
vt18 trim18 0 0
vt19 trim19 0 0
vt20 trim20 0 0
vt21 trim21 0 0
vt22 trim22 0 {vdd}
vt23 trim23 0 0
vt24 trim24 0 0
vt25 trim25 0 0
vt26 trim26 0 0
vt27 trim27 0 0
vt28 trim28 0 {vdd}
vt29 trim29 0 0
vt30 trim30 0 0
vt31 trim31 0 0
vt32 trim32 0 0
vt33 trim33 0 0
vt34 trim34 0 {vdd}
vt35 trim35 0 0
vt36 trim36 0 0
vt37 trim37 0 0
vt38 trim38 0 0
vt39 trim39 0 0
vt40 trim40 0 {vdd}
vt41 trim41 0 0
vt42 trim42 0 0
vt43 trim43 0 0
vt44 trim44 0 0
vt45 trim45 0 0
vt46 trim46 0 {vdd}
vt47 trim47 0 0
vt48 trim48 0 0
vt49 trim49 0 0
vt50 trim50 0 0
vt51 trim51 0 0
vt52 trim52 0 {vdd}
vt53 trim53 0 0
vt54 trim54 0 0
vt55 trim55 0 0
vt56 trim56 0 0
vt57 trim57 0 0
vt58 trim58 0 {vdd}
vt59 trim59 0 0
vt60 trim60 0 0
vt61 trim61 0 0
vt62 trim62 0 0
vt63 trim63 0 0
vt64 trim64 0 {vdd}
vt65 trim65 0 0
vt66 trim66 0 0
vt67 trim67 0 0
vt68 trim68 0 0
vt69 trim69 0 0
vt70 trim70 0 {vdd}
vt71 trim71 0 0
vt72 trim72 0 0
vt73 trim73 0 0
vt74 trim74 0 0
vt75 trim75 0 0
vt76 trim76 0 {vdd}
vt77 trim77 0 0
vt78 trim78 0 0
vt79 trim79 0 0
vt80 trim80 0 0
vt81 trim81 0 0
vt82 trim82 0 {vdd}
vt83 trim83 0 0
vt84 trim84 0 0
vt85 trim85 0 0
vt86 trim86 0 0
vt87 trim87 0 0
vt88 trim88 0 {vdd}
vt89 trim89 0 0
vcal cal 0 pwl(0 0 41n 0 41.1n {vdd})
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 pwl(0 0 41n 0 41.1n {vdd})
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0

xdut ain refh refl clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 done vsupply 0 trim0
+ trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40
+ trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53
+ trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66
+ trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79
+ trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 sel1 sel2 sel3 sel4
+ sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal 0 bhiroq
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f
cd8 d8 0 10f
cd9 d9 0 10f
cd10 d10 0 10f
cd11 d11 0 10f
cd12 d12 0 10f
cd13 d13 0 10f
cd14 d14 0 10f

.save v(half) v(xdut.ph1e) v(xdut.vs) v(xdut.t4) v(ain)

.control
tran 400p 80n
* the sample is the falling edge of PH1E
meas tran vs_conv find v(xdut.vs) when v(xdut.ph1e)=v(half) fall=9
meas tran t4_conv find v(xdut.t4) when v(xdut.ph1e)=v(half) fall=9
meas tran vs_cal find v(xdut.vs) when v(xdut.ph1e)=v(half) fall=19
meas tran t4_cal find v(xdut.t4) when v(xdut.ph1e)=v(half) fall=19
let residual_ain_mv = (vs_conv - 0.45) * 1000
let residual_mux_mv = (vs_cal - t4_cal) * 1000
let tap_error_conv_mv = (t4_conv - 0.45) * 1000
let tap_error_cal_mv = (t4_cal - 0.45) * 1000
print residual_ain_mv residual_mux_mv tap_error_conv_mv tap_error_cal_mv
.endc
.end
