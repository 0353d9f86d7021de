* Reference ladder
.subckt ladder REFH REFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS
* 76 ohm segments (rppd, 5u x 1.2u), sized for the taps to settle within PH2 after the plate
* kick; they miss it: a tap is still 1.5 mV off at LAT against 0.1 mV (doc/failures.md)
xr1 REFL T1 VSS rppd w=5u l=1.2u
xr2 T1 T2 VSS rppd w=5u l=1.2u
xr3 T2 T3 VSS rppd w=5u l=1.2u
xr4 T3 T4 VSS rppd w=5u l=1.2u
xr5 T4 T5 VSS rppd w=5u l=1.2u
xr6 T5 T6 VSS rppd w=5u l=1.2u
xr7 T6 T7 VSS rppd w=5u l=1.2u
xr8 T7 T8 VSS rppd w=5u l=1.2u
xr9 T8 T9 VSS rppd w=5u l=1.2u
xr10 T9 T10 VSS rppd w=5u l=1.2u
xr11 T10 T11 VSS rppd w=5u l=1.2u
xr12 T11 T12 VSS rppd w=5u l=1.2u
xr13 T12 T13 VSS rppd w=5u l=1.2u
xr14 T13 T14 VSS rppd w=5u l=1.2u
xr15 T14 T15 VSS rppd w=5u l=1.2u
xr16 T15 REFH VSS rppd w=5u l=1.2u

* tap wires to the bank, about 40 um each
c1 T1 VSS 4f
c2 T2 VSS 4f
c3 T3 VSS 4f
c4 T4 VSS 4f
c5 T5 VSS 4f
c6 T6 VSS 4f
c7 T7 VSS 4f
c8 T8 VSS 4f
c9 T9 VSS 4f
c10 T10 VSS 4f
c11 T11 VSS 4f
c12 T12 VSS 4f
c13 T13 VSS 4f
c14 T14 VSS 4f
c15 T15 VSS 4f
.ends ladder
