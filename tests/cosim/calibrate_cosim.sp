Calibration top in d_cosim with a behavioural converter

.include standin.sp

* Clock rises at n * 4 ns, reset released 1 ns after the rising edge at 8 ns
vclk clk 0 PULSE(0 1.2 4n 50p 50p 1.95n 4n)
vstrobe strobe 0 PULSE(0 1.2 5.2n 50p 50p 1.95n 4n)
vrst rst 0 PWL(0 0 9n 0 9.05n 1.2)

* Bridges at mid-rail with 100 ps edges
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p
aclk [clk rst strobe] [clk_d rst_d strobe_d] to_digital

* Controller top
atop [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2
+ d1 d0 rst_d clk_d strobe_d] [ctlrst code15 code14 code13 code12 code11 code10 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0 done cal sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 vsen15 vsen14 vsen13 vsen12 vsen11 vsen10 vsen9 vsen8 vsen7
+ vsen6 vsen5 vsen4 vsen3 vsen2 vsen1 trimn89 trimn88 trimn87 trimn86 trimn85 trimn84 trimn83
+ trimn82 trimn81 trimn80 trimn79 trimn78 trimn77 trimn76 trimn75 trimn74 trimn73 trimn72 trimn71
+ trimn70 trimn69 trimn68 trimn67 trimn66 trimn65 trimn64 trimn63 trimn62 trimn61 trimn60 trimn59
+ trimn58 trimn57 trimn56 trimn55 trimn54 trimn53 trimn52 trimn51 trimn50 trimn49 trimn48 trimn47
+ trimn46 trimn45 trimn44 trimn43 trimn42 trimn41 trimn40 trimn39 trimn38 trimn37 trimn36 trimn35
+ trimn34 trimn33 trimn32 trimn31 trimn30 trimn29 trimn28 trimn27 trimn26 trimn25 trimn24 trimn23
+ trimn22 trimn21 trimn20 trimn19 trimn18 trimn17 trimn16 trimn15 trimn14 trimn13 trimn12 trimn11
+ trimn10 trimn9 trimn8 trimn7 trimn6 trimn5 trimn4 trimn3 trimn2 trimn1 trimn0 trim89 trim88 trim87
+ trim86 trim85 trim84 trim83 trim82 trim81 trim80 trim79 trim78 trim77 trim76 trim75 trim74 trim73
+ trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64 trim63 trim62 trim61 trim60 trim59
+ trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45
+ trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31
+ trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17
+ trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2
+ trim1 trim0] calibrate
.model calibrate d_cosim simulation="ivlng" delay=1p sim_args=["build/cosim/calibrate_top.vvp"]

* Held input from the code, 0.2 V + code * 0.8 V / 65536
acode [code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0] [code15_a code14_a code13_a code12_a code11_a code10_a code9_a code8_a code7_a
+ code6_a code5_a code4_a code3_a code2_a code1_a code0_a] to_analog
bheld held 0 V = 0.2 + 0.8 / 65536 * (v(code0_a)*1 + v(code1_a)*2 + v(code2_a)*4 + v(code3_a)*8 +
+ v(code4_a)*16 + v(code5_a)*32 + v(code6_a)*64 + v(code7_a)*128 + v(code8_a)*256 + v(code9_a)*512 +
+ v(code10_a)*1024 + v(code11_a)*2048 + v(code12_a)*4096 + v(code13_a)*8192 + v(code14_a)*16384 +
+ v(code15_a)*32768) / 1.2

xconv clk_d held cal trim89 trim88 trim87 trim86 trim85 trim84 trim83 trim82 trim81 trim80 trim79
+ trim78 trim77 trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65
+ trim64 trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51
+ trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37
+ trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23
+ trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3
+ c2 c1 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 standin

* Mode outputs as voltages
aprobe [done cal ctlrst] [done_a cal_a ctlrst_a] to_analog

.control
set num_threads=1
tran 50p 1010n
meas tran held_start find v(held) at=10n
meas tran first_step when v(held)=0.35 rise=1
meas tran cal_rise when v(cal_a)=0.6 rise=1
meas tran done_rise when v(done_a)=0.6 rise=1
meas tran ctl_release when v(ctlrst_a)=0.6 rise=1
.endc
.end
