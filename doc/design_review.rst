Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who got only
the specification and the plan. Each fault below was shown with a concrete failing case and
fixed in the plan. A second review of the plan found cases C1 and C2. The last column names
the bench or run that covers each fault, and its state in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - LAT rose at the end of PH2 and the next clock edge clocked the output register 50 ps
       later, which is less than the flip-flop's setup time, and the latch was reset before
       the edge after. No edge saw a valid decision.
     - Blocks convert, thr_err, dnl
     - LAT fires at the rising clock edge while PH2 is held on for a short delay. A set-reset
       stage holds each decision for a whole cycle, and the output register captures it on
       the falling edge, about 1.7 ns later.
     - ``convert`` prints ``capture_margin_ns`` and ``decision_delay_ns``; ``calibrate`` at
       every corner.
   * - R2
     - With the decisions two cycles behind the sample, a search of one trial per cycle read
       the decision of the trial before. A +12 mV offset ended 25.5 mV off.
     - Blocks thr_err or cal_cycles
     - First fix: the controller read D at the rising edge after the falling-edge capture,
       two cycles a trial, 184 cycles in all. Since review F7 it reads the latch outputs C at
       the falling edge, 2 ns after LAT, and sets the next code before PH2, so a trial takes
       exactly one cycle and calibration 105 cycles.
     - Logic bench, whose comparator model has the real latency; the planted fault
       ``early_decision`` uses the decision of the trial before and is caught. ``cal_cycles``
       at every corner.
   * - R3
     - A keep-or-clear search of 3 mV steps ended 2.9 mV off for an offset of +1.6 mV, next to
       a code 0.1 mV off.
     - Degrades margin
     - A half-step unit moves from Tk to Tk+1 when set, and a sixth trial keeps or clears it.
     - Logic bench cases on both sides of code boundaries; ``thr_err`` and ``thr_err_tight``.
   * - R4
     - In calibration the kickback of all 15 input capacitors landed on the selected tap
       through the mux, and comparator 4 settled 8.4 mV off at slow.
     - Blocks thr_err
     - During calibration only the selected comparator's input capacitor follows VS. Every
       other plate stays on its own tap in both phases (gating in ``fgstage``).
     - ``calibrate`` per comparator; the ``sampler_residual`` run in doc/sampler.md.
   * - R5
     - About 2,000 PSP devices at 3.3 s a cycle and 12 long runs exceeded the CI aim of 30
       minutes on 8 cores.
     - Misses the CI aim
     - A cycle budget per run, a bisection that adapts the held input every cycle from the
       latch outputs, and seconds per cycle printed by every converter bench.
     - ``convert`` prints ``seconds_per_cycle``. The README records the measured figures. The
       aim is not met in this release (see the README).
   * - R6
     - At 1.14 V and -20 C the threshold voltages of a transmission gate can add up to more
       than the supply, so a switch passing a node near mid-rail has ten times its typical
       resistance.
     - Risks start-up and stability at slow, and SNDR
     - Switches are sized at the slow corner with their node at mid-rail, and the larger
       access switch's charge injection is checked at fast.
     - ``startup`` and ``stability`` at -20 C at every corner; the on-resistance sweep in
       doc/switches.md.
   * - R7
     - A 1.14 um square MIM unit has 1.2996 um2, under the 1.30 um2 minimum area (MIM.f).
     - Blocks the bank's DRC
     - The unit is 1.14 by 1.16 um (about 2.2 fF).
     - DRC of the drawn bank, which is not drawn yet (pending).
   * - C1
     - The inverters store their trip point at PH1E and decide 2 ns later. A change of the
       supply between the two shifts every threshold by about half of it divided by gamma_IN,
       and the 14 unselected comparators draw more current in calibration than in conversion,
       so a supply impedance moves the thresholds after calibration.
     - Blocks thr_err
     - The macro's stated supply impedance is 0.5 ohm in VDD and again in VSS, and the
       ``convert`` and ``calibrate`` benches feed it so. With equal feeds the trip point moves
       little, because VDD falls as VSS rises. Decoupling in the macro is not drawn yet.
     - The project's row ``supply_shift`` (bench ``supply_step``, one slice with the other
       slices' current step) at every corner. CI run of 2026-12-22 (schematic): 0.4 mV shift
       at typical (one ramp step) and less than one step at slow and fast, with 0.5 ohm in
       each rail. A working run with 10 ohm in VDD alone and an ideal VSS gave 5.6 mV, which
       confirms the case.
   * - C2
     - The DNL row could pass on the schematic bank while the specification asks for the
       extracted one, because ``calibrate`` includes the bank netlist that the drawn bank's
       own configuration does not reach. A 1 fF coupling from a phase wire to one FG moves
       that threshold by about 22 mV at the input.
     - Blocks dnl once drawn
     - Once the bank is drawn, ``convert`` and ``calibrate`` instantiate the bank netlist
       extracted in the same run, and fail if it is missing.
     - Not built yet: listed in signoff/pending under ``bank-extracted-in-converter``.

