======================
homing-edge datasheet
======================

1 Description
=============

homing-edge times the gate drive of S4, the switch of the floating negative
output, in a hybrid single-inductor bipolar-output converter for an AMOLED
panel (A Hybrid Single-Inductor Bipolar-Output DC-DC Converter With Floating
Negative Output for AMOLED Displays, Section II and Section III-C). S1's
gate-drive command REF is the reference. Each cycle the loop compares the
current edges of S1 and S4, sensed through their drain-source voltages, and
steps the delay of S4's rising and falling edges, so that the inductor
current never detours through the anchor capacitor C_OP. A skew of
dt1 at turn-on and dt2 at turn-off puts dt1 * I_VALLEY - dt2 * I_PEAK of
charge on C_OP each cycle.

The IP is built in SKY130 with 1.8 V devices in the control domain and
g5v0d10v5 devices wherever a node sees a switching swing or a supply above
1.95 V. Every block is a hand-written transistor subcircuit. det1, det4 and
the delay line are drawn (section 7), and the whole IP's runs simulate their
extracted netlists with the other blocks' schematics and estimated wire
loads. Each figure below says which.

2 Blocks
========

The blocks are listed below in signal order.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Function
   * - ``det1``, ``det4``
     - Common-gate edge detectors at S1 (PMOS pair at S1SRC and X1, input
       domain) and S4 (NMOS pair at S4SRC and X3, driver domain). Each
       trips 3.85 V below its switch's off level: 1.2 V of V_DS for S1,
       whose off level is about 5.05 V, and 2.15 V for S4, whose off level
       is about 6.0 V.
   * - ``ls_det``
     - Cross-coupled level shifter into the control domain, one design used
       for both detectors. The inputs enter on the sources of common-gate
       5 V devices, so the delay depends little on the input swing.
       An RC edge trim at its output (a 20 fF MIM capacitor charged
       through one high_po resistor and discharged through another) is at
       its shortest in det1's path and delays det4's falling and rising
       edges by det1's excess trip error.
   * - ``pd``
     - Edge qualification (40 ns after REF, 25 ns after S4's command
       CMD4), a symmetric arbiter per edge (a cross-coupled NOR
       mutual-exclusion element with its filter, two identical sides),
       the step ladder, and the timeout that resets an edge after 8
       writes without a qualified pair. Every stored bit is a static
       latch written through clocked inverters.
   * - ``stepint``
     - Passive charge-sharing integrator: a 2 pF hold capacitor and unit
       capacitors of about 13 fF in banks of 1, 1, 2 and 4 units. It
       resets to its own level, an lvt diode of the delay line's control
       device type at 4 uA, just below the line's active range.
   * - ``vcdl``
     - Current-starved delay line, inverting, starving only the edge where
       its input rises. Two instances in series delay S4's rising edge
       (V_ON) and falling edge (V_OFF).
   * - ``ls_drv``, ``buf4``
     - Level shifter to the driver domain and tapered buffer for S4's gate,
       supplied from VPDRV.
   * - ``bias``
     - Mirror bias from the 10 uA reference: VBN and VBP for the control
       domain and one current for each detector.

3 Ports
=======

The analog top level ``homing_edge`` has the ports below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Port
     - Direction
     - Domain
     - Function
   * - VDD18, AGND
     - supply
     - control
     - 1.8 V control supply and ground
   * - VIN
     - supply
     - input
     - battery, 2.7 V to 4.5 V
   * - VP, PGND
     - supply
     - driver
     - driver supply (V_P, about 5.3 V) and S4's source
   * - VPDRV
     - supply
     - driver
     - supply of the tapered buffer, metered apart from VP
   * - IREF
     - input
     - control
     - 10 uA bias reference, flowing in
   * - REF
     - input
     - control
     - S1's gate-drive command, high in the charging phase
   * - HOLD
     - input
     - control
     - high holds both control voltages at the reset level
   * - S1SRC, X1
     - sense
     - input
     - Kelvin sense at S1's source and drain
   * - S4SRC, X3
     - sense
     - driver
     - Kelvin sense at S4's source and drain
   * - DR4
     - output
     - driver
     - S4's gate
   * - UP_ON, UP_OFF, VALID_ON, VALID_OFF
     - output
     - control
     - decisions of the last cycle
   * - VON, VOFF
     - output
     - control
     - control voltages, for observation

