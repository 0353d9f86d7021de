* Input switch and calibration mux
.subckt sampler AIN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VS CAL SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS
* input switch drive, off in calibration
xcalb calb CAL VDD VSS sg13g2_inv_2
xcald cald calb VDD VSS sg13g2_inv_4

* input switch: VS carries 15 input capacitors (0.9 pF) and their kick, which must settle
* within PH1; 48u each keeps the switch near 125 ohm at typical mid-rail
xinn AIN calb VS VSS sg13_lv_nmos w=48u l=0.13u ng=16
xinp AIN cald VS VDD sg13_lv_pmos w=48u l=0.13u ng=16

* tap switches: only the selected input capacitor loads VS in calibration, so
* 4u settles a one-tap step within a cycle at typical
xm1b m1b CAL SEL1 VDD VSS sg13g2_nand2_1
xm1 m1 m1b VDD VSS sg13g2_inv_1
xm1n T1 m1 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm1p T1 m1b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm2b m2b CAL SEL2 VDD VSS sg13g2_nand2_1
xm2 m2 m2b VDD VSS sg13g2_inv_1
xm2n T2 m2 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm2p T2 m2b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm3b m3b CAL SEL3 VDD VSS sg13g2_nand2_1
xm3 m3 m3b VDD VSS sg13g2_inv_1
xm3n T3 m3 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm3p T3 m3b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm4b m4b CAL SEL4 VDD VSS sg13g2_nand2_1
xm4 m4 m4b VDD VSS sg13g2_inv_1
xm4n T4 m4 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm4p T4 m4b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm5b m5b CAL SEL5 VDD VSS sg13g2_nand2_1
xm5 m5 m5b VDD VSS sg13g2_inv_1
xm5n T5 m5 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm5p T5 m5b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm6b m6b CAL SEL6 VDD VSS sg13g2_nand2_1
xm6 m6 m6b VDD VSS sg13g2_inv_1
xm6n T6 m6 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm6p T6 m6b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm7b m7b CAL SEL7 VDD VSS sg13g2_nand2_1
xm7 m7 m7b VDD VSS sg13g2_inv_1
xm7n T7 m7 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm7p T7 m7b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm8b m8b CAL SEL8 VDD VSS sg13g2_nand2_1
xm8 m8 m8b VDD VSS sg13g2_inv_1
xm8n T8 m8 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm8p T8 m8b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm9b m9b CAL SEL9 VDD VSS sg13g2_nand2_1
xm9 m9 m9b VDD VSS sg13g2_inv_1
xm9n T9 m9 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm9p T9 m9b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm10b m10b CAL SEL10 VDD VSS sg13g2_nand2_1
xm10 m10 m10b VDD VSS sg13g2_inv_1
xm10n T10 m10 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm10p T10 m10b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm11b m11b CAL SEL11 VDD VSS sg13g2_nand2_1
xm11 m11 m11b VDD VSS sg13g2_inv_1
xm11n T11 m11 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm11p T11 m11b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm12b m12b CAL SEL12 VDD VSS sg13g2_nand2_1
xm12 m12 m12b VDD VSS sg13g2_inv_1
xm12n T12 m12 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm12p T12 m12b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm13b m13b CAL SEL13 VDD VSS sg13g2_nand2_1
xm13 m13 m13b VDD VSS sg13g2_inv_1
xm13n T13 m13 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm13p T13 m13b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm14b m14b CAL SEL14 VDD VSS sg13g2_nand2_1
xm14 m14 m14b VDD VSS sg13g2_inv_1
xm14n T14 m14 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm14p T14 m14b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm15b m15b CAL SEL15 VDD VSS sg13g2_nand2_1
xm15 m15 m15b VDD VSS sg13g2_inv_1
xm15n T15 m15 VS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm15p T15 m15b VS VDD sg13_lv_pmos w=4u l=0.13u ng=2

* VS wire along the 15-slice column, about 450 um
cvs VS VSS 45f
.ends sampler
