* ============================================================================
* det4.spice : common-gate drain-source detector at S4
* ============================================================================

* Mirror image of det1 in S4's isolated p-well, referred to PGND.

.subckt det4 VP PGND S4SRC X3 IB4 D4 D4B

* bias mirror
XP0  IB4 IB4 VP VP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode at the bias current, wide enough that narrow-width shift stays out
XPA  G IB4 VP VP sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.4 uA into the reference branch
XPB  Q IB4 VP VP sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
* same current against the sense device as in the reference branch

* trip offset
XR4  SA S4SRC PGND sky130_fd_pr__res_high_po W=0.35 L=1006
* 0.9 Mohm at 2.4 uA puts the trip at 2.15 V, 0.95 V above det1, so both
* trips sit 3.85 V below the off level of their own switch
XC4  SA S4SRC sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* holds SA on S4SRC through ground bounce faster than the resistor's RC
XCG  G S4SRC sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* holds the gate line against the X3 edge coupled through XMB

* common-gate pair
XMA  G G SA PGND sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2
+     ad=2.32 as=4.64 pd=8.58 ps=17.16
* same size as det1's pair, gmid_nfet_g5v0d10v5.csv
XMB  Q G X3 PGND sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2
+     ad=2.32 as=4.64 pd=8.58 ps=17.16
* copy of XMA at the switch drain, equal size and current
XCC  X3 Q sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* X3 keeps rising after the trip and drags Q along. XPF holds Q high
* against it at turn-on.

* gain stage
XN4  R Q K PGND sky130_fd_pr__nfet_g5v0d10v5 W=0.9 L=0.6
+     ad=0.261 as=0.261 pd=2.38 ps=2.38
XNK  K K PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=0.9 L=0.6
+     ad=0.261 as=0.261 pd=2.38 ps=2.38
* two stacked nfets put the threshold near 2.3 V, just past the trip. The
* margins of det1 and det4 differ, so that their path delays match.
XP4  R Q NS VP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS  NS IB4 VP VP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1
+     ad=11.6 as=11.6 pd=80.58 ps=80.58
* 12 uA, flows only while Q is between the rails
XPF  Q R NF VP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
* regenerative pull-up on Q once R falls, no static current
XPG  NF IB4 VP VP sky130_fd_pr__pfet_g5v0d10v5 W=56 L=1
+     ad=16.24 as=16.24 pd=112.58 ps=112.58
* 17 uA limit, sized with det1's XNG for equal path delays

* output inverter and phase splitter
XP1  N1 R VP VP sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
+     ad=0.435 as=0.435 pd=3.58 ps=3.58
* strong pfet raises the threshold, so R needs less swing at turn-off
XN1  N1 R PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
XP5  N2 N1 VP VP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5  N2 N1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
XP6  D4B N2 VP VP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6  D4B N2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum-length pairs, pfet twice the nfet
XP7  N4 N1 VP VP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7  N4 N1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
XP8  D4 PGND N4 VP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8  D4 VP N4 PGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
* pass gate stands in for one inverter delay, so both outputs cross together

.ends det4