4 Operation
===========

While HOLD is high both integrators sit at the reset level (0.33 V to
0.44 V over the corners, 40 mV to 60 mV below the control voltage at which
the delay starts to grow), both ladders are at 8 units, and S4 follows REF
through the minimum delay, leading S1 by the lead that the application sets
(the bench trims it to 4.0 ns to 4.3 ns at turn-on and 8.0 ns to 8.3 ns at
turn-off). After release, pd takes the first E1 edge within 40 ns of each
REF edge and the first E4 edge within 25 ns of S4's command edge, and its
arbiter decides which came first. If E4 came first, S4 is early and that
edge's control voltage steps up, which lengthens its delay; otherwise it
steps down. A cycle without a qualified pair leaves the integrator as it
was. Each reversal of an edge's decision halves its step, from 8 units to
1. An edge that sees 8 writes without a qualified pair returns to the reset
level and to 8 units, so a control voltage that drifted during a long
light-load spell starts again from the minimum delay.

S2 must conduct only inside S1's on-time, after S1's turn-on current edge.
det1 senses S1's drain-source voltage, which S2 also collapses when it
conducts, because S2 pulls X2 to PGND and C_FLY lifts X1. If S2 conducts
first, the loop aligns S4's turn-on edge to S2's edge instead of S1's, and
with S2 well ahead of S1 the turn-on skew can exceed the 2.5 ns limit. The
converter bench's timing of S2 is given in section 6.

Lock is the cycle of the third reversal on each edge. The converter bench
counts it from the switch currents: the loop's decision in a cycle shows as
the sign of the change of lead into the next cycle, and reversals count
once the lead has closed half of its start value. A lock holds if over the
next 10 cycles the lead stays within 2.5 ns of its value at lock and drifts
by no more than 0.1 ns per cycle.

5 Measurement conventions
=========================

The conditions below hold for every figure unless its row says otherwise:
VDD18 = 1.8 V, VIN = 3.7 V, a 100 mA load, 27 C, typical process (corner
tt), and S1's gate drive and S2's timing as in the converter bench
(section 6). The slow corner ss_cold is slow process, 1.71 V, 0 C,
VIN = 2.7 V and high resistors and capacitors. The fast corner ff_hot is
fast process, 1.89 V, 85 C, VIN = 4.5 V and low resistors and capacitors.
Min and max are taken over every corner and sample that was run, and the
corner of each extreme is named beside it.

The terms below are used by every bench and by the model.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Term
     - Definition
   * - Current edge
     - The 50 % point of a switch's current step, between its levels
       before and after the edge, at each REF edge.
   * - Lead, skew
     - S1's current edge less S4's, per edge and cycle. A positive lead
       means S4 is early. The residual skew is the largest lead magnitude
       over the lock cycle and the 10 held cycles after it.
   * - Charge per cycle
     - C_OP's current integrated from the middle of one discharging phase
       to the middle of the next.
   * - Start skews
     - The leads in the cycles under HOLD before release, which the bench
       trims to 4.0 ns to 4.3 ns at turn-on and 8.0 ns to 8.3 ns at
       turn-off.
   * - Trip error
     - A detection path's output edge (E1 or E4 crossing half of VDD18)
       less its own switch's current edge, under HOLD. The trip
       difference is det1's less det4's at the same edge.
   * - Cycle 1
     - The cycle that starts with the REF rise that releases HOLD.
   * - Lock
     - The cycle of the third reversal of an edge's decision, the later of
       the two edges. From the switch currents, a cycle's decision is the
       sign of the change of lead into the next cycle, and reversals count
       once the lead has moved 0.5 ns from its start. A lock holds if the
       lead then stays within 2.5 ns of its value at lock for 10 cycles
       and drifts by no more than 0.1 ns per cycle. An edge without a
       current step in its first 8 cycles counts as held at cycle 8.
   * - Count error
     - The self-test's COUNT at the end of the run less the lock cycle
       counted from the switch currents, in magnitude.

