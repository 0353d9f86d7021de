# Comparator slice

Each of the 15 comparators is one `slice` (cells/slice.sp). Its input capacitor Cin (25 units)
and the trim DAC (31 units and the half-step unit) share a floating gate (FG), which drives the FG
inverter. The access switch ties the FG to the inverter output (OUT) while PH1E is high, so the
inverter stores its own trip point. The FG inverter is not clamped in evaluation, and its output
is coupled onto the gates of a p-input regenerative latch, whose set-reset hold drives C.

## Ports

| port | direction | use |
|---|---|---|
| VS | in | sampled input, onto the Cin plate while PH1E is high |
| TK | in | own ladder tap, the Cin plate in PH2 and every trim plate in PH1 |
| TDN, TUP | in | neighbouring taps, the trim rails in PH2 |
| B0 to B4 | in | binary trim units 1, 2, 4, 8 and 16 (set: TUP in PH2, clear: TDN) |
| B5 | in | half-step unit (set: TUP in PH2, clear: TK) |
| BN0 to BN5 | in | complements of B0 to B5, from the controller's trim register |
| VSEN | in | VS switch enable; low, the Cin plate floats in PH1, so another comparator can calibrate |
| PH1, PH1B | in | trim plates onto TK |
| PH1E, PH1EB | in | access switch and its dummies, VS switch (through one gate), latch input hold |
| PH2, PH2B | in | Cin plate onto TK, trim rails onto TUP and TDN |
| PH2L, PH2LB | in | not used by this slice |
| LAT | in | latch strobe |
| C | out | high when VS is above the threshold, held from LAT to the next LAT |
| VDD, VSS | supply | |

## Operation

In reset the FG inverter runs as a diode through its n access switch. At slow, -20 C a
transmission gate passing 0.5 V is nearly off, because the two threshold voltages add up to
about the supply. The inverter is therefore sized for a trip point of 0.48 to 0.52 V, where an
n switch alone conducts, and the switch has half-width n dummies on PH1EB at both ends.

The VS switch is driven from PH1E through one gate, so the plate opens just after the FG is
isolated and before PH2 moves it to TK. Every trim plate has its own switch to TK for PH1, and
the two trim rails reach TUP and TDN in PH2 only. The reset therefore settles through one
switch.

The latch gates are held at VSS from the end of LAT to the sample, so they start each
evaluation from the FG inverter's output at the sample. A p input pair with its gates near 0 V
conducts at slow, where both pair types are nearly off at 0.5 V. The latch outputs reach the
set-reset hold through inverters, because the hold loads them according to its state.

## Measured figures

You can repeat any row with `signoff sim signoff/bhiroq.toml BENCH --corner CORNER` from the
project root. The comparator bench takes about 2.5 minutes a corner, and slice_memory and
latch_resolve about 2 minutes at slow. The figures are for the schematic without mismatch,
with trim code 10000 and h clear unless a row says otherwise. Thresholds are against TK = 0.6 V.

| figure | slow | typical | fast | bench |
|---|---|---|---|---|
| FG error at the end of the first reset, from either rail (limit 1.0 mV), -20 / 95 C | 0.76 / 0.03 mV | 0.004 / 0.003 mV | 0.003 / 0.002 mV | startup |
| reset-loop phase margin (limit 45 deg), -20 / 95 C | 87.4 / 91.7 deg | 89.1 / 91.5 deg | 88.5 / 90.2 deg | stability |
| reset-loop unity gain, -20 / 95 C | 0.64 / 0.85 GHz | | 2.6 GHz at 95 C | stability |
| input-referred noise (limit 2 mV rms), -20 / 95 C | 0.59 / 0.78 mV | 0.61 / 0.85 mV | 0.78 / 0.93 mV | noise |
| threshold against TK | -10.4 mV | -11.4 mV | -17.0 mV | comparator |
| threshold shift from offsets and injection (threshold less half a trim step) | -11.3 mV | -12.9 mV | -18.5 mV | comparator |
| trim step | 1.94 mV | 2.96 mV | 3.01 mV | comparator |
| trim range | +/-30.1 mV | +/-45.9 mV | +/-46.6 mV | comparator |
| threshold shift from a TK kick of +17 mV decaying with 0.45 ns from the start of PH2 | 4.00 mV | 1.66 mV | 1.12 mV | comparator |
| the same kick left on TK when LAT rises | 0.99 mV | 0.99 mV | 0.99 mV | comparator |
| threshold after a high decision less after a low one | 0.05 mV | -0.10 mV | -0.10 mV | comparator |
| FG at the sample, spread over VS 0.3 to 0.9 V | 0.30 mV | | | slice_memory |
| decision memory (held-input bisection) | 0.06 mV | | | slice_memory |
| latch, 1 mV from the threshold, LAT to C at 0.8 or 0.2 VDD | 0.63 ns rising, 0.72 ns falling | | | latch_resolve |

The typical and fast startup errors are below what the sign-off tool accepts as a figure in mV
by default, so the bench's entry in signoff/bhiroq.toml lists `fg_error_mv` under `as_printed`.

## Limits of this cut

At slow the trim DAC reaches only 65% of its step by LAT, because the rails pass mid-rail taps
through transmission gates at 1.14 V, -20 C. The range there is +/-30 mV against +/-46 mV at
typical. Calibration absorbs the loss as long as the pre-trim spread stays inside the range.

The decision follows the tap about 0.6 ns late at slow (plate switch, FG inverter output and
latch in series), so a kick that has decayed to 0.99 mV at LAT still moves the threshold by
4.00 mV. A ladder whose kick settles faster is the cure that remains.

The latch needs 0.72 ns at slow for a 1 mV step, inside the LAT pulse but later than the 0.5 ns
after which C must not sit between 0.2 and 0.8 VDD.

The VS switch opens through a NAND and an inverter. At slow its n half is off 128 ps after
PH1E falls, 23 ps before PH2 rises with the benches' 0.15 ns from PH1E to PH2. A shorter gap
from the clock generator would join VS to TK for a moment.

## Simulation cost

| block | transistors | of them in kit gates | MIM units |
|---|---|---|---|
| fgstage | 21 | 6 | 25 |
| trimdac | 64 | 24 | 32 |
| gainstage (latch input coupling) | 0 | 0 | 8 |
| latch | 29 | 8 | 0 |
| slice | 114 | 38 | 65 |

The first slice had 105 transistors, 52 of them in kit gates, and 57 MIM units.
