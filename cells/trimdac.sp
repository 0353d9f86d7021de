* Trim DAC of one comparator
.subckt trimdac FG TK TDN TUP B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5 PH1 PH1B PH2 PH2B VDD VSS
* Put the rails on TUP and TDN in PH2. In PH1 each plate has its own switch to TK, so the
* reset settles through one switch and not through a rail and a select switch in series.
* Each select pair takes B and BN from the controller's trim register, so the slice holds
* no static gates.
xrun TUP PH2 rup VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ trim step 1.9 mV at slow (1.1 mV with 4u)
xrup TUP PH2B rup VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ as xrun
xrdn TDN PH2 rdn VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ as xrun
xrdp TDN PH2B rdn VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ as xrun

* bit 0, 1 unit
xkn0 TK PH1 p0 VSS sg13_lv_nmos w=1u l=0.13u $ sized with the units, startup 0.76 mV at slow
xkp0 TK PH1B p0 VDD sg13_lv_pmos w=1u l=0.13u $ as the n switch
xun0 rup B0 p0 VSS sg13_lv_nmos w=1.5u l=0.13u $ static select, sized with the units
xup0 rup BN0 p0 VDD sg13_lv_pmos w=1.5u l=0.13u $ static select, sized with the units
xdn0 rdn BN0 p0 VSS sg13_lv_nmos w=1.5u l=0.13u $ static select, sized with the units
xdp0 rdn B0 p0 VDD sg13_lv_pmos w=1.5u l=0.13u $ static select, sized with the units
xc0_1 FG p0 cap_cmim w=1.14u l=1.16u

* bit 1, 2 units
xkn1 TK PH1 p1 VSS sg13_lv_nmos w=1.5u l=0.13u $ sized with the units, startup 0.76 mV at slow
xkp1 TK PH1B p1 VDD sg13_lv_pmos w=1.5u l=0.13u $ as the n switch
xun1 rup B1 p1 VSS sg13_lv_nmos w=2u l=0.13u $ static select, sized with the units
xup1 rup BN1 p1 VDD sg13_lv_pmos w=2u l=0.13u $ static select, sized with the units
xdn1 rdn BN1 p1 VSS sg13_lv_nmos w=2u l=0.13u $ static select, sized with the units
xdp1 rdn B1 p1 VDD sg13_lv_pmos w=2u l=0.13u $ static select, sized with the units
xc1_1 FG p1 cap_cmim w=1.14u l=1.16u
xc1_2 FG p1 cap_cmim w=1.14u l=1.16u

* bit 2, 4 units
xkn2 TK PH1 p2 VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ sized with the units, startup 0.76 mV at slow
xkp2 TK PH1B p2 VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ as the n switch
xun2 rup B2 p2 VSS sg13_lv_nmos w=2.5u l=0.13u $ static select, sized with the units
xup2 rup BN2 p2 VDD sg13_lv_pmos w=2.5u l=0.13u $ static select, sized with the units
xdn2 rdn BN2 p2 VSS sg13_lv_nmos w=2.5u l=0.13u $ static select, sized with the units
xdp2 rdn B2 p2 VDD sg13_lv_pmos w=2.5u l=0.13u $ static select, sized with the units
xc2_1 FG p2 cap_cmim w=1.14u l=1.16u
xc2_2 FG p2 cap_cmim w=1.14u l=1.16u
xc2_3 FG p2 cap_cmim w=1.14u l=1.16u
xc2_4 FG p2 cap_cmim w=1.14u l=1.16u

* bit 3, 8 units
xkn3 TK PH1 p3 VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ sized with the units, startup 0.76 mV at slow
xkp3 TK PH1B p3 VDD sg13_lv_pmos w=10u l=0.13u ng=4 $ as the n switch
xun3 rup B3 p3 VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ static select, sized with the units
xup3 rup BN3 p3 VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ static select, sized with the units
xdn3 rdn BN3 p3 VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ static select, sized with the units
xdp3 rdn B3 p3 VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ static select, sized with the units
xc3_1 FG p3 cap_cmim w=1.14u l=1.16u
xc3_2 FG p3 cap_cmim w=1.14u l=1.16u
xc3_3 FG p3 cap_cmim w=1.14u l=1.16u
xc3_4 FG p3 cap_cmim w=1.14u l=1.16u
xc3_5 FG p3 cap_cmim w=1.14u l=1.16u
xc3_6 FG p3 cap_cmim w=1.14u l=1.16u
xc3_7 FG p3 cap_cmim w=1.14u l=1.16u
xc3_8 FG p3 cap_cmim w=1.14u l=1.16u

* bit 4, 16 units
xkn4 TK PH1 p4 VSS sg13_lv_nmos w=20u l=0.13u ng=8 $ sized with the units, startup 0.76 mV at slow
xkp4 TK PH1B p4 VDD sg13_lv_pmos w=20u l=0.13u ng=8 $ as the n switch
xun4 rup B4 p4 VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ static select, sized with the units
xup4 rup BN4 p4 VDD sg13_lv_pmos w=10u l=0.13u ng=4 $ static select, sized with the units
xdn4 rdn BN4 p4 VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ static select, sized with the units
xdp4 rdn B4 p4 VDD sg13_lv_pmos w=10u l=0.13u ng=4 $ static select, sized with the units
xc4_1 FG p4 cap_cmim w=1.14u l=1.16u
xc4_2 FG p4 cap_cmim w=1.14u l=1.16u
xc4_3 FG p4 cap_cmim w=1.14u l=1.16u
xc4_4 FG p4 cap_cmim w=1.14u l=1.16u
xc4_5 FG p4 cap_cmim w=1.14u l=1.16u
xc4_6 FG p4 cap_cmim w=1.14u l=1.16u
xc4_7 FG p4 cap_cmim w=1.14u l=1.16u
xc4_8 FG p4 cap_cmim w=1.14u l=1.16u
xc4_9 FG p4 cap_cmim w=1.14u l=1.16u
xc4_10 FG p4 cap_cmim w=1.14u l=1.16u
xc4_11 FG p4 cap_cmim w=1.14u l=1.16u
xc4_12 FG p4 cap_cmim w=1.14u l=1.16u
xc4_13 FG p4 cap_cmim w=1.14u l=1.16u
xc4_14 FG p4 cap_cmim w=1.14u l=1.16u
xc4_15 FG p4 cap_cmim w=1.14u l=1.16u
xc4_16 FG p4 cap_cmim w=1.14u l=1.16u

* half-step unit, on the up rail or on TK
xkn5 TK PH1 p5 VSS sg13_lv_nmos w=1u l=0.13u $ sized with the units, startup 0.76 mV at slow
xkp5 TK PH1B p5 VDD sg13_lv_pmos w=1u l=0.13u $ as the n switch
xun5 rup B5 p5 VSS sg13_lv_nmos w=1.5u l=0.13u $ static select, sized with the units
xup5 rup BN5 p5 VDD sg13_lv_pmos w=1.5u l=0.13u $ static select, sized with the units
xdn5 TK BN5 p5 VSS sg13_lv_nmos w=1.5u l=0.13u $ static select, sized with the units
xdp5 TK B5 p5 VDD sg13_lv_pmos w=1.5u l=0.13u $ static select, sized with the units
xc5_1 FG p5 cap_cmim w=1.14u l=1.16u

* rail wires across the slice
crup rup VSS 2f
crdn rdn VSS 2f
.ends trimdac
