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
             | TRIM[89:0], SEL[15:1], CAL, DONE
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
| TRIM0 to TRIM89, SEL1 to SEL15, CAL, CTLDONE | in | outputs of the calibration controller |
| C1 to C15 | out | latch decisions, read by the calibration controller |

The controller (rtl/cal_ctrl.sv) belongs to the macro. In the transistor view it runs in
ngspice's d_cosim outside the subcircuit, so its outputs and the latch decisions that it reads
appear as pins. Each of its outputs enters the analog side through a kit gate.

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

RESULTS

## Use

You need ngspice 45 with its Icarus code model (ivlng), Icarus Verilog 13, Yosys with read_slang,
Python 3.10 or later (numpy and pytest are installed by `make` where missing), GNU make,
`patch`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges
every row of the specification. Two commands do the whole job on a fresh machine:

| command | what it does | time on 8 cores |
|---|---|---|
| `make convert` | builds the controller for co-simulation, then runs the converter on transistors at the typical corner: start-up calibration, then a 200-cycle ramp; prints the cycle reached every 30 s, then its codes and power | about 25 min |
| `make test` | what CI runs: builds everything, runs the Python tests, the logic synthesis check and the co-simulation test, runs `signoff run` on each configuration in signoff/, and prints signoff/pending | TESTTIME |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that fails is on signoff/pending.

Other targets:

| command | what it does | time |
|---|---|---|
| `make calibrate` | the calibrate bench at typical without mismatch: untrimmed levels, calibration, calibrated levels | about 25 min |
| `make startup`, `make stability`, `make noise` | one comparator bench at the typical corner | under 1 min each |
| `make conversion-vs-calibration` | every level's threshold in conversion and in the calibration configuration at every corner, written to doc/conversion_vs_calibration.md | about 30 min |
| `make blocks` | the block benches of clkgen, comparator, sampler and output register at slow, typical and fast | about 15 min |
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
