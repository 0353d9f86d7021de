* Clock phase generator
.subckt clkgen CLK RST_N PH1E PH1EB PH1 PH1B PH2 PH2B PH2L PH2LB LAT VDD VSS

* fast clock ramp for the sample instant and its lagging copy for PH1
xrfast CLK ramp_fast VSS rppd w=0.5u l=5.5u $ with xcfast, PH1E falls 0.65 ns after CLK at typical
xcfast ramp_fast VSS cap_cmim w=8.2u l=8.2u $ 100 fF, an RC tracks the corners better than gates
xrlag ramp_fast ramp_lag VSS rppd w=0.5u l=1u $ PH1 falls 62 ps after PH1E at typical

* Late ramp, two poles from the clock. The shunt sets its mean near the late threshold, so the
* crossing moves with the clock phase more than with the RC corner.
xrslow CLK ramp VSS rppd w=0.5u l=24u $ first pole, PH2L leads LAT by 0.47 to 0.59 ns over the corners
xcslow ramp VSS cap_cmim w=8.2u l=8.2u $ 100 fF
xrlate ramp ramp_late VSS rppd w=0.5u l=16u $ second pole
xclate ramp_late VSS cap_cmim w=8.2u l=8.2u $ 100 fF
xrshunt ramp_late VSS VSS rppd w=0.5u l=212u $ mean near 0.4 VDD, 198u left PH2L 0.63 ns ahead at fast

* access cut, clock low and fast ramp below threshold
xcap1 cut_access_p CLK VDD VDD sg13_lv_pmos w=8u l=0.13u $ series stack four times the n for a 0.4 VDD threshold
xcap2 cut_access ramp_fast cut_access_p VDD sg13_lv_pmos w=8u l=0.13u $ as xcap1
xcan1 cut_access CLK VSS VSS sg13_lv_nmos w=2u l=0.13u $ clears the cut within 60 ps of CLK rising
xcan2 cut_access ramp_fast VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ sets the threshold with xcap2

* sample cut, the same on the lagging ramp
xcsp1 cut_sample_p CLK VDD VDD sg13_lv_pmos w=8u l=0.13u $ same as xcap1
xcsp2 cut_sample ramp_lag cut_sample_p VDD sg13_lv_pmos w=8u l=0.13u $ same as xcap2
xcsn1 cut_sample CLK VSS VSS sg13_lv_nmos w=2u l=0.13u $ same as xcan1
xcsn2 cut_sample ramp_lag VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ same as xcan2

* access phase, on unless cut or evaluating, forced on in reset
xacp1 access_p cut_access VDD VDD sg13_lv_pmos w=8u l=0.13u $ PH2 off to PH1E on 79 ps at typical, 105 at slow
xacp2 access evaluate access_p VDD sg13_lv_pmos w=8u l=0.13u $ as xacp1
xacp3 access run VDD VDD sg13_lv_pmos w=1u l=0.13u $ only holds the phase in reset
xacn1 access cut_access access_n VSS sg13_lv_nmos w=4u l=0.13u $ half the series p, drives the 15u buffer
xacn2 access evaluate access_n VSS sg13_lv_nmos w=4u l=0.13u $ as xacn1
xacn3 access_n run VSS VSS sg13_lv_nmos w=4u l=0.13u $ as xacn1

* sample phase, the same on the sample cut
xsap1 sample_p cut_sample VDD VDD sg13_lv_pmos w=12u l=0.13u $ also drives evaluate, PH2 off to PH1 on 99 ps at typical
xsap2 sample evaluate sample_p VDD sg13_lv_pmos w=12u l=0.13u $ as xsap1
xsap3 sample run VDD VDD sg13_lv_pmos w=1u l=0.13u $ only holds the phase in reset
xsan1 sample cut_sample sample_n VSS sg13_lv_nmos w=6u l=0.13u $ half the series p
xsan2 sample evaluate sample_n VSS sg13_lv_nmos w=6u l=0.13u $ as xsan1
xsan3 sample_n run VSS VSS sg13_lv_nmos w=6u l=0.13u $ as xsan1

* evaluate phase, clock low and sample phase off
xevp1 evaluate_p CLK VDD VDD sg13_lv_pmos w=16u l=0.13u $ PH1 off to PH2 on 76 ps at typical, 103 at slow
xevp2 evaluate sample evaluate_p VDD sg13_lv_pmos w=16u l=0.13u $ as xevp1
xevn1 evaluate CLK VSS VSS sg13_lv_nmos w=6u l=0.13u $ PH2 held 99 ps after LAT rises at typical
xevn2 evaluate sample VSS VSS sg13_lv_nmos w=4u l=0.13u $ only acts in reset

* late window, open while the late ramp is below an n-leaning threshold
xlsp late_open ramp_late VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ n twice the p, trips at 0.41 to 0.44 VDD over the corners
xlsn late_open ramp_late VSS VSS sg13_lv_nmos w=3u l=0.13u $ as xlsp
xlgp late_gain late_open VDD VDD sg13_lv_pmos w=1u l=0.13u $ light load on the sensor, the pair cut the lead spread from 0.23 to 0.12 ns
xlgn late_gain late_open VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half the p
xlhp late_sharp late_gain VDD VDD sg13_lv_pmos w=3u l=0.13u $ drives the late gate
xlhn late_sharp late_gain VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ half the p

* late evaluate, active low
xlap1 late_b late_sharp VDD VDD sg13_lv_pmos w=3u l=0.13u $ drives the late split and its 18u drivers
xlap2 late_b evaluate VDD VDD sg13_lv_pmos w=4u l=0.13u $ PH2L falls 28 ps after PH2 at typical
xlan1 late_b late_sharp late_n VSS sg13_lv_nmos w=3u l=0.13u $ as xlap1
xlan2 late_n evaluate VSS VSS sg13_lv_nmos w=4u l=0.13u $ as xlap2

