* Clock phase generator
.subckt clkgen CLK PH1E PH1EB PH1 PH1B PH2 PH2B LAT VDD VSS

* input buffer
xinn clk_i CLK VSS VSS sg13_lv_nmos w=5u l=0.13u ng=4 $ drives the splitter and, through its pass gate, clk_c
xinp clk_i CLK VDD VDD sg13_lv_pmos w=10u l=0.13u ng=6 $ twice the n width for equal edges

* clock splitter, the pass gate matches the inverter delay
xckn clk_t clk_i VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ drives about 50 fF of gates
xckp clk_t clk_i VDD VDD sg13_lv_pmos w=8u l=0.13u ng=6 $ twice the n width
xcbn clk_i VDD clk_c VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ always on, as wide as the inverter
xcbp clk_i VSS clk_c VDD sg13_lv_pmos w=8u l=0.13u ng=6 $ always on, as wide as the inverter

* evaluate hold after LAT, two equal stages on each rail so rise and fall delays add up alike
xdtan late_ta clk_t VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ sets about 45 ps of extra hold
xdtap late_ta clk_t VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ twice the n width
xdtbn late_t late_ta VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ same as the first stage
xdtbp late_t late_ta VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ same as the first stage
xdcan late_ca clk_c VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ same chain on the complement
xdcap late_ca clk_c VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ twice the n width
xdcbn late_c late_ca VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ same as the first stage
xdcbp late_c late_ca VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ same as the first stage

* latch strobe, straight from the pin so it leads every phase
* LAT ends about 0.3 ns after PH1 rises, not at the falling clock edge: the precharge kicks
* the comparator outputs, and the floating gates must recover from it before the sample.
xlen1 lat_e1 PH1 VDD VSS sg13g2_dlygate4sd1_1
xlen2 lat_en lat_e1 VDD VSS sg13g2_inv_1
xlpn1 lat_m CLK lat_s VSS sg13_lv_nmos w=7u l=0.13u ng=4 $ series pair, twice the width
xlpn2 lat_s lat_en VSS VSS sg13_lv_nmos w=7u l=0.13u ng=4 $ series pair, twice the width
xlpp1 lat_m CLK VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4 $ drive of a 3.5/7 inverter
xlpp2 lat_m lat_en VDD VDD sg13_lv_pmos w=7u l=0.13u ng=4 $ drive of a 3.5/7 inverter
xldn LAT lat_m VSS VSS sg13_lv_nmos w=10u l=0.13u ng=6 $ 165 fF in about 65 ps
xldp LAT lat_m VDD VDD sg13_lv_pmos w=22u l=0.13u ng=12 $ rise as fast as fall

* Each rail waits on its own phases at the driver outputs, so the non-overlap holds at the
* loads. Take these feedback taps from the far end of the column wires in layout.

* PH1E on: clock high and PH2 low
xeon1 e_on clk_c VSS VSS sg13_lv_nmos w=1u l=0.13u $ drive of a 1/2 inverter
xeon2 e_on PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ drive of a 1/2 inverter
xeop1 e_on1 clk_c VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ series pair, twice the width
xeop2 e_on PH2 e_on1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ series pair, twice the width

* PH1E off: dual gate on the complement
xeoffn1 e_off clk_t e_off1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ series pair, twice the width
xeoffn2 e_off1 PH2B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ series pair, twice the width
xeoffp1 e_off clk_t VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ drive of a 1/2 inverter
xeoffp2 e_off PH2B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ drive of a 1/2 inverter

* PH1 on: clock or PH1E high, and PH2 low
* e_m leads PH1E by one driver delay, which the PH1 driver adds back, so the lead over PH1E is
* this gate plus its predriver.
xson1 s_on1 clk_c VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ series pair, twice the width
xson2 s_on e_m s_on1 VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ series pair, twice the width
xson3 s_on PH2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ drive of a 1.5/3 inverter
xsop1 s_on2 clk_c VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ in series with the third input
xsop2 s_on2 e_m VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ in series with the third input
xsop3 s_on PH2 s_on2 VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ series, twice the width

