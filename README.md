# Bhiroq

Bhiroq is a 4-bit, 250 MS/s flash ADC hard macro on IHP SG13G2, built from sg13_lv devices. It
runs from 1.14 to 1.32 V and from -20 to 95 C, converts 0.3 to 0.9 V with an LSB of 37.5 mV, and
gives the link DSP a 15-bit thermometer word. Each comparator is a multi-input floating-gate
inverter whose access switch auto-zeroes it every cycle. Binary-weighted MIM control gates,
switched between the neighbouring ladder taps, trim every threshold at power-up, and a
successive-approximation controller in SystemVerilog sets them after each reset release.

```
 AIN --100 ohm--+                            REFL=T0 ... T16=REFH  (rppd ladder, 16 R)
                |                                 Tk-1    Tk    Tk+1
   [sampler: boot switch + cal mux] --VS--> [fgstage k] <-- [trimdac k]
                ^ CAL, SEL1..15              | OUT (FG inverter)
                |                            v  MIM coupling
 CLK --> [clkgen] PH1 PH1E PH2 LAT    [latch k + SR hold] --> C[k] --> [outreg] --> D[k-1]
                                                     |
 RST_N --> [cal_ctrl, CLK falling] <--- C[15:1] -----+
             | TRIM[89:0], TRIM_N[89:0], SEL[15:1], VS_EN[15:1], CAL, DONE
             +--> bank and sampler
```

## How it works

CLK high is the start of the track and reset phase PH1. The access switch ties each floating
gate (FG) to its inverter output, so the inverter stores its own trip point, and a bootstrapped
switch tracks AIN onto VS, the common plate node of the 15 input capacitors. The sample is
taken 0.6 ns after the CLK falling edge (0.49 to 0.88 ns over the corners), when PH1E opens the
access switch. PH1 then opens the input capacitors' VS switches, and in PH2 each input
capacitor moves to its own tap and each trim unit to the tap above or below. The FG inverter's
output is coupled through four MIM units onto a p-input latch, whose gates were held at VSS
until the sample, so the latch sees only the move since the sample. LAT fires at the next CLK
rising edge, a set-reset stage holds the decision C until the next LAT, and the output register
captures it at the next CLK falling edge. A word therefore appears on D one clock cycle after
the falling edge that took its sample.

While RST_N is low, clkgen holds PH1 and PH1E on, so every comparator sits in auto-zero from
power-up. After reset release the controller, clocked on the falling edge, steers the
calibration mux to each tap in turn and runs a six-trial search (five binary trim bits and a
half-step unit) on that comparator, one trial a cycle: it reads C two nanoseconds after the
latch decides and sets the next trim code while the trim plates still sit on their tap. A
comparator takes seven cycles (one for VS to settle on the new tap), the whole calibration 105
cycles from the third falling edge after release. The controller then clears CAL, sets DONE and
stops its own clock.

## Pins

The macro is the subcircuit `bhiroq` in cells/bhiroq.sp.

| pin | direction | function |
|---|---|---|
| AIN | in | analog input, 0.3 to 0.9 V, from a source of up to 100 ohm |
| REFH, REFL | in | ladder ends, 0.9 and 0.3 V; about 0.5 mA flows from REFH to REFL |
| CLK | in | 250 MHz clock, 50% duty cycle |
| RST_N | in | reset, active low, asynchronous |
| D0 to D14 | out | thermometer word, D(k-1) high when AIN is above level k |
| DONE | out | high once calibration has finished |
| VDD, VSS | supply | 1.14 to 1.32 V, each rail through at most 0.5 ohm |
| TRIM0 to TRIM89, TRIMN0 to TRIMN89, SEL1 to SEL15, VSEN1 to VSEN15, CAL, CTLDONE | in | outputs of the calibration controller; TRIMN is the complement of TRIM, VSEN(k) enables comparator k's VS switch and is low while another comparator calibrates |
| C1 to C15 | out | latch decisions, read by the calibration controller |

The controller (rtl/cal_ctrl.sv) belongs to the macro. In the transistor view it runs in
ngspice's d_cosim outside the subcircuit, so its outputs and the latch decisions that it reads
appear as pins. CAL and CTLDONE enter the analog side through kit buffers and SEL(k) through
the mux's NAND. The trim register gives every bit in both polarities (TRIM and TRIMN), which
drive the gates of each slice's select switches directly, and VSEN(k) enters slice k's own VS
switch driver, so the bank holds no static gates: in the transistor converter every device
costs simulation time whether it switches or not.