6 Benches
=========

Every figure of this document names the run that made it. The benches are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - What it does
   * - converter
     - ``homing_edge/converter.py`` runs the plain deck
       ``bench/converter.sp`` around the bench-only power stage
       (``bench/power_stage.spice``): S1 to S4 as g5v0d10v5 devices sized
       for their on-resistance at 2.7 V at every corner, D1 as a Schottky
       model, 10 uH with 0.25 ohm, C_FLY 4.7 uF, C_O 10 uF and C_OP 1 uF
       with 5 mohm each, 1 nH packages on VIN and PGND, and a load
       resistor from V_P to V_N. In discontinuous conduction 470 ohm
       closes across the inductor once S3 has opened, until the cycle
       ends, as a converter's anti-ringing switch does, so that the ring
       with the switches' capacitance does not hold the simulator's step
       small (design failures, 7.12). The duty and the presets come from a
       loss-inclusive operating point; a bench loop below 20 kHz holds
       V_P - V_N at 10 V. S1's gate is driven from an ideal 0 V to VIN
       source through 0.05 ohm, behind a 1 ns RC (1 kohm, 1 pF) on its
       command, which follows REF by the trimmed delays below. S2's gate
       crosses half its swing 58 ns after REF rises and 30 ns before REF
       falls, so S2 conducts only well after S1's turn-on current edge.
       One trim run of 3 cycles under HOLD sets S1's rise and fall delays
       so that S4 leads by 4.0 ns and 8.0 ns, and corrects the duty from
       the drift of the valley current. The main run holds 3 cycles,
       which verify the start skews against 4.0 ns to 4.3 ns and 8.0 ns to
       8.3 ns, releases, and runs until lock plus 10 held cycles, capped at
       40 cycles to lock. The bench refuses to report when the valley or
       peak at release is more than 5 % from its settled value or a start
       skew is outside its window. Skew is
       taken between the 50 % points of each switch's current step; the
       charge per cycle is C_OP's current integrated from the middle of
       one discharging phase to the next. Under HOLD it prints each
       detection path's delay against its own switch's 50 % current point
       (``det1_trip_on_ns`` to ``trip_difference_off_ns``) and S1's drop
       at the peak current (``s1_drop_peak_v``).
   * - vcdl
     - ``bench/vcdl.sp``: both delay lines, the level shifter, the buffer
       and S4's gate, with each control voltage at 0 V (below the reset
       level, where the delay is flat) and at VDD18 - 50 mV.
   * - mismatch
     - ``bench/mismatch.sp``: det1 and det4 with their level shifters,
       driven by replica switches at 1/100 of S1 and S4, and loaded by pd;
       the skew is taken at pd's two arbiter requests. 30 fixed-seed
       samples at typical. The replicas' gate drive is set for 3.7 V
       (design failures, 8.6).
   * - pd
     - ``bench/pd.sp``: the decision logic with both integrators, from
       1 kohm sources with 0.5 ns edges. It sweeps E4 against E1 through
       zero in 0.1 ns steps at each edge and prints the decision offset,
       and checks the windows, the ladder, the unit steps, HOLD and the
       timeout; it counts its own failures (rows ``pd_offset_on``,
       ``pd_offset_off`` and ``pd_function``).
   * - model
     - ``homing_edge/model_bench.py`` runs four block decks at the corner
       (``bench/model_vcdl.sp``, ``model_stepint.sp``, ``model_arbiter.sp``
       and ``model_noise.sp``) beside its own typical converter run, and runs
       the loop model ``homing_edge/model.py`` on their parameters (row
       ``model_lock``, typical only).
   * - selftest
     - ``tb/run.sh``: the self-test in Icarus around a model of the loop's
       decisions (``tb/loop_model.sv``), 16 cases, checked after every
       REF rise; it prints its failures and the outputs left unknown after
       reset (rows ``selftest_bench`` and ``selftest_reset``).
   * - flow
     - ``flow/run.sh``: the stock OpenROAD flow on the self-test for
       sky130hd, then OpenSTA at the slow (ss, 100 C, 1.60 V) and fast
       (ff, -40 C, 1.95 V) Liberty with a 5 % derate and the routed
       parasitics; it prints violations and slack (rows ``flow_violations``
       to ``hold_slack_fast``).
   * - detector, line
     - ``bench/det1_delay.sp``, ``bench/det4_delay.sp`` and
       ``bench/vcdl_range.sp``: the drawn blocks alone in their own
       configurations (``signoff/det1.toml``, ``det4.toml``,
       ``vcdl.toml``), on the extracted netlist.

