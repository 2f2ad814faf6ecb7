===========================
homing-edge design failures
===========================

Each note below is a failure met while the first cut was designed, with its
cause and its fix. Figures are from schematic simulations at the typical
corner unless a note says otherwise.

1 Delay line
============

1.1 Control device out of range
-------------------------------
A PMOS whose gate takes the control voltage conducts only below about
0.7 V, because pfet_01v8 has a threshold of 1.0 V to 1.1 V at L of 1 um and
more (gm/ID table, pfet_01v8). Most of the control range was flat. The line
now steers a tail current away from the starving mirror with an NMOS
differential pair against a 0.85 V diode reference.

1.2 Pair transfer not saturated
-------------------------------
The first degenerated pair (degeneration L = 10 um, reference 0.98 V) gave
only 6.8 ns of range, because it had not handed over by 1.75 V. A lower
reference, a wider pair (W = 3 um) and a 12 um degeneration spread the
transfer over 0.6 V to 1.5 V, with 14 ns/V to 25 ns/V at every corner.

2 Driver
========

2.1 Model width limit
---------------------
An output PMOS of W = 1200 um and S4 at W = 6000 um failed with "could not
find a valid modelname": the kit's g5v0d10v5 models stop at 1 mm of total
width. Every wide device is now at most 1000 um, and the bench's power
switches are m copies of a 1000 um device.

2.2 Buffer too strong
---------------------
The first buffer gave 0.5 ns gate edges and a PGND bounce of 2.4 V through
the 1 nH package. A smaller output stage (PMOS 100 um, NMOS 40 um) gives
2.0 ns to 2.6 ns edges.

3 Detectors
===========

3.1 Phase splitter skew
-----------------------
D and DB came from adjacent inverters, so the level shifter saw them cross
one inverter delay apart, on opposite sides in det1 and det4. A phase
splitter (two inverters against one inverter and an always-on pass gate)
makes both cross together.

3.2 Mirror capacitance
----------------------
det4's PMOS mirror, three times wider than det1's NMOS mirror for equal
current, added about 3 ns to det4's slow edge. Both mirrors now have the
same geometry and the PMOS runs at a higher overdrive.

3.3 Clamped current-mode comparator
-----------------------------------
A variant that clamped the sense node with a diode and mirrored its current
left every node current-limited at 1 uA to 3 uA, with 5 ns to 7 ns edges. It
was dropped for the open common-gate stage.

3.4 Trip in the on-state tail
-----------------------------
With trips of 0.6 V (det1) and 0.5 V (det4) the turn-on paths took 6 ns to
8 ns and the skew sigma over 30 samples was 2.05 ns. The trip sat in the
tail where V_DS settles to the on-state drop, so the sense device gained
only tens of millivolts of drive per nanosecond and a few millivolts of
offset moved the edge by nanoseconds. The trips are now 1.2 V and 2.15 V,
each 3.85 V below its own switch's off level, and the sigma is 0.40 ns.

3.5 det1 trip limited by body effect
------------------------------------
A 1.5 V trip for det1 needed the sense pair's gate below AGND at 2.7 V,
because the pair's wells sit at S1SRC and 1.2 V to 1.5 V of source-to-well
bias raises the threshold by about 0.38 V. A wide, short pair and a 1.2 V
trip keep the gate at 0.22 V or more.

3.6 Slow turn-off edge
----------------------
Once the sense device cut off, only the 3 uA to 4 uA sink discharged the
sense node, which fell at about 0.2 V/ns. A small MIM capacitor from the
switch drain to the sense node and regenerative feedback bring the edge to
2.4 ns.

3.7 Turn-off trip set by the gain stage
---------------------------------------
The gain stage's threshold sat inside the trip, so the sense node followed
the drain past it and the turn-off trip came out at the gain stage's
threshold. A weaker PMOS in det1 and stacked NMOS in det4 move it out.

3.8 Narrow mirror devices
-------------------------
0.5 um wide diodes gave about 30 % ratio error from the narrow-width
threshold shift. Every mirror device is now at least 2 um wide.

3.9 Trip difference trimmed in ls_det
-------------------------------------
det1 trips later than det4 against its own switch's current, by 0.62 ns to
0.84 ns at turn-off at 100 mA and by 0.01 ns (4.5 V) to 0.77 ns (2.7 V) at
turn-on, against the plan's budget of 0.3 ns per edge (CI run of bd5c73c,
det1, det4 and the delay line extracted). Once locked, the loop aligns E1
with E4, so the difference becomes the locked skew. E1 and E4 rise at
their switch's turn-on and fall at its turn-off, so det4's path is the one
to slow. An edge-selective trim sits at the end of ls_det: a driver pair
charges a 20 fF MIM capacitor through one high_po resistor at turn-off and
discharges it through another at turn-on, with the lengths as parameters,
0.5 um in det1's path and 35 um and 15 um in det4's. The trim is an RC, so
it is about 1.45 times its typical delay at ss_cold and 0.7 times at
ff_hot, and each length splits that spread about the difference.

In the CI run of 54e6175 (converter bench under HOLD, det1, det4 and the
delay line extracted) the differences are -0.26 ns to 0.24 ns at turn-on
and -0.21 ns to 0.25 ns at turn-off at 100 mA at every corner and input,
and -0.01 ns and -0.12 ns at ss_cold and 30 mA. Every run locked, with
skews of 0.35 ns to 0.42 ns at turn-on and 0.45 ns to 0.56 ns at turn-off
at the three corners' own inputs, against up to 1.08 ns and 1.40 ns
without the trim (CI run of bd5c73c). In discontinuous conduction at
30 mA the turn-off difference stays at 0.90 ns (tt, 3.7 V) and 1.79 ns
(ff_hot, 4.5 V), because it depends on the load (3.10), and the locked
turn-off skew there is 1.47 ns and 2.14 ns.

