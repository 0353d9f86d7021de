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

Typical is tt, 1.2 V, 25 C. "Schematic" means the hand-written netlists with estimated wire
loads; no layout is drawn yet.

All figures below come from the CI run of 2026-12-22 on a clean clone of commit 0abfc28
(`.ci/run`, which runs `signoff run signoff/bhiroq.toml`), on the schematic, unless a row
names another run. No figure comes from the behavioural model, which is not built yet, or
from an extracted layout, since nothing is drawn yet. Mismatch rows ran three fixed-seed
samples a corner.

| figure | typical | slow (ss, 1.14 V, -20 C) | fast (ff, 1.32 V, 95 C) | limit | state |
|---|---|---|---|---|---|
| codes of the 200-cycle ramp in order (`convert`) | 16 | 16 | 16 | 16 | met |
| supply power at 250 MS/s, ladder excluded (`convert`) | 2.41 mW | 1.51 mW | 4.48 mW | 4.0 mW at typical | met |
| ladder current (`convert`) | 493 uA | 457 uA | 536 uA | reported | - |
| margin from the latch's decision to the output register's capture (`convert`) | 1.17 ns | 0.85 ns | 1.71 ns | - | - |
| worst threshold error after calibration (`calibrate`) | 16.5 mV | 41.4 mV (samples 2, 3) | 10.8 mV | 9.375 mV | unmet at every corner |
| worst threshold error before calibration (`calibrate`) | 18.9 mV | 59.6 mV (samples 2, 3) | 9.2 mV | reported | - |
| worst DNL after calibration (`calibrate`) | 0.14 LSB | 0.81 LSB (samples 2, 3) | 0.11 LSB | 0.5 LSB | unmet at slow |
| missing codes (`calibrate`) | 0 | 0 (samples 2, 3) | 0 | 0 | met where it ran; slow sample 1 stopped |
| cycles from reset release to calibration done (`calibrate`) | 184 | 184 (samples 2, 3) | 184 | 256 | met where it ran; slow sample 1 stopped |
| input-referred comparator noise, worst of -20 and 95 C (`noise`) | 0.84 mV rms | 0.96 mV rms | 0.94 mV rms | 2.0 mV rms | met |
| phase margin of the reset loop, worst of -20 and 95 C (`stability`) | 96.9 deg | 93.6 deg | 95.3 deg | 45 deg | met |
| floating gate's error after the first reset phase, worst of -20 and 95 C (`startup`) | 0.70 mV | 12.3 mV | 0.09 mV | 1.0 mV | unmet at slow |
| threshold shift from the other slices' current step (`supply_step`, project row) | 0.4 mV | 0 mV | 0 mV | 1.0 mV | met |
| logic bench failures and unknown outputs after reset (`logic`, Icarus) | 0 and 0 | - | - | 0 | met |
| planted fault `early_decision` (decisions one cycle early) caught by the logic bench | caught | - | - | caught | met |
| CPU seconds a converter cycle (`convert`, 403 cycles, eight runs side by side) | 8.40 s | 8.75 s | 8.21 s | aim 2 s | missed |
| CI wall time on 8 cores (`.ci/run`, the whole run) | 6,402 s (107 min) | | | aim 30 min | missed |

Slow sample 1 of `calibrate` stopped at 481 ns with "timestep too small", so it printed no
figures; its rows fail at slow for that reason too. The calibrated thresholds miss their limit
at every corner, and at fast calibration leaves them slightly worse than before it: in
conversion the input capacitors kick the ladder at the start of each evaluation and the taps
have not settled at the decision, which calibration does not see, and working runs show a
second coupling of the same sign that is not found yet (doc/failures.md). The supply_step
bench resolves 0.4 mV, one step of its ramp, so 0 mV means less than that. The rows that are
not built yet (SNDR and the model's agreement from the behavioural model, the flow of the
controller, the drawn bank) are on the pending list.

The verdict of that run was SIGNOFF OPEN: everything that failed is on signoff/pending, the
whole list of open items with their best figures, which `make test` prints.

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
