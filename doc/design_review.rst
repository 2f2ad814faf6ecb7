=====================
homing-edge review
=====================

The plan's review, made before design work, found cases 1 to 10 by
working concrete cases through the plan against the specification, and a
second reading of the plan added cases R1 to R4. Each row below gives the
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
       ``model_lock`` (model pending).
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
       design used twice. The windowed detector bias is not built yet.
     - Mismatch bench mean and sigma; skew rows. Windowed bias:
       ``detector_bias_window`` in pending.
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
     - Qualification windows of 40 ns after REF and 15 ns after DR4;
       without a qualified pair the integrator holds.
     - Row ``function`` at 30 mA, every corner.
   * - 8
     - With the self-test inside the analog top, a bench release would be
       counted from the self-test's own reset, 10 cycles off.
     - medium
     - The self-test sits beside ``homing_edge``, drives HOLD and has its
       own tester pins.
     - Row ``count_match`` and the self-test bench, both pending
       (``selftest``).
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
     - Not built yet: ``selftest`` in pending.
   * - R2
     - V_ON drifts to a rail during a long light-load spell and the loop
       then relocks with its smallest step, or never.
     - medium
     - After about 8 cycles without a qualified decision an edge's control
       voltage returns to the reset level and its ladder to 8 units, from
       an analog timer in ``pd`` that each qualified decision clears.
     - ``bench/pd.sp`` (timeout at cycle 9 to 10 at all three corners,
       control voltage back at the reset level); a converter run from a
       drifted V_ON with a load step is pending (``drift_relock``).
   * - R3
     - The detectors time the drain voltage near zero, several ns after
       the current edge at turn-on and before it at turn-off, so aligned
       trips leave 1 ns to 2.6 ns of skew.
     - high
     - Partly fixed. Each detector now trips 3.85 V below its own
       switch's off level (1.2 V for S1, 2.15 V for S4), so equal slopes
       give equal lag. In the converter at typical under HOLD, det1 trips
       0.81 ns after S1's 50 % current point at turn-on and det4 0.44 ns
       after S4's; at turn-off 0.15 ns and 0.75 ns before them, and both
       paths take 0.8 ns to 0.9 ns. After release the loop still settles
       with S4 about 3 ns early (signoff run, tt), so the case stays open.
     - Rows ``skew_rise``, ``skew_fall``, ``cop_charge``; listed in pending
       while unmet.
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