3.10 Turn-off trip difference at light load (not kept)
------------------------------------------------------
With the trim of 3.9, the turn-off trip difference still grew from 100 mA
to 30 mA, by 1.14 ns at tt (3.7 V) and 1.66 ns at ff_hot (4.5 V), but by
only 0.30 ns at 2.7 V at tt and at ss_cold (converter bench under HOLD,
det1 and the delay line extracted, det4 schematic, signoff sim outside
CI). The waveforms of these runs show two causes.

The larger one is where the bench meters S1's current. VMS1 sits in S1's
source, which also carries S1's gate charge. While the bench's driver lifts
S1's gate, about 1 ns before the drain-source voltage moves, the source
current dips by 0.125 A at 3.7 V and by 0.096 A at 2.7 V, in proportion to
the gate swing, while the drain and inductor currents stay. Below about
twice the dip the 50 % point of S1's turn-off step falls inside the dip,
1.0 ns (tt) and 1.4 ns (ff_hot) ahead of det1's trip, where S1's
drain-source voltage is still 0.05 V. No drain-source trip level of either
detector can follow it, and the dip is gate charge, not inductor current,
so it moves no charge into C_OP. S4's own dip is 0.026 A, because buf4
slews a smaller gate more slowly.

The smaller one is det1's own delay. X1 is slewed by the inductor current,
4.5 V/ns at 30 mA against 7.9 V/ns at 100 mA in mid-swing at tt, while
S4's swing is set by its gate drive and stays at 8.0 V/ns and 8.7 V/ns.
det1's gain stage switches 0.65 V past its trip, so det1's delay grows by
0.26 ns (tt), 0.35 ns (ff_hot) and 0.30 ns (ss_cold) at 30 mA, against
0.04 ns or less for det4.

A turn-off offset in det4 was tried on its schematic. Seventeen more trip
segments, shorted by an nfet from N1 while S4 is off, lift SA from 2.31 V
to 3.13 V while S4 conducts, and XLS4's lfall was shortened from 35 um to
29.5 um against the 0.12 ns that the higher trip should add. E4 did not
move later. Q follows X3 through XMB1 and XMB2 into the gain stage, which
switches near 2.3 V, so the gain stage and not SA sets det4's turn-off
trip. E4 came 0.25 ns earlier on det4's own bench and 0.14 ns to 0.17 ns
earlier in the converter, which is the shorter lfall alone. A trip that
did move would still shift det4 alike at both loads, because S4's swing
rate does not depend on the load.

The table below gives the turn-off difference under HOLD before and after
the change (converter bench, signoff sim outside CI, det1 and the delay
line extracted, det4 schematic).

=========  ======  ========  ========
corner     load    before    after
=========  ======  ========  ========
tt         100 mA  0.437 ns  0.576 ns
tt         30 mA   1.572 ns  1.716 ns
ff_hot     100 mA  0.786 ns  0.923 ns
ff_hot     30 mA   2.443 ns  2.587 ns
ss_cold    100 mA  0.326 ns  0.495 ns
ss_cold    30 mA   0.629 ns  0.804 ns
=========  ======  ========  ========

The turn-on difference moved by 0.02 ns at most. det4's own bench still met
its rows on the schematic (30 samples at tt). The change was not kept.

