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
1.95 V. Every block is a hand-written transistor subcircuit. The results in
this document are from the schematic with estimated wire loads; no block is
drawn yet.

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
   * - ``pd``
     - Edge qualification (40 ns after REF, 20 ns after S4's command),
       early or late decision per edge and cycle, step ladder and the
       timeout that resets an edge left without a decision for 8 cycles.
   * - ``stepint``
     - Passive charge-sharing integrator: a 2 pF hold capacitor and unit
       capacitors of about 15 fF in banks of 1, 1, 2 and 4 units.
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

While HOLD is high both integrators sit at the reset level (AGND), both
ladders at 8 units, and S4 follows REF through the minimum delay, leading
S1 by the lead that the application sets (the bench trims it to 4.0 ns at
turn-on and 8.0 ns at turn-off). After release, pd takes the first E1 edge
within 40 ns of each REF edge and the first E4 edge within 20 ns of S4's
command edge. If E4 came first, S4 is early and that edge's control
voltage steps up, which lengthens its delay; otherwise it steps down. A
cycle without a qualified pair leaves the integrator as it was. Each
reversal of an edge's decision halves its step, from 8 units to 1. An edge
that sees no qualified pair for 8 cycles returns to the reset level and to
8 units, so a control voltage that drifted during a long light-load spell
starts again from the minimum delay.

Lock is the cycle of the third reversal on each edge. The converter bench
counts it from the switch currents: the loop's decision in a cycle shows as
the sign of the change of lead into the next cycle, and reversals count
once the lead has closed half of its start value. A lock holds if over the
next 10 cycles the lead stays within 2.5 ns of its value at lock and drifts
by no more than 0.1 ns per cycle.

5 Benches
=========

Every figure of this document names the run that made it. The benches are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - What it does
   * - converter
     - ``homing_edge/converter.py`` around the bench-only power stage
       (``bench/power_stage.spice``): S1 to S4 as g5v0d10v5 devices, D1 as
       a Schottky model, 10 uH with 0.25 ohm, C_FLY 4.7 uF, C_O 10 uF and
       C_OP 1 uF with 5 mohm each, 1 nH packages on VIN and PGND, and a
       load resistor from V_P to V_N. The duty and the presets come from a
       loss-inclusive operating point; a bench loop below 20 kHz holds
       V_P - V_N at 10 V. Up to three trim runs of 4 cycles under HOLD set
       S1's rise and fall delays so that S4 leads by 4.0 ns and 8.0 ns, and
       correct the duty from the drift of the valley current. The main run
       holds 3 cycles, releases, and runs 32 cycles more. The bench refuses
       to report when the valley or peak at release is more than 5 % from
       its settled value or a start skew more than 0.1 ns from its target.
       Skew is taken between the 50 % points of each switch's current step;
       the charge per cycle is C_OP's current integrated from the middle of
       one discharging phase to the next.
   * - vcdl
     - ``bench/vcdl.sp``: both delay lines, the level shifter, the buffer
       and S4's gate, with each control voltage at 0 V and at VDD18 - 50 mV.
   * - mismatch
     - ``bench/mismatch.sp``: det1 and det4 with their level shifters,
       driven by replica switches at 1/100 of S1 and S4, with 30 fixed-seed
       samples at typical.
   * - pd
     - ``bench/pd.sp``: the decision logic with both integrators, checking
       decisions, qualification, the ladder, the unit steps, HOLD and the
       timeout; it counts its own failures. No row of the specification
       reads it, so sign-off does not run it; it serves block runs with
       ``signoff sim``.

6 Results
=========

The figures below come from the schematic with estimated wire loads, in
the whole ``signoff run signoff/homing_edge.toml`` of this revision
(converter, vcdl and mismatch benches). The specification's own table, with
every row, is generated into README.md.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Locked, 100 mA (bench rule of section 4)
     - 0
     - no value
     - 1
     - 1
   * - Cycles to lock, 100 mA
     - 14 (not held)
     - no value
     - 15
     - 40 at most
   * - Residual skew, turn-on / turn-off (ns)
     - 3.53 / 3.70
     - no value
     - 2.57 / 2.88
     - 2.5 at most
   * - C_OP charge per locked cycle at 3.7 V (nC)
     - 1.11
     - no value
     - 0.96
     - (2.5 at 2.7 V)
   * - Quiescent current at 3.7 V (uA)
     - 39.4
     -
     -
     - 120 at most
   * - Delay range, rise / fall (ns)
     - 25.4 / 25.7
     - 27.1 / 27.6
     - 22.7 / 22.9
     - 12 at least
   * - Skew sigma, 30 samples, turn-on / turn-off (ns)
     - 0.40 / 0.17
     -
     -
     - 0.8 at most

At ss_cold the bench's power stage cannot hold 10 V at 100 mA from 2.7 V,
so those runs give no value; at 2.7 V no corner gave a charge figure. The
30 mA runs gave no value at tt and ff_hot, where the bench refused to
report, and 0 at ss_cold. ``signoff/pending`` lists each row with its
reason.

The plot below is the typical converter run of the same sign-off: S4's
lead at each edge and the net charge into C_OP per cycle, from 3 cycles
under HOLD through 32 cycles after release. The charge falls from 2.8 nC
per cycle to 0.45 nC to 1.1 nC, while both leads settle near 3 ns instead
of zero.

.. image:: skew_per_cycle.png
