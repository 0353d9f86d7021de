# Clock generator

clkgen turns the 250 MHz clock into the phases of one conversion cycle and drives them along the
15-slice column. Every phase is a static CMOS gate followed by a complementary driver pair, and
every phase length that does not follow a clock edge directly is set by an RC ramp of rppd and
cap_cmim that the CLK pin charges. There is no bias current and no kit cell in the block.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | 250 MHz clock, 50% duty cycle, rail to rail |
| RST_N | in | asynchronous reset, active low |
| PH1E, PH1EB | out | access phase and its complement (access switch and its dummies) |
| PH1, PH1B | out | track phase and its complement |
| PH2, PH2B | out | evaluate phase and its complement |
| PH2L, PH2LB | out | late part of the evaluate phase and its complement |
| LAT | out | latch strobe |
| VDD, VSS | supply | 1.14 to 1.32 V |

## How the phases are made

The CLK rising edge starts LAT through a three-input strobe gate and ends PH2, whose gate
(`evaluate`) also needs the clock low. PH1E and PH1 rise as soon as `evaluate` falls, because their
gates (`access`, `sample`) wait for it. Each of these gates takes its feedback from the other
phase's gate output, ahead of the drivers, and every phase has the same chain of buffer, split and
driver behind its gate, so each non-overlap is one gate delay.

The sample instant is set by `ramp_fast`, an RC of about 0.4 ns from the CLK pin. When CLK falls
the ramp decays, the access cut gate trips near 0.4 VDD and PH1E falls. PH1 falls about 60 ps
later because its cut gate watches `ramp_lag`, the same ramp behind a further 0.65 kohm. PH2 rises
when `sample` has fallen.

LAT ends when `strobe_ramp`, a two-pole RC of the inverted clock, falls below an n-leaning
threshold. PH2L rises when `ramp_late`, a two-pole RC of the clock, falls below the same kind of
threshold, and it falls with PH2 because its gate also takes `evaluate`. A shunt rppd sets the
mean of each of these ramps close to the sensing threshold, so the crossing follows the phase of
the filtered clock, which moves little with the RC corner, rather than the ramp's amplitude.

Each complementary pair is driven from one buffer. The true side passes through an always-on
transmission gate whose delay matches the inverter on the complement side, so both outputs cross
mid-rail together at the far end of the column.

## Reset

RST_N low sets the reset latch at once, which forces `access` and `sample` high and so holds PH1E
and PH1 on, with PH2, PH2L and LAT off. The latch clears only while CLK is high after the strobe
window has closed, that is between the end of LAT and the CLK falling edge. The first phase after
the release is therefore the end of a PH1 at the normal sample instant, and no phase is cut
short, wherever RST_N rises in the clock period. RST_N may come from a 1 kohm driver.

## Measured timing

The `clkgen_timing` testbench loads each phase with the 15 slices spread over five RC sections of a
450 um Metal2 wire (0.1 fF/um, 0.15 ohm/um) and the sampler at the near end, and measures at the
far end at 50% of VDD, in the fifth cycle after reset. The clock comes through 50 ohm with 50 ps
edges. Run it with `signoff sim signoff/bhiroq.toml clkgen_timing --corner slow` (or typical, fast).

