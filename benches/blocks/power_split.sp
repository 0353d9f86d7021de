Bhiroq supply power of each block while converting
.include "../../cells/slice.sp"
.include "../../cells/bank.sp"

* The converter core's blocks at the top level, each on its own supply branch, so that the
* current of each block is that of its 0 V source. Conversion only: trim code 10000 (both
* polarities), CAL and SEL low, every VSEN high, a ramp over the input range across 24 cycles,
* power over cycles 4 to 24, and the phase timing with these loads in cycle 20.
.param tclk=4n
.param trelease=9n

* supply through 0.5 ohm in VDD and again in VSS, then one branch a block
* the transient starts from the operating point at full supply with the reset held, as in
* the calibrate bench
vvdd vdd0 0 {vdd}
rvdd vdd0 vsupply 0.5
rvss vssm 0 0.5
vlogic vsupply vdd_logic 0
vsampler vsupply vdd_sampler 0
vclkgen vsupply vdd_clkgen 0
vbank vsupply vdd_bank 0
voutreg vsupply vdd_outreg 0

* ladder ends from the reference source through 10 ohm
vrefh refh0 0 0.9
rrefh refh0 refh 10
vrefl refl0 0 0.3
rrefl refl0 refl 10

* clock with 50 ps edges through 50 ohm, reset from a 1 kohm driver
vclk clk0 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst0 rst_n 1k

* controller outputs held, through 1 kohm into their kit gates
vone one0 0 {vdd}
rone one0 one 1k
vzero zero0 0 0
rzero zero0 zero 1k

* input ramp from 0.28 V to 0.92 V through the 100 ohm source
vin ain0 0 pwl(0 0.28 16n 0.28 96n 0.92)
rin ain0 ain 100

xladder refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vssm ladder
xcal calbuf zero vdd_logic vssm sg13g2_buf_2
xdone done zero vdd_logic vssm sg13g2_buf_2
xsampler ain t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vs calbuf zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero ph1 ph1b ph2 ph2b vdd_sampler vssm sampler
xclkgen clk rst_n ph1e ph1eb ph1 ph1b ph2 ph2b ph2l ph2lb lat vdd_clkgen vssm clkgen
xbank vdd_bank vssm vs refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 refh zero zero zero
+ zero one zero zero zero zero zero one zero zero zero zero zero one zero zero zero zero zero one
+ zero zero zero zero zero one zero zero zero zero zero one zero zero zero zero zero one zero zero
+ zero zero zero one zero zero zero zero zero one zero zero zero zero zero one zero zero zero zero
+ zero one zero zero zero zero zero one zero zero zero zero zero one zero zero zero zero zero one
+ zero zero zero zero zero one zero one one one one zero one one one one one zero one one one one
+ one zero one one one one one zero one one one one one zero one one one one one zero one one one
+ one one zero one one one one one zero one one one one one zero one one one one one zero one one
+ one one one zero one one one one one zero one one one one one zero one one one one one zero one
+ one one one one zero one one one one one one one one one one one one one one one one ph1 ph1b ph1e
+ ph1eb ph2 ph2b ph2l ph2lb lat c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 bank
xoutreg c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 vdd_outreg vssm outreg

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

.save i(vlogic) i(vsampler) i(vclkgen) i(vbank) i(voutreg) i(vvdd) v(vsupply)
.save v(clk) v(ph1e) v(ph1eb) v(ph1) v(ph1b) v(ph2) v(ph2b) v(lat)
.option klu
* no printout of the operating point that starts the transient
.option noinit

.control
tran 400p 96n
meas tran logic_ma avg i(vlogic) from=16n to=96n
meas tran sampler_ma avg i(vsampler) from=16n to=96n
meas tran clkgen_ma avg i(vclkgen) from=16n to=96n
meas tran bank_ma avg i(vbank) from=16n to=96n
meas tran outreg_ma avg i(voutreg) from=16n to=96n
meas tran supply_ma avg i(vvdd) from=16n to=96n
meas tran supply_v avg v(vsupply) from=16n to=96n
let logic_mw = logic_ma * supply_v * 1e3
let sampler_mw = sampler_ma * supply_v * 1e3
let clkgen_mw = clkgen_ma * supply_v * 1e3
let bank_mw = bank_ma * supply_v * 1e3
let outreg_mw = outreg_ma * supply_v * 1e3
let total_mw = -supply_ma * supply_v * 1e3
print logic_mw sampler_mw clkgen_mw bank_mw outreg_mw total_mw

