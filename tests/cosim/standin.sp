* Behavioural converter for d_cosim tests

.subckt standin clk_d held cal trim89 trim88 trim87 trim86 trim85 trim84 trim83 trim82 trim81 trim80
+ trim79 trim78 trim77 trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66
+ trim65 trim64 trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52
+ trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38
+ trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24
+ trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10
+ trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5
+ c4 c3 c2 c1 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0

* Untrimmed offsets in mV, a few just off a half-step boundary
.param off1=12.0m
.param off2=-7.3m
.param off3=25.1m
.param off4=-29.0m
.param off5=3.3m
.param off6=0.0m
.param off7=-1.6m
.param off8=1.6m
.param off9=18.8m
.param off10=-22.2m
.param off11=9.9m
.param off12=-14.4m
.param off13=28.5m
.param off14=-3.1m
.param off15=6.6m

.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p
.model invert d_inverter rise_delay=1p fall_delay=1p
.model sample_ff d_dff clk_delay=1p rise_delay=1p fall_delay=1p ic=0
.model latch_ff d_dff clk_delay=1p rise_delay=500p fall_delay=500p ic=0
.model sample_delay d_buffer rise_delay=600p fall_delay=600p

* Trim and mode bits as voltages
abits [cal trim89 trim88 trim87 trim86 trim85 trim84 trim83 trim82 trim81 trim80 trim79 trim78
+ trim77 trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64
+ trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50
+ trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36
+ trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22
+ trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] [cal_a trim89_a trim88_a trim87_a trim86_a
+ trim85_a trim84_a trim83_a trim82_a trim81_a trim80_a trim79_a trim78_a trim77_a trim76_a trim75_a
+ trim74_a trim73_a trim72_a trim71_a trim70_a trim69_a trim68_a trim67_a trim66_a trim65_a trim64_a
+ trim63_a trim62_a trim61_a trim60_a trim59_a trim58_a trim57_a trim56_a trim55_a trim54_a trim53_a
+ trim52_a trim51_a trim50_a trim49_a trim48_a trim47_a trim46_a trim45_a trim44_a trim43_a trim42_a
+ trim41_a trim40_a trim39_a trim38_a trim37_a trim36_a trim35_a trim34_a trim33_a trim32_a trim31_a
+ trim30_a trim29_a trim28_a trim27_a trim26_a trim25_a trim24_a trim23_a trim22_a trim21_a trim20_a
+ trim19_a trim18_a trim17_a trim16_a trim15_a trim14_a trim13_a trim12_a trim11_a trim10_a trim9_a
+ trim8_a trim7_a trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] to_analog