| figure (bench name) | target | slow | typical | fast |
|---|---|---|---|---|
| PH1, its rise to PH1E's fall (ph1_ns) | 2.2 to 2.6 ns | 2.44 | 2.33 | 2.24 |
| PH2, its rise to LAT's rise (ph2_ns) | 1.1 ns or more | 1.11 | 1.34 | 1.51 |
| sample delay, CLK fall to PH1E fall (sample_delay_ns) | about 0.6 ns | 0.88 | 0.65 | 0.49 |
| LAT delay after CLK rise (lat_delay_ns) | about 0.05 ns | 0.17 | 0.13 | 0.10 |
| LAT high (lat_ns) | 0.8 to 1.2 ns | 1.23 | 0.96 | 0.81 |
| PH2 held after LAT rises (ph2_hold_ns) | 60 to 150 ps | 134 ps | 99 ps | 73 ps |
| PH2L rise ahead of LAT (ph2l_lead_ns) | 0.4 to 0.6 ns | 0.47 | 0.58 | 0.59 |
| PH2L fall after PH2 fall (ph2l_fall_lag_ps) | with PH2 | 38 ps | 28 ps | 19 ps |
| PH1E fall ahead of PH1 fall (ph1e_lead_ps) | 30 to 70 ps | 79 ps | 62 ps | 48 ps |
| PH2 fall to PH1E rise (nonoverlap_rise_ps) | 0 to 100 ps | 105 ps | 79 ps | 59 ps |
| PH2 fall to PH1 rise (nonoverlap_rise_ph1_ps) | 0 to 100 ps | 134 ps | 99 ps | 72 ps |
| PH1 fall to PH2 rise (nonoverlap_fall_ps) | 0 to 100 ps | 103 ps | 76 ps | 56 ps |
| PH1E against PH1EB (skew_ph1e_ps) | 10 ps or less | 8.3 ps | 5.1 ps | 4.8 ps |
| PH1 against PH1B (skew_ph1_ps) | 10 ps or less | 8.4 ps | 5.7 ps | 5.1 ps |
| PH2 against PH2B (skew_ph2_ps) | 10 ps or less | 8.8 ps | 5.8 ps | 5.2 ps |
| PH2L against PH2LB (skew_ph2l_ps) | 10 ps or less | 5.6 ps | 2.5 ps | 3.4 ps |
| 10-90% edges, all phases (edge_min_ps, edge_max_ps) | 60 to 100 ps | 124 to 168 ps | 100 to 138 ps | 86 to 112 ps |
| supply power (clkgen_power_mw) | 0.8 mW at typical | 1.35 mW | 1.54 mW | 2.02 mW |
| phase loads alone, C V^2 f (load_power_mw) | | 0.81 mW | 0.90 mW | 1.09 mW |

The sample delay moves from 0.49 to 0.88 ns over the corners. About half of it is the gates
behind the ramp, and the cut gate's threshold falls from 0.45 VDD at fast to 0.34 VDD at slow.
PH1 moves only from 2.24 to 2.44 ns, because PH1 also starts a few gate delays after the CLK
rising edge, so the gates add to both of its ends. The late sensor crosses its threshold 56 ps earlier
at slow and 77 ps later at fast than at typical, which offsets most of the change in the gate
delays behind it.

## Reset test

The testbench holds RST_N low from power-up, then asserts it seven more times, 1.5 ns after a CLK
rising edge, and releases it 0.3, 1.2, 1.95, 2.45, 2.7, 3.5 and 3.95 ns after a rising edge.

| figure (bench name) | slow | typical | fast |
|---|---|---|---|
| lowest PH1E, PH1, PH2B, PH2LB and highest complement while RST_N is low (reset_hold_min_v) | 1.14 V | 1.20 V | 1.32 V |
| highest PH2, PH2L, LAT and lowest complement while RST_N is low (reset_off_max_v) | 1.1 mV | 1.0 mV | 0.9 mV |
| first LAT after a release, at most (resume_max_ns) | 5.97 ns | 5.93 ns | 5.90 ns |
| shortest LAT over the run (runt_lat_ns) | 1.23 ns | 0.96 ns | 0.81 ns |
| shortest PH2 over the run (runt_ph2_ns) | 1.22 ns | 1.43 ns | 1.57 ns |
| shortest PH2L over the run (runt_ph2l_ns) | 0.62 ns | 0.70 ns | 0.68 ns |
| shortest PH1E low time over the run (runt_ph1e_low_ns) | 1.53 ns | 1.66 ns | 1.74 ns |

