* Trim DAC of one comparator
.subckt trimdac FG TK TDN TUP B0 B1 B2 B3 B4 B5 PH1 PH1B PH2 PH2B VDD VSS
* rails: both on TK in PH1, then one on TUP and one on TDN in PH2
* 4u switches carry up to 31 units (68 fF) within 0.2 ns at typical mid-rail
xr1kn TK PH1 rup VSS sg13_lv_nmos w=4u l=0.13u ng=2
xr1kp TK PH1B rup VDD sg13_lv_pmos w=4u l=0.13u ng=2
xr1un TUP PH2 rup VSS sg13_lv_nmos w=4u l=0.13u ng=2
xr1up TUP PH2B rup VDD sg13_lv_pmos w=4u l=0.13u ng=2
xr0kn TK PH1 rdn VSS sg13_lv_nmos w=4u l=0.13u ng=2
xr0kp TK PH1B rdn VDD sg13_lv_pmos w=4u l=0.13u ng=2
xr0dn TDN PH2 rdn VSS sg13_lv_nmos w=4u l=0.13u ng=2
xr0dp TDN PH2B rdn VDD sg13_lv_pmos w=4u l=0.13u ng=2

* bit 0: 1 unit(s) on the up or the down rail
xbb0 bb0 B0 VDD VSS sg13g2_inv_1
xbd0 bd0 bb0 VDD VSS sg13g2_inv_1
xun0 rup bd0 p0 VSS sg13_lv_nmos w=1u l=0.13u $ 1u: a few units settle in well under 0.1 ns
xup0 rup bb0 p0 VDD sg13_lv_pmos w=1u l=0.13u
xdn0 rdn bb0 p0 VSS sg13_lv_nmos w=1u l=0.13u
xdp0 rdn bd0 p0 VDD sg13_lv_pmos w=1u l=0.13u
xc0_1 FG p0 cap_cmim w=1.14u l=1.16u

* bit 1: 2 unit(s) on the up or the down rail
xbb1 bb1 B1 VDD VSS sg13g2_inv_1
xbd1 bd1 bb1 VDD VSS sg13g2_inv_1
xun1 rup bd1 p1 VSS sg13_lv_nmos w=1u l=0.13u $ 1u: a few units settle in well under 0.1 ns
xup1 rup bb1 p1 VDD sg13_lv_pmos w=1u l=0.13u
xdn1 rdn bb1 p1 VSS sg13_lv_nmos w=1u l=0.13u
xdp1 rdn bd1 p1 VDD sg13_lv_pmos w=1u l=0.13u
xc1_1 FG p1 cap_cmim w=1.14u l=1.16u
xc1_2 FG p1 cap_cmim w=1.14u l=1.16u

* bit 2: 4 unit(s) on the up or the down rail
xbb2 bb2 B2 VDD VSS sg13g2_inv_1
xbd2 bd2 bb2 VDD VSS sg13g2_inv_1
xun2 rup bd2 p2 VSS sg13_lv_nmos w=1u l=0.13u $ 1u: a few units settle in well under 0.1 ns
xup2 rup bb2 p2 VDD sg13_lv_pmos w=1u l=0.13u
xdn2 rdn bb2 p2 VSS sg13_lv_nmos w=1u l=0.13u
xdp2 rdn bd2 p2 VDD sg13_lv_pmos w=1u l=0.13u
xc2_1 FG p2 cap_cmim w=1.14u l=1.16u
xc2_2 FG p2 cap_cmim w=1.14u l=1.16u
xc2_3 FG p2 cap_cmim w=1.14u l=1.16u
xc2_4 FG p2 cap_cmim w=1.14u l=1.16u

* bit 3: 8 unit(s) on the up or the down rail
xbb3 bb3 B3 VDD VSS sg13g2_inv_1
xbd3 bd3 bb3 VDD VSS sg13g2_inv_1
xun3 rup bd3 p3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 2u for 8 units
xup3 rup bb3 p3 VDD sg13_lv_pmos w=2u l=0.13u ng=2
xdn3 rdn bb3 p3 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xdp3 rdn bd3 p3 VDD sg13_lv_pmos w=2u l=0.13u ng=2
xc3_1 FG p3 cap_cmim w=1.14u l=1.16u
xc3_2 FG p3 cap_cmim w=1.14u l=1.16u
xc3_3 FG p3 cap_cmim w=1.14u l=1.16u
xc3_4 FG p3 cap_cmim w=1.14u l=1.16u
xc3_5 FG p3 cap_cmim w=1.14u l=1.16u
xc3_6 FG p3 cap_cmim w=1.14u l=1.16u
xc3_7 FG p3 cap_cmim w=1.14u l=1.16u
xc3_8 FG p3 cap_cmim w=1.14u l=1.16u

* bit 4: 16 unit(s) on the up or the down rail
xbb4 bb4 B4 VDD VSS sg13g2_inv_1
xbd4 bd4 bb4 VDD VSS sg13g2_inv_1
xun4 rup bd4 p4 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 2u for 16 units
xup4 rup bb4 p4 VDD sg13_lv_pmos w=2u l=0.13u ng=2
xdn4 rdn bb4 p4 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xdp4 rdn bd4 p4 VDD sg13_lv_pmos w=2u l=0.13u ng=2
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

* half-step unit: on the up rail or on TK
xbb5 bb5 B5 VDD VSS sg13g2_inv_1
xbd5 bd5 bb5 VDD VSS sg13g2_inv_1
xun5 rup bd5 p5 VSS sg13_lv_nmos w=1u l=0.13u $ 1u: a few units settle in well under 0.1 ns
xup5 rup bb5 p5 VDD sg13_lv_pmos w=1u l=0.13u
xdn5 TK bb5 p5 VSS sg13_lv_nmos w=1u l=0.13u
xdp5 TK bd5 p5 VDD sg13_lv_pmos w=1u l=0.13u
xc5_1 FG p5 cap_cmim w=1.14u l=1.16u

* rail wires across the slice
crup rup VSS 2f
crdn rdn VSS 2f
.ends trimdac
