=========================
homing-edge design failures
=========================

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