Every pulse in the run is a whole phase, so no release point makes a runt. The first LAT comes
at the second CLK rising edge after the release at the latest.

## Power

The phase loads alone take C V^2 f = 0.90 mW at typical (2.5 pF in all, most of it the 20 fF and
17 fF gate loads of 15 slices), so the 0.8 mW budget cannot be met by a generator that drives
every phase rail to rail. The rest of the measured supply power goes into the driver gates and
the crowbar current of the 100 to 140 ps edges. The RC ramps take 4 to 7 uW from the CLK pin,
which the clock source supplies.

## Limits

The block misses some targets at the slow corner, and the power budget everywhere.

- The non-overlaps are one loaded gate delay: 105, 134 and 103 ps at slow against 100 ps. The
  `sample` gate also drives the `evaluate` gate, so PH1 rises 29 ps after PH1E at slow. Widening
  the gates moved the delay from one loop into the other in trials, so a fix needs the feedback
  taken from smaller copies of the phase gates.
- PH1 falls 79 ps after PH1E at slow (target 30 to 70 ps), because the sample gate is the slower of
  the two.
- LAT is high for 1.23 ns at slow and 0.81 ns at fast. The spread (0.42 ns) is wider than the
  0.4 ns window. The strobe sensor trips 0.19 ns later at slow than at typical, and the gates
  after it add the rest.
- The edges are 100 to 138 ps at typical. Drivers large enough for 60 to 100 ps would add to the
  power, which is already over the budget because of the loads alone.
- The PH2L lead holds 0.47 to 0.59 ns only because the late ramp's mean sits close to its
  threshold. In trials a longer `xrshunt` (240u) lost PH2L in the measured cycle at slow, and a
  slower first pole (28u) made the slow lead jump to 0.92 ns, so recheck all three corners after
  any change to these parts. A differential comparison of the late ramp against a copy filtered
  from the inverted clock would take the threshold out of the timing.
- The bench's phase loads are the estimates made before the comparator's redesign (20 fF a
  slice on PH1E and PH1EB, 17 fF on PH1, PH1B, PH2 and PH2B). The slices that came out have
  about 40 um of gate a polarity on PH1 and on PH2. `power_split` runs clkgen with the real
  bank, sampler and output register (no column wire resistance) and prints the timing at the
  bank's pins in its 20th cycle (`signoff sim signoff/bhiroq.toml power_split --corner slow`
  and `--corner typical`, schematic, 2026-12-23, commit f6951be):

  | figure | slow | typical | target |
  |---|---|---|---|
  | PH2 off to PH1E on (nonoverlap_rise_ps) | 55 ps | 37 ps | 100 ps or less |
  | PH2 off to PH1 on (nonoverlap_rise_ph1_ps) | 136 ps | 96 ps | 100 ps or less |
  | PH1 off to PH2 on (nonoverlap_fall_ps) | 95 ps | 69 ps | 100 ps or less |
  | PH1 falls after PH1E (ph1e_lead_ps) | 124 ps | 87 ps | 30 to 70 ps |
  | LAT high (lat_ns) | 1.24 ns | 0.96 ns | 0.8 to 1.2 ns |
  | sample after CLK falls (sample_delay_ns) | 0.89 ns | 0.67 ns | - |
  | slowest 10-90% edge (edge_max_ps) | 278 ps | 227 ps | - |
  | clkgen supply power (clkgen_mw) | 1.55 mW | 1.83 mW | 0.8 mW at typical |

  With the real loads PH1 rises 136 ps after PH2 falls at slow, PH1E leads PH1 by 124 ps at
  slow and 87 ps at typical, and LAT is 1.24 ns at slow: these miss their targets
  (signoff/pending, clkgen-timing-slow). The sample phase and its driver carry the largest
  load, so both gaps come from PH1's slower edges.
- PH2L and PH2LB reach every slice, but the present comparator does not use them.
