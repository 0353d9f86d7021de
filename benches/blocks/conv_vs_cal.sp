Bhiroq threshold in conversion against the calibration configuration
.include "../../cells/slice.sp"
.include "../../cells/bank.sp"
.include "../../cells/core.sp"

* Every level is bisected twice with the trim code at 10000 and h clear: in conversion
* through AIN, and in the calibration configuration through the mux, whose tap input the
* bench offsets by a series source. The difference is what calibration cannot see.
* timeline: clock rises at 4 ns * n, reset released after the 2nd edge, conversion
* bisection from cycle 8, calibration bisection from cycle 129
.param tclk=4n
.param trelease=9n

* supply through 0.5 ohm in VDD and again in VSS
* the transient starts from the operating point at full supply with the reset held, as in
* the calibrate bench
vvdd vdd0 0 {vdd}
rvdd vdd0 vsupply 0.5
rvss vssm 0 0.5

* ladder ends from the reference source through 10 ohm
vrefh refh0 0 0.9
rrefh refh0 refh 10
vrefl refl0 0 0.3
rrefl refl0 refl 10

* clock with 50 ps edges through 50 ohm, strobe 1.2 ns after each rising edge
vclk clk0 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
rclk clk0 clk 50
vstrobe strobe 0 pulse(0 {vdd} 5.2n 50p 50p 1.95n 4n)
vhalf half 0 {0.5*vdd}
vrst rst0 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst0 rst_n 1k

* trim code 10000, h clear, in both polarities, through 1 kohm into the slices' trim gating
vone one0 0 {vdd}
rone one0 one 1k
vzero zero0 0 0
rzero zero0 zero 1k

* held input and calibration offset from the bench's 16-bit sources through 100 ohm
bheld ain0 0 v = 0.2 + 0.8 / 65536 * ( v(acode0)*1 + v(acode1)*2 + v(acode2)*4 + v(acode3)*8 +
+ v(acode4)*16 + v(acode5)*32 + v(acode6)*64 + v(acode7)*128 + v(acode8)*256 + v(acode9)*512 +
+ v(acode10)*1024 + v(acode11)*2048 + v(acode12)*4096 + v(acode13)*8192 + v(acode14)*16384 +
+ v(acode15)*32768)
rin ain0 ain 100
boffset delta 0 v = 0.8 / 65536 * ( v(aoff0)*1 + v(aoff1)*2 + v(aoff2)*4 + v(aoff3)*8 +
+ v(aoff4)*16 + v(aoff5)*32 + v(aoff6)*64 + v(aoff7)*128 + v(aoff8)*256 + v(aoff9)*512 +
+ v(aoff10)*1024 + v(aoff11)*2048 + v(aoff12)*4096 + v(aoff13)*8192 + v(aoff14)*16384 +
+ v(aoff15)*32768 - 32768)

* ladder, and the mux taps each offset by a series source, which keeps the ladder's impedance.
* Linear E sources: behavioural ones here slowed the transient about tenfold.
xladder refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vssm ladder
em1 m1 t1 delta 0 1
em2 m2 t2 delta 0 1
em3 m3 t3 delta 0 1
em4 m4 t4 delta 0 1
em5 m5 t5 delta 0 1
em6 m6 t6 delta 0 1
em7 m7 t7 delta 0 1
em8 m8 t8 delta 0 1
em9 m9 t9 delta 0 1
em10 m10 t10 delta 0 1
em11 m11 t11 delta 0 1
em12 m12 t12 delta 0 1
em13 m13 t13 delta 0 1
em14 m14 t14 delta 0 1
em15 m15 t15 delta 0 1

xdut vsupply vssm ain refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 m1 m2 m3 m4 m5 m6
+ m7 m8 m9 m10 m11 m12 m13 m14 m15 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 done
+ zero zero zero zero one zero zero zero zero zero one zero zero zero zero zero one zero zero zero
+ zero zero one zero zero zero zero zero one zero zero zero zero zero one zero zero zero zero zero
+ one zero zero zero zero zero one zero zero zero zero zero one zero zero zero zero zero one zero
+ zero zero zero zero one zero zero zero zero zero one zero zero zero zero zero one zero zero zero
+ zero zero one zero zero zero zero zero one zero one one one one zero one one one one one zero one
+ one one one one zero one one one one one zero one one one one one zero one one one one one zero
+ one one one one one zero one one one one one zero one one one one one zero one one one one one
+ zero one one one one one zero one one one one one zero one one one one one zero one one one one
+ one zero one one one one one zero one sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 vsen1 vsen2 vsen3 vsen4 vsen5 vsen6 vsen7 vsen8 vsen9 vsen10 vsen11 vsen12
+ vsen13 vsen14 vsen15 cal zero c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 core

