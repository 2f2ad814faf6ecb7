=====================
homing-edge review
=====================

The plan's review, made before design work, found cases 1 to 10 by
working concrete cases through the plan against the specification, and a
second reading of the plan added cases R1 to R4. The review of the first
cut, made on its netlists and waveforms with short runs of its own decks,
found cases C1 to C12, and runs with other drives of S1 and S2, outside
the project's benches, added C13 (section 2). Each row below gives the
failing case, its severity, the fix and the test or run that covers it.
Rows whose part is not built yet name the entry of ``signoff/pending`` that
holds them open.

1 Findings
==========

The table lists each finding with the bench, row or test that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An open-loop duty without switch, inductor and ESR drops lets the
       inductor current decay, so at 2.7 V a frozen loop injects only
       1.85 nC and the charge row passes with a dead loop.
     - high
     - Loss-inclusive operating point (``homing_edge/operating_point.py``)
       with presets at the settled state, a bench duty loop below 20 kHz,
       a duty correction measured in the trim runs, and a bench that
       refuses to report when the valley or peak current at release is
       more than 5 % off.
     - Converter bench, every corner and condition (release check).
   * - 2
     - A single fixed step either takes 66 cycles from 11 ns or leaves
       2.67 ns of residual at the slow corner.
     - high
     - Step ladder of 8, 4, 2 and 1 unit capacitors, halved at each
       reversal.
     - Rows ``lock_cycles``, ``skew_rise``, ``skew_fall`` at every corner;
       ``model_lock`` (model bench, which also prints the finest step at
       the lock point; the turn-off step of 0.41 ns stands in pending as
       ``unit_step``).
   * - 3
     - A detector tripping near zero drain-source voltage never trips,
       because the on-state drop reaches 0.18 V on S4 and 0.3 V on S1.
     - high
     - Trip levels of about 0.6 V (det1) and 0.5 V (det4), referred to each
       switch's source.
     - Mismatch bench; rows ``function`` (30 mA) and ``function_tt``,
       ``cop_charge`` at 2.7 V.
   * - 4
     - Unequal detection paths (2.65 V of swing in the driver domain
       against 0.9 V) differ by 4.7 ns to 9 ns.
     - high
     - One comparator design in each switch's domain and one ``ls_det``
       design used twice. The windowed detector bias of the first plan is
       dropped: constant bias met the 60 uA stretch row (39 uA at
       typical), and a window would add a mode change at every REF edge.
     - Mismatch bench mean and sigma; skew rows.
   * - 5
     - Opposite trip errors add their charge at I_VALLEY + I_PEAK, so the
       charge row can fail while both skew rows pass.
     - medium
     - Charge budget split from the skew, design target 1.2 ns per edge.
     - Row ``cop_charge``.
   * - 6
     - A start skew set only at typical starts the slow corner from 1 ns
       and 5 ns, so a failing step passes.
     - medium
     - The bench trims separate rise and fall delays of S1's driver under
       HOLD and refuses to run when either start skew is more than 0.1 ns
       off.
     - Converter bench figures ``start_skew_rise_ns`` and
       ``start_skew_fall_ns`` at every corner.
   * - 7
     - At 30 mA and 4.5 V the current ramps slowly through the trip level
       54 ns to 78 ns after REF, so offsets decide and V_ON walks to a
       rail.
     - medium
     - Qualification windows of 40 ns after REF and 25 ns after CMD4
       (S4's command before its driver); without a qualified pair the
       integrator holds. The windows follow the capacitor corner: 30.0 ns
       to 49.3 ns and 19.0 ns to 32.3 ns over the crossed corners (design
       failure 8.5).
     - Row ``function`` at 30 mA, every corner; pd bench (window bounds,
       row ``pd_function``); pending row ``pd_windows_crossed``.
   * - 8
     - With the self-test inside the analog top, a bench release would be
       counted from the self-test's own reset, 10 cycles off.
     - medium
     - The self-test sits beside ``homing_edge``, drives HOLD and has its
       own tester pins.
     - Row ``count_match`` (the self-test runs inside every converter run
       through d_cosim and drives HOLD); selftest bench, rows
       ``selftest_bench`` and ``selftest_reset``.
   * - 9
     - Ten converter runs of 8 minutes take 16 minutes of CI on 8 cores,
       and circuit faults on every-corner rows take 40 minutes.
     - medium
     - Short converter runs, circuit faults on block benches.
     - Bench time printed by each converter run; CI time printed by
       ``.ci/run``.
   * - 10
     - det1's bias enters through the sense pins, so a figure that leaves
       them out reads 60 µA while 75 µA flows.
     - medium
     - The figure meters the sense pins too.
     - Row ``quiescent``.
   * - R1
     - A dead detector leaves VALID low, the edge counts as held after
       8 cycles, and the self-test passes a broken part.
     - high
     - PASS will require three reversals on both edges within 40 cycles
       at a load with hard edges; "held" serves the 30 mA bench figure
       only; the Icarus bench gets dead-VALID cases.
     - selftest bench: cases ``dead_valid_on``, ``dead_valid_off``,
       ``dead_valid_both``, ``stuck_up_on``, ``stuck_down_off`` and
       ``held_mid_run`` end with PASS low; planted fault
       ``selftest_pass_two_reversals``.
   * - R2
     - V_ON drifts to a rail during a long light-load spell and the loop
       then relocks with its smallest step, or never.
     - medium
     - After about 8 cycles without a qualified decision an edge's control
       voltage returns to the reset level and its ladder to 8 units, from
       an analog timer in ``pd`` that each qualified decision clears.
     - ``bench/pd.sp`` (timeout after 8 invalid writes, control voltage
       back within 3 mV of the reset level, at every corner and at seven
       crossed corners, design failures 8.2 and 8.3); ``make
       drift-relock``, a converter run at typical outside CI: 12 cycles at
       30 mA with V_ON held at VDD18, then a step to 100 mA, relocked 32
       cycles after the step (datasheet, section 7).
   * - R3
     - The detectors time the drain voltage near zero, several ns after
       the current edge at turn-on and before it at turn-off, so aligned
       trips leave 1 ns to 2.6 ns of skew.
     - high
     - Fixed at 100 mA. Each detector trips 3.85 V below its own switch's
       off level (1.2 V for S1, 2.15 V for S4). Without a trim (CI run of
       bd5c73c, extracted det1, det4 and vcdl, under HOLD) det1's path
       lagged det4's by 0.01 ns to 0.77 ns at turn-on and 0.62 ns to
       0.84 ns at turn-off, and the loop settled with S4 late by about
       that difference. An RC edge trim at the end of det4's level shifter
       (design failure 3.9) leaves -0.26 ns to 0.25 ns at both edges at
       100 mA at every corner and input (CI run of 54e6175), with locked
       skews of 0.35 ns to 0.56 ns at 100 mA at the corners' own
       inputs. At 30 mA the turn-off difference is
       still 0.90 ns (tt) and 1.79 ns (ff_hot), mostly from S1's gate
       charge in the bench's source-metered current (design failure
       3.10).
     - Converter bench figures ``trip_difference_on_ns`` and
       ``trip_difference_off_ns``; rows ``skew_rise``, ``skew_fall``,
       ``cop_charge``; pending rows ``trip_difference`` and
       ``s1_current_metering``.
   * - R4
     - The signed sum of every pin's current, grounds and sense returns
       included, cancels to minus the VPDRV current.
     - medium
     - The figure sums only the pins that feed current in: VDD18, VIN,
       VP, IREF, S1SRC and X1. Checked once against the block currents, in
       a converter run at typical with the first decision logic
       (schematic): 38.6 uA from the pins, of which det1's pins (VIN,
       S1SRC, X1) carried 6.8 uA and VP 5.4 uA, against det1 6.8 uA and
       det4 5.2 uA from the mismatch bench, and VDD18 16.5 uA against
       the two delay lines, bias and logic from their block benches.
     - Row ``quiescent``.

