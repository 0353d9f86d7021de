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
reset phase at slow, -20 C (limit 1.0 mV). The 2u access switch is 13 to 21 kohm there and the
loop settles with a time constant of about 0.68 ns, not the 0.3 ns estimated from the typical
corner. Not fixed yet: the access switch and the inverter's transconductance must make the loop
about twice as fast at slow. Listed in signoff/pending.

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

## Calibration stopped at the slow corner (open)

In the first whole CI run (2026-12-22, commit d8954d6), `calibrate` at slow with mismatch
sample 1 stopped at 481 ns, 39 cycles into the calibration, with "Timestep too small" and no
cause recorded, so that sample printed no calibrated levels and no cal_cycles. Samples 2 and 3
ran through. Attempt: `.option rshunt=1e12` (1 Tohm from every node to ground), for a node
that is held only by switches that are off. The deck cut at 520 ns then ran past 481 ns, but
the whole slow run of sample 3 stopped at 541 ns in the same way, so the option only moved the
failure and was taken out again. Runs with gear integration and with the d_cosim truncation
tolerance were stopped before 481 ns and decide nothing. Cause: not found; it is listed in
signoff/pending under the rows that the lost sample fails.

## Converter bench gave no CPU time

In the same CI run the `convert` bench reached 16 codes at every corner, but its measurement
stopped with "the run log gives no total analysis time": ngspice prints that line by itself
only in batch runs without a control section, and the deck has one. Fix: `rusage time` after
the transient in `convert`.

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