With VMS1 and VMS4 moved into the switches' drains in a copy of the bench,
the circuit without the change read 0.256 ns and 0.542 ns at tt, 0.603 ns
and 1.001 ns at ff_hot and 0.152 ns and 0.412 ns at ss_cold, at 100 mA and
30 mA (same runs' conditions, det4 schematic). The growth left, 0.26 ns to
0.40 ns, is det1's delay. Metering at the drains moves every converter
figure, so it waits for a whole CI run.

4 Converter bench
=================

4.1 Package ringing sets the time step
--------------------------------------
The 1 nH package inductances rang with the switches' capacitance at about
350 MHz with a Q near 200, which held the simulator's step small for most
of each cycle (1,735 time points per microsecond with a stand-in IP). A
5 ohm loss resistor across each package inductance brings it to 623.

4.2 Trapezoidal integration
---------------------------
With trapezoidal integration the measured leads moved by up to 0.5 ns from
cycle to cycle and from the Gear result. The bench uses Gear integration of
second order.

4.3 A dead loop counted as locked
---------------------------------
With a frozen loop, disturbances of 0.1 ns from cycle to cycle gave three
sign reversals of the lead's change, and the lock rule declared lock. A
reversal now counts only after the lead has closed half of its start value,
and a change below 0.05 ns is no decision.

5 Decision logic and integrators
================================

5.1 Keeper stronger than the write path
---------------------------------------
Every decision read VALID = 1 and the timeout never ran. The VALID latch
was written through two minimum pass gates in series against a 0.42/1
keeper, so its node reached only 0.57 V. Keepers are now long (L = 2) and
the pass gates that write kept nodes are 0.84 um to 1 um wide.

5.2 Decide phase stepped over
-----------------------------
With a 5 ns maximum step and the default trtol of 7, the simulator stepped
across a 4 ns to 6 ns decide phase and the ladder stood at 4 units at the
first decision. Every internal phase of the decision logic now lasts at
least 10 ns, so the converter bench runs with the default trtol.

5.3 Stale charge between share switches
---------------------------------------
The first one-unit step after a ladder change was 20 % short, and up and
down steps differed by 18 % at ff_hot. A disabled bank's precharge, and at
85 C its leakage, moved the node between its two series share switches,
which was dumped onto VCTL when the bank came back. Only enabled banks are
precharged now, and each bank has one share switch.

5.4 Share switches too long
---------------------------
At ss_cold the up step at 0.9 V was 14 % short, because a pass gate of
L = 0.3 um at 1.71 V of gate drive did not settle within 15 ns at mid-rail.
The share switches are now L = 0.15 um.

5.5 Reset switch injection
--------------------------
VCTL sat 5 mV to 6.5 mV below AGND after a reset, half a unit step, from
the channel charge of a W = 4, L = 0.5 reset switch. A W = 2, L = 0.3
switch leaves 1.4 mV to 2.1 mV.

5.6 Decision logic dominated the converter run
----------------------------------------------
The first decision logic held 453 transistors and took about 80 % of the
converter run's CPU time: a 2 us run took 10.7 s with it replaced by wires
and about 60 s with it, about 35 s of CPU per simulated microsecond in
all. The decision logic was rewritten with static hand-written latches and
no standard cells.

5.7 A spurious halving of the turn-off ladder
---------------------------------------------
In the first converter run at typical, V_OFF's steps halved after the
second cycle although every turn-off decision was "up", which slowed the
turn-off edge to about 35 mV per cycle. The first decision logic moved UP
about 0.3 ns after the precharge began. The rewrite writes UP, VALID and
the ladder in one phase before the precharge, and its converter run at
typical showed no such halving.

5.8 Latches flipped under large time steps
------------------------------------------
With the default trtol and a 5 ns maximum step, the arrival, UP, VALID and
ladder latches of the rewrite flipped by themselves at internal edges,
because steps of 1 ns to 2 ns spanned whole internal transitions. Each
latch node now carries 20 fF of MIM capacitance, no node is shared by two
latches, and internal edges are sharpened by extra inverter stages.

5.9 Pre-edge latch not writable at ss_cold
------------------------------------------
The latch that records an input's state as its window opens sat at 0.6 V
at ss_cold, because its feedback inverter was too strong for two pass gates
in series. The data is now buffered by an inverter, the feedback inverter
is L = 4 um and the pass gate 0.84 um wide.

5.10 Shared write tree
----------------------
Sharing one write tree between latches held UP_ON low through a ladder bit
in ladder state 1. Every latch node now has its own strobe transistor at
the top of its stack.

5.11 Timeout timer parked at its threshold
------------------------------------------
The timer's restore path was gated by the half-set timeout latch, which
formed a negative feedback loop that parked the timer at its threshold.
The timer is now restored only in the opposite half of REF. At ff_hot no
timeout fired by cycle 11, from leakage and shrinking charge packets; the
packets are now 2 uA, and the threshold about 1.05 V.

5.12 Decision threshold set by a write time
-------------------------------------------
The first cut's decision latch was written only while S4's arrival was
set and S1's was not yet, through a two-device stack against its keeper
and 20 fF, so it decided "S4 first" only for leads above 3.6 ns. The loop
locked with S4 early by that much less the trip errors (3.2 ns and 3.0 ns
at typical). pd now decides with a cross-coupled NOR mutual-exclusion
element and its filter, two identical sides each set by its own arrival,
and the pd bench sweeps the lead through zero in 0.1 ns steps: the decision
flips between -0.1 ns and 0 at both edges at tt, ss_cold and ff_hot
(schematic, block bench), so the offset is within the 0.05 ns that the grid
resolves.

5.13 A latch written through a pass gate flipped
------------------------------------------------
In the rewrite, a window latch flipped during one simulator step with no
input change. It was written through a pass gate from a node that another
pass gate drove, and clocked from a pass-gate multiplexer. Every latch is
now clocked from inverter outputs and written only through clocked
inverters, and no latch node carries added capacitance.

5.14 Arbiter flipped at a 5 ns maximum step
-------------------------------------------
At ff_hot with a 5 ns maximum step, the mutual-exclusion element changed
its grant on a 0.16 ns step that followed a 1.8 ns step, with both requests
steady. The cause is not traced. The element has no weak node in that
state, so the jump is the simulator's Newton solution moving to the other
stable state after a large predictor step. The pd bench runs at a 0.5 ns
maximum step and the converter bench at 1 ns, where no such flip was seen.
The case stays open.

5.15 Share phase against the precharge at ss_cold
-------------------------------------------------
At ss_cold the share started 0.3 ns after the precharge ended, because the
high-trip inverter that ended the write (0.86 V) and the low-trip inverter
that started the share (0.84 V) converged. A plain inverter now ends the
write and a low-trip inverter (0.60 V to 0.62 V) starts the share from the
same ramp, and a second ramp ends it. A long-channel write-end inverter,
tried first, tripped at 0.66 V to 0.76 V and shrank the gap to 0.8 ns, so
the write-end inverter is minimum length. The gap is now 10 ns to 12 ns.

5.16 Timeout count drifted with the corner
------------------------------------------
The timeout came after 7, 8 and 11 invalid cycles at the three corners,
because the reset inverter's trip did not follow the write-end inverter's.
With matched trips the count is a ratio of capacitors: 8 at every corner.
A slow restore at ss_cold (12 ns) then released RST 2.5 ns before the
precharge ended and made the first step after a timeout 44 mV instead of
94 mV, so the restore pair is minimum length. At ff_hot leakage through the
restore PMOS prevented any timeout, and HOLD's pull-down fought the same
device while VALID was high. The timer is now restored only during valid
writes, through two series devices.

5.17 Window opening raced an early input
----------------------------------------
An input that had already moved when its reference switched could be taken
as an arrival, because the window opened as the arrival latch closed. A
deliberately slow reference inverter (L = 1 um) opens the windows 0.6 ns
to 1.2 ns later.

5.18 The rewrite is not lean
----------------------------
The static rewrite holds 312 transistors against the first cut's 290, and
on the pd block bench at a 0.5 ns maximum step it costs 14.4 s of CPU per
simulated microsecond against 15.5 s. Each conditionally written static bit
costs 10 to 18 transistors, and every device is a BSIM4 instance with three
body nodes, so the device count sets the cost of every Newton iteration of
the converter run. In the converter deck under HOLD at typical, 2 us took
112 s of CPU with pd and 26.7 s with its outputs fixed. The aim of half
the first cut's count is not met; see 7.11.

5.19 Smaller turn-off unit against the release step (not kept)
--------------------------------------------------------------
The turn-off integrator's unit side was set to 0.78 of the turn-on one
(about 64 % of the unit capacitance), so that the turn-off single-transfer
step would fall within 0.3 ns at its lock point. On block runs at each
corner, the model gave 0.293 ns, 0.256 ns and 0.291 ns at tt, ss_cold and
ff_hot, against 0.407 ns, 0.360 ns and 0.401 ns, and locked at cycles 15,
16 and 15 instead of 10, 11 and 10. The bus, about 4.2 fF, does not scale
with the units, so the 8-transfer step shrank by about a third while the
single-transfer step shrank by about a quarter. In the pd bench the
turn-off 8-transfer step after release fell from 76.0 mV to 51.3 mV at tt
and from 71.2 mV to 49.1 mV at ss_cold, below the 50 mV that keeps the
delay line's active range within one step of the reset level, and
pd_function failed at ss_cold. The transistor converter at ss_cold
(outside CI) locked at cycle 17 instead of 13 (CI run of 4e82243), with the first turn-off
reversal at cycle 13 and the turn-off lead alternating by 0.28 ns after
lock instead of 0.36 ns. A side that keeps 50 mV at ss_cold (about 0.82)
leaves the typical step above 0.3 ns, so the unit alone cannot meet both.
The converter was not run at tt or ff_hot. The integrators stay alike.

5.20 Larger turn-off hold capacitor (tried, not yet taken in)
-------------------------------------------------------------
The turn-off integrator keeps the unit and the bus of the turn-on one and
gets a hold capacitor 1.39 times larger (an instance parameter HOLD_SCALE
on XINTOFF), with its reset source and diode 1.39 times wider, so that its
1-, 2-, 4- and 8-transfer steps shrink by about the same factor and the
reset level stays. With equal integrators the turn-off step of 0.407 ns at
tt had to fall to 0.3 ns while the release step of 71.2 mV at ss_cold
stayed above 50 mV, which allows a ratio of 1.36 to 1.42. The model bench
measured both integrators on its own block runs. On block runs outside CI,
with det4's level-shifter trim in place, the model gave a turn-off
single-transfer step of 0.292 ns, 0.251 ns and 0.275 ns at tt, ss_cold and
ff_hot, against 0.407 ns, 0.349 ns and 0.380 ns with equal integrators on
the same converter runs, and the first turn-off reversal moved from cycle
8 to cycle 11. The pd bench passed at all three corners with release
steps of 56.4 mV, 52.5 mV and 59.5 mV, its wanted window for the
turn-off unit steps divided by the same 1.39, and its supply current rose
by about 1.2 uA. Transistor converter runs outside CI (signoff sim, det1,
det4 and vcdl extracted) locked at cycle 16 at ss_cold (2.7 V, 100 mA, 11
with equal integrators) and at cycle 12 at tt (3.7 V, 100 mA), with the
first turn-off reversal at cycles 12 and 10, skews of 0.41 ns and 0.51 ns
at ss_cold and 0.40 ns and 0.40 ns at tt, and the turn-off lead
alternating by 0.26 ns and 0.28 ns after lock (0.35 ns at ss_cold before).
On the tt run the model locked at cycle 13 against 12. The margins are
small: 2.5 mV of release step at ss_cold, 12 ps of step at tt, and a first
reversal at the plan's 12 cycles at ss_cold. The converter was not run at
ff_hot or at 30 mA with it, and no whole CI run was made with it, so it is
not in the product yet. Its diff is kept outside the project.

6 Delay line range after reset
==============================

The delay does not change for a control voltage from 0 V to about 0.45 V,
because the steering pair's control device is off there. In the first
converter run at typical, the first 7 cycles after release moved V_ON from
0 V to 0.65 V with no change of lead. A low-threshold control device moved
the hand-over about 0.15 V lower, which was not enough. Lowering the pair's
reference instead raised the minimum delay from 6.3 ns to 18 ns and was
dropped.

The integrator now resets to a level of its own instead of AGND. An lvt
diode of the control device's type and length, fed by a 1 uA VBP unit,
holds the reset level at 0.398 V (tt), 0.438 V (ss_cold) and 0.334 V
(ff_hot). The delay of one line has grown by 0.1 ns at about 0.455 V,
0.48 V and 0.385 V, so the reset level sits 40 mV to 60 mV below that point
and one 8-transfer step of about 70 mV reaches it (schematic, block runs of
one delay line and one integrator at each corner). A fixed level could not
serve: the three corners leave no common window.

7 Converter bench accuracy
==========================

With a 5 ns maximum time step, S4's current edges under HOLD moved by
0.6 ns at turn-on and 1 ns at turn-off from one cycle to the next, and
the mean delay of the S4 path moved by up to 0.7 ns between maximum steps
of 0.5 ns, 1 ns, 2 ns and 5 ns, while S1's edges stayed within 0.03 ns.
The starved ramps of the delay lines were integrated too coarsely. At the
default reltol a 0.5 ns limit repeated S4's edges within 0.06 ns, for
about 20 % more time than a 5 ns limit. With reltol = 1e-4 the bench runs
at a 1 ns limit (7.3).

7.2 Power stage short at 2.7 V
------------------------------
At ss_cold (2.7 V, 0 C, slow devices) the trim runs showed the valley
current falling by 15.8 mA per cycle, and the duty trim asked for more than
0.95, because S1 was sized for 0.5 ohm at 3.7 V and 27 C. Every switch is
now sized for its target at 2.7 V at all three corners. In this kit 85 C
gives the highest on-resistance, not 0 C: a 1 mm S1 reads 9.5 ohm at ss and
0 C and 10.2 ohm at ff and 85 C. S1 is 21 copies of 1 mm (0.48 ohm at
ff_hot), S2 6 (0.95 ohm), S3 12 (0.47 ohm) and S4 7 (0.30 ohm), and the
operating point takes an on-resistance per corner and a temperature-
dependent diode drop. Valley and peak at release are now within 2.4 % of
their settled values at every corner and condition (schematic, converter
runs under HOLD).

7.3 Disturbance after release
-----------------------------
Under HOLD, S4's current edges repeated within 0.06 ns from cycle to cycle,
but after release the turn-off lead moved by up to 0.5 ns from one cycle to
the next. The movement was the simulator's. The first 12 us of the typical
deck read 7.38 ns to 8.31 ns of turn-off lead in cycles 1 to 7 with the
default reltol of 1e-3, while V_OFF was still where the delay does not
move, and 7.79 ns to 7.82 ns with reltol = 1e-4. Every transient that times
edges now runs at reltol = 1e-4. Over 3 us of the converter deck under HOLD
at typical, a 1 ns maximum step kept both leads within 0.02 ns of a 0.25 ns
maximum step, so the converter bench runs at 1 ns.

7.4 Operating point in discontinuous conduction
-----------------------------------------------
At 30 mA and 3.7 V the bench refused to report, because the peak current
at release was 0.181 A against the 0.200 A of the lossless discontinuous-
conduction formula. The settled peak is now taken from the trim run. At
ss_cold and 30 mA the peak at release reads 3.6 % to 3.8 % above the trim
run's, because the main run carries the duty correction and the trim run
does not.

7.5 Start skew moves between trim and main run
----------------------------------------------
At ff_hot the trim runs ended within 0.05 ns of the targets, but the main
run started from 7.83 ns and 8.21 ns at turn-off, because the trim's last
correction was never verified. S1 moves one for one with its driver delay,
so one trim run of 3 cycles now sets the delays and the main run's 3 cycles
under HOLD verify them against a window of 4.0 ns to 4.3 ns and 8.0 ns to
8.3 ns. Every run so far started from 4.11 ns to 4.18 ns and 8.12 ns to
8.16 ns.

7.6 Detection offset in the converter
-------------------------------------
In the first typical converter run the loop settled with S4 early by about
3.2 ns at turn-on and 3.0 ns at turn-off. The cause was the decision
threshold of 5.12. With the arbiter, the loop settles with S4 late by about
the difference of the two detectors' trip errors: at ss_cold (2.7 V) the
residual skews were 0.95 ns and 0.96 ns, at ff_hot (4.5 V) 0.33 ns and
1.14 ns (schematic, converter runs through signoff sim with the new
decision logic).

7.7 Bench sources
-----------------
Braces inside the quoted expressions of B sources evaluated wrongly, so S1
never turned off and the valley current ran away; the expressions now use
plain parameter names. REF's rise was under 1 ps wide, because it was taken
from the 1 ns return of the bench's ramp, which pulled the minimum step to
0.13 ps; REF and S1's command now rise from their own 0.2 ns pulses.

7.8 Saved vectors lost in pipe mode
-----------------------------------
The bench extends its run in steps through ngspice's pipe mode. ``delete
all``, used to drop the stop point, also dropped the ``.save`` list, and the
first trim run wrote 1826 vectors, 161 MB for 3 us. Only the last stop
point is deleted now, by its number.

7.9 Stall in discontinuous conduction
-------------------------------------
At ff_hot, 4.5 V and 30 mA the run stopped with "timestep too small". S3
stayed on after the inductor current reached zero, so 15 mA flowed back from
V_P through S3 and S1's body diode, and the step collapsed when S3 opened
against it. The bench's S3 now turns off below 5 mA of inductor current, as
a synchronous rectifier does.

7.10 Valley and peak read too early
-----------------------------------
Valley and peak currents read at the REF edges were 2 % to 3 % low, because
the current keeps moving until S1 switches 12 ns to 30 ns later. The bench
takes the least and largest value within -20 ns to +60 ns of each edge.

7.11 Run time
-------------
One converter run takes 24 min to 50 min on one thread (trim, 3 cycles
under HOLD, lock and 10 held cycles; 42 s to 97 s of CPU per simulated
microsecond with other runs on the machine), against the aim of 10 min at
the 40-cycle cap. The decision logic takes about 76 % of it (5.18). Gear
of third order, trapezoidal integration, ngspice's device bypass and KLU
were tried on 3 us of the typical deck under HOLD: none cut the Newton
iterations by more than 15 %, bypass nearly doubled the time points, and
KLU stopped with "timestep too small". The
1 ns maximum step of 7.3 saves about 15 %. The aim is not met: in the CI
run of this revision, with det1, det4 and the delay lines extracted and
eight runs sharing 8 cores, one run took 35 min to 52 min of ngspice CPU
(36 min at tt and 100 mA, 82 s per simulated microsecond), and the whole
CI 61.6 min.

The first CI run with the self-test inside the converter run and the model
bench took 126 min. One converter run took 30 min to 38 min at 100 mA and
37 min to 58 min at 30 mA, the model bench's own converter run 45 min after
8 min of block runs, and each of the 30 mismatch samples about 4 min. Signoff
starts the runs in the order of the specification's rows, so the model
bench began only once the mismatch samples had freed their cores, and the
planted faults' six pd runs came after that. Loading the devices'
equations takes about 70 % of the CPU time (ngspice ``rusage``), so the
cost follows the number of transistors times the Newton iterations, and pd
holds 312 of the converter deck's 608 transistors. Four measures, each checked outside CI against the previous
setting, cut the rest:

- ``set xtrtol=7`` (9.2), 22 % fewer CPU seconds.
- A ring damper in the bench's power stage at 30 mA (7.12), 22 % fewer.
- The mismatch bench's maximum step of 0.5 ns in place of the 0.1 ns that
  its time step of 0.1 ns implied. One sample took 64 s in place of 173 s,
  and every skew moved by less than 0.013 ns (sample 1 at tt).
- The model bench starts its converter run beside its block runs.

In the CI run of bd5c73c with these measures one converter run took
34 min to 41 min (35 min at tt and 100 mA, 38 min at tt and 30 mA), the
model bench 42 min from its start 42 min into the run, the planted
faults 21 min, and the whole CI 108 min. The converter runs took 14 %
(100 mA) to 35 % (30 mA) fewer time points than in the run before, but
each point cost more CPU on the same machine, so the bench times at
100 mA did not fall. A leaner decision logic is the measure left, but not
one that meets the aim: with pd replaced by fixed outputs and HOLD by a
source, 2.1 us of the typical deck under HOLD ran at 18 s of CPU per
simulated microsecond beside three other runs (outside CI), which gives
about 8 min for a typical run and 17 min for a capped one. The CI run
of 54e6175 shared the machine throughout with other simulations at the
lowest CPU priority, and its converter runs took
64 min to 69 min, with 82 s to 90 s of ngspice CPU per simulated
microsecond in the main run, the model bench's converter run 40 min,
the planted faults 17 min and the whole CI 135 min.

7.12 Ringing in discontinuous conduction
----------------------------------------
At 30 mA the inductor runs dry in each cycle, S3 opens, and the inductor
rings with the switches' capacitance at about 15 MHz for the rest of the
cycle. The detectors follow the ring, so the simulator's step stayed near
0.15 ns over the last 180 ns of every cycle: 3790 accepted points per
microsecond at 30 mA against 2860 at 100 mA (CI run, tt, main runs). The
bench now closes 470 ohm across the inductor once S3 has opened in
discontinuous conduction, until the cycle ends, as the anti-ringing switch
of a converter in discontinuous conduction does. The first 3.1 us of the
typical deck at 30 mA under HOLD took 10520 time points and 187 s in place
of 13773 and 241 s, the turn-off leads moved by less than 0.004 ns and
det1's turn-off trip error by 0.01 ns (det1, det4 and the delay line
extracted, outside CI). At 100 mA the inductor current never falls to
5 mA, so the damper stays open.

