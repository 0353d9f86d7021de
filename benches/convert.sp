Bhiroq converter: start-up calibration, then a 200-cycle ramp at 250 MS/s
.include "../cells/slice.sp"
* The bank is the schematic until it is drawn. Once it is, this deck includes the bank netlist
* extracted in the same run and fails if that is missing (review case C2); not built yet.
.include "../cells/bank.sp"
.include "../cells/core.sp"
.include "../cells/bhiroq.sp"

* timeline: clock rises at 4 ns * n, reset released after the 2nd edge, calibration done
* at cycle 109, ramp over cycles 120 to 320
.param tclk=4n
.param trelease=9n
.param tramp=480n

* supply through 0.5 ohm of package and grid in VDD and again in VSS, the largest supply
* impedance that the datasheet allows (review case C1). The transient starts from the
* operating point at full supply with the reset held: a start from zero with the supply
* ramping took every latch and flip-flop through mid-rail at once at 0.6 to 0.8 V, where
* ngspice stopped with "timestep too small" (slow, sample 1, doc/failures.md). Power-up from
* zero is the startup bench's.
vvdd vdd0 0 {vdd}
rvdd vdd0 vsupply 0.5
rvss vssm 0 0.5

* ladder ends from the reference source through 10 ohm
vrefh refh0 0 0.9
rrefh refh0 refh 10
vrefl refl0 0 0.3
rrefl refl0 refl 10

* clock with 50 ps edges through 50 ohm
vclk clk0 0 pulse(0 {vdd} 4n 50p 50p 1.95n 4n)
rclk clk0 clk 50

* mid-rail for the measures
vhalf half 0 {0.5*vdd}

* reset from a 1 kohm driver
vrst rst0 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst0 rst_n 1k

* ramp from 0.28 V to 0.92 V through the 100 ohm source
vin ain0 0 pwl(0 0.28 {tramp} 0.28 {tramp+200*tclk} 0.92)
rin ain0 ain 100

xdut ain refh refl clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 done vsupply vssm
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28
+ trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42
+ trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56
+ trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70
+ trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84
+ trim85 trim86 trim87 trim88 trim89 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7 trimn8
+ trimn9 trimn10 trimn11 trimn12 trimn13 trimn14 trimn15 trimn16 trimn17 trimn18 trimn19 trimn20
+ trimn21 trimn22 trimn23 trimn24 trimn25 trimn26 trimn27 trimn28 trimn29 trimn30 trimn31 trimn32
+ trimn33 trimn34 trimn35 trimn36 trimn37 trimn38 trimn39 trimn40 trimn41 trimn42 trimn43 trimn44
+ trimn45 trimn46 trimn47 trimn48 trimn49 trimn50 trimn51 trimn52 trimn53 trimn54 trimn55 trimn56
+ trimn57 trimn58 trimn59 trimn60 trimn61 trimn62 trimn63 trimn64 trimn65 trimn66 trimn67 trimn68
+ trimn69 trimn70 trimn71 trimn72 trimn73 trimn74 trimn75 trimn76 trimn77 trimn78 trimn79 trimn80
+ trimn81 trimn82 trimn83 trimn84 trimn85 trimn86 trimn87 trimn88 trimn89 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vsen1 vsen2 vsen3 vsen4 vsen5 vsen6 vsen7
+ vsen8 vsen9 vsen10 vsen11 vsen12 vsen13 vsen14 vsen15 cal ctldone c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
+ c11 c12 c13 c14 c15 bhiroq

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

