* Input switch and calibration mux
.subckt sampler AIN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VS CAL SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 PH1 PH1B PH2 PH2B VDD VSS
* enable in PH1 unless CAL is set
xon on PH1B CAL VDD VSS sg13g2_nor2_2 $ the _1 cell turns the switch on 0.05 ns later at slow

* recharge the boost capacitor in PH2
xboost top bottom cap_cmim w=18u l=18u $ 0.49 pF: boost 0.98 V at slow, droop 18 mV/us at fast, 95 C
xcharge top gate VDD top sg13_lv_pmos w=4u l=0.3u $ 0.3u leaks 2.3 nA at fast, 95 C, against 6.2 nA at 0.13u
xempty bottom PH2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ bottom plate at 13 mV when PH1 starts at slow, 30 mV with 2u

* lift the gate onto the top plate
xlift gate hold top top sg13_lv_pmos w=8u l=0.13u ng=2 $ switch on 0.30 ns after PH1 at slow
xholdup hold on VDD VDD sg13_lv_pmos w=1u l=0.13u $ small, so that xholddown wins at turn-on
xholddown hold on bottom VSS sg13_lv_nmos w=2u l=0.13u $ hold down within 0.15 ns of PH1 at slow

* drop the gate to VSS through a cascode
xoff stack PH1B VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ off 0.15 ns after PH1 at slow; 0.5u length would leak 26 nA at fast against 3.7 nA

* Every device whose gate or drain sees the boosted gate sits in one isolated p-well tied to
* the bottom plate. With the body at VSS the main switch would see AIN + VDD (2.2 V at fast)
* from gate to body, over the 1.5 V rating, and the body effect would spread its resistance.
xcascode gate VDD stack bottom sg13_lv_nmos w=6u l=0.13u ng=2 $ four times xoff holds the stack up; at equal widths gate to stack reached 1.50 V at fast
xfollow bottom gate AIN bottom sg13_lv_nmos w=8u l=0.13u ng=2 $ bottom plate on AIN within 0.2 ns of the lift at slow
xtrack hold gate bottom bottom sg13_lv_nmos w=0.5u l=0.13u $ without it hold floated up to 1.2 V and the gate sagged at slow; small, so xholdup wins at turn-off
xin AIN gate VS bottom sg13_lv_nmos w=32u l=0.13u ng=8 $ 28 to 30 ohm at slow over 0.3 to 0.9 V, VS within 0.15 mV
cwell bottom VDD 84f $ junction of the isolated p-well to its deep n-well at zero bias, 14 x 8 um: the kit's isolbox diode stopped the slow converter