* Phase timing with the real bank, sampler and output register as the loads, at the bank's
* pins, in the cycle whose clock rises at 80 ns (mid-swing crossings, 10-90% edges)
let half = 0.5 * supply_v
let low = 0.1 * supply_v
let high = 0.9 * supply_v
let failures = 0
foreach name t_clk_rise t_clk_fall t_ph2_fall t_ph1e_rise t_ph1_rise t_ph1e_fall t_ph1_fall t_ph2_rise t_lat_rise t_lat_fall
  let $name = -1
end
meas tran t_clk_rise when v(clk)=$&half rise=1 td=79.5n
meas tran t_clk_fall when v(clk)=$&half fall=1 td=79.5n
meas tran t_ph2_fall when v(ph2)=$&half fall=1 td=79.5n
meas tran t_ph1e_rise when v(ph1e)=$&half rise=1 td=79.5n
meas tran t_ph1_rise when v(ph1)=$&half rise=1 td=79.5n
meas tran t_ph1e_fall when v(ph1e)=$&half fall=1 td=81.5n
meas tran t_ph1_fall when v(ph1)=$&half fall=1 td=81.5n
meas tran t_ph2_rise when v(ph2)=$&half rise=1 td=81.5n
meas tran t_lat_rise when v(lat)=$&half rise=1 td=83.5n
meas tran t_lat_fall when v(lat)=$&half fall=1 td=83.5n
foreach name t_clk_rise t_clk_fall t_ph2_fall t_ph1e_rise t_ph1_rise t_ph1e_fall t_ph1_fall t_ph2_rise t_lat_rise t_lat_fall
  let value = $name
  if value < 0
    echo error: missed event $name
    let failures = failures + 1
  end
end
let edge_max_ps = 0
foreach name lat ph1e ph1eb ph1 ph1b ph2 ph2b
  let edge_rise_$name = -1
  let edge_fall_$name = -1
  meas tran edge_rise_$name trig v($name) val=$&low rise=1 td=79.5n targ v($name) val=$&high rise=1 td=79.5n
  meas tran edge_fall_$name trig v($name) val=$&high fall=1 td=79.5n targ v($name) val=$&low fall=1 td=79.5n
  let value_rise = edge_rise_$name * 1e12
  let value_fall = edge_fall_$name * 1e12
  if value_rise < 0
    echo error: missed rising edge of $name
    let failures = failures + 1
  end
  if value_fall < 0
    echo error: missed falling edge of $name
    let failures = failures + 1
  end
  compose edge_high values $&edge_max_ps $&value_rise $&value_fall
  let edge_max_ps = vecmax(edge_high)
end
let ph1_ns = (t_ph1e_fall - t_ph1_rise) * 1e9
let ph2_ns = (t_lat_rise - t_ph2_rise) * 1e9
let lat_ns = (t_lat_fall - t_lat_rise) * 1e9
let sample_delay_ns = (t_ph1e_fall - t_clk_fall) * 1e9
let ph1e_lead_ps = (t_ph1_fall - t_ph1e_fall) * 1e12
let nonoverlap_rise_ps = (t_ph1e_rise - t_ph2_fall) * 1e12
let nonoverlap_rise_ph1_ps = (t_ph1_rise - t_ph2_fall) * 1e12
let nonoverlap_fall_ps = (t_ph2_rise - t_ph1_fall) * 1e12
print ph1_ns ph2_ns lat_ns sample_delay_ns ph1e_lead_ps
print nonoverlap_rise_ps nonoverlap_rise_ph1_ps nonoverlap_fall_ps edge_max_ps
print failures
.endc
.end