* controller in Icarus, bridged with 100 ps edges
* Latch and flip-flop outputs can move slowly near a tie, so they pass a Schmitt stage
* (rising at 0.7 VDD, falling at 0.3 VDD) before a mid-rail bridge. An adc_bridge whose
* in_low and in_high differ gives X in between, which Verilog counts as an edge.
.model schmitt hyst(in_low={0.5*vdd} in_high={0.5*vdd} hyst={0.2*vdd} out_lower_limit=0
+ out_upper_limit={vdd} input_domain=0.01 fraction=TRUE)
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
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
ahd0 d0 d0_h schmitt
ahd1 d1 d1_h schmitt
ahd2 d2 d2_h schmitt
ahd3 d3 d3_h schmitt
ahd4 d4 d4_h schmitt
ahd5 d5 d5_h schmitt
ahd6 d6 d6_h schmitt
ahd7 d7 d7_h schmitt
ahd8 d8 d8_h schmitt
ahd9 d9 d9_h schmitt
ahd10 d10 d10_h schmitt
ahd11 d11 d11_h schmitt
ahd12 d12 d12_h schmitt
ahd13 d13 d13_h schmitt
ahd14 d14 d14_h schmitt
abridge_in [clk rst_n c1_h c2_h c3_h c4_h c5_h c6_h c7_h c8_h c9_h c10_h c11_h c12_h c13_h c14_h
+ c15_h d0_h d1_h d2_h d3_h d4_h d5_h d6_h d7_h d8_h d9_h d10_h d11_h d12_h d13_h d14_h] [dclk drst
+ dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7
+ dd8 dd9 dd10 dd11 dd12 dd13 dd14] to_digital
actl [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dd14 dd13 dd12 dd11 dd10 dd9
+ dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 drst dclk] [dctldone dcal dsel15 dsel14 dsel13 dsel12 dsel11
+ dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dvsen15 dvsen14 dvsen13 dvsen12
+ dvsen11 dvsen10 dvsen9 dvsen8 dvsen7 dvsen6 dvsen5 dvsen4 dvsen3 dvsen2 dvsen1 dtrimn89 dtrimn88
+ dtrimn87 dtrimn86 dtrimn85 dtrimn84 dtrimn83 dtrimn82 dtrimn81 dtrimn80 dtrimn79 dtrimn78 dtrimn77
+ dtrimn76 dtrimn75 dtrimn74 dtrimn73 dtrimn72 dtrimn71 dtrimn70 dtrimn69 dtrimn68 dtrimn67 dtrimn66
+ dtrimn65 dtrimn64 dtrimn63 dtrimn62 dtrimn61 dtrimn60 dtrimn59 dtrimn58 dtrimn57 dtrimn56 dtrimn55
+ dtrimn54 dtrimn53 dtrimn52 dtrimn51 dtrimn50 dtrimn49 dtrimn48 dtrimn47 dtrimn46 dtrimn45 dtrimn44
+ dtrimn43 dtrimn42 dtrimn41 dtrimn40 dtrimn39 dtrimn38 dtrimn37 dtrimn36 dtrimn35 dtrimn34 dtrimn33
+ dtrimn32 dtrimn31 dtrimn30 dtrimn29 dtrimn28 dtrimn27 dtrimn26 dtrimn25 dtrimn24 dtrimn23 dtrimn22
+ dtrimn21 dtrimn20 dtrimn19 dtrimn18 dtrimn17 dtrimn16 dtrimn15 dtrimn14 dtrimn13 dtrimn12 dtrimn11
+ dtrimn10 dtrimn9 dtrimn8 dtrimn7 dtrimn6 dtrimn5 dtrimn4 dtrimn3 dtrimn2 dtrimn1 dtrimn0 dtrim89
+ dtrim88 dtrim87 dtrim86 dtrim85 dtrim84 dtrim83 dtrim82 dtrim81 dtrim80 dtrim79 dtrim78 dtrim77
+ dtrim76 dtrim75 dtrim74 dtrim73 dtrim72 dtrim71 dtrim70 dtrim69 dtrim68 dtrim67 dtrim66 dtrim65
+ dtrim64 dtrim63 dtrim62 dtrim61 dtrim60 dtrim59 dtrim58 dtrim57 dtrim56 dtrim55 dtrim54 dtrim53
+ dtrim52 dtrim51 dtrim50 dtrim49 dtrim48 dtrim47 dtrim46 dtrim45 dtrim44 dtrim43 dtrim42 dtrim41
+ dtrim40 dtrim39 dtrim38 dtrim37 dtrim36 dtrim35 dtrim34 dtrim33 dtrim32 dtrim31 dtrim30 dtrim29
+ dtrim28 dtrim27 dtrim26 dtrim25 dtrim24 dtrim23 dtrim22 dtrim21 dtrim20 dtrim19 dtrim18 dtrim17
+ dtrim16 dtrim15 dtrim14 dtrim13 dtrim12 dtrim11 dtrim10 dtrim9 dtrim8 dtrim7 dtrim6 dtrim5 dtrim4
+ dtrim3 dtrim2 dtrim1 dtrim0] controller
.model controller d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/convert_top.vvp"]
abridge_out [dctldone dcal dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11
+ dsel12 dsel13 dsel14 dsel15 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6 dtrim7 dtrim8 dtrim9
+ dtrim10 dtrim11 dtrim12 dtrim13 dtrim14 dtrim15 dtrim16 dtrim17 dtrim18 dtrim19 dtrim20 dtrim21
+ dtrim22 dtrim23 dtrim24 dtrim25 dtrim26 dtrim27 dtrim28 dtrim29 dtrim30 dtrim31 dtrim32 dtrim33
+ dtrim34 dtrim35 dtrim36 dtrim37 dtrim38 dtrim39 dtrim40 dtrim41 dtrim42 dtrim43 dtrim44 dtrim45
+ dtrim46 dtrim47 dtrim48 dtrim49 dtrim50 dtrim51 dtrim52 dtrim53 dtrim54 dtrim55 dtrim56 dtrim57
+ dtrim58 dtrim59 dtrim60 dtrim61 dtrim62 dtrim63 dtrim64 dtrim65 dtrim66 dtrim67 dtrim68 dtrim69
+ dtrim70 dtrim71 dtrim72 dtrim73 dtrim74 dtrim75 dtrim76 dtrim77 dtrim78 dtrim79 dtrim80 dtrim81
+ dtrim82 dtrim83 dtrim84 dtrim85 dtrim86 dtrim87 dtrim88 dtrim89] [ctldone cal sel1 sel2 sel3 sel4
+ sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33
+ trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61
+ trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75
+ trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89]
+ to_analog
abridge_outn [dvsen1 dvsen2 dvsen3 dvsen4 dvsen5 dvsen6 dvsen7 dvsen8 dvsen9 dvsen10 dvsen11 dvsen12
+ dvsen13 dvsen14 dvsen15 dtrimn0 dtrimn1 dtrimn2 dtrimn3 dtrimn4 dtrimn5 dtrimn6 dtrimn7 dtrimn8
+ dtrimn9 dtrimn10 dtrimn11 dtrimn12 dtrimn13 dtrimn14 dtrimn15 dtrimn16 dtrimn17 dtrimn18 dtrimn19
+ dtrimn20 dtrimn21 dtrimn22 dtrimn23 dtrimn24 dtrimn25 dtrimn26 dtrimn27 dtrimn28 dtrimn29 dtrimn30
+ dtrimn31 dtrimn32 dtrimn33 dtrimn34 dtrimn35 dtrimn36 dtrimn37 dtrimn38 dtrimn39 dtrimn40 dtrimn41
+ dtrimn42 dtrimn43 dtrimn44 dtrimn45 dtrimn46 dtrimn47 dtrimn48 dtrimn49 dtrimn50 dtrimn51 dtrimn52
+ dtrimn53 dtrimn54 dtrimn55 dtrimn56 dtrimn57 dtrimn58 dtrimn59 dtrimn60 dtrimn61 dtrimn62 dtrimn63
+ dtrimn64 dtrimn65 dtrimn66 dtrimn67 dtrimn68 dtrimn69 dtrimn70 dtrimn71 dtrimn72 dtrimn73 dtrimn74
+ dtrimn75 dtrimn76 dtrimn77 dtrimn78 dtrimn79 dtrimn80 dtrimn81 dtrimn82 dtrimn83 dtrimn84 dtrimn85
+ dtrimn86 dtrimn87 dtrimn88 dtrimn89] [vsen1 vsen2 vsen3 vsen4 vsen5 vsen6 vsen7 vsen8 vsen9 vsen10
+ vsen11 vsen12 vsen13 vsen14 vsen15 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7 trimn8
+ trimn9 trimn10 trimn11 trimn12 trimn13 trimn14 trimn15 trimn16 trimn17 trimn18 trimn19 trimn20
+ trimn21 trimn22 trimn23 trimn24 trimn25 trimn26 trimn27 trimn28 trimn29 trimn30 trimn31 trimn32
+ trimn33 trimn34 trimn35 trimn36 trimn37 trimn38 trimn39 trimn40 trimn41 trimn42 trimn43 trimn44
+ trimn45 trimn46 trimn47 trimn48 trimn49 trimn50 trimn51 trimn52 trimn53 trimn54 trimn55 trimn56
+ trimn57 trimn58 trimn59 trimn60 trimn61 trimn62 trimn63 trimn64 trimn65 trimn66 trimn67 trimn68
+ trimn69 trimn70 trimn71 trimn72 trimn73 trimn74 trimn75 trimn76 trimn77 trimn78 trimn79 trimn80
+ trimn81 trimn82 trimn83 trimn84 trimn85 trimn86 trimn87 trimn88 trimn89] to_analog

.save v(half) v(rst_n) v(clk) v(ain) v(done) i(vvdd) i(vrefh)
+ v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)

* The controller's d_cosim instance would cut trtol to 1 for the whole circuit, which doubles
* the time points (doc/failures.md); keep the analog default.
.option xtrtol=7
.option klu
* no printout of the operating point that starts the transient
.option noinit
* 1 pA at 1 V from every node to ground, far below the junction leakage of any node here. It
* carried two mismatch samples through that had stopped with "timestep too small" on a singular
* matrix, with the sparse solver as with KLU; it did not prevent three later stops (doc/failures.md).
.option rshunt=1e12

.control
tran 400p 1292n
* CPU time of ngspice for seconds_per_cycle, read from the process because rusage
* reports elapsed time
shell python3 $ROOT/bhiroq/cpu_time.py
meas tran t_release when v(rst_n)=v(half) rise=1
meas tran t_done when v(done)=v(half) rise=1
let cal_cycles = (t_done - t_release) / 4n
print cal_cycles
wrdata supply.txt i(vvdd)
wrdata reference.txt i(vrefh)
wrdata latches.txt v(clk) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)
.endc
.end
