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
     - The controller reads D at the rising edge after the falling-edge capture, so a trial
       takes exactly 2 cycles and a comparator 12. Calibration takes 184 cycles.
     - Logic bench, whose comparator model has the real latency; the planted fault
       ``early_decision`` reads one cycle early and is caught. ``cal_cycles`` at every corner.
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
