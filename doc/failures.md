# Design failures

Each entry is a failure met while designing, with its cause and its fix.

## Transmission gates near mid-rail at the slow corner

A 1u/1u transmission gate passing 0.6 V measured 54 kohm at ss, 1.14 V, -20 C, against 7 kohm at
typical, because the two threshold voltages add up to nearly the supply. The first sizes of the
sampler and plate switches would not settle at slow. Fix: the sampler input switch was widened
to 24u and the plate switches to 4u, and doc/switches.md records the sweep. The slow corner is
still open (access switch, below).

## Reset loop too slow at the slow corner

The `startup` bench found the floating gate 12.3 mV from its final level at the end of the first
reset phase at slow, -20 C (limit 1.0 mV). The 2u access switch was 13 to 21 kohm there, the
inverter gave 0.52 mS, and the loop settled with a time constant of about 0.68 ns. A first
redesign still gave 15.9 mV: the inverter's unity gain was 0.40 GHz, the plates and trim rails
settled slowly, and the bench started with floating plates. Fix: a 12u/4u inverter with its
trip point near 0.5 V, where an n access switch (6u, 2.4 kohm at slow) conducts, per-plate PH1
switches in the trim DAC, and the bench starts in reset as clkgen now holds it. startup is
0.76 mV at slow, -20 C (doc/comparator.md).

## Bench ran its transient twice

A deck with `.tran` among its cards and `run` in its `.control` block ran the analysis twice in
batch mode, which doubled the CPU time. Fix: the benches give the analysis only inside
`.control`.

## Simulation time of the converter

The first converter bench took about 11 s of CPU a cycle. The comparator bench had shown that
the PSP model costs about 5 us a device and iteration, so the 2,355 devices of the converter
cannot reach the architecture's 2 s a cycle. Fixes: the trim DAC moved its phase switching onto
two shared rails (72 to 56 devices a slice), the benches save only the nodes that they measure,
and the transient keeps the default trapezoidal method and tolerances, which took 20% less time
than gear with reltol=1e-4. The measured figure is in the README.

A later 30-cycle start of the converter at typical (120 ns, five runs side by side on this
machine) took 575 s, about 19 s a cycle, with 5,136 time points. ngspice printed "Reducing
trtol to 1 for xspice 'A' devices": the controller's d_cosim instance cuts the truncation-error
tolerance from its default 7 to 1 for the whole circuit. Fix: `.option xtrtol=7` in `convert`
and `calibrate` keeps the analog default; the same start then took 312 s with 2,546 time points
(10.4 s a cycle). KLU in place of the sparse solver saved 5% more and gear cost 44%, so neither
is used. The 2 s aim is still missed (signoff/pending). In the CI run of 2026-12-22 the whole
403-cycle `convert` took 8.40 s a cycle at typical, with eight runs side by side.

## Time reversal in the Icarus co-simulation

The bisection of the `calibrate` bench waited 800 ps after the clock edge with a Verilog delay.
Icarus then ran ahead of ngspice, and when ngspice rejected a time step the co-simulation
stopped with "time reversal in Icarus Shim VPI". Fix: the strobe comes from an analog pulse
source in the bench, and the Verilog bench top has no delays.

## First word after calibration

The output word at the cycle after DONE still held a calibration-mode decision, which the ramp
measurement counted as a downstep. Fix: the `convert` measurement starts at the first cycle
whose sample lies on the ramp (`--first-cycle 202`).

## Supply lost on long instance lines

In the converter every kit gate of the bank had its output stuck near 0.25 V and drew no supply
current. On an instance line of about 100 nodes or more, ngspice replaces a bare node name that
is also the name of a parameter by the text in braces, here `vdd` by `{vdd}`, which makes a new
floating node. A test deck showed it from about 100 nodes on, and not when the name stands near
the start of the line. The benches named their supply node `vdd`, like the corner's parameter,
and the bank (150 nodes) took its supply port `VDD` last. The slice bench, with short lines,
did not show it. Fix: the benches name their supply node `vsupply`, and the bank takes VDD and
VSS as its first two ports.

## ngspice stopped on a long bridge line

