* Floating-gate inverter stage
.subckt fgstage VS TK FG OUT VSEN PH1E PH1EB PH2 PH2B VDD VSS
* Drive the VS switch from PH1E, one gate after the access switch opens. The controller
* clears VSEN while another comparator calibrates: the plate then floats in PH1, so VS carries
* only the calibrating comparator's Cin.
xsdp svsb PH1E VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ NAND2 driving the 20u p switch
xsdq svsb VSEN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as xsdp
xsdn svsb PH1E sdm VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ series pair, twice the width
xsdm sdm VSEN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ as xsdn
xsin svs svsb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ n switch off 128 ps after PH1E at slow, 23 ps before PH2 (2u overlapped it)
xsip svs svsb VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ twice the n width

* plate switches
xsvn VS svs plate VSS sg13_lv_nmos w=20u l=0.13u ng=8 $ startup 0.76 mV at slow, -20 C (1.66 mV with 10u)
xsvp VS svsb plate VDD sg13_lv_pmos w=20u l=0.13u ng=8 $ as xsvn
xstn TK PH2 plate VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ plate within 0.7 mV of TK at LAT after a 25 mV step at slow
xstp TK PH2B plate VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ as xstn

* FG inverter
xinvn OUT FG VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ reset loop crosses unity at 0.64 GHz at slow, -20 C (0.40 GHz at half size)
xinvp OUT FG VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 $ 1:3 with L 0.2u, trip point 0.48 to 0.52 V where an n switch conducts

* Access switch with half-width dummies on both sides. An n switch alone serves, because
* a TG's p half is off at the 0.5 V trip point at slow, -20 C.
xacc FG PH1E OUT VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ 2.4 kohm at slow, -20 C, phase margin 87 deg or more
xdum FG PH1EB FG VSS sg13_lv_nmos w=3u l=0.13u $ half of xacc
xdumo OUT PH1EB OUT VSS sg13_lv_nmos w=3u l=0.13u $ half of xacc, keeps OUT from dipping at the sample

* Cin, top plate on the FG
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

* wires
cfg FG VSS 2f
cout OUT VSS 2f
cplate plate VSS 2f
.ends fgstage