8 Crossed corners
=================

8.1 Delay range at slow, hot and low passives
---------------------------------------------
At slow transistors, 85 C, 1.71 V and low resistor and capacitor corners,
the vcdl bench gave 11.49 ns of range against the 12 ns row (schematic,
crossed-corner run outside CI). The steering pair moves only 2.4 uA, and
the 1 uA floor, which the steering never removes, held the current at the
top of the control range to 1.27 uA against 3.4 uA at its bottom, while
the low MIM corner gave the shortest delays of the slow corners. The
floor device is now L = 3 um (about 0.6 uA), which gives 16.0 ns there and
22.2 ns to 49.1 ns at the other crossings and locked corners, for 0.3 ns
to 1.0 ns more minimum delay.


8.2 Timeout one cycle late at fast, hot and low supply
------------------------------------------------------
At fast transistors, 85 C and 1.71 V the timeout came after 9 invalid
writes instead of 8, so the turn-off side was still running when valid
decisions came back, and the pd bench counted 5 failures; at slow
transistors, 85 C and 1.71 V it came after 8, but RST rose slowly (pd
bench, schematic, crossed-corner runs outside CI). The timer's level after
the eighth packet sat within 15 mV of the RST inverter's trip: 0.692 V
against 0.679 V at the first, 0.696 V against 0.698 V at the second
(timer read at the end of each cycle, trip from a DC sweep of the
inverter). The trip and the packets do not scale together with the supply,
so the count is not a pure ratio of capacitors (5.16). The timer capacitor
is now 7.8 um square instead of 8 um, which puts the trip between the
seventh and the eighth packet: 8 invalid writes at every locked and crossed
corner. At the six corners where the trip was swept (tt and five
crossings), the timer sits 40 mV to 93 mV above the trip after seven
packets, and the eighth takes it 37 mV to 102 mV past.