## Timing

| event | when |
|---|---|
| RST_N low | comparators in auto-zero; at least two CLK cycles before release |
| calibration start (CAL rises) | third CLK falling edge after RST_N rises |
| DONE rises | 105 CLK cycles after CAL rises, just after a falling edge |
| first valid sample | the falling edge one cycle after DONE rises |
| its word on D | the next falling edge, one cycle after the sample |
| latency of every later word | one cycle, from the falling edge that samples to the one that updates D |

The sample at the falling edge on which DONE rises is still taken while the mux drives VS, so
its word, on D one cycle after DONE, is not valid.

## Results

Typical is tt, 1.2 V, 25 C; slow is ss, 1.14 V, -20 C; fast is ff, 1.32 V, 95 C. Every figure
comes from the schematic: the hand-written netlists with estimated wire loads. No layout is
drawn and no behavioural model exists yet.

### Converter

The converter figures come from `signoff sim signoff/bhiroq.toml calibrate --corner C --samples 3`
and `signoff sim signoff/bhiroq.toml convert --corner C` at each corner, run on 2026-12-23 on the
benches of commit 9ed9978 (schematic; the decks of that commit, whose numerics ngspice repeats
exactly from run to run). The comparator, logic and fault rows are from the CI run of
2026-12-23 on commit 7402d75; their decks have not changed since. The CI run of this commit is
given under the table. Mismatch rows ran three fixed-seed samples a corner.

| figure (bench) | typical | slow | fast | limit | state |
|---|---|---|---|---|---|
| codes of the 200-cycle ramp in order (`convert`) | 16 | stopped at 289 ns | 16 | 16 | open at slow |
| supply power at 250 MS/s, ladder excluded (`convert`) | 4.31 mW | stopped | 8.05 mW | 4.0 mW at typical | unmet |
| ladder current (`convert`) | 501 uA | stopped | 545 uA | reported | - |
| latest latch decision after the rising edge (`convert`) | 0.70 ns | stopped | 0.37 ns | - | - |
| margin from that decision to the output register's capture (`convert`) | 1.30 ns | stopped | 1.63 ns | - | - |
| worst threshold error after calibration (`calibrate`) | 20.7 mV | 27.5 mV | 40.2 mV | 9.375 mV | unmet |
| worst threshold error before calibration (`calibrate`) | 58.7 mV | 41.5 mV | 59.6 mV | reported | - |
| worst DNL after calibration (`calibrate`) | 0.27 LSB | 0.33 LSB | 0.75 LSB | 0.5 LSB | unmet at fast, open at typical |
| missing codes (`calibrate`) | 0 | 0 | 0 | 0 | open: typical sample 3 stopped |
| cycles from the controller's reset release to DONE (`calibrate`) | 107 | 107 | 107 | 256 | open: typical sample 3 stopped |
| input-referred comparator noise, worst of -20 and 95 C (`noise`, an estimate from .noise) | 0.85 mV rms | 0.78 mV rms | 0.93 mV rms | 2.0 mV rms | met |
| phase margin of the reset loop, worst of -20 and 95 C (`stability`) | 89.1 deg | 87.4 deg | 88.5 deg | 45 deg | met |
| floating gate's error after the first reset phase, worst of -20 and 95 C (`startup`) | 0.004 mV | 0.76 mV | 0.003 mV | 1.0 mV | met |
| threshold shift from the other slices' current step (`supply_step`, project row) | 0 mV | 0 mV | 0 mV | 1.0 mV | met |
| logic bench failures and unknown outputs after reset (`logic`, Icarus) | 0 and 0 | - | - | 0 | met |
| planted faults `early_decision` (logic) and `slow_reset_switch` (access switch 6u typed 0.6u) | both caught | - | - | caught | met |
| CPU seconds a cycle (`convert`, 323 cycles) | 7.02 s | stopped | 7.28 s | aim 5 s | missed |
| CPU seconds a cycle (`calibrate`, 251 cycles, worst sample) | 7.79 s | 7.75 s | 8.56 s | - | - |

