* Regenerative latch with set-reset hold
.subckt latch INP INN LAT Q VDD VSS
* input pair: 2u keeps the pair's own offset small against the 30x gain ahead of it
xin1 xp INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=2
xin2 xn INN tail VSS sg13_lv_nmos w=2u l=0.13u ng=2
* tail: on with LAT, wide enough that the pair decides within 0.3 ns at slow
xtail tail LAT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* cross-coupled pair, minimum length for speed
xccn1 op on xp VSS sg13_lv_nmos w=1u l=0.13u
xccn2 on op xn VSS sg13_lv_nmos w=1u l=0.13u
xccp1 op on VDD VDD sg13_lv_pmos w=1u l=0.13u
xccp2 on op VDD VDD sg13_lv_pmos w=1u l=0.13u

* precharge high while LAT is low, small so they add little load to LAT
xpre1 op LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpre2 on LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpre3 xp LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpre4 xn LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* hold the decision through precharge: op falls when INP is above INN
xset Q op qb VDD VSS sg13g2_nand2_1
xrst qb on Q VDD VSS sg13g2_nand2_1

* wire to the output register
cw Q VSS 2f
.ends latch