* PH1 off: dual gate on the complement
xsoffn1 s_off1 clk_t VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ in series with the third input
xsoffn2 s_off1 eb_m VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ in series with the third input
xsoffn3 s_off PH2B s_off1 VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ series, twice the width
xsoffp1 s_off2 clk_t VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ series pair, twice the width
xsoffp2 s_off eb_m s_off2 VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ series pair, twice the width
xsoffp3 s_off PH2B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ drive of a 1.5/3 inverter

* PH2 on: late clock low and PH1 low
xvon1 v_on late_t VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ wider than its partner so PH2 falls with PH2B
xvon2 v_on PH1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ drive of a 1.5/3 inverter
xvop1 v_on1 late_t VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ series pair, twice the width
xvop2 v_on PH1 v_on1 VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ series pair, twice the width

* PH2 off: dual gate on the complement
xvoffn1 v_off late_c v_off1 VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ series pair, twice the width
xvoffn2 v_off1 PH1B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ series pair, twice the width
xvoffp1 v_off late_c VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ drive of a 1.5/3 inverter
xvoffp2 v_off PH1B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ drive of a 1.5/3 inverter

* access phase drivers
xepn e_m e_on VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 $ a third of the driver
xepp e_m e_on VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4 $ twice the n width
xedn PH1E e_m VSS VSS sg13_lv_nmos w=7u l=0.13u ng=4 $ 105 fF in about 65 ps
xedp PH1E e_m VDD VDD sg13_lv_pmos w=15u l=0.13u ng=10 $ twice the n width
xebpn eb_m e_off VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 $ a third of the driver
xebpp eb_m e_off VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4 $ twice the n width
xebdn PH1EB eb_m VSS VSS sg13_lv_nmos w=7u l=0.13u ng=4 $ 105 fF in about 65 ps
xebdp PH1EB eb_m VDD VDD sg13_lv_pmos w=15u l=0.13u ng=10 $ twice the n width

* sample phase drivers
xspn s_m s_on VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ a third of the driver
xspp s_m s_on VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8 $ twice the n width
xsdn PH1 s_m VSS VSS sg13_lv_nmos w=18u l=0.13u ng=12 $ 295 fF in about 70 ps
xsdp PH1 s_m VDD VDD sg13_lv_pmos w=40u l=0.13u ng=24 $ rise as fast as fall
xsbpn sb_m s_off VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ a third of the driver
xsbpp sb_m s_off VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8 $ twice the n width
xsbdn PH1B sb_m VSS VSS sg13_lv_nmos w=18u l=0.13u ng=12 $ 295 fF in about 70 ps
xsbdp PH1B sb_m VDD VDD sg13_lv_pmos w=40u l=0.13u ng=24 $ rise as fast as fall

* evaluate phase drivers
xvpn v_m v_on VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ a third of the driver
xvpp v_m v_on VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8 $ twice the n width
xvdn PH2 v_m VSS VSS sg13_lv_nmos w=18u l=0.13u ng=12 $ 295 fF in about 70 ps
xvdp PH2 v_m VDD VDD sg13_lv_pmos w=40u l=0.13u ng=24 $ rise as fast as fall
xvbpn vb_m v_off VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ a third of the driver
xvbpp vb_m v_off VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8 $ twice the n width
xvbdn PH2B vb_m VSS VSS sg13_lv_nmos w=18u l=0.13u ng=12 $ 295 fF in about 70 ps
xvbdp PH2B vb_m VDD VDD sg13_lv_pmos w=40u l=0.13u ng=24 $ rise as fast as fall

* local wires, about 20 um each at 0.1 fF/um
cw1 clk_i VSS 2f
cw2 clk_t VSS 2f
cw3 clk_c VSS 2f
cw4 late_t VSS 2f
cw5 late_c VSS 2f
cw6 lat_m VSS 2f
cw7 e_on VSS 2f
cw8 e_off VSS 2f
cw9 s_on VSS 2f
cw10 s_off VSS 2f
cw11 v_on VSS 2f
cw12 v_off VSS 2f
cw13 e_m VSS 2f
cw14 eb_m VSS 2f
cw15 s_m VSS 2f
cw16 sb_m VSS 2f
cw17 v_m VSS 2f
cw18 vb_m VSS 2f
.ends clkgen
