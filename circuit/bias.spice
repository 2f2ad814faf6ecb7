* ============================================================================
* bias.spice : mirror bias from the 10 uA reference
* ============================================================================
* IB1 sources 1 uA into det1, IB4 sinks 1 uA out of det4.

.subckt bias VDD18 AGND IREF VBN VBP IB1 IB4

* reference diode
XMREF  IREF IREF AGND AGND sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
* ten unit nfets at 1 uA each, gmid_nfet_01v8.csv at L=2

* VBN filter
XRF    IREF VBN AGND sky130_fd_pr__res_high_po W=0.35 L=40
* about 40 kohm, keeps consumer kickback off the reference diode

* VBP branch
XNVBP  VBP VBN AGND AGND sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit nfet, 1 uA
XPVBP  VBP VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=4 L=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit pfet diode, 1 uA, gmid_pfet_01v8.csv at L=2

* det1 source
XPIB1  IB1 VBP VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=4 L=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit pfet, 1 uA; det1's diode holds IB1 near 0.9 V

* det4 sink
XNIB4  NC4 VBN AGND AGND sky130_fd_pr__nfet_01v8 W=2 L=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit nfet, 1 uA
XNC4   IB4 VDD18 NC4 AGND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode: IB4 sits near 4 V in the driver domain, so the 5 V device
* keeps the unit nfet's drain below VDD18

.ends bias