8.3 Reset level settled slowly at 85 C
--------------------------------------
At slow transistors and 85 C the control voltage sat 6.4 mV above the reset
level 145 ns after HOLD, and 8.8 mV after a timeout, against the pd bench's
3 mV; the first step after a timeout then read 42 mV to 45 mV against its
50 mV (crossed-corner runs). The reset level is an lvt diode at 1 uA, whose
small-signal time constant with the 2 pF hold capacitor is about 90 ns at
85 C, and the hold capacitor's charge, dumped onto the diode node, lifted
the level itself by up to 50 mV. At 2 uA the residual was still 4.7 mV. The
diode now runs at 4 uA with four times the width, which keeps the level and
leaves 0.1 mV to 2.8 mV after 145 ns at every locked and crossed corner.
It costs 6 uA more supply current in all (two integrators).

8.4 det4's window short of S4's turn-off edge
---------------------------------------------
det4's window was 20 ns after CMD4 at typical, but 15.1 ns to 17.9 ns at
the crossings with low capacitors, while the mismatch bench puts det4's
turn-off edge into pd 18 ns to 19 ns after CMD4: at fast transistors, 0 C,
1.89 V and low passives pd never took it (crossed-corner run of the
mismatch bench). The window capacitor is now 3.6 um square, for 24.6 ns
(turn-on) and 25.8 ns (turn-off) at typical, and the pd bench's late E4
cases move from 30 ns to 37 ns after CMD4, outside the longest window.

