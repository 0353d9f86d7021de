# Switch on-resistance

Every switch in the signal path is a transmission gate of sg13_lv devices at minimum length.
At the slow corner (1.14 V, -20 C) the threshold voltages of the two devices add up to nearly
the supply, so a gate passing a node near mid-rail is close to subthreshold and its resistance
rises about tenfold. The table gives the on-resistance at mid-rail (0.6 V) and the worst over
the input range (0.3 to 0.9 V), from the `switch_ron` bench on the schematic
(`signoff sim signoff/bhiroq.toml switch_ron --corner typical,slow,fast`, run on 2026-12-22
with the sizes of cells/sampler.sp and cells/fgstage.sp).

| switch | size (n and p) | typical mid / worst | slow mid / worst | fast mid / worst |
|---|---|---|---|---|
| sampler input switch | 48u each | 125 / 148 ohm | 824 / 824 ohm | 38 / 59 ohm |
| input-capacitor plate switch | 4u each | 1.62 / 1.87 kohm | 10.7 / 10.7 kohm | 478 / 708 ohm |
| floating-gate access switch | 2u each | 3.24 / 3.73 kohm | 21.5 / 21.5 kohm | 957 / 1415 ohm |

At typical the sizes meet the settling budgets of the architecture. At slow they do not: the
plate switch gives a 0.6 ns time constant with the 55 fF input capacitor, and the access switch
with the floating gate's capacitance leaves the reset loop about 3 time constants in a 1.8 ns
reset phase. These are open items of the slow corner, listed in signoff/pending, and are the
next sizing step.