When the trim register gained its complement outputs, the calibrate deck's output bridge carried
197 node pairs on one instance line, and ngspice stopped with a segmentation fault before the
transient started, but only when the deck was named by its absolute path, as signoff names it;
the same deck run from its folder by a relative name ran. The cause inside ngspice was not
traced. Fix: the complement bits leave through a bridge instance of their own (abridge_outn),
so no bridge line carries more than 107 pairs; the controller's d_cosim instance carries 247
nodes and runs.

## Controller outputs shorted to their buffers

The macro named its buffered copies of CAL and SEL1 to SEL15 `cal` and `sel1` to `sel15`.
SPICE names are not case sensitive, so each buffer's output was its own input. Fix: the
buffered nets are `calbuf` and `selbuf1` to `selbuf15`.

## Latch precharge kicked the floating gates before the sample

With LAT following CLK, the latches precharged at the falling clock edge. The precharge kicks
the comparator outputs through the input pair, and with the access switch still closed the
floating gate moved by about 12 mV and VS by 4 mV, 250 ps before PH1E fell. The sample then
depended on the previous decision. Fix: LAT is a pulse that ends about 0.3 ns after PH1 rises
(0.78 ns after the rising clock edge at typical, 0.94 ns at slow), and the set-reset stage holds
the decision. The residual on VS fell from 4.9 to 1.3 mV (doc/sampler.md).

## Calibration stopped at the slow corner

In the first whole CI run (2026-12-22, commit d8954d6), `calibrate` at slow with mismatch
sample 1 stopped at 481 ns, 39 cycles into the calibration, with "Timestep too small", so that
sample printed no calibrated levels and no cal_cycles. Samples 2 and 3 ran through. A first
attempt, `.option rshunt=1e12`, only moved the stop to 541 ns in sample 3 and was taken out.

Cause: the bench read the latch outputs through an adc_bridge whose in_low equalled its
in_high (0.5 VDD). At slow the first latch took 1.7 ns to decide near its threshold and left
runts on C that sat between 0.2 and 0.8 VDD for about a nanosecond. A bridge without
hysteresis toggles on such a slow edge, and each toggle made the controller's d_cosim instance
move its outputs, which ngspice then had to resolve in steps too small to take. A working copy
of the first converter whose bridges had in_low 0.3 VDD and in_high 0.7 VDD, cut at 560 ns, ran
through at slow in samples 1 and 2 (`signoff sim ... calibrate --corner slow --samples 2`,
2026-12-23, schematic), where sample 1 had stopped at 481 ns before. Such a bridge does not
toggle on a runt, but it reports X between its limits, which is no fix (next entry). Fix: the
latch was redesigned to resolve within LAT at slow, and every latch and flip-flop output
passes a Schmitt stage before a mid-rail bridge.

## Bridges that report X counted extra clock edges

With every adc_bridge set to in_low 0.3 VDD and in_high 0.7 VDD, the first `convert` and
`calibrate` runs of the new comparator at typical counted up to twice as many clock edges as
there were cycles once calibration had ended, and the run slowed down. An adc_bridge reports X
between its limits, and Verilog counts 0 to X and X to 1 as two rising edges, so the bench tops
and the controller saw extra edges wherever a time point fell inside an edge. Fix: the clock,
strobe and reset, which come from the bench's sources, pass mid-rail bridges, and the latch and
flip-flop outputs pass an XSPICE hyst stage (rising at 0.7 VDD, falling at 0.3 VDD) before a
mid-rail bridge, which is hysteresis without an X state.

## Behavioural sources in series with the taps

The first deck of the conversion-against-calibration run offset each mux tap by a behavioural
source `v = v(delta)` in series with the ladder tap. The transient took about ten times as long
as the converter's (12 ns did not finish in 100 s, against 18 s with plain sources). Fix: linear
E sources of gain 1 from the offset node.

## Converter bench gave no CPU time

In the same CI run the `convert` bench reached 16 codes at every corner, but its measurement
stopped with "the run log gives no total analysis time": ngspice prints that line by itself
only in batch runs without a control section, and the deck has one. The first fix, `rusage
time` after the transient, printed elapsed time, not CPU time, so eight runs side by side
inflated it. Fix: the decks run `bhiroq/cpu_time.py` from their control section, which reads
the user and system time of the ngspice process from /proc, and `seconds_per_cycle` is that
CPU time over the cycles simulated.