* Comparator k sees tap k while calibrating, else the held input
bdec1 dec1 0 V = ((v(cal_a) > 0.6 ? 0.3375 : v(held)) > 0.3375 + off1 +
+ 1.5m*(2*(v(trim0_a)+2*v(trim1_a)+4*v(trim2_a)+8*v(trim3_a)+16*v(trim4_a))/1.2+v(trim5_a)/1.2-31))
+ ? 1.2 : 0
bdec2 dec2 0 V = ((v(cal_a) > 0.6 ? 0.3750 : v(held)) > 0.3750 + off2 +
+ 1.5m*(2*(v(trim6_a)+2*v(trim7_a)+4*v(trim8_a)+8*v(trim9_a)+16*v(trim10_a))/1.2+v(trim11_a)/1.2-31))
+ ? 1.2 : 0
bdec3 dec3 0 V = ((v(cal_a) > 0.6 ? 0.4125 : v(held)) > 0.4125 + off3 +
+ 1.5m*(2*(v(trim12_a)+2*v(trim13_a)+4*v(trim14_a)+8*v(trim15_a)+16*v(trim16_a))/1.2+v(trim17_a)/1.2-31))
+ ? 1.2 : 0
bdec4 dec4 0 V = ((v(cal_a) > 0.6 ? 0.4500 : v(held)) > 0.4500 + off4 +
+ 1.5m*(2*(v(trim18_a)+2*v(trim19_a)+4*v(trim20_a)+8*v(trim21_a)+16*v(trim22_a))/1.2+v(trim23_a)/1.2-31))
+ ? 1.2 : 0
bdec5 dec5 0 V = ((v(cal_a) > 0.6 ? 0.4875 : v(held)) > 0.4875 + off5 +
+ 1.5m*(2*(v(trim24_a)+2*v(trim25_a)+4*v(trim26_a)+8*v(trim27_a)+16*v(trim28_a))/1.2+v(trim29_a)/1.2-31))
+ ? 1.2 : 0
bdec6 dec6 0 V = ((v(cal_a) > 0.6 ? 0.5250 : v(held)) > 0.5250 + off6 +
+ 1.5m*(2*(v(trim30_a)+2*v(trim31_a)+4*v(trim32_a)+8*v(trim33_a)+16*v(trim34_a))/1.2+v(trim35_a)/1.2-31))
+ ? 1.2 : 0
bdec7 dec7 0 V = ((v(cal_a) > 0.6 ? 0.5625 : v(held)) > 0.5625 + off7 +
+ 1.5m*(2*(v(trim36_a)+2*v(trim37_a)+4*v(trim38_a)+8*v(trim39_a)+16*v(trim40_a))/1.2+v(trim41_a)/1.2-31))
+ ? 1.2 : 0
bdec8 dec8 0 V = ((v(cal_a) > 0.6 ? 0.6000 : v(held)) > 0.6000 + off8 +
+ 1.5m*(2*(v(trim42_a)+2*v(trim43_a)+4*v(trim44_a)+8*v(trim45_a)+16*v(trim46_a))/1.2+v(trim47_a)/1.2-31))
+ ? 1.2 : 0
bdec9 dec9 0 V = ((v(cal_a) > 0.6 ? 0.6375 : v(held)) > 0.6375 + off9 +
+ 1.5m*(2*(v(trim48_a)+2*v(trim49_a)+4*v(trim50_a)+8*v(trim51_a)+16*v(trim52_a))/1.2+v(trim53_a)/1.2-31))
+ ? 1.2 : 0
bdec10 dec10 0 V = ((v(cal_a) > 0.6 ? 0.6750 : v(held)) > 0.6750 + off10 +
+ 1.5m*(2*(v(trim54_a)+2*v(trim55_a)+4*v(trim56_a)+8*v(trim57_a)+16*v(trim58_a))/1.2+v(trim59_a)/1.2-31))
+ ? 1.2 : 0
bdec11 dec11 0 V = ((v(cal_a) > 0.6 ? 0.7125 : v(held)) > 0.7125 + off11 +
+ 1.5m*(2*(v(trim60_a)+2*v(trim61_a)+4*v(trim62_a)+8*v(trim63_a)+16*v(trim64_a))/1.2+v(trim65_a)/1.2-31))
+ ? 1.2 : 0
bdec12 dec12 0 V = ((v(cal_a) > 0.6 ? 0.7500 : v(held)) > 0.7500 + off12 +
+ 1.5m*(2*(v(trim66_a)+2*v(trim67_a)+4*v(trim68_a)+8*v(trim69_a)+16*v(trim70_a))/1.2+v(trim71_a)/1.2-31))
+ ? 1.2 : 0
bdec13 dec13 0 V = ((v(cal_a) > 0.6 ? 0.7875 : v(held)) > 0.7875 + off13 +
+ 1.5m*(2*(v(trim72_a)+2*v(trim73_a)+4*v(trim74_a)+8*v(trim75_a)+16*v(trim76_a))/1.2+v(trim77_a)/1.2-31))
+ ? 1.2 : 0
bdec14 dec14 0 V = ((v(cal_a) > 0.6 ? 0.8250 : v(held)) > 0.8250 + off14 +
+ 1.5m*(2*(v(trim78_a)+2*v(trim79_a)+4*v(trim80_a)+8*v(trim81_a)+16*v(trim82_a))/1.2+v(trim83_a)/1.2-31))
+ ? 1.2 : 0
bdec15 dec15 0 V = ((v(cal_a) > 0.6 ? 0.8625 : v(held)) > 0.8625 + off15 +
+ 1.5m*(2*(v(trim84_a)+2*v(trim85_a)+4*v(trim86_a)+8*v(trim87_a)+16*v(trim88_a))/1.2+v(trim89_a)/1.2-31))
+ ? 1.2 : 0
adec [dec15 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1] [dec15_d
+ dec14_d dec13_d dec12_d dec11_d dec10_d dec9_d dec8_d dec7_d dec6_d dec5_d dec4_d dec3_d dec2_d
+ dec1_d] to_digital

