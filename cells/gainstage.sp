* Latch input coupling
.subckt gainstage IN OUTP OUTN VSS
* Couple the FG inverter output onto latch gates that the latch holds at VSS in reset. At
* slow, -20 C both pairs are nearly off with their gates at the 0.5 V trip point, and a p
* pair with its gates near VSS is not.
xcp1 IN OUTP cap_cmim w=1.14u l=1.16u $ 4 units: gain 1.9 from TK to the latch gates at LAT, slow
xcp2 IN OUTP cap_cmim w=1.14u l=1.16u
xcp3 IN OUTP cap_cmim w=1.14u l=1.16u
xcp4 IN OUTP cap_cmim w=1.14u l=1.16u

* matching load on the other gate
xcn1 OUTN VSS cap_cmim w=1.14u l=1.16u
xcn2 OUTN VSS cap_cmim w=1.14u l=1.16u
xcn3 OUTN VSS cap_cmim w=1.14u l=1.16u
xcn4 OUTN VSS cap_cmim w=1.14u l=1.16u
.ends gainstage
