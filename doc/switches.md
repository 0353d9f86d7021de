# Switch on-resistance

At the slow corner (1.14 V, -20 C) the threshold voltages of an NMOS and a PMOS add up to nearly
the supply, so a transmission gate that passes a node near mid-rail is close to subthreshold and
its resistance rises about tenfold. The sampler's input switch is therefore bootstrapped, and each
tap switch is sized at slow on its own tap voltage.

The `switch_ron` bench measures every switch of the sampler with a 10 mV difference across it.
The input switch is the real cell: after one recharge in PH2, PH1 is held while AIN ramps from
0.3 to 0.9 V and VS is held 10 mV above AIN. Each tap switch is measured at its own tap. The
bench also measures the stand-in plate and reset switches that the sampler benches use
(doc/sampler.md). Run it with `signoff sim signoff/bhiroq.toml switch_ron --corner slow`.

## Input switch

| figure | slow | typical | fast |
|---|---|---|---|
| on-resistance at 0.3 V | 28.4 ohm | 25.0 ohm | 25.3 ohm |
| on-resistance at 0.6 V | 29.6 ohm | 26.3 ohm | 25.6 ohm |
| on-resistance at 0.9 V | 29.9 ohm | 26.5 ohm | 25.7 ohm |
| spread over 0.3 to 0.9 V (`input_switch_spread_pct`) | 5.0 % | 5.8 % | 1.9 % |
| boost, gate minus AIN (`boost_v`) | 0.98 V | 1.00 V | 1.07 V |

The body of the switch follows AIN, so its resistance does not rise with the input as a
bootstrapped switch with its body at VSS would (100 to 124 ohm over the same range for a 10u
device at slow).

## Tap switches

| tap | voltage | width (n and p) | slow | typical | fast |
|---|---|---|---|---|---|
| T1 | 0.3375 V | 4u | 628 ohm | 377 ohm | 265 ohm |
| T2 | 0.375 V | 3u | 1.16 kohm | 615 ohm | 390 ohm |
| T3 | 0.4125 V | 3u | 1.59 kohm | 739 ohm | 423 ohm |
| T4 | 0.45 V | 4u | 1.64 kohm | 650 ohm | 335 ohm |
| T5 | 0.4875 V | 6u | 1.94 kohm | 574 ohm | 251 ohm |
| T6 | 0.525 V | 10u | 2.11 kohm | 431 ohm | 163 ohm |
| T7 | 0.5625 V | 16u | 2.36 kohm | 330 ohm | 109 ohm |
| T8 | 0.6 V | 20u | 2.15 kohm | 324 ohm | 96 ohm |
| T9 | 0.6375 V | 14u | 1.98 kohm | 533 ohm | 152 ohm |
| T10 | 0.675 V | 10u | 1.72 kohm | 750 ohm | 233 ohm |
| T11 | 0.7125 V | 7u | 1.67 kohm | 965 ohm | 359 ohm |
| T12 | 0.75 V | 5u | 1.73 kohm | 1.16 kohm | 524 ohm |
| T13 | 0.7875 V | 4u | 1.70 kohm | 1.24 kohm | 697 ohm |
| T14 | 0.825 V | 3u | 1.84 kohm | 1.42 kohm | 952 ohm |
| T15 | 0.8625 V | 3u | 1.56 kohm | 1.25 kohm | 935 ohm |

With these sizes VS is within 0.15 mV of the new tap at the first trial at slow (`sampler_taps`).
With the former uniform 4u gates the same bench gives 0.77 mV at the first trial and 1.1 mV after
three cycles, because the selected comparator kicks VS in every cycle and VS recovers through the
tap switch. Wider gates are not free either, since all 15 gates' junctions load VS in conversion.

## Stand-ins of the benches

| switch | size | slow | typical | fast |
|---|---|---|---|---|
| plate switch, NMOS with its gate at VS + VDD | 1.5u | 598 ohm | 523 ohm | 502 ohm |
| reset switch, transmission gate at 0.55 V | 16u | 1.44 kohm | 266 ohm | 99 ohm |