8.5 Windows follow the capacitor corner (listed)
------------------------------------------------
Each window is a MIM capacitor charged by a unit current to an inverter's
threshold, so it follows the capacitor corner (about 15 % each way) and the
supply. Over the crossings det1's window spans 30.0 ns (fast, 85 C, 1.71 V,
low passives) to 49.3 ns (fast, 85 C, 1.89 V, high passives) and det4's
19.0 ns to 32.3 ns, against the pd bench's 32 ns to 46 ns and 20 ns to
32 ns. The shortest det1 window still holds det1's edges of the converter,
which came 18.4 ns (turn-on) and 24.9 ns (turn-off) after REF in the
typical converter run at 3.7 V (cycles 3 to 9, schematic with extracted
det1, det4 and vcdl),
but not the 30 ns of S1 driver delay that the plan allows. A window that
must hold 30 ns plus detection and end before the slow ramps at 50 ns
cannot be met with a ratio of 1.6 over the corners. The case stands in
``signoff/pending`` as ``pd_windows_crossed``.

8.6 Replica switches at 2.7 V
-----------------------------
At 2.7 V the mismatch bench's replica of S1 swings its drain at
0.43 V/ns at turn-on against 1.1 V/ns at 4.5 V, because its gate swings
from VIN through the replica's gate resistance, so the bench's nominal
turn-on skew reads -7.2 ns to -9.0 ns at the four crossings at 2.7 V,
against -0.34 ns to 0.01 ns at the three at 4.5 V. The
converter bench, whose S1 is driven as in the application, gives det1's
trip 2.58 ns after S1's 50 % current point at typical and 2.7 V, 0.64 ns
after det4's. The replica is set for 3.7 V; the bench's figures at 2.7 V
are not those of the converter.

