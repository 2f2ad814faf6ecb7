* ============================================================================
* ls_det.spice : detector level shifter into the control domain
* ============================================================================

.subckt ls_det VDD18 AGND IN INB OUT lfall=0.5 lrise=0.5
* lfall and lrise are the lengths (um) of the trim resistors that delay
* OUT's falling edge (switch turn-off) and rising edge (turn-on). The
* defaults give the shortest delay.

* common-gate inputs
XNI  A VDD18 INB AGND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
+    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIB B VDD18 IN AGND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
+    ad=0.29 as=0.29 pd=2.58 ps=2.58
* The detector outputs drive the sources, never the gates, so the gate
* sees at most VP minus VDD18 and both detectors' swings look alike.

* latch
XPA  A B VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=1
+    ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB  B A VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=1
+    ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset output
XPS1 Q  A  VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
XPS2 Q  QB VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS1 Q  A  NS AGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS2 NS QB AGND AGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
XPR1 QB B  VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
XPR2 QB Q  VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
XNR1 QB B  NR AGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
XNR2 NR Q  AGND AGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26

* edge trim
XPT  NT QB VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
XNT  NT QB AGND AGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
* same size as the latch's output devices, so QB sees the load that the
* output inverter gave it before
XPD  NU NT VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
+    ad=0.49 as=0.49 pd=3.94 ps=3.94
XND  NL NT AGND AGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26
* About 2 kohm on, pfet twice the nfet, well below the trim resistors, so
* most of the trim follows the kit's resistor and capacitor. About 15 %
* still follows the MOS corner and supply.
XRF  NU ND AGND sky130_fd_pr__res_high_po_0p35 L={lfall}
XRR  NL ND AGND sky130_fd_pr__res_high_po_0p35 L={lrise}
* ND rises through XRF when the switch turns off and falls through XRR when
* it turns on, so each resistor delays only its own edge of OUT. About
* 1.2 kohm per um.
XCT  ND AGND sky130_fd_pr__cap_mim_m3_1 W=3 L=3
* about 20 fF, four times the output inverter's gate, so that the MIM sets
* the trim's capacitance

* output inverter
XPO  OUT ND VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
+    ad=0.49 as=0.49 pd=3.94 ps=3.94
XNO  OUT ND AGND AGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
+    ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends ls_det
