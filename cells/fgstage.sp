* Floating-gate inverter stage
.subckt fgstage VS TK FG OUT CAL SEL PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS
* plate follows VS unless calibration runs on another comparator
xselb selb SEL VDD VSS sg13g2_inv_1
xen en CAL selb VDD VSS sg13g2_nand2_1
xsvsb svsb PH1 en VDD VSS sg13g2_nand2_1
xsvs svs svsb VDD VSS sg13g2_inv_1
xenb enb en VDD VSS sg13g2_inv_1
xstkb stkb PH2 enb VDD VSS sg13g2_nor2_1
xstk stk stkb VDD VSS sg13g2_inv_1

* plate switches: 4u each settles 55 fF in about 100 ps at typical mid-rail
xsvn VS svs plate VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsvp VS svsb plate VDD sg13_lv_pmos w=4u l=0.13u ng=2
xstn TK stk plate VSS sg13_lv_nmos w=4u l=0.13u ng=2
xstp TK stkb plate VDD sg13_lv_pmos w=4u l=0.13u ng=2

* FG inverter: about 55 uA in reset at typical, gm near 1.4 mS for the reset loop
xinvn OUT FG VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2
xinvp OUT FG VDD VDD sg13_lv_pmos w=6u l=0.3u ng=4

* access switch: opens first at the sample, 2u keeps reset settling near 0.3 ns at slow
xaccn FG PH1E OUT VSS sg13_lv_nmos w=2u l=0.13u
xaccp FG PH1EB OUT VDD sg13_lv_pmos w=2u l=0.13u

* Cin: 25 units of 1.14 x 1.16 um, top plate on the FG
xcin1 FG plate cap_cmim w=1.14u l=1.16u
xcin2 FG plate cap_cmim w=1.14u l=1.16u
xcin3 FG plate cap_cmim w=1.14u l=1.16u
xcin4 FG plate cap_cmim w=1.14u l=1.16u
xcin5 FG plate cap_cmim w=1.14u l=1.16u
xcin6 FG plate cap_cmim w=1.14u l=1.16u
xcin7 FG plate cap_cmim w=1.14u l=1.16u
xcin8 FG plate cap_cmim w=1.14u l=1.16u
xcin9 FG plate cap_cmim w=1.14u l=1.16u
xcin10 FG plate cap_cmim w=1.14u l=1.16u
xcin11 FG plate cap_cmim w=1.14u l=1.16u
xcin12 FG plate cap_cmim w=1.14u l=1.16u
xcin13 FG plate cap_cmim w=1.14u l=1.16u
xcin14 FG plate cap_cmim w=1.14u l=1.16u
xcin15 FG plate cap_cmim w=1.14u l=1.16u
xcin16 FG plate cap_cmim w=1.14u l=1.16u
xcin17 FG plate cap_cmim w=1.14u l=1.16u
xcin18 FG plate cap_cmim w=1.14u l=1.16u
xcin19 FG plate cap_cmim w=1.14u l=1.16u
xcin20 FG plate cap_cmim w=1.14u l=1.16u
xcin21 FG plate cap_cmim w=1.14u l=1.16u
xcin22 FG plate cap_cmim w=1.14u l=1.16u
xcin23 FG plate cap_cmim w=1.14u l=1.16u
xcin24 FG plate cap_cmim w=1.14u l=1.16u
xcin25 FG plate cap_cmim w=1.14u l=1.16u

* FG wire about 30 um on Metal2, OUT wire to the gain stage and latch
cfg FG VSS 2f
cout OUT VSS 2f
cplate plate VSS 2f
.ends fgstage