7 Results
=========

The table below lists every row of the specification and the project's own
rows with its least, typical and greatest figure over the corners of the CI
sign-off run of revision 54e6175 (``signoff run signoff/homing_edge.toml``)
and the source of each. It is generated by ``make datasheet`` from that run's values. In the
converter, vcdl and mismatch runs det1, det4 and the delay lines are
simulated from their extracted layouts and the other blocks from their
schematics with estimated wire loads, which signoff labels schematic
because not every cell is extracted. Rows of the model come from the
model, and the self-test's and flow's rows from Icarus and OpenROAD
(labelled configured). A row without a figure is not built yet and stands
in ``signoff/pending``.

.. results: generated by homing_edge/datasheet_table.py, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 10 14 10 10

   * - Row
     - Limit
     - Min (where)
     - Typ
     - Max (where)
     - Unit
     - Source
   * - ``function_tt``: both edges lock and hold at 100 mA, typical corner
     - min 1
     - 1 (tt)
     - 1
     - 1 (tt)
     - 
     - schematic
   * - ``function``: every edge with a current step locks and holds at 30 mA, every corner
     - min 1
     - 1 (tt iload=0.03)
     - 
     - 1 (tt iload=0.03)
     - 
     - schematic
   * - ``skew_rise``: residual skew of S4 against S1, turn-on current edge, after lock
     - max 2.5
     - 0.347 (ff_hot)
     - 0.401
     - 0.424 (ss_cold)
     - ns
     - schematic
   * - ``skew_fall``: residual skew of S4 against S1, turn-off current edge, after lock
     - max 2.5
     - 0.451 (tt)
     - 0.451
     - 0.564 (ss_cold)
     - ns
     - schematic
   * - ``lock_cycles``: cycles from release to lock, from 4 ns rising and 8 ns falling skew
     - max 40
     - 11 (ss_cold)
     - 12
     - 12 (tt)
     - cycles
     - schematic
   * - ``cop_charge``: magnitude of the net charge into C_OP in any locked cycle, 2.7 V, 100 mA
     - max 2.5
     - 0.359 (ff_hot vin=2.7)
     - 
     - 0.458 (tt vin=2.7)
     - nC
     - schematic
   * - ``cop_charge_slow``: magnitude of the net charge into C_OP in any locked cycle, 2.7 V, 100 mA, slow corner
     - max 2.5
     - 0.701 (ss_cold)
     - 
     - 0.701 (ss_cold)
     - nC
     - schematic
   * - ``quiescent``: loop supply current at 3.7 V, gate charge of S4 excluded
     - max 120
     - 45.32 (tt)
     - 45.32
     - 45.32 (tt)
     - uA
     - schematic
   * - ``count_match``: self-test lock count against the waveform
     - max 2
     - 0 (tt)
     - 0
     - 0 (tt)
     - cycles
     - schematic
   * - ``delay_range_rise``: rising-edge delay range over the control voltage range
     - min 12
     - 45.42 (ff_hot)
     - 46.73
     - 47.99 (ss_cold)
     - ns
     - schematic
   * - ``delay_range_fall``: falling-edge delay range over the control voltage range
     - min 12
     - 45.59 (ff_hot)
     - 47.01
     - 48.45 (ss_cold)
     - ns
     - schematic
   * - ``skew_sigma_rise``: skew sigma from detector offset and path delay mismatch, turn-on edge
     - max 0.8
     - 0.3737 (tt, sigma of 30 samples)
     - 
     - 0.3737 (tt, sigma of 30 samples)
     - ns
     - schematic
   * - ``skew_sigma_fall``: skew sigma from detector offset and path delay mismatch, turn-off edge
     - max 0.8
     - 0.1964 (tt, sigma of 30 samples)
     - 
     - 0.1964 (tt, sigma of 30 samples)
     - ns
     - schematic
   * - ``model_lock``: model lock count against the transistor converter
     - max 15
     - 0 (tt)
     - 0
     - 0 (tt)
     - %
     - schematic
   * - ``selftest_bench``: self-checking bench around the loop model
     - max 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - configured
   * - ``selftest_reset``: outputs left unknown after reset
     - max 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - configured
   * - ``flow_violations``: routing and DRC violations of the self-test block
     - max 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - configured
   * - ``setup_slack_slow``: worst setup slack, slow corner, 5 % derate
     - min 0
     - 47.09 (tt)
     - 47.09
     - 47.09 (tt)
     - ns
     - configured
   * - ``hold_slack_slow``: worst hold slack, slow corner, 5 % derate
     - min 0
     - 0.886 (tt)
     - 0.886
     - 0.886 (tt)
     - ns
     - configured
   * - ``setup_slack_fast``: worst setup slack, fast corner, 5 % derate
     - min 0
     - 48.88 (tt)
     - 48.88
     - 48.88 (tt)
     - ns
     - configured
   * - ``hold_slack_fast``: worst hold slack, fast corner, 5 % derate
     - min 0
     - 0.243 (tt)
     - 0.243
     - 0.243 (tt)
     - ns
     - configured
   * - ``skew_rise_stretch``: converter.skew_rise_ns
     - max 1.0 (stretch)
     - 0.347 (ff_hot)
     - 0.401
     - 0.424 (ss_cold)
     - ns
     - schematic
   * - ``skew_fall_stretch``: converter.skew_fall_ns
     - max 1.0 (stretch)
     - 0.451 (tt)
     - 0.451
     - 0.564 (ss_cold)
     - ns
     - schematic
   * - ``quiescent_stretch``: converter.iq_ua
     - max 60 (stretch)
     - 45.32 (tt)
     - 45.32
     - 45.32 (tt)
     - uA
     - schematic
   * - ``pd_offset_on``: decision offset of the arbiter, turn-on edge, magnitude
     - max 0.1
     - 0.05 (tt)
     - 0.05
     - 0.05 (tt)
     - ns
     - schematic
   * - ``pd_offset_off``: decision offset of the arbiter, turn-off edge, magnitude
     - max 0.1
     - 0.05 (tt)
     - 0.05
     - 0.05 (tt)
     - ns
     - schematic
   * - ``pd_function``: windows, decisions, ladder, HOLD and timeout of the decision logic against their wanted values
     - max 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - schematic