2 Findings on the first cut
===========================

The table lists each finding on the first cut with the bench, row or run
that covers it. Figures are from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - pd decided "S4 first" only above 3.6 ns of lead, because its
       decision latch was written during its own write time, so the loop
       locked with S4 about 3 ns early.
     - high
     - A cross-coupled NOR mutual-exclusion element with its filter, two
       identical sides. The decision flips between -0.1 ns and 0 at both
       edges at every corner and at seven crossed corners.
     - pd bench, rows ``pd_offset_on``, ``pd_offset_off`` and
       ``pd_function`` (the project's own, every corner); mismatch bench
       with pd's front end in place, rows ``skew_sigma_rise`` and
       ``skew_sigma_fall``.
   * - C2
     - 290 transistors with 20 fF on every latch node took half of the
       converter's CPU time, and the ballast hid marginal latches.
     - high
     - Static latches written through clocked inverters, no added
       capacitance. The rewrite holds 312 transistors and is not cheaper
       (design failures 5.18 and 7.11), and one flip of the arbiter at a
       5 ns maximum step is not traced (5.14).
     - pd bench at a 0.5 ns maximum step, every corner. Run time: pending
       row ``converter_run_time``.
   * - C3
     - At the default reltol S4's edges moved by up to 0.5 ns from cycle to
       cycle and the start skews sat 0.2 ns off.
     - high
     - reltol = 1e-4 in every simulation of the configuration; the
       converter deck at a 1 ns maximum step, within 0.02 ns of a 0.25 ns
       step.
     - ``[spice]`` options of every configuration; design failure 7.3.
   * - C4
     - lock_cycles was printed for a run that did not lock, and the table
       showed the row as met.
     - medium
     - lock_cycles is printed only for a locked run; an unlocked run prints
       skew and charge as comments only.
     - Converter bench; ``tests/test_converter.py``
       (``test_run_without_lock_stops_at_the_cap``,
       ``test_failed_hold_is_decided_and_not_locked``).
   * - C5
     - The bench's S1, sized at 3.7 V and 27 C, could not hold the
       operating point at 2.7 V, so cop_charge had no value.
     - high
     - Every switch sized for its target at 2.7 V at all three corners
       (85 C is the worst in this kit).
     - Converter bench release check at every corner; rows ``cop_charge``
       and ``cop_charge_slow``; ``test_on_resistance_targets_at_2v7``.
   * - C6
     - At 30 mA the bench compared the peak at release with the lossless
       discontinuous-conduction formula and refused.
     - medium
     - The settled peak comes from the trim run.
     - Row ``function`` at 30 mA, every corner.
   * - C7
     - V_ON climbed for 7 cycles after release with no change of delay,
       because the reset level sat 0.45 V below the delay line's active
       range.
     - medium
     - The integrator resets to an lvt diode's level, 40 mV to 60 mV below
       the point where the delay has grown by 0.1 ns, at each corner
       (design failure 6); the diode runs at 4 uA so that the level
       settles within 3 mV in 145 ns at 85 C (design failure 8.3).
     - pd bench (``reset_level``, control voltage at the reset level under
       HOLD and after a timeout); lock rows.
   * - C8
     - Trip errors were budgeted per detector, while the skew sees the
       difference of det1's and det4's at each edge, 1.1 ns at 2.7 V.
     - high
     - The bench prints each detector's trip error and their difference
       under HOLD, and S1's on-state drop at the peak against det1's
       1.2 V trip. The difference is the residual skew after lock.
     - Converter bench figures ``det1_trip_on_ns`` to
       ``trip_difference_off_ns`` and ``s1_drop_peak_v``; rows
       ``skew_rise``, ``skew_fall`` and the stretch rows.
   * - C9
     - The trim's last correction was never verified, so ff_hot started
       from 7.83 ns and 8.21 ns and two rows had no value.
     - medium
     - One trim run of 3 cycles, verified by the main run's 3 cycles under
       HOLD against a window of 4.0 ns to 4.3 ns and 8.0 ns to 8.3 ns.
     - Converter bench figures ``start_skew_rise_ns`` and
       ``start_skew_fall_ns``; ``test_start_outside_the_window_is_refused``.
   * - C10
     - The run stopped 32 cycles after release, short of a slow corner's
       lock plus 10 held cycles.
     - medium
     - The run goes on until lock plus 10 held cycles, capped at 40 cycles
       to lock.
     - ``test_run_goes_on_to_lock_plus_held_cycles``; row ``lock_cycles``.
   * - C11
     - Nine converter runs of 10 minutes sharing 8 cores leave CI over
       30 minutes.
     - medium
     - Aim of 10 minutes at the cap. Not met: one run took 35 min to
       52 min of CPU in the first CI run with the drawn core, most of it in
       pd, and the whole CI 61.6 min (design failure 7.11). With the
       self-test inside every run through d_cosim, ngspice tightens its
       truncation tolerance, which the deck's charge tolerance offsets
       (design failure 9.2). In the CI run of the self-test and model a
       run took 28 min to 36 min at 100 mA and 55 min at 30 mA, and the
       whole CI 126 min, because the model bench started only after the
       eight converter runs and the circuit faults ran after the spec
       check. With ngspice's xtrtol at 7, a ring damper at 30 mA, the
       mismatch bench at a 0.5 ns step and the model bench's converter
       run beside its block runs (design failure 7.11), the CI run of
       bd5c73c took 34 min to 41 min per converter run and 108 min in
       all, and that of 54e6175, with other simulations at the lowest
       CPU priority on the same machine, 64 min to 69 min and 135 min.
       With pd replaced by fixed outputs the deck still needs about
       8 min for a typical run and 17 min for a capped one, so the aim
       stands out of reach with this device count.
     - Bench time printed by each converter run; CI time printed by
       ``.ci/run``; pending row ``converter_run_time``.
   * - C12
     - The converter deck was built inside the Python and the list of
       cells stood three times.
     - low
     - Plain deck ``bench/converter.sp`` with a parameter file written by
       the bench script. The cells are listed in ``[library]``; the
       bench's own ``cell`` key, which signoff needs, is held equal to it
       by a test.
     - ``test_bench_simulates_the_library_cells``; ``make converter``.
   * - C13
     - The skew figures held only with the bench's S1 drive and late S2: a
       slower S1 drive misses the 1 ns stretch, S2 conducting first can
       miss 2.5 ns.
     - medium
     - Datasheet states both conditions.
     - Datasheet only; no bench.