* Sample 0.6 ns after the falling edge, decide 0.5 ns after the rising edge, register at the
* falling edge
aclkn clk_d clkn_d invert
asdelay clkn_d clks_d sample_delay
asample1 dec1_d clks_d null null sampled1 null sample_ff
asample2 dec2_d clks_d null null sampled2 null sample_ff
asample3 dec3_d clks_d null null sampled3 null sample_ff
asample4 dec4_d clks_d null null sampled4 null sample_ff
asample5 dec5_d clks_d null null sampled5 null sample_ff
asample6 dec6_d clks_d null null sampled6 null sample_ff
asample7 dec7_d clks_d null null sampled7 null sample_ff
asample8 dec8_d clks_d null null sampled8 null sample_ff
asample9 dec9_d clks_d null null sampled9 null sample_ff
asample10 dec10_d clks_d null null sampled10 null sample_ff
asample11 dec11_d clks_d null null sampled11 null sample_ff
asample12 dec12_d clks_d null null sampled12 null sample_ff
asample13 dec13_d clks_d null null sampled13 null sample_ff
asample14 dec14_d clks_d null null sampled14 null sample_ff
asample15 dec15_d clks_d null null sampled15 null sample_ff
alatch1 sampled1 clk_d null null c1 null latch_ff
alatch2 sampled2 clk_d null null c2 null latch_ff
alatch3 sampled3 clk_d null null c3 null latch_ff
alatch4 sampled4 clk_d null null c4 null latch_ff
alatch5 sampled5 clk_d null null c5 null latch_ff
alatch6 sampled6 clk_d null null c6 null latch_ff
alatch7 sampled7 clk_d null null c7 null latch_ff
alatch8 sampled8 clk_d null null c8 null latch_ff
alatch9 sampled9 clk_d null null c9 null latch_ff
alatch10 sampled10 clk_d null null c10 null latch_ff
alatch11 sampled11 clk_d null null c11 null latch_ff
alatch12 sampled12 clk_d null null c12 null latch_ff
alatch13 sampled13 clk_d null null c13 null latch_ff
alatch14 sampled14 clk_d null null c14 null latch_ff
alatch15 sampled15 clk_d null null c15 null latch_ff
aout1 c1 clkn_d null null d0 null sample_ff
aout2 c2 clkn_d null null d1 null sample_ff
aout3 c3 clkn_d null null d2 null sample_ff
aout4 c4 clkn_d null null d3 null sample_ff
aout5 c5 clkn_d null null d4 null sample_ff
aout6 c6 clkn_d null null d5 null sample_ff
aout7 c7 clkn_d null null d6 null sample_ff
aout8 c8 clkn_d null null d7 null sample_ff
aout9 c9 clkn_d null null d8 null sample_ff
aout10 c10 clkn_d null null d9 null sample_ff
aout11 c11 clkn_d null null d10 null sample_ff
aout12 c12 clkn_d null null d11 null sample_ff
aout13 c13 clkn_d null null d12 null sample_ff
aout14 c14 clkn_d null null d13 null sample_ff
aout15 c15 clkn_d null null d14 null sample_ff
.ends