.. end of results

The table below gives the main figures at each corner, from the same CI
run. Every converter run started from 4.10 ns to 4.20 ns of lead at
turn-on and 8.13 ns to 8.14 ns at turn-off, locked, and held for 10
cycles, and in every run the self-test's COUNT equalled the lock cycle
counted from the switch currents.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Locked, 100 mA (VIN of the corner: 3.7 V, 2.7 V, 4.5 V)
     - 1
     - 1
     - 1
     - 1
   * - Locked, 30 mA (turn-off edge only at tt and ff_hot, where turn-on
       is soft)
     - 1
     - 1
     - 1
     - 1
   * - Cycles to lock, 100 mA
     - 12
     - 11
     - 11
     - 40 at most
   * - Self-test count error, 100 mA (cycles)
     - 0
     - 0
     - 0
     - 2 at most
   * - Residual skew, turn-on / turn-off, 100 mA (ns)
     - 0.40 / 0.45
     - 0.42 / 0.56
     - 0.35 / 0.51
     - 2.5 at most (1 stretch)
   * - Residual skew, turn-off, 30 mA (ns)
     - 1.47
     - 0.55
     - 2.14
     -
   * - C_OP charge per locked cycle, worst, at 2.7 V and 100 mA (nC)
     - 0.46
     - 0.70
     - 0.36
     - 2.5 at most
   * - C_OP charge per locked cycle, worst, at the corner's VIN (nC)
     - 0.33
     - 0.70
     - 0.20
     -
   * - Supply current of the IP pins, VPDRV and DR4 excluded (uA)
     - 45.3
     - 42.1
     - 54.0
     - 120 at most at tt (60 stretch)
   * - Trip difference under HOLD, turn-on / turn-off, 100 mA (ns)
     - -0.22 / -0.15
     - 0.19 / -0.21
     - -0.26 / 0.20
     - 0.3 (plan)