* Size each tap switch to about 2.4 kohm or less at slow on its own tap, so VS reaches a new tap
* at the first trial. Mid-rail taps need the widest gates, and every width loads VS in conversion.
xm1b m1b CAL SEL1 VDD VSS sg13g2_nand2_1
xm1 m1 m1b VDD VSS sg13g2_inv_1
xm1n T1 m1 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ 0.6 kohm at slow
xm1p T1 m1b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm2b m2b CAL SEL2 VDD VSS sg13g2_nand2_1
xm2 m2 m2b VDD VSS sg13g2_inv_1
xm2n T2 m2 VS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ 1.2 kohm at slow
xm2p T2 m2b VS VDD sg13_lv_pmos w=3u l=0.13u ng=2
xm3b m3b CAL SEL3 VDD VSS sg13g2_nand2_1
xm3 m3 m3b VDD VSS sg13g2_inv_1
xm3n T3 m3 VS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ 1.6 kohm at slow
xm3p T3 m3b VS VDD sg13_lv_pmos w=3u l=0.13u ng=2
xm4b m4b CAL SEL4 VDD VSS sg13g2_nand2_1
xm4 m4 m4b VDD VSS sg13g2_inv_1
xm4n T4 m4 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ 1.6 kohm at slow
xm4p T4 m4b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm5b m5b CAL SEL5 VDD VSS sg13g2_nand2_1
xm5 m5 m5b VDD VSS sg13g2_inv_1
xm5n T5 m5 VS VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ 1.9 kohm at slow
xm5p T5 m5b VS VDD sg13_lv_pmos w=6u l=0.13u ng=4
xm6b m6b CAL SEL6 VDD VSS sg13g2_nand2_1
xm6 m6 m6b VDD VSS sg13g2_inv_1
xm6n T6 m6 VS VSS sg13_lv_nmos w=10u l=0.13u ng=6 $ 2.1 kohm at slow
xm6p T6 m6b VS VDD sg13_lv_pmos w=10u l=0.13u ng=6
xm7b m7b CAL SEL7 VDD VSS sg13g2_nand2_1
xm7 m7 m7b VDD VSS sg13g2_inv_1
xm7n T7 m7 VS VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ 2.4 kohm at slow
xm7p T7 m7b VS VDD sg13_lv_pmos w=16u l=0.13u ng=8
xm8b m8b CAL SEL8 VDD VSS sg13g2_nand2_1
xm8 m8 m8b VDD VSS sg13g2_inv_1
xm8n T8 m8 VS VSS sg13_lv_nmos w=20u l=0.13u ng=10 $ 2.1 kohm at slow
xm8p T8 m8b VS VDD sg13_lv_pmos w=20u l=0.13u ng=10
xm9b m9b CAL SEL9 VDD VSS sg13g2_nand2_1
xm9 m9 m9b VDD VSS sg13g2_inv_1
xm9n T9 m9 VS VSS sg13_lv_nmos w=14u l=0.13u ng=8 $ 2.0 kohm at slow
xm9p T9 m9b VS VDD sg13_lv_pmos w=14u l=0.13u ng=8
xm10b m10b CAL SEL10 VDD VSS sg13g2_nand2_1
xm10 m10 m10b VDD VSS sg13g2_inv_1
xm10n T10 m10 VS VSS sg13_lv_nmos w=10u l=0.13u ng=6 $ 1.7 kohm at slow
xm10p T10 m10b VS VDD sg13_lv_pmos w=10u l=0.13u ng=6
xm11b m11b CAL SEL11 VDD VSS sg13g2_nand2_1
xm11 m11 m11b VDD VSS sg13g2_inv_1
xm11n T11 m11 VS VSS sg13_lv_nmos w=7u l=0.13u ng=4 $ 1.7 kohm at slow
xm11p T11 m11b VS VDD sg13_lv_pmos w=7u l=0.13u ng=4
xm12b m12b CAL SEL12 VDD VSS sg13g2_nand2_1
xm12 m12 m12b VDD VSS sg13g2_inv_1
xm12n T12 m12 VS VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ 1.7 kohm at slow
xm12p T12 m12b VS VDD sg13_lv_pmos w=5u l=0.13u ng=2
xm13b m13b CAL SEL13 VDD VSS sg13g2_nand2_1
xm13 m13 m13b VDD VSS sg13g2_inv_1
xm13n T13 m13 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ 1.7 kohm at slow
xm13p T13 m13b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm14b m14b CAL SEL14 VDD VSS sg13g2_nand2_1
xm14 m14 m14b VDD VSS sg13g2_inv_1
xm14n T14 m14 VS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ 1.8 kohm at slow
xm14p T14 m14b VS VDD sg13_lv_pmos w=3u l=0.13u ng=2
xm15b m15b CAL SEL15 VDD VSS sg13g2_nand2_1
xm15 m15 m15b VDD VSS sg13g2_inv_1
xm15n T15 m15 VS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ 1.6 kohm at slow
xm15p T15 m15b VS VDD sg13_lv_pmos w=3u l=0.13u ng=2

* VS wire along the 15-slice column, about 450 um
cvs VS VSS 45f
.ends sampler