## Thresholds in conversion differ from those in calibration (open)

In the first whole CI run (2026-12-22, commit d8954d6, schematic) the calibrated thresholds
missed the 9.375 mV limit at typical by up to 16.5 mV, and the trim codes all ended at 16 to 18
of 0 to 31, near the reset code. The error before and after calibration has the same S shape
over the levels in all three mismatch samples: about -10 mV at levels 2 to 4, zero near level
7, +15 mV at levels 11 to 13, smaller at both ends. The convert ramp shows the same shape after
calibration (-7 to +16 mV at typical, up to +58 mV at slow, where the upper levels run out of
trim range). Calibration judges each comparator with its own tap on VS and the other 14 input
capacitors on their taps, so it does not see this error; in conversion all 15 follow VS.
Static runs of the converter at typical without mismatch, with the reset trim code and the
input held or ramped at 1 mV a cycle (working runs, not committed), put comparator 2's
threshold 10 mV below its tap and comparator 13's 15 mV above, while VS was within 2 mV of the
source at the sample and the taps within 3 mV of the ideal ladder at LAT. The sampler's
settling and the taps' value at LAT alone are too small to explain it; the error grows with
the number of comparators on either side of the input, so it comes from what the other 14
comparators do in conversion.

Further working runs at typical (schematic) with comparator 13 at its threshold: with an ideal supply the
threshold did not move (+15.6 mV both ways). With only comparator 13's input capacitor on VS
(the other 14 held on their taps, VS still from AIN) it fell below +2 mV. Waveforms of the two
cases show the cause: when the 15 input capacitors leave VS for their taps at the start of
PH2, they kick the ladder; tap 13 rose by 15 mV and came back with a time constant near 0.5 ns,
still 1.5 mV high at LAT, and the slow inverter and gain stage carry part of the disturbance
into the decision. The kick's sign follows how many taps lie above and below the input, hence
the S shape. The architecture's budget for this is 0.1 mV at LAT; the ladder's 76 ohm segments
miss it. Attempt 1 (working run, not committed): segments of a quarter of the resistance
(rppd 20 x 1.2 um) moved comparator 2 from -10.0 to -6.9 mV and comparator 13 from +15.6 to
+7.2 mV against the ladder's pin voltages, which is not enough alone. With the bench's 10 ohm
reference feeds also cut to 1 ohm (a working run only; the bench keeps 10 ohm), the thresholds
were near -7.4 mV and above +4.7 mV (the run's ramp ended there), so a second coupling of
the same sign is left; it is not found yet. Next steps: find the second coupling, a stiffer
ladder, a comparator whose decision at LAT depends less on the start of PH2, then the whole
calibrate bench. thr_err, dnl and the slow corner stay in signoff/pending.

## Synthesis check truncated the CI log

The log of the CI run of 2026-12-22 (commit 0abfc28) began in the middle of the synthesis
statistics: the installing step and pytest's output were lost. The logic-synth recipe printed
the statistics with Yosys `tee -o /dev/stdout`, which reopens standard output and truncates the
file that CI writes to. Fix: the statistics go to build/logic/stat.txt and are printed with
`cat`. The test result of that run was read again by running pytest in the same clone (108
passed).

## Unknown controller outputs before the first falling edge

When the controller moved to the falling clock edge for one trial a cycle, the logic bench
found its outputs unknown in the first half cycle: the bench held rst_n low from time 0, which
Verilog sees as no edge, and the reset synchroniser's first clock edge now came 2 ns later than
the bench's first check. The flip-flops reset on the level of RESET_B in silicon. Fix: the
bench starts rst_n high and drops it at time 0, as the d_cosim tops already did, so the
asynchronous reset acts at once.

## Latch and decision path at the slow corner

- The set-reset hold, driven straight from the latch's outputs, loaded them differently with
  what it held, and its state set the next decision's offset (1.9 mV at slow, a 4.7 mV window
  at fast). Fix: inverters between the latch and a NAND hold (0.06 mV).
- An n-pair latch with its inputs near the 0.5 V trip point never resolved at slow, -20 C, where
  both pair types are nearly off, and the threshold memory read 33 mV. Fix: the FG inverter's
  output is coupled through 4 MIM units onto a p pair whose gates are held at VSS until the
  sample.