* output pins load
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
cdone done 0 10f

* bisection in Icarus, bridged with 100 ps edges; it reads the latch outputs directly
* Latch and flip-flop outputs can move slowly near a tie, so they pass a Schmitt stage
* (rising at 0.7 VDD, falling at 0.3 VDD) before a mid-rail bridge. An adc_bridge whose
* in_low and in_high differ gives X in between, which Verilog counts as an edge.
.model schmitt hyst(in_low={0.5*vdd} in_high={0.5*vdd} hyst={0.2*vdd} out_lower_limit=0
+ out_upper_limit={vdd} input_domain=0.01 fraction=TRUE)
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model to_source dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
ahc1 c1 c1_h schmitt
ahc2 c2 c2_h schmitt
ahc3 c3 c3_h schmitt
ahc4 c4 c4_h schmitt
ahc5 c5 c5_h schmitt
ahc6 c6 c6_h schmitt
ahc7 c7 c7_h schmitt
ahc8 c8 c8_h schmitt
ahc9 c9 c9_h schmitt
ahc10 c10 c10_h schmitt
ahc11 c11 c11_h schmitt
ahc12 c12 c12_h schmitt
ahc13 c13 c13_h schmitt
ahc14 c14 c14_h schmitt
ahc15 c15 c15_h schmitt
abridge_in [clk strobe c1_h c2_h c3_h c4_h c5_h c6_h c7_h c8_h c9_h c10_h c11_h c12_h c13_h c14_h
+ c15_h] [dclk dstrobe dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15] to_digital
actl [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dclk dstrobe] [doff15 doff14
+ doff13 doff12 doff11 doff10 doff9 doff8 doff7 doff6 doff5 doff4 doff3 doff2 doff1 doff0 dcode15
+ dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2
+ dcode1 dcode0 dcal dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4
+ dsel3 dsel2 dsel1 dvsen15 dvsen14 dvsen13 dvsen12 dvsen11 dvsen10 dvsen9 dvsen8 dvsen7 dvsen6
+ dvsen5 dvsen4 dvsen3 dvsen2 dvsen1] bench
.model bench d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/conv_cal_top.vvp"]
abridge_out [dcal dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13
+ dsel14 dsel15 dvsen1 dvsen2 dvsen3 dvsen4 dvsen5 dvsen6 dvsen7 dvsen8 dvsen9 dvsen10 dvsen11
+ dvsen12 dvsen13 dvsen14 dvsen15] [cal sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 vsen1 vsen2 vsen3 vsen4 vsen5 vsen6 vsen7 vsen8 vsen9 vsen10 vsen11 vsen12
+ vsen13 vsen14 vsen15] to_analog
abridge_code [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11
+ dcode12 dcode13 dcode14 dcode15 doff0 doff1 doff2 doff3 doff4 doff5 doff6 doff7 doff8 doff9 doff10
+ doff11 doff12 doff13 doff14 doff15] [acode0 acode1 acode2 acode3 acode4 acode5 acode6 acode7
+ acode8 acode9 acode10 acode11 acode12 acode13 acode14 acode15 aoff0 aoff1 aoff2 aoff3 aoff4 aoff5
+ aoff6 aoff7 aoff8 aoff9 aoff10 aoff11 aoff12 aoff13 aoff14 aoff15] to_source

.save v(half) v(clk) v(ain) v(delta) v(refl) v(refh)

* keep the analog truncation tolerance beside d_cosim (see calibrate)
.option xtrtol=7
.option klu
* no printout of the operating point that starts the transient
.option noinit
* 1 pA at 1 V from every node to ground, far below the junction leakage of any node here. It
* carried two mismatch samples through that had stopped with "timestep too small" on a singular
* matrix, with the sparse solver as with KLU; it did not prevent three later stops (doc/failures.md).
.option rshunt=1e12

.control
tran 400p 1064n
meas tran refl_pin avg v(refl) from=20n to=1060n
meas tran refh_pin avg v(refh) from=20n to=1060n
.endc
.end
