* Regenerative latch with set-reset hold
.subckt latch INP INN LAT PH1E Q VDD VSS
* strobe for the p-input latch
xlbn latb LAT VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the 16u tail
xlbp latb LAT VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ twice the n width

* p input pair, its gates sit near 0.5 V where an n pair would be nearly off at slow
xtail tail latb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ a 6u tail with a 6u p cross pair resolved later at slow
xin1 dp INP tail VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ 1 mV input on C in 0.63 ns rising, 0.72 ns falling at slow; 12u was no faster
xin2 dn INN tail VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ as xin1

* cross-coupled pair
xccp1 op on dp VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ see xtail
xccp2 on op dn VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as xccp1
xccn1 op on VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ as xccp1
xccn2 on op VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ as xccp1

* Hold the gates at VSS from the end of LAT to the sample. The hold waits for LAT to end,
* because PH1E rises while the latch is still resolving.
xhp1 INP PH1E hp VSS sg13_lv_nmos w=1u l=0.13u $ small, the gates have 1.5 ns from the end of LAT to the sample
xhp2 hp latb VSS VSS sg13_lv_nmos w=1u l=0.13u $ as xhp1
xhn1 INN PH1E hn VSS sg13_lv_nmos w=1u l=0.13u $ as xhp1
xhn2 hn latb VSS VSS sg13_lv_nmos w=1u l=0.13u $ as xhp1

* discharge while LAT is low
xrs1 op latb VSS VSS sg13_lv_nmos w=1u l=0.13u $ small, little load on op
xrs2 on latb VSS VSS sg13_lv_nmos w=1u l=0.13u $ as xrs1
xrs3 dp latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xrs1
xrs4 dn latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xrs1

* Buffer the outputs, so the set-reset hold loads them alike whatever it holds. Driven
* straight from op and on, its state set the next decision's offset (2 to 5 mV).
xbpn opb op VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small, little load on op
xbpp opb op VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the n width
xbnn onb on VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xbpn
xbnp onb on VDD VDD sg13_lv_pmos w=1u l=0.13u $ as xbpp

* hold the decision through the discharge: on rises when INP is above INN
xset Q onb qb VDD VSS sg13g2_nand2_1 $ kit gate
xrst qb opb Q VDD VSS sg13g2_nand2_1 $ kit gate

* wire to the output register
cw Q VSS 2f
.ends latch
