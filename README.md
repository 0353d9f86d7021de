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
        [sampler: TG + cal mux] --VS--> [fgstage k] <-- [trimdac k]
                ^ CAL, SEL1..15              | OUT1
                |                            v
 CLK --> [clkgen] PH1 PH1E PH2 LAT    [gainstage k] --> [latch k + SR hold] --> C[k]
                                                                          |
 RST_N --> [cal_ctrl] <---- D[14:0] <---- [outreg, CLK falling] <---------+
             | TRIM[89:0], SEL[15:1], CAL, DONE
             +--> bank and sampler
```

CLK high is the track and reset phase. The access switch ties each floating gate to its
inverter output, so the inverter stores its own trip point, while the input capacitor follows
VS. At the falling edge the access switch opens first (the sample), then the input capacitor
moves to its tap and the trim units to the tap above or below, and the inverter, the second
gain stage and the latch resolve the step. The latch fires at the rising edge, a set-reset
stage holds the decision, and the output register captures it at the next falling edge, so a
word appears 1.5 cycles after its sample.

After reset release the controller steers the calibration mux to each tap in turn and runs a
six-trial search (five binary trim bits and a half-step unit) on that comparator. A trial takes
two cycles, a comparator 12, and the whole calibration 184 cycles. The controller then sets
DONE and stops its own clock.

## Results

Figures at the typical corner (tt, 1.2 V, 25 C) unless a row says otherwise. "Schematic" means
the hand-written netlists with estimated wire loads; no layout is drawn yet.

RESULTS_TABLE

The whole list of open items, with their best figures, is signoff/pending. `make test` prints it.

## Use

You need ngspice 45 with its Icarus code model (ivlng), Icarus Verilog 13, Yosys with read_slang,
Python 3 with numpy and pytest, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`, and the
sign-off command `signoff`. Two commands do everything:

| command | what it does |
|---|---|
| `make convert` | builds the controller for co-simulation, then runs the converter on transistors at the typical corner: start-up calibration, then a 200-cycle ramp, and prints its codes and power |
| `make test` | what CI runs: builds everything, runs the Python tests, the logic synthesis check and the co-simulation test, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that fails is on signoff/pending.

Other targets: `make calibrate`, `make noise`, `make stability`, `make startup` run one bench
at the typical corner, and `make logic-bench` runs the controller's self-checking bench.

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block: ladder, sampler, fgstage, trimdac, gainstage, latch, clkgen, outreg, and the levels slice, bank and bhiroq |
| rtl/ | the calibration controller (SystemVerilog) |
| benches/ | ngspice decks of the sign-off benches, block benches under blocks/, and the Verilog tops that ngspice's d_cosim runs |
| bhiroq/ | Python measurement code of the benches |
| tests/ | pytest tests, the Icarus logic bench, the co-simulation test and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, switch and sampler notes |