The residual skew follows the difference of the two detection paths'
delays against their own switch's 50 % current point, which the converter
bench prints under HOLD. An RC edge trim at the end of det4's level shifter
delays E4 by about det1's excess (design failures, 3.9), which leaves
-0.26 ns to 0.24 ns at turn-on and -0.21 ns to 0.25 ns at turn-off at
100 mA at every corner and input, within the plan's 0.3 ns per edge. At
30 mA the turn-off difference is 0.90 ns (tt) and 1.79 ns (ff_hot),
mostly because the bench meters S1's current in its source, where S1's
gate charge dips it ahead of the drain swing (design failures, 3.10). That
part stands in ``signoff/pending`` (``trip_difference`` and
``s1_current_metering``). Both stretch rows (1 ns) are met at every
corner at 100 mA, where signoff judges them, with S1's gate driven as in
the converter bench. The swing of S1's drain-source voltage, which det1
senses, leads S1's current edge by more when S1's gate moves more slowly,
and det4's edge trim is set with the bench's drive, so a slower S1 gate
drive shifts the residual skew. With S1 driven from a tapered buffer on
VIN, the turn-off skew misses the 1 ns stretch at 2.7 V. At 30 mA the locked
turn-off skew is 1.47 ns (tt) and 2.14 ns (ff_hot).

One converter run took 64 min to 69 min in the same CI run (bench time,
trim and main run, eight runs sharing 8 cores with other simulations at
the lowest CPU priority; 69 min at tt and 100 mA), against the plan's
10 min at the 40-cycle cap (``converter_run_time`` in
``signoff/pending``), and the whole CI 135 min.

The plot below shows S4's lead at each edge and the net charge into C_OP
per cycle at the three corners, from the last 2 cycles under HOLD until the
end of each run. The charge falls from 2.7 nC to 3.4 nC per cycle before
release to within 0.71 nC once both edges lock.

.. image:: skew_corners.png

The delay of each line against its control voltage, from the model bench's
block run at tt in the same CI run (extracted delay lines), is plotted
below.

.. image:: delay_curve.png


Relock after a light-load spell
-------------------------------

``make drift-relock`` runs the converter bench at typical outside CI. The
trim sets the start skews at 100 mA, then the loop is released at 30 mA,
where the turn-on current has no step, with V_ON held at VDD18 through
1 kohm for 9 cycles as after a long drift. Three cycles before the load
steps to 100 mA the rail is let go, and a charge into the bench's duty
integrator moves the duty from 0.539 to 0.694 at the step. The table below
is from that run (schematic, every block, revision a321960, whose self-test
input bridges still had two thresholds, which does not touch the loop).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - V_ON just before the step
     - 1.651 V
   * - Turn-on lead at its first current step after the step (cycle 3)
     - -31.25 ns
   * - Turn-off lead in the first cycle after the step
     - -1.96 ns
   * - Cycles from the step to lock (turn-on reversals at 28, 30, 32;
       turn-off at 3, 4, 5)
     - 32
   * - Residual skew over the held cycles, turn-on / turn-off
     - 0.53 ns / 0.89 ns
   * - ngspice CPU, trim and relock run (57 us)
     - 61 min