- The latch-gate hold on PH1E erased the input 0.2 ns into the decision, because PH1E rises
  while LAT is still high. Fix: hold devices in series gated by PH1E and the inverted LAT.
- An n-input latch with AC-coupled gates held at VDD gave a 14 mV window and about 27 mV of
  offset, because the two coupling networks took the strobe's kickback differently. Rejected.
- A free-running inverter gain stage carried 40 mV of the previous decision into PH2 through its
  0.7 ns output pole at slow. Fix: removed; the FG inverter drives the latch gates directly.
- 4u trim rail switches gave a trim step of 1.09 mV at slow. 12u switches give 1.94 mV, still
  short of 3 mV (open, signoff/pending).
- The VS plate switch's 2u/4u driver let it overlap PH2 by 23 ps at slow. Fix: a 6u/12u driver,
  off 23 ps before PH2.
- Releasing the latch-gate hold at PH2L, 0.5 ns before LAT, to make the decision depend on the
  end of PH2 alone (a working copy at slow, 2026-12-23) moved the threshold out of the
  comparator bench's search window. Not kept; PH2L reaches the slices unused (attempt 1 on the
  decision window, signoff/pending).

## Clock phase generator

- A low-threshold NOR3 sensing the late ramp drifted down at slow and moved PH2L by about
  0.7 ns. Fix: an n-leaning inverter sensor on a two-pole ramp whose mean sits near its
  threshold.
- Ending LAT on a rising ramp gave LAT 1.0 to 2.1 ns over the corners, because the apparent
  threshold rises at slow. Fix: LAT ends on a falling ramp of the inverted clock.
- 5u/10u drivers on 345 fF gave 140 to 270 ps edges. Fix: 12u/24u drivers with 15u buffers.
- In a .control section `{vdd}` is not substituted, `min` and `max` take one vector, and vectors
  vanish when a second `tran` starts. Fix: the bench measures the supply, uses `vecmin` and
  `vecmax`, and carries its failure count with `set`.

## Bootstrapped sampler

- An NMOS body at VSS under the boosted gate sees AIN + VDD, 2.2 V at fast, over the 1.5 V
  rating. Fix: the devices on the boosted gate sit in an isolated p-well tied to the bottom
  plate.
- A gate pull-down to the bottom plate, driven from the hold node, locked up at high input at
  slow, so the switch stayed on in PH2. Fix: the gate falls to VSS through a cascode on PH1B.
- Without `xtrack` the hold node rose with the gate to about 1.2 V and the gate sagged. Fix: a
  weak NMOS from hold to the bottom plate.
- A 0.5u `xoff`, meant to cut leakage, leaked 26 nA against 3.7 nA at 0.13u (halo implants) and
  tripled the droop. Fix: NMOS at minimum length, a 0.3u PMOS `xcharge`.
- With the pull-down and its cascode of one width, gate to stack reached 1.50 V at fast during
  turn-off. Fix: the cascode is four times the pull-down.
- Uniform 4u tap switches left VS 0.77 mV off at the first trial at slow. Fix: each tap switch
  is sized for its own tap voltage.

## Power-up stopped at slow with mismatch

The first CI run of the redesigned converter (2026-12-23, commit 76511f4) stopped `calibrate`
at slow in mismatch samples 1 and 2 with "timestep too small" at 1.42 and 1.48 ns, while the
supply was still ramping (2 ns ramp); ngspice named the isolated well's diode of the sampler in
one of them. Replacing that diode by its junction capacitance, or shunting every node with
1 Tohm, stopped the runs at the same instants (working runs cut at 40 ns), so neither was the
cause, and the diode was kept. With the supply ramped over 8 ns all three slow samples ran
through the ramp and the reset release at 9 ns (working run cut at 40 ns, ten cycles). Fix: the
converter benches ramp the supply over 8 ns. The exact node was not isolated; a real supply
ramps over microseconds.
The 8 ns ramp later stopped slow sample 1 in the same way at 5.5 ns, and the benches now start
from the operating point at full supply ("Calibration samples stop with a singular matrix").