8.7 Crossed-corner runs
-----------------------
Each block's shortest bench ran once on the schematic, outside CI, at the
crossings of the specification's ranges: slow and 85 C at 1.71 V with high
and with low passives, fast and 0 C at 1.89 V with low passives, fast and
85 C at 1.71 V with low passives and at 1.89 V with high passives, slow and
0 C at 1.89 V with high passives and at 1.71 V with low passives, with VIN
at 2.7 V for the low-supply crossings and 4.5 V for the others. The vcdl
bench gave 16.0 ns to 49.1 ns of range (8.1). The pd bench, with the fixes
of 8.2 to 8.4, gave a decision offset within 0.05 ns at both edges, the
timeout after 8 invalid writes, and the control voltages within 2.8 mV of
the reset level at every crossing; its only failures are the window bounds
of 8.5 (1 or 2 at five of the seven crossings). The mismatch bench, one
nominal run at each crossing, found 8.4 and 8.6; with 8.4 mended the
detectors tripped and pd took both edges at all seven crossings, with a
nominal turn-off skew of 0.25 ns to 2.04 ns. The converter was not run at
the crossings.

8.8 Windows on gate-oxide ramps (tried, not yet taken in)
---------------------------------------------------------
The capacitor corner sets most of the spread of 8.5. In a deck that holds
pd's windows alone (schematic, outside CI), det1's turn-on window moved
from 38.9 ns at typical to 33.1 ns and 45.3 ns at the low and high
capacitor corners, to 36.9 ns and 40.8 ns at 1.71 V and 1.89 V, and to
37.2 ns at 85 C, while fast transistors moved it by less than 1.5 %. The
4.6 um MIM square varies by about 17 % each way, because its perimeter
term varies more than its area term. The inverter's trip moves with
temperature, which shortens the falling ramp of one edge and lengthens
the rising ramp of the other.

In the attempt each reference edge starts its own ramp, precharged to
VDD18 and discharged by a 1 uA unit to an inverter's trip, and the ramp
capacitors are nfet gates (2.42 um square for win1, 1.95 um for win4),
which stay in inversion down to the trip and follow the oxide corner of
about 4 %. A window is the NOR of its two trips. One unit shared by both
ramps put 2 ns between the edges, so each ramp has its own. pd grows from
312 to 320 transistors and from six to four MIM capacitors. The pd bench
(signoff sim, schematic, outside CI) gave no failures and offsets of
-0.05 ns at both edges at tt and at the 16 crossings of ff and ss, 0 C and
85 C, 1.71 V and 1.89 V, and low and high passives. win1 spans 35.2 ns
(ss, 85 C, 1.71 V) to 42.7 ns (ff, 0 C, 1.89 V) and win4 23.1 ns to
28.2 ns, against 30.0 ns to 49.4 ns and 19.0 ns to 32.3 ns before. The
passives now move a window by less than 0.15 ns. The supply lengthens the
windows by 10 % to 13 % from 1.71 V to 1.89 V, and temperature shortens
them by 5 % to 8 % from 0 C to 85 C. A switched-capacitor reference and a
slow loop on REF's period were not tried: either makes the window a
fraction of the period, which is 300 ns in the pd bench and 1 us in the
converter. The converter, mismatch and model benches were not run with
the attempt and no whole CI run was made with it, so it is not in the
product yet.