V_ON starts its walk in the flat top of the delay curve, and the
turn-on ladder had already halved to 4 units at 30 mA, where the voltage
edges at turn-on still make qualified decisions, so the timeout never
reset it. The model, started by hand from the transistors' state at the
first current step (V_ON 1.558 V, -31.25 ns, 4 units, block-run parameters
of the model bench's run at tt), locks at cycle 36 after the step against
the transistors' 32. From 8 units it would lock at cycle 22.

8 Self-test
===========

The self-test (``rtl/selftest.sv``) sits beside ``homing_edge`` and is
clocked by REF's rising edge. It holds both control voltages at the reset
level until the tester starts a run, counts the cycles to lock from pd's
decisions, and drives the count and a pass flag to tester pins. Its ports
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Port
     - Direction
     - Function
   * - REF
     - input
     - clock, S1's gate-drive command
   * - RESET_N
     - input
     - tester pin, asynchronous reset, active low
   * - START
     - input
     - tester pin, level, sampled on REF's rising edge
   * - UP_ON, VALID_ON, UP_OFF, VALID_OFF
     - input
     - pd's decisions of the last cycle
   * - HOLD
     - output
     - to ``homing_edge``, high in reset and until release
   * - PASS
     - output
     - tester pin
   * - COUNT[5:0]
     - output
     - tester pins, cycles from release to lock, saturating at 63

The first REF rise after reset that samples START high clears HOLD and
starts cycle 1. START has no further effect until the next reset. At the
k-th rise after release the self-test reads cycle k's decisions. On each
edge, a valid decision whose UP differs from that edge's previous valid
decision is a reversal. An edge is locked at its third reversal and held
after 8 cycles in a row without a valid decision, and either state freezes
it. COUNT stops when both edges are locked or held. PASS is set only when
both edges locked within 40 cycles, so a dead detector or a stuck UP never
passes. The tester must move START and RESET_N between 100 ns and 500 ns
after REF rises, because neither is synchronised. After synthesis the
self-test holds 27 flip-flops in 188 cells of sky130_fd_sc_hd on
4058 um2 of core.

In the converter bench the self-test runs inside the transistor run
through ngspice's d_cosim with Icarus, and its HOLD releases the loop. Its
COUNT is compared with the lock cycle counted from the switch currents
(row ``count_match``). Any event-driven instance makes ngspice tighten its
truncation tolerance, which the converter deck sets back to 7 with
ngspice's xtrtol (design failures, 9.2).

9 Model
=======

The loop model (``homing_edge/model.py``) steps each edge's control voltage
once per cycle by one charge share of the enabled units and the bus against
the 2 pF hold capacitor, halves the units at each reversal of the decision,
and takes the lead from the delay table less the difference of the
detectors' trip errors and the arbiter's offset. Lock is counted with the
converter bench's rule. The stepint block run shows that the enabled banks
share with the control voltage at once: 8 units move it by 5.46 % of its
distance to the rail, where eight single transfers of 0.93 % would give
7.2 %. The delay table, the share ratios, the reset level, the arbiter's
offset and the detectors' noise come from block runs at the same corner, and
the start skews and trip errors from the model bench's own converter run
under HOLD. The noise figures are estimates from .noise at a fixed operating
point near each trip, because ngspice has no periodic noise analysis and
its devices are silent in transient. The table below is from the model
bench of the CI sign-off run at tt (det1, det4 and the delay lines
extracted, the other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Cycles to lock, transistor converter / model
     - 12 / 12
     - schematic / model
   * - rms lead difference per cycle, turn-on / turn-off (ns)
     - 0.21 / 0.20
     - model against schematic
   * - Residual lead after lock, turn-on / turn-off (ns)
     - 0.32 / 0.32
     - model
   * - C_OP charge per locked cycle (nC) and V_P step (mV)
     - 0.19 and 0.19
     - model
   * - V_P step per cycle at release (mV)
     - 2.72
     - model
   * - Finest step at the lock point, turn-on / turn-off (ns)
     - 0.28 / 0.40
     - model
   * - Cycles to lock from 12 ns at both edges
     - 13
     - model
   * - Cycles to lock from control voltages at 0 V / at VDD18
     - 14 / 37
     - model
   * - Share of 8 units / 1 unit (%), reset level (V)
     - 5.46 / 0.93, 0.388
     - schematic block run
   * - Arbiter offset, turn-on / turn-off (ns)
     - -0.015 / -0.015
     - schematic block run
   * - Input-referred noise, det1 / det4 (mV rms)
     - 1.49 / 1.58
     - estimate, extracted detectors
   * - Edge jitter from both detectors, turn-on / turn-off (ps rms)
     - 0.16 / 0.34
     - estimate, model

The plot below compares the model's lead per cycle with the transistors'
in the same run.

.. image:: model_startup.png

The plan asks for a single-transfer step of 0.1 ns to 0.3 ns at every lock
point. The model gives 0.28 ns at turn-on and 0.40 ns at turn-off, so the
turn-off step stands in ``signoff/pending`` (``unit_step``). A smaller
turn-off unit brought the step within 0.3 ns in the model at tt, ss_cold
and ff_hot, but cut the turn-off 8-transfer step below the pd bench's
50 mV floor at ss_cold, and was not kept (design failures, 5.19). A
turn-off hold capacitor 1.39 times larger met both in runs outside CI, and
is not in the product until a whole CI run has been made with it (design
failures, 5.20).

10 Layout
=========

det1, det4 and one delay line (one design for both lines) are drawn by the
gdstk script ``layout/draw.py`` (``make layout``); the GDS is built, never
stored. Each configuration of its own (``signoff/det1.toml``,
``det4.toml``, ``vcdl.toml``) runs DRC, LVS and extraction, and its block
bench on the extracted netlist. The kit's KLayout deck has no rule that
every diffusion and tap lies under nsdm or psdm; ``tests/test_layout.py``
(``make test``) checks that of the three drawn cells. The figures below are
from the CI run of revision 54e6175.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Cell
     - Size (um)
     - Drawing
   * - ``det1``
     - 47.5 x 36.2
     - The bias mirror's branches and the common-gate sense pair each in
       common-centroid order (A B B A) with a dummy at each end, the pair
       and its trip resistor in their own well at S1SRC, the trip
       resistor split into equal res_high_po_0p35 segments as in the
       schematic, every port labelled on metal.
   * - ``det4``
     - 61.8 x 53.8
     - As det1 in the driver domain; its NMOS sit in an isolated p-well
       inside a deep n-well ring.
   * - ``vcdl``
     - 66.4 x 18.8
     - Bias devices in rows of their own, then the identical delay
       stages in one row, drawn by the same code at their own offsets,
       with a dummy stage at each end.

.. image:: layout_det1.png

.. image:: layout_det4.png

.. image:: layout_vcdl.png

11 Planted faults
=================

Each fault below is a patch in ``tests/faults/`` that signoff applies to a
copy of the project, after which the named check must fail. The circuit
faults rerun their row at every corner. The unit-capacitor fault also moves
the model's figures, but no model row can catch it, because under a fault
the model bench's own converter run is faulted too.

.. list-table::
   :header-rows: 1
   :widths: 24 40 14 22

   * - Patch
     - Slip
     - Check
     - Figure with the fault
   * - ``det1_riser_on_vin``
     - the riser from det1's AGND rail lands its via on the VIN track
     - LVS of ``det1.toml``
     - AGND shorted to VIN, netlists differ
   * - ``stepint_unit_side``
     - the integrator's unit capacitor side typed as 3.45 um for 2.45 um
     - ``pd_function``
     - unit steps 1.38 % to 1.54 % of the distance to the rail against
       0.6 % to 1.1 % (pd bench at tt, ss_cold and ff_hot, schematic).
       The model's share of 8 units moves from 5.46 % to 9.43 %, its
       finest step at lock from 0.30 ns and 0.41 ns to 0.50 ns and
       0.71 ns, and its lock from 10 to 8 cycles (model bench's block runs
       on the patched netlist at tt, by hand)
   * - ``pd_moved4_long``
     - side 4's arrival inverter in pd drawn with 1 um channels
     - ``pd_offset_on``
     - decision offset 0.25 ns at tt and ff_hot, 0.25 ns and 0.35 ns at
       ss_cold (pd bench, schematic)
   * - ``selftest_pass_two_reversals``
     - the self-test's lock test compares the incremented reversal count
     - ``selftest_bench``
     - 131 failures, 10 of 16 cases (selftest bench)
