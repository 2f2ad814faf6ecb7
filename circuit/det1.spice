* ============================================================================
* det1.spice : common-gate drain-source detector at S1
* ============================================================================

* All devices are 5 V parts, because X1 swings 5 V and VIN reaches 4.5 V.
* Wells at X1 sit at S1SRC, so no junction to the substrate sits at X1.

.subckt det1 VIN AGND S1SRC X1 IB1 D1 D1B

* bias mirror
XN0  IB1 IB1 AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode at the bias current, wide enough that narrow-width shift stays out
XNA  G IB1 AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3.7 uA into the reference branch, weak inversion so G may sit at 0.2 V
XNB  Q IB1 AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
* same current against the sense device as in the reference branch

* trip offset
XR1  S1SRC SA S1SRC sky130_fd_pr__res_high_po W=0.35 L=330
* 330 kohm at 3.7 uA puts the trip at 1.2 V of drain-source voltage
XC1  S1SRC SA sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* holds SA on S1SRC through supply steps faster than the resistor's RC
XCG  S1SRC G sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* holds the gate line against the X1 edge coupled through XMB

* common-gate pair
XMA  G G SA S1SRC sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=2
+     ad=2.32 as=4.64 pd=8.58 ps=17.16
* wide and short for a low source-gate voltage under 1.2 V of body bias
* (gmid_pfet_g5v0d10v5.csv), so G stays 0.2 V above AGND at 2.7 V, ss, 0 C
XMB  Q G X1 S1SRC sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=2
+     ad=2.32 as=4.64 pd=8.58 ps=17.16
* copy of XMA at the switch drain, equal size and current
XCC  X1 Q sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* X1 keeps falling after the trip and drags Q along, so the turn-off edge
* does not wait for XNB alone. XNF holds Q low against it at turn-on.

* gain stage
XP4  R Q VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
* threshold 1.9 V below VIN against the XNS current, 0.65 V past the trip
XN4  R Q NS AGND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS  NS IB1 AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=56 L=1
+     ad=16.24 as=16.24 pd=112.58 ps=112.58
* 28 uA, flows only while Q is between the rails
XNF  Q R NF AGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
* regenerative pull-down on Q once R rises, no static current
XNG  NF IB1 AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1
+     ad=3.48 as=3.48 pd=24.58 ps=24.58
* 6 uA limit, sized with XPG for equal path delays of det1 and det4

* output inverter and phase splitter
XP1  N1 R VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1  N1 R AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.5
+     ad=0.203 as=0.203 pd=1.98 ps=1.98
XP5  N2 N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5  N2 N1 AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
XP6  D1 N2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6  D1 N2 AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum-length pairs, pfet twice the nfet
XP7  N4 N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7  N4 N1 AGND AGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
XP8  D1B AGND N4 VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8  D1B VIN N4 AGND sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
+     ad=0.145 as=0.145 pd=1.58 ps=1.58
* pass gate stands in for one inverter delay, so both outputs cross together

.ends det1
