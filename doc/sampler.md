# Sampler

The sampler drives VS, the common plate node of the 15 input capacitors. In conversion a
bootstrapped NMOS switch connects VS to AIN during PH1. In calibration the switch stays off and
one transmission gate of the tap mux connects VS to the tap of the comparator under calibration.

## Ports

| port | direction | function |
|---|---|---|
| AIN | in | analog input, 0.3 to 0.9 V, through the source's 100 ohm |
| T1 to T15 | in | ladder taps, T_k = 0.3 V + k * 37.5 mV |
| VS | out | input-capacitor plate node of the bank |
| CAL | in | calibration, turns the input switch off and enables the tap mux |
| SEL1 to SEL15 | in | one-hot tap select, used only while CAL is high |
| PH1, PH1B | in | track phase and its complement from clkgen (PH1 is unused inside) |
| PH2, PH2B | in | evaluate phase and its complement from clkgen (PH2B is unused inside) |
| VDD, VSS | supply | 1.14 to 1.32 V |

## Bootstrapped input switch

The main switch `xin` is a 32u NMOS whose gate is lifted to AIN plus the charge of the boost
capacitor (`xboost`, cap_cmim 18 by 18 um, about 0.49 pF) while PH1 is high and CAL is low.
A kit NOR gate (`xon`) forms that enable from PH1B and CAL. During the rest of the cycle the gate
is held at VSS and the capacitor is recharged to VDD: its top plate through `xcharge` and its
bottom plate through `xempty`, which PH2 turns on. The switch therefore conducts only while PH1
is high, apart from its turn-off, and the boost is restored in every cycle.

The sequence is as follows. When the enable rises, `xholddown` pulls node hold to the bottom plate,
`xlift` connects the top plate to the gate, and `xfollow` then connects the bottom plate to AIN, so
the gate settles at AIN plus the boost. `xtrack` keeps hold on the bottom plate while the gate is
high, so `xlift` sees exactly the boost from gate to source. When PH1 falls, PH1B turns on `xoff`,
which pulls the gate to VSS through the cascode `xcascode`, and `xholdup` turns `xlift` off.

### Voltage rating and the isolated p-well

The kit rates sg13_lv devices at 1.5 V. The rating is stated as "Maximum drain-source voltage: 1.5"
in the header of `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib`, and the
kit's README gives 1.2 V as the nominal supply of the thin-oxide devices. The boosted gate reaches
AIN + VDD, about 2.2 V at fast. An NMOS with its body at VSS would see that from gate to body, so
every NMOS whose gate or drain touches the boosted gate (`xin`, `xfollow`, `xtrack`, `xcascode`)
sits in one isolated p-well (deep n-well at VDD) whose body is tied to the bottom
plate. The body then follows AIN while the switch is on, which also removes the body effect from
the on-resistance. The PMOS devices on the boosted nodes (`xcharge`, `xlift`) have their n-well on
the top plate. `xcascode` keeps `xoff` below the rating while the gate is high.

The `sampler_boost` bench records the largest difference between any two terminals of each device
over a run at fast (1.32 V, 95 C) with full-scale input steps, the long hold and the turn-off.

| device | worst terminal difference at fast |
|---|---|
| xcharge | 1.41 V |
| xempty | 1.34 V |
| xlift | 1.40 V |
| xholdup | 1.45 V |
| xholddown | 1.43 V |
| xoff | 1.39 V |
| xfollow | 1.07 V |
| xtrack | 1.40 V |
| xcascode | 1.48 V |
| xin | 1.13 V |
| isolated well (kit isolbox, in the run that made this table) | 1.48 V |
| xboost | 1.33 V |
| xon (kit gate) | 1.40 V |
| tap switches and their gates | 1.35 V |

The schematic now models the well's junction to its deep n-well as a capacitor of 84 fF
(`cwell`, its zero-bias value for 14 by 8 um), because the kit's isolbox diode stopped the
converter at slow with "timestep too small" in calibration (doc/failures.md). The table above
was made with the isolbox and has not been repeated with the capacitor.

The largest values come from a short undershoot of the bottom plate (about -0.16 V) when the top
plate shares its charge with the gate at turn-on, before `xfollow` ties the bottom plate to AIN.
The margin is 20 mV, so recheck this table after any change that adds capacitance to the gate.

### On-resistance and droop

The switch is 28 to 30 ohm at slow over 0.3 to 0.9 V (5% spread), with the boost at 0.98 V.
It turns on 0.30 ns after PH1 rises and off 0.14 ns after PH1 falls at slow, so it conducts
for at most 0.05 ns of PH2, while the input capacitors are already off VS. The
figures for every corner are in doc/switches.md.