By sample, the calibrated worst threshold error is 20.7 and 20.0 mV at typical (samples 1 and
2), 24.5, 27.5 and 22.8 mV at slow, and 17.2, 40.2 and 18.6 mV at fast; DNL is 0.21 to 0.33 LSB
except at fast sample 2 (0.75 LSB). Typical sample 3 of calibrate stopped with "timestep too
small" at 296.82 ns, in the calibration, and convert at slow at 289.37 ns; both printed no
value, so those rows are open (doc/failures.md, "Calibration stops in mid-run with a singular
matrix"). The calibrated thresholds miss their limit because the levels in conversion sit up
to 18 to 27 mV from where calibration sees them (doc/conversion_vs_calibration.md) and the
untrimmed spread exceeds its 30 mV budget; signoff/pending gives every open figure. The CPU
figures are ngspice's own CPU time with five to eleven other simulations beside it on 8 cores,
so they are upper bounds.

The whole CI ran on 2026-12-24 on a clean clone of commit 80444dd (`.ci/run` with an empty HOME
and shared/ beside it, nothing else running; later commits change documents only): SIGNOFF
OPEN, every failure on signoff/pending, 117 Python tests passed, both planted faults caught, CI
wall time 4,016 s (67 min) on 8 cores.
In it typical calibrate sample 3 and convert at slow stopped at the same instants as in the runs
above, and convert gave the same 4.308 mW at typical; its other figures were not compared. The comparator and logic rows of the table were not
re-read from that run's report.

### Power by block

From bench `power_split` at typical and slow (`signoff sim signoff/bhiroq.toml power_split
--corner C`, schematic, 2026-12-23, commit f6951be): the core's blocks on their own supply
branches, converting a ramp over the input range for 20 cycles, without calibration.

| block | typical | slow |
|---|---|---|
| comparator bank (15 slices) | 2.32 mW | 1.27 mW |
| clkgen | 1.83 mW | 1.55 mW |
| output register | 0.12 mW | 0.10 mW |
| sampler | 0.05 mW | 0.04 mW |
| controller input buffers | below 1 uW | below 1 uW |
| all | 4.31 mW | 2.96 mW |

The FG inverters conduct while they auto-zero, and the clock phases drive the larger switches
that settle the slow corner, so the bank and clkgen take most of it. The controller's leakage
from the flow is not reported yet (the flow is not built).


### Blocks

Block benches on the schematic, without mismatch, run on 2026-12-23 while the blocks were
designed (`signoff sim signoff/bhiroq.toml BENCH --corner CORNER`). The block notes in doc/
give every figure and how it was measured.

| figure (bench) | slow | typical | fast | target | state |
|---|---|---|---|---|---|
| PH1, its rise to PH1E's fall (`clkgen_timing`) | 2.44 ns | 2.33 ns | 2.24 ns | 2.2 to 2.6 ns | met |
| PH2, its rise to LAT (`clkgen_timing`) | 1.11 ns | 1.34 ns | 1.51 ns | 1.1 ns or more | met |
| worst non-overlap (`clkgen_timing`) | 134 ps | 99 ps | 72 ps | 100 ps or less | missed at slow |
| PH1E against PH1EB at the far end (`clkgen_timing`) | 8.3 ps | 5.1 ps | 4.8 ps | 10 ps or less | met |
| clkgen supply power, estimated loads (`clkgen_timing`) | 1.35 mW | 1.54 mW | 2.02 mW | 0.8 mW at typical | missed |
| worst non-overlap, real bank as the load (`power_split`, commit f6951be) | 136 ps | 96 ps | not run | 100 ps or less | missed at slow |
| PH1 falls after PH1E, real bank (`power_split`) | 124 ps | 87 ps | not run | 30 to 70 ps | missed |
| LAT high, real bank (`power_split`) | 1.24 ns | 0.96 ns | not run | 0.8 to 1.2 ns | missed at slow |
| FG spread over VS 0.3 to 0.9 V at the sample (`slice_memory`) | 0.30 mV | | | 0.2 mV | missed |
| threshold move with the previous decision (`slice_memory`) | 0.06 mV | | | 1.0 mV | met |
| threshold against the tap, code 10000 (`comparator`) | -10.4 mV | -11.4 mV | -17.0 mV | within 30 mV | met |
| trim step (`comparator`) | 1.94 mV | 2.96 mV | 3.01 mV | about 3 mV | missed at slow |
| threshold shift from a 17 mV tap kick at the start of PH2 (`comparator`) | 4.00 mV | 1.66 mV | 1.12 mV | 0.5 mV | missed |
| latch, 1 mV from the threshold, LAT to a settled C (`latch_resolve`) | 0.72 ns | | | within LAT (0.5 ns aimed at) | met within LAT |
| VS against its source at the sample, worst level, on the bench's stand-in for the bank with input steps of at most 0.3 V (`sampler_residual`) | 0.14 mV | 0.019 mV | 0.029 mV | 0.3 mV | met on the stand-in only |
| VS against the new tap at the first trial (`sampler_taps`) | 0.041 mV | 0.027 mV | 0.017 mV | 0.3 mV at slow | met |
| bootstrapped switch, 0.3 to 0.9 V (`switch_ron`) | 28.4 to 29.9 ohm | 25.0 to 26.5 ohm | 25.3 to 25.7 ohm | constant | met |
| boost droop in a 2 us PH1 at 95 C (`sampler_boost`) | | | 18 mV/us | recorded | - |
| worst terminal difference of a sampler device (`sampler_boost`) | | | 1.48 V | 1.5 V | met |

With the real bank as the load of VS the sample still depends on the previous one after a step
of 0.3 V or more between samples, which fails the 0.3 mV budget, most at slow (from a run of the
whole converter on the schematic without mismatch, reported with the issue "The sampler's
residual is stated for a stand-in load and small steps only" and not rerun here). No project
bench measures the sample on the real bank yet; the item is on signoff/pending
(sampler-real-load).

## Use

You need ngspice 45 with its Icarus code model (ivlng), Icarus Verilog 13, Yosys with read_slang,
Python 3.10 or later (numpy and pytest are installed by `make` where missing), GNU make,
`patch`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges
every row of the specification. Two commands do the whole job on a fresh machine:

| command | what it does | time on 8 cores |
|---|---|---|
| `make convert` | builds the controller for co-simulation, then runs the converter on transistors at the typical corner: start-up calibration, then a 200-cycle ramp; prints the cycle reached every 30 s, then its codes and power | 40 to 50 min (38 min of CPU at typical on 2026-12-23, with five other simulations beside it) |
| `make test` | what CI runs: builds everything, runs the Python tests, the logic synthesis check and the co-simulation test, runs `signoff run` on each configuration in signoff/, and prints signoff/pending | about 70 min (4,016 s in the CI run of 2026-12-24) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that fails is on signoff/pending.

Other targets:

| command | what it does | time |
|---|---|---|
| `make calibrate` | the calibrate bench at typical without mismatch: untrimmed levels, calibration, calibrated levels | 35 to 45 min (33 min of CPU a sample at typical on 2026-12-23, with other simulations beside it) |
| `make startup`, `make stability`, `make noise` | one comparator bench at the typical corner | under 1 min each |
| `make conversion-vs-calibration` | every level's threshold in conversion and in the calibration configuration at every corner, written to doc/conversion_vs_calibration.md | about 30 min: the three corners side by side, with five other simulations running (2026-12-23) |
| `make blocks` | the block benches of clkgen, comparator, sampler, output register, supply step and power split at slow, typical and fast | not timed as a whole; one to five minutes a bench and corner |
| `make logic-bench` | the controller's self-checking bench in Icarus | seconds |
| `make pytest` | the measurement code's tests | seconds |

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block: ladder, sampler, fgstage, trimdac, gainstage (the latch's input coupling), latch, clkgen, outreg, and the levels slice, bank, core and bhiroq |
| rtl/ | the calibration controller (SystemVerilog) |
| benches/ | ngspice decks of the sign-off benches, block benches under blocks/, and the Verilog tops that ngspice's d_cosim runs |
| bhiroq/ | Python measurement code of the benches, the CPU-time probe and the progress reporter |
| tests/ | pytest tests, the Icarus logic bench, the co-simulation test and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, block notes (clkgen, comparator, sampler, switches) and the conversion-against-calibration record |