The next CI run (commit 7c9e7d5) then stopped `convert` at slow at 337 ns, in calibration, with
"timestep too small" on the same isolated-well diode. The well stays reverse biased in
operation, so the schematic now models its junction to the deep n-well as its zero-bias
capacitance (84 fF for 14 by 8 um, from the kit's 0.97 fF/um2 and 0.44 fF/um), and the
drawn bank's extraction will bring the real junction back.

## Calibration stopped at typical, sample 1

In the CI run of 2026-12-23 (commit 7402d75) `calibrate` at typical with mismatch sample 1
stopped at 549 ns, cycle 137, in the calibration of comparator 10, with "timestep too small"
after ngspice named a singular matrix at an internal node of output flip-flop 9; the other
eight samples ran through. The stop repeated at the same time point when run again. After the
trim register gained its complement outputs, sample 2 stopped the same way at 305 ns, naming
the output of a slice's park gate, and it stopped at the same 305 ns with the sparse solver in
place of KLU, so the solver is not the cause. A run that saved every node up to the stop showed
the decisions and supplies in range and no runaway before the step collapsed; which node lost
its DC path was not traced. Fix: the converter benches (calibrate, convert, conv_vs_cal) shunt
every node to ground with 1e12 ohm (`.option rshunt`), 1 pA at 1 V, far below the junction
leakage of any node, and both samples then ran through (typical, calibrate, schematic:
sample 1 before the change 18.3 mV thr_err, sample 2 after it 18.3 mV).

## Calibration misses its threshold in conversion (open)

The same CI run ended every sample that ran with thr_err of 18.3 to 27.5 mV (limit 9.375 mV).
Before trimming the levels spread to 41.5 to 60.9 mV from their taps, beyond the 30 mV budget,
and at typical, sample 2, level 3 the controller chose code 24 (about +25 mV) where conversion
needed about +39 mV: the threshold in conversion sits some 13 mV below the one that
calibration sees. This is review case F1, which the decision window (the tap kick at the start
of PH2 still counts, 4.0 mV at slow for a 17 mV kick) and the larger untrimmed spread leave
open. Attempt 2 of 3 on thr_err (attempt 1, the quarter-resistance ladder, is above).

## Supply power over its limit after the redesign for the slow corner (open)

The first converter met the power row at 2.41 mW; the redesign for the slow corner raised it to
4.31 mW at typical (CI run of 2026-12-23; limit 4.0 mW). power_split at typical puts 2.32 mW
in the bank, mostly the 15 FG inverters that conduct at their trip point, and 1.83 mW in clkgen,
whose phases drive the wider switches that the slow corner needed. Attempt 1 (2026-12-23,
power_split at typical and startup at slow, schematic, not committed): the trim DAC's PH1
switches to TK at half width took clkgen from 1.83 to 1.62 mW and the total to 4.13 mW, but
startup at slow, -20 C rose from 0.76 to 1.39 mV against its 1.0 mV limit, so the widths stay.
The row stays in signoff/pending.

## Calibration stopped during the supply ramp at slow

In the CI run of 2026-12-23 on commit 97bdae3, calibrate stopped with "timestep too small" at
typical samples 1 and 3 (445 and 297 ns) and at slow sample 1 (5.5 ns, during the supply
ramp), each after ngspice named a singular matrix, mostly an internal node of an output
flip-flop. Tried first on the slow stop (not committed): without the node shunt, with gmin
1e-10, with Gear and with the sparse solver in place of KLU it still stopped near 5.5 to 6.3 ns.

The slow stop. A copy of the CI deck that saved every node up to the stop showed the supply at
0.78 V of its 8 ns ramp, CLK and the bridges of the controller's outputs already at 1.14 V, the
clkgen phases between 0.1 and 0.55 V, and the latches of all fifteen slices moving by 0.17 V in
the last accepted step of 128 ps; from there ngspice found no step that converged, down to
5e-22 s. No digital event fell near the stop: the Schmitt stages, the bridges and the
controller's outputs held their levels (a Schmitt stage without its zero-width transition,
in_low 0.45 VDD and in_high 0.55 VDD, stopped at the same 5.502 ns). Cause, as far as these
runs show: the bench started from zero with the supply ramping, so every latch and flip-flop
passed mid-rail at once at a low supply while its stimuli sat at full swing, a state where
ngspice's Newton iteration lost its way; no calibrate or convert row needs that state, and
power-up from zero is the startup bench's. Fix: the converter benches (calibrate, convert,
conv_vs_cal, power_split) start from the operating point at full supply with the reset held,
which ngspice reaches by gmin stepping, and no longer ramp the supply. Runs cut to 12 and 40 ns
then ran through the reset release at 9 ns into the controller's bisection at slow sample 1,
and cut to 40 ns at typical and fast sample 1; the whole slow calibrate then ran through in all
three samples (2026-12-23, `signoff sim ... calibrate --corner slow --samples 3`, schematic).

