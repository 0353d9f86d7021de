* Second inverter gain stage
.subckt gainstage IN OUT VDD VSS
* L = 0.3u for gain near 30, 1:3 so its trip point sits near the FG inverter's
xn OUT IN VSS VSS sg13_lv_nmos w=1u l=0.3u
xp OUT IN VDD VDD sg13_lv_pmos w=3u l=0.3u ng=2

* wire to the latch input
cw OUT VSS 1f
.ends gainstage