While RST_N is low, clkgen holds PH1 on and the boost is not refreshed. Leakage then lowers the
gate by 18 mV/us at fast, 95 C (`boost_droop_mv_per_us`), and after a 2 us hold the boost
is still 0.99 V. Most of the leakage is the off-state current of `xcharge`, the stack `xoff`
and `xcascode`, and the gate current of `xin`. A minimum-length `xoff` is used because the kit's
halo-implanted NMOS leaks more at 0.5 um than at 0.13 um (26 nA against 3.7 nA at fast, 95 C).
At that rate the boost would fall to about 0.6 V after some 20 us, so after a longer reset expect
the first sample after RST_N rises to be taken with a weakened switch. Every later sample follows a
recharge in PH2.

## Calibration mux

Each tap switch is a transmission gate enabled by a kit NAND of CAL and SEL_k and an inverter. The
gates are sized per tap so that every switch is about 2.4 kohm or less at slow on its own tap
(mid-rail taps are the widest, 20u at T8). During calibration the input switch is off
(`gate_cal_max_v` stays below 10 mV) and only the selected comparator's input capacitor follows
VS, so VS settles to the tap through the ladder and the tap switch alone.

## Load used by the benches

The block benches load VS with a labelled stand-in of the 15 comparators built from kit
devices, so that the sampler is judged alone; the converter benches use the real bank. Each stand-in has a 25-unit Cin, a plate switch of about
600 ohm at slow onto VS in PH1 and onto its tap in PH2, and a reset switch of about 1.5 kohm at
slow (with half-width dummies) that holds the floating gate at 0.55 V during PH1E, with about
100 fF more on the floating gate. A transmission gate of 600 ohm at slow mid-rail would be 64u
and hang about 3.6 pF of channel on VS, so the stand-in plate switches are 1.5u kit NMOS whose
gates an ideal source drives to VS (or the tap) plus VDD. Note that the comparator's real plate
switches need a low resistance without a large channel on VS.

The taps are ideal sources through the Thevenin resistance of a 1.2 kohm ladder (300 ohm at
mid-scale), and the phases come from sources with 40 ps edges through 20 ohm.

## Results

VS is read at the start of PH1E's falling edge (PH1E at 0.98 VDD, about 2.58 ns after the CLK
rise). Read later on the edge, VS also carries the stand-in reset switch's charge injection, which
belongs to the comparator.

| figure | bench | slow | typical | fast | limit |
|---|---|---|---|---|---|
| VS minus its source, worst of 0.3 to 0.9 V, stand-in load, steps of at most 0.3 V (`vs_error_mv`) | sampler_residual | 0.14 mV | 0.019 mV | 0.029 mV | 0.3 mV |
| PH1 chain time constant (`chain_tau_ns`) | sampler_residual | 0.32 ns | 0.19 ns | 0.24 ns | 0.35 ns at slow |
| switch on after PH1 rises (`turnon_ns`) | sampler_residual | 0.30 ns | 0.20 ns | 0.13 ns | |
| switch off after PH1 falls (`turnoff_ns`) | sampler_residual | 0.14 ns | 0.13 ns | 0.12 ns | |
| VS minus T_k at the first trial, worst k (`tap_error_mv`) | sampler_taps | 0.041 mV | 0.027 mV | 0.017 mV | 0.3 mV at slow |
| boost droop in a 2 us PH1 (`boost_droop_mv_per_us`) | sampler_boost | | | 18 mV/us | |
| worst terminal difference (`worst_terminal_v`) | sampler_boost | | | 1.48 V | 1.5 V |

`sampler_residual` steps AIN through 0.6, 0.3, 0.45, 0.6, 0.75 and 0.9 V, two cycles each, at the
CLK rises, and checks both samples of every level. The chain time constant comes from the decay of
VS after the step to 0.9 V. The input switch's share of it is its resistance times the capacitance
it drives, 29 ohm times about 1.4 pF (0.57 pF on VS itself, `vs_capacitance_pf`, and the 15
input capacitors), or 0.04 ns of the 0.32 ns at slow. The source's 100 ohm accounts for 0.14 ns,
and most of the rest is the stand-in reset loops.

`vs_error_mv` holds for the stand-in load (see Load used by the benches) and is not the sampling
error of the macro. With the real bank as the load of VS the sample still depends on the
previous one after a step of 0.3 V or more between samples, which fails the 0.3 mV budget, most
at slow (from a run of the whole converter on the schematic without mismatch, reported with the
issue "The sampler's residual is stated for a stand-in load and small steps only" and not rerun
here). No bench of the project measures the sample on the real bank yet (signoff/pending,
sampler-real-load).

`sampler_taps` runs calibration with AIN at 0.9 V and moves SEL from tap to tap every 3 cycles,
0.1 ns after a CLK fall as the controller does. The sample 0.5 ns later is not read by the
controller, and the next one, 4.5 ns after SEL moves, is the first trial, where the bench reads
VS. The figures are from runs of 2026-12-23 with that timing (schematic). It
also reads VS at the last sample on each tap (`tap_settled_mv`), and that figure equals the
first-trial error, so what remains is the selected comparator's own kick in each cycle, not the
step between taps.

Run a bench at one corner with `signoff sim signoff/bhiroq.toml sampler_residual --corner slow`.