## Calibration stops in mid-run with a singular matrix (open)

The two typical stops of the same CI run (samples 1 and 3, at 445 and 297 ns) came in the
calibration. With the operating-point start (previous entry) typical sample 1 ran through,
and sample 3 stopped again at the same 296.82 ns, 0.82 ns after a rising clock edge, so this
stop does not come from the start. A copy that saved every node from 294 ns showed that
ngspice had accepted a 93 ps step across the regeneration of output flip-flop 4's master
latch, whose D input (C5) had just fallen: in that one step an internal node of the kit
flip-flop went from 0.00 to -0.25 V and another from 1.22 to 0.27 V, and from there no step
size converged, down to 5e-22 s. That node sits between two transistors that are off and
takes a kick through a gate's capacitance.

Tried on the whole sample (2026-12-23, copies of the run folder and `signoff sim`, schematic):

- Step capped at 200 ps in place of 400 ps: sample 3 then stopped at 360.80 ns, again 0.80 ns
  after a rising clock edge. Not kept.
- Gear integration: samples 1 and 3 ran to their ends (worst calibrated error 18.3 and 17.7 mV)
  at 2,598 and 2,535 s of CPU against 1,819 s for sample 1 undamped side by side, 1.43 times.
  Not kept: an estimate from the CI's 59 to 65 minutes, most of them calibrate, puts CI near
  90 minutes with it.
- Trapezoidal rule damped to xmu 0.4 (0.5 is undamped): sample 3 ran to its end at the same
  CPU a cycle as the undamped rule (7.29 against 7.25 s on sample 1), but a whole `signoff run`,
  ended after about 25 minutes, had by then stopped typical sample 2 (310.40 ns), slow
  samples 1 and 2 (396.80 and 564.98 ns) and convert at slow (264.78 ns). Not kept.
- Undamped, with the operating-point start (the benches as committed): the other eight calibrate
  samples and convert at typical and fast ran through, but convert at slow stopped at
  289.37 ns, in the calibration; it had run through with the earlier ramp start (CI run of
  commit 97bdae3).

Sample 1 with and without the damping gave 17.7 and 20.7 mV of worst calibrated error and trim
codes that differ by up to two steps: the searches decide within a fraction of a millivolt of
each threshold, so any change of the steps that ngspice takes can flip a decision (the
bisection step is 7.0 mV before trimming and 2.3 mV after). Every stop in mid-run so far fell
0.8 to 1.4 ns after a rising clock edge or, once, 0.4 ns after a falling one, where the
controller's outputs or the latch decisions switch; the cause is not found. The converter
benches keep the undamped rule with 400 ps steps, each stop is deterministic for a given deck,
and the rows that a stopped sample leaves without a value stay in signoff/pending.


## Sampler residual measured on a stand-in load only (open)

`sampler_residual` met the 0.3 mV budget for VS against its source at the sample (0.14 mV at
slow, run of 2026-12-23, schematic), but its VS load is a stand-in for the bank and its input
steps are at most 0.3 V. A run of the whole converter on the schematic, reported with the issue
"The sampler's residual is stated for a stand-in load and small steps only" (not a project
bench, not rerun here), with the trim codes at their reset value, no mismatch and the real bank
on VS, showed the sample still depending on the previous one after a step of 0.3 V or more
between samples, off by more than 0.3 mV, most at slow. Cause of the wrong claim: the block
bench had neither the load nor the steps of the macro; the cause in the circuit is not found.
Fix so far: the README, the sampler note and review row F1 state the residual for the stand-in
load and small steps only. The sampler on the real bank is not fixed or measured by a project
bench; the item is on signoff/pending (sampler-real-load).
