* ============================================================================
* homing_edge.spice : analog top level of the S4 edge-homing loop
* ============================================================================
* Wire loads are estimates for a block of about 300 um by 200 um: 0.2 fF/um
* of minimum-width metal.

.subckt homing_edge VDD18 AGND VIN VP PGND VPDRV IREF REF HOLD S1SRC X1 S4SRC X3 DR4
+ UP_ON UP_OFF VALID_ON VALID_OFF VON VOFF

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XBIAS   VDD18 AGND IREF VBN VBP IB1 IB4                      bias

* ----------------------------------------------------------------------------
* Detection paths
* ----------------------------------------------------------------------------
XDET1   VIN AGND S1SRC X1 IB1 D1 D1B                          det1
XDET4   VP PGND S4SRC X3 IB4 D4 D4B                           det4
XLS1    VDD18 AGND D1 D1B E1                                  ls_det
XLS4    VDD18 AGND D4 D4B E4                                  ls_det
+       lfall=35 lrise=15
* det1 trips later than det4 against its own switch's current, by about
* 0.8 ns at turn-off at 100 mA, and at turn-on by 0.8 ns at 2.7 V falling
* to zero at 4.5 V. XLS4's trim resistors (about 41 kohm and 18 kohm) delay
* E4 to match. The trim is an RC, so it grows by about 1.45 times at
* ss_cold and shrinks to about 0.7 times at ff_hot. Each length sets the
* residual at those two corners equal and opposite.
CWE1    E1   AGND 30f                                         $ wire, 150 um to pd
CWE4    E4   AGND 30f                                         $ wire, 150 um to pd

* ----------------------------------------------------------------------------
* Decision and step integrators
* ----------------------------------------------------------------------------
XPD     VDD18 AGND VBN VBP REF CMD4 E1 E4 HOLD UP_ON VALID_ON UP_OFF VALID_OFF
+       RST_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON
+       RST_OFF PRE_OFF SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF    pd
XINTON  VDD18 AGND VBP RST_ON UP_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON VON        stepint
XINTOFF VDD18 AGND VBP RST_OFF UP_OFF PRE_OFF SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF VOFF  stepint
CWVON   VON  AGND 20f                                         $ wire, 100 um to vcdl_rise
CWVOFF  VOFF AGND 20f                                         $ wire, 100 um to vcdl_fall

* ----------------------------------------------------------------------------
* Delay lines and S4's driver
* ----------------------------------------------------------------------------
XVCDLR  VDD18 AGND REF RISEB VON VBN VBP                      vcdl
XVCDLF  VDD18 AGND RISEB CMD4 VOFF VBN VBP                    vcdl
CWCMD   CMD4 AGND 30f                                         $ wire, 150 um to pd and ls_drv
XLSDRV  VDD18 AGND VP PGND CMD4 DRVIN                         ls_drv
XBUF4   VPDRV PGND DRVIN DR4                                  buf4

.ends homing_edge