Review of the first converter
-----------------------------

The first transistor converter was reviewed in short working copies at typical and slow. Each
finding was measured and fixed in the plan. The test or run that covers it is named here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At typical without mismatch the threshold in conversion minus the one in the
       calibration configuration was -4.6, +6.2 and +16.2 mV at levels 2, 8 and 13. The plates
       kick the ladder at the start of PH2, and the slow inverter and gain stage integrate the
       kick. VS was 2.1 mV from its source at the sample at level 13 (6.4 mV at slow).
     - Blocks thr_err at every corner
     - The FG inverter's output is coupled through MIM units onto the latch, whose gates are
       held at VSS until the sample, so the decision sees only the move since the sample. The
       early part of PH2 still counts (a release at PH2L was tried and not kept), so a tap kick
       of 17 mV at the start of PH2 moves the threshold by 4.0 mV at slow (open). A
       bootstrapped input switch and faster reset loops bring VS within 0.3 mV of its source
       at the sample on the sampler bench's stand-in load with steps of at most 0.3 V; with
       the real bank the sample depends on the previous one after a step of 0.3 V or more
       and misses 0.3 mV (open).
     - ``make conversion-vs-calibration`` (bench ``conv_vs_cal``) prints both thresholds of
       every level and their difference at every corner: up to 18.1 mV at typical,
       27.4 mV at slow and 12.0 mV at fast against 1.5 mV (run of 2026-12-23, commit
       341365b, schematic, doc/conversion_vs_calibration.md; open). The ``comparator`` bench's TK-kick case; ``thr_err`` at every
       corner (18.3 to 27.5 mV in the CI run of 2026-12-23, open).
   * - F2
     - Letting all 15 plates follow VS in calibration pulled tap k by up to 11 mV at typical.
     - Would block thr_err
     - Rejected. Only the selected comparator's input capacitor follows VS in calibration.
     - None needed.
   * - F3
     - The reset loop and the plate switches settled too slowly at slow: the FG spread 7.4 mV
       over the input range at the sample, the threshold moved 6.1 mV with the previous
       decision, and startup was 12.3 mV against 1.0.
     - Blocks startup, thr_err and dnl at slow
     - A 12u/4u FG inverter with its trip point near 0.5 V and a 6u n access switch (loop
       unity gain 0.64 GHz at slow, -20 C), 20u VS plate switches, per-plate PH1 trim
       switches, no free-running gain stage, and PH1 and PH1E held on while RST_N is low.
     - ``startup`` at every corner and both temperatures (0.76 mV worst, slow, -20 C); bench
       ``slice_memory`` at slow prints ``fg_spread_mv`` (0.30 mV against 0.2, open) and
       ``memory_mv`` (0.06 mV) (doc/comparator.md).
   * - F4
     - Before trimming, levels 7 to 15 sat 28 to more than 52 mV above their taps at slow,
       beyond the trim range.
     - Blocks thr_err at slow
     - F1 and F3 remove most of it; the access switch's injection is cancelled by
       half-width dummies in antiphase.
     - ``thr_err_pretrim`` printed by ``calibrate`` at every corner with mismatch: 41.5 to
       60.9 mV in the CI run of 2026-12-23, beyond the 30 mV budget (open).
   * - F5
     - At slow the latch took 1.7 ns to decide near its threshold and left runts on C, which
       the calibrate bench read through a bridge without hysteresis. Calibrate at slow,
       sample 1, stopped with "timestep too small".
     - Blocks calibrate at slow
     - A p-input latch fed through MIM coupling, which resolves a 1 mV step in 0.72 ns at
       slow, inside LAT but later than the 0.5 ns aimed at (open), and a Schmitt stage before
       every bridge that reads a latch or flip-flop output.
     - Bench ``latch_resolve`` at slow (0.72 ns). The stop of slow sample 1 during the supply
       ramp (CI run of 2026-12-23, commit 97bdae3) is gone since the converter benches start
       from the operating point, and every slow sample runs through; typical sample 3 still
       stops in mid-run with a singular matrix, cause not found (doc/failures.md, runs of
       2026-12-23, schematic).
   * - F6
     - clkgen took 1.10 mW at typical against a 0.4 mW budget that the phase loads alone
       exceed.
     - Budget error
     - clkgen budget 0.8 mW, 3.6 mW in all.
     - Bench ``clkgen_timing`` prints ``clkgen_power_mw``: 1.54 mW at typical with the phase
       loads alone at 0.90 mW (open); ``convert`` prints the converter's power.
   * - F7
     - A converter cycle cost 6 to 8 s of CPU and CI took 107 of its 120 minutes.
     - Blocks every later landing
     - KLU in every transient bench, one trial a cycle in calibration (105 cycles in
       place of 184), bisections no finer than the rows need, fewer flip-flop devices, CPU
       time read from the ngspice process. The slices came out with more devices (114 in
       place of 105).
     - ``convert`` and ``calibrate`` print ``seconds_per_cycle``; the CI wall time in the
       README.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The input path, the plate switches and the 15 reset loops act in series on one kick.
       At level 1 at slow the chain's slow pole was 0.65 ns in a 1.73 ns PH1, so VS stayed
       7 mV off.
     - Blocks thr_err at slow
     - One budget for the whole chain, PH1/6.7 at slow. PH1 takes about 2.35 ns of the
       4 ns cycle because the sample is taken 0.6 ns after the falling clock edge.
     - ``clkgen_timing`` prints the phase lengths; ``sampler_residual`` and
       ``slice_memory`` the settled VS and FG; ``conv_vs_cal`` the deciding thresholds.
   * - P2
     - A wider access switch multiplies its charge injection: an 8u switch would inject -15
       to -52 mV input-referred at slow.
     - Blocks thr_err and dnl at slow
     - A 6u n access switch with 3u dummies on PH1EB at both of its ends, and PH1E and PH1EB
       from one buffer, aligned within 8.3 ps at the far end of the column at slow.
     - ``thr_err_pretrim`` at every corner with mismatch; the ``comparator`` bench prints the
       threshold against its tap (-10.4 to -17.0 mV for one slice); ``clkgen_timing`` prints
       the skew of PH1E against PH1EB.
   * - P3
     - In calibration VS had not reached the next tap at the first trial: 6.4 mV short at
       slow with 4u tap switches.
     - Blocks thr_err at slow
     - Tap switches sized per tap, 2.4 kohm or less at slow, for 0.3 mV at the first trial,
       which now comes 4.5 ns after the mux turns.
     - Bench ``sampler_taps`` prints ``tap_error_mv``: 0.041 mV at slow (doc/sampler.md).
   * - P4
     - A bootstrapped switch that stays on after DONE is never recharged and droops about
       3 mV a microsecond at fast, 95 C.
     - The macro stops converting
     - The switch conducts in PH1 only and recharges in PH2.
     - Bench ``sampler_boost`` at fast prints the droop over a 2 us hold: 18 mV/us, the
       boost still 0.99 V at its end.
   * - P5
     - 8.0 s of CPU a cycle with KLU's 0.81 is about 6.5 s, and the locked rows need about
       4,440 converter cycles, so CI stayed near 106 minutes.
     - Blocks every landing
     - KLU, one trial a cycle, and sweeps outside CI as make targets.
     - The CI wall time in the README.
   * - P6
     - A gain-stage reset that clamps the FG inverter's output lets the other slices' outputs
       swing inside the decision window and kick their taps (1.4 to 3 mV at level 13).
     - Eats the conversion budget
     - The FG inverter's output is never clamped; it drives the latch through MIM coupling.
     - ``conv_vs_cal`` (doc/conversion_vs_calibration.md).