* strobe window, a ramp of the inverted clock that closes LAT
xckbp clock_b CLK VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives only the strobe ramp
xckbn clock_b CLK VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the p
xrst1 clock_b strobe_ramp1 VSS rppd w=0.5u l=4u $ with xrst2, LAT high 0.96 ns at typical
xcst1 strobe_ramp1 VSS cap_cmim w=8.2u l=8.2u $ 100 fF
xrst2 strobe_ramp1 strobe_ramp VSS rppd w=0.5u l=4u $ second pole
xcst2 strobe_ramp VSS cap_cmim w=8.2u l=8.2u $ 100 fF
xrsts strobe_ramp VSS VSS rppd w=0.5u l=160u $ mean near the window threshold, as on the late ramp
xwcp window_b strobe_ramp VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ same threshold as xlsp
xwcn window_b strobe_ramp VSS VSS sg13_lv_nmos w=3u l=0.13u $ as xwcp
xwip window window_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ sharpens the window for the strobe gate
xwin window window_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the p

* strobe, clock high inside the window and not in reset
xstp1 strobe_b CLK VDD VDD sg13_lv_pmos w=2u l=0.13u $ LAT falls with an edge like its rise
xstp2 strobe_b window VDD VDD sg13_lv_pmos w=2u l=0.13u $ as xstp1
xstp3 strobe_b run VDD VDD sg13_lv_pmos w=2u l=0.13u $ as xstp1
xstn1 strobe_b CLK strobe_n1 VSS sg13_lv_nmos w=4u l=0.13u $ three in series, LAT rises 0.13 ns after CLK at typical
xstn2 strobe_n1 window strobe_n2 VSS sg13_lv_nmos w=4u l=0.13u $ as xstn1
xstn3 strobe_n2 run VSS VSS sg13_lv_nmos w=4u l=0.13u $ as xstn1
xldn LAT strobe_b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ 165 fF column, 118 ps fall at typical
xldp LAT strobe_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ twice the n, 121 ps rise at typical

* Reset latch. RST_N low sets it at once. It clears only while CLK is high after LAT has closed,
* so the phases resume with a whole PH1 end and no runt.
xrsa reset RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ overrides the keeper, driven through 1 kohm
xrsr1 reset RST_N reset_n1 VSS sg13_lv_nmos w=1u l=0.13u $ release stack, overrides the keeper
xrsr2 reset_n1 CLK reset_n2 VSS sg13_lv_nmos w=1u l=0.13u $ as xrsr1
xrsr3 reset_n2 window_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ as xrsr1
xrup run reset VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives six gate inputs
xrun run reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half the p
xrkp reset run VDD VDD sg13_lv_pmos w=0.15u l=1u $ weak keeper
xrkn reset run VSS VSS sg13_lv_nmos w=0.15u l=1u $ weak keeper

* phase pairs
xaccess access PH1E PH1EB VDD VSS clkgen_pair wb=5u wt=4u wtn=3u wn=12u wp=24u
xsample sample PH1 PH1B VDD VSS clkgen_pair wb=5u wt=4u wtn=3u wn=12u wp=24u
xevaluate evaluate PH2 PH2B VDD VSS clkgen_pair wb=5u wt=4u wtn=3u wn=12u wp=24u

* late pair, split straight from its gate
xltn late_b VDD late_true VSS sg13_lv_nmos w=1.6u l=0.13u $ always on, 2u left PH2L 13 ps early at slow, 1.2u 16 ps late
xltp late_b VSS late_true VDD sg13_lv_pmos w=4u l=0.13u $ always on, PH2L and PH2LB within 6 ps at every corner
xlcp late_comp late_b VDD VDD sg13_lv_pmos w=4u l=0.13u $ as xltp
xlcn late_comp late_b VSS VSS sg13_lv_nmos w=2u l=0.13u $ as xltn
xldtp PH2L late_true VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ 165 fF column, edges 100 to 140 ps at typical
xldtn PH2L late_true VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ half the p
xldcp PH2LB late_comp VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ as xldtp
xldcn PH2LB late_comp VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ as xldtn
.ends clkgen

* Complementary phase driver. The always-on gate delays the true side as much as the inverter
* delays the complement, so both outputs cross together.
.subckt clkgen_pair IN OUT OUTB VDD VSS wb=5u wt=4u wtn=3u wn=12u wp=24u
xbup buffer IN VDD VDD sg13_lv_pmos w={2*wb} l=0.13u $ 15u buffer drives the split and one 36u driver
xbun buffer IN VSS VSS sg13_lv_nmos w={wb} l=0.13u $ half the p
xtgn buffer VDD true VSS sg13_lv_nmos w={wtn} l=0.13u $ 3u, complements within 6 ps at typical and 9 ps at slow
xtgp buffer VSS true VDD sg13_lv_pmos w={2*wt} l=0.13u $ 8u, as xtgn
xcip comp buffer VDD VDD sg13_lv_pmos w={2*wt} l=0.13u $ 8u, as xtgn
xcin comp buffer VSS VSS sg13_lv_nmos w={wt} l=0.13u $ 4u, as xtgn
xdtp OUT true VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=6 $ 24u for 345 fF, edges 100 to 140 ps at typical
xdtn OUT true VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=4 $ 12u, half the p
xdcp OUTB comp VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=6 $ as xdtp
xdcn OUTB comp VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=4 $ as xdtn
.ends clkgen_pair