With this attempt, the larger turn-off hold capacitor of 5.20 and det4's
trim together (converter bench, signoff sim outside CI, det1, det4 and
vcdl extracted, run beside the CI run of 54e6175 at low CPU priority),
every condition run locked: tt at 100 mA at cycle 16 with skews of
0.39 ns and 0.40 ns and 0.30 nC into C_OP, tt at 30 mA at cycle 13 with a
turn-off skew of 1.18 ns, ff_hot at 100 mA at cycle 15 with 0.32 ns and
0.47 ns, ff_hot at 30 mA at cycle 14 with 2.24 ns, and ss_cold at 30 mA
at cycle 14 with 0.23 ns and 0.40 ns. The pd bench passed at tt and the
mismatch bench gave a skew sigma of 0.369 ns and 0.193 ns (30 samples at
tt). At 2.7 V and 100 mA, run after the CI run, tt locked at cycle 14
(0.49 ns and 0.39 ns, 0.50 nC), ss_cold at 14 (0.39 ns and 0.40 ns,
0.56 nC) and ff_hot at 15 (0.50 ns and 0.51 ns, 0.40 nC). The pd bench
passed at ss_cold and ff_hot, with a turn-off release step of 50.9 mV at
ss_cold against its 50 mV floor (52.5 mV with the hold capacitor alone).
The model bench at tt failed model_lock: its own converter run locked at
cycle 16 and the model at 13 (18.8 % against 15 %), with an rms lead
difference of 0.54 ns at turn-off (0.20 ns in the CI run of 54e6175), and
the model's start from V_OFF at VDD18 took 41 cycles. With the hold
capacitor alone the tt run had locked at cycle 12, so the windows change
moves the transistors' lock at tt by about four cycles in a way that the
model does not follow. That is to be found on pd's own bench before the
three can be taken in together.

9 Build
=======

9.1 Layouts missing in CI
-------------------------
The CI run of the revision that first drew det1, det4 and the delay line
failed after 28 s: its ``.ci/run`` never built the GDS, so DRC, LVS and
extraction found no ``build/gds/det1.gds``, and the planted layout fault's
rebuild stopped with "No module named 'gdstk'". ``.ci/run`` now calls
``make layout``, whose rule installs gdstk into ``build/venv`` and draws the
three cells before any configuration runs.

9.2 Self-test co-simulation and ngspice's truncation tolerance
--------------------------------------------------------------
With the self-test inside the converter run through d_cosim, the same 2 us
of the typical deck under HOLD took 9516 accepted time points and 235 s,
against 5585 and 131 s without it (ngspice ``rusage``, schematic, outside
CI). A single adc_bridge on a grounded node does the same, and an
``.options trtol`` line no longer changes the step count: ngspice sets the
truncation tolerance TRTOL to 1 in place of 7 whenever the deck holds an
event-driven instance. RELTOL = 7e-4 gave back 5608 points, but RELTOL also
sets Newton's convergence, which stays at 1e-4 for edge timing (note 7.3).
The truncation test compares each charge's error with TRTOL times RELTOL
times the larger of the charge and CHGTOL, so the converter deck set
CHGTOL to 7e-14 in place of 1e-14, which kept every truncation test at
least as tight as with TRTOL = 7 and the default CHGTOL. Sources without
breakpoints (behavioural sources for the saw and the REF and S1 windows)
were tried first: the trim run without the self-test took more than four
times its CPU before it was stopped, and with the self-test it stopped with
"timestep too small" at a saw reset. The bench's limit for one ngspice run
was also raised from 3000 s to 9000 s.

ngspice's control variable ``xtrtol`` sets the value that it forces in
place of 1, and the converter deck now sets it to 7 with the default CHGTOL.
On 2.1 us of the typical deck under HOLD (det1, det4 and the delay line
extracted, outside CI), the second cycle's turn-on lead read 4.157 ns with
TRTOL = 1 and CHGTOL = 7e-14 (9049 time points, 157 s), 4.156 ns with
``xtrtol=7`` (7508, 122 s) and 4.098 ns at a 0.25 ns maximum step (12921,
182 s). ``xtrtol=7`` with CHGTOL = 7e-14 took 95 s, but moved that lead by
0.2 ns, and was not taken. Between the first two settings the turn-off
lead and the four trip errors agreed within 0.01 ns, and both leads sat
within 0.06 ns of the 0.25 ns step's.

9.3 Self-test counted two cycles per REF edge
---------------------------------------------
The first typical converter run with the self-test inside locked at cycle
12, while COUNT read 24 and PASS 1 (schematic, outside CI). Each REF rise
had advanced the count twice: the bench's adc_bridge gave an unknown level
while REF lay between its two thresholds (0.45 and 0.55 of VDD18), and
Verilog takes both 0 to x and x to 1 as rising edges. The bridges now have
one threshold at half of VDD18. The self-test's own bench drives clean
edges, so it could not see this.

9.4 A deck error hung the converter bench
-----------------------------------------
Two converter runs started with a deck that named parameters their
parameter file did not set sat idle for 10 minutes instead of failing
(outside CI). ngspice, driven through its pipe, printed the undefined
parameter and then asked whether to run anyway, took the bench's next
command as the answer, and waited for another. The bench now checks every
line as it arrives and stops at the first failure word, so such a run
fails within seconds.

9.5 A small arbiter slip passes the pd bench (not mended)
---------------------------------------------------------
Side 4's pull-up of the arbiter's NOR left at minimum width instead of three
times it moved the decision offset from -0.05 ns to +0.05 ns in the pd bench
at tt (patched copy, outside CI), so rows ``pd_offset_on`` and
``pd_offset_off`` still pass. The bench sweeps the lead in 0.1 ns steps, so
it reports the offset only to half a step and cannot see a slip that moves
it by less than one. The model bench's arbiter deck sweeps in 0.03 ns steps
and reads -0.015 ns at both edges. A finer sweep of the pd bench, or a row
on the model bench's offset, would catch such a slip; neither is built.
