pd bench: decisions, ladder, unit steps, HOLD and timeout
* ============================================================================
* pd.sp : decision and step sequencer with two step integrators
* ============================================================================
* REF runs at 1 MHz with 650 ns high. Each edge of each cycle follows a
* pattern: U has E4 before E1 (S4 first), D has E1 first, X has E1 60 ns
* after REF, outside W1.
*   cycle   0  1  2  3  4  5  6  7  8  9  10 11
*   on      U  U  D  U  D  U  X  D  U  D  U  D 
*   off     U  U  D  X  X  X  X  X  X  X  X  U 
* HOLD is high until 900 ns and again from 12100 ns. Three more integrators,
* started at 0.3, 0.6 and 0.9 V and never reset, follow the turn-on side for
* its unit steps in cycles 4 (down) and 5 (up). The turn-off side has no
* valid decision in cycles 3 to 10 and must time out in cycle 10.

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------
VDD    VDD18  0      {vdd}
IBN    VDD18  VBN    1u
XBN    VBN    VBN    0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP    VBP    0      1u
XBP    VBP    VBP    VDD18  VDD18  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Stimulus, 1 kohm sources with 0.5 ns edges
* ----------------------------------------------------------------------------
VREF   refs   0 PWL(0 0 50n 0 50.5n {vdd} 700n {vdd} 700.5n 0 1050n 0
+ 1050.5n {vdd} 1700n {vdd} 1700.5n 0 2050n 0 2050.5n {vdd} 2700n {vdd}
+ 2700.5n 0 3050n 0 3050.5n {vdd} 3700n {vdd} 3700.5n 0 4050n 0
+ 4050.5n {vdd} 4700n {vdd} 4700.5n 0 5050n 0 5050.5n {vdd} 5700n {vdd}
+ 5700.5n 0 6050n 0 6050.5n {vdd} 6700n {vdd} 6700.5n 0 7050n 0
+ 7050.5n {vdd} 7700n {vdd} 7700.5n 0 8050n 0 8050.5n {vdd} 8700n {vdd}
+ 8700.5n 0 9050n 0 9050.5n {vdd} 9700n {vdd} 9700.5n 0 10050n 0
+ 10050.5n {vdd} 10700n {vdd} 10700.5n 0 11050n 0 11050.5n {vdd}
+ 11700n {vdd} 11700.5n 0)
RREF   refs   REF    1k
VCMD4  cmd4s  0 PWL(0 0 58n 0 58.5n {vdd} 710n {vdd} 710.5n 0 1058n 0
+ 1058.5n {vdd} 1710n {vdd} 1710.5n 0 2058n 0 2058.5n {vdd} 2710n {vdd}
+ 2710.5n 0 3058n 0 3058.5n {vdd} 3710n {vdd} 3710.5n 0 4058n 0
+ 4058.5n {vdd} 4710n {vdd} 4710.5n 0 5058n 0 5058.5n {vdd} 5710n {vdd}
+ 5710.5n 0 6058n 0 6058.5n {vdd} 6710n {vdd} 6710.5n 0 7058n 0
+ 7058.5n {vdd} 7710n {vdd} 7710.5n 0 8058n 0 8058.5n {vdd} 8710n {vdd}
+ 8710.5n 0 9058n 0 9058.5n {vdd} 9710n {vdd} 9710.5n 0 10058n 0
+ 10058.5n {vdd} 10710n {vdd} 10710.5n 0 11058n 0 11058.5n {vdd}
+ 11710n {vdd} 11710.5n 0)
RCMD4  cmd4s  CMD4   1k
VE1    e1s    0 PWL(0 0 70n 0 70.5n {vdd} 722n {vdd} 722.5n 0 1070n 0
+ 1070.5n {vdd} 1722n {vdd} 1722.5n 0 2062n 0 2062.5n {vdd} 2714n {vdd}
+ 2714.5n 0 3070n 0 3070.5n {vdd} 3760n {vdd} 3760.5n 0 4062n 0
+ 4062.5n {vdd} 4760n {vdd} 4760.5n 0 5070n 0 5070.5n {vdd} 5760n {vdd}
+ 5760.5n 0 6110n 0 6110.5n {vdd} 6760n {vdd} 6760.5n 0 7062n 0
+ 7062.5n {vdd} 7760n {vdd} 7760.5n 0 8070n 0 8070.5n {vdd} 8760n {vdd}
+ 8760.5n 0 9062n 0 9062.5n {vdd} 9760n {vdd} 9760.5n 0 10070n 0
+ 10070.5n {vdd} 10760n {vdd} 10760.5n 0 11062n 0 11062.5n {vdd}
+ 11722n {vdd} 11722.5n 0)
RE1    e1s    E1     1k
VE4    e4s    0 PWL(0 0 62n 0 62.5n {vdd} 714n {vdd} 714.5n 0 1062n 0
+ 1062.5n {vdd} 1714n {vdd} 1714.5n 0 2068n 0 2068.5n {vdd} 2720n {vdd}
+ 2720.5n 0 3062n 0 3062.5n {vdd} 3714n {vdd} 3714.5n 0 4068n 0
+ 4068.5n {vdd} 4714n {vdd} 4714.5n 0 5062n 0 5062.5n {vdd} 5714n {vdd}
+ 5714.5n 0 6062n 0 6062.5n {vdd} 6714n {vdd} 6714.5n 0 7068n 0
+ 7068.5n {vdd} 7714n {vdd} 7714.5n 0 8062n 0 8062.5n {vdd} 8714n {vdd}
+ 8714.5n 0 9068n 0 9068.5n {vdd} 9714n {vdd} 9714.5n 0 10062n 0
+ 10062.5n {vdd} 10714n {vdd} 10714.5n 0 11068n 0 11068.5n {vdd}
+ 11714n {vdd} 11714.5n 0)
RE4    e4s    E4     1k
VHOLD  holds  0 PWL(0 0 0.1n 0 0.6n {vdd} 900n {vdd} 900.5n 0 12100n 0
+ 12100.5n {vdd})
RHOLD  holds  HOLD   1k

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
XPD    VDD18 0 VBN VBP REF CMD4 E1 E4 HOLD UP_ON VALID_ON UP_OFF VALID_OFF
+      RST_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON RST_OFF PRE_OFF
+      SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF pd
XION   VDD18 0 RST_ON UP_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON VON stepint
XIOFF  VDD18 0 RST_OFF UP_OFF PRE_OFF SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF VOFF stepint
XI03   VDD18 0 0 UP_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON V03 stepint
XI06   VDD18 0 0 UP_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON V06 stepint
XI09   VDD18 0 0 UP_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON V09 stepint
* delay line gate on each control voltage, self-test inputs on UP and VALID
CVON   VON    0      80f
CVOFF  VOFF   0      80f
CV03   V03    0      80f
CV06   V06    0      80f
CV09   V09    0      80f
CUP_ON     UP_ON     0  5f
CVALID_ON  VALID_ON  0  5f
CUP_OFF    UP_OFF    0  5f
CVALID_OFF VALID_OFF 0  5f
.ic v(V03)=0.3 v(V06)=0.6 v(V09)=0.9

.option trtol=1
.tran 1n 12500n 0 5n
.save v(VDD18) v(REF) v(CMD4) v(UP_ON) v(VALID_ON) v(UP_OFF) v(VALID_OFF) v(RST_ON)
+ v(RST_OFF) v(ENA_ON) v(ENB_ON) v(ENC_ON) v(END_ON) v(ENA_OFF) v(ENB_OFF)
+ v(ENC_OFF) v(END_OFF) v(VON) v(VOFF) v(V03) v(V06) v(V09) v(PRE_ON) v(SHR_ON)
+ v(PRE_OFF) v(SHR_OFF) v(xpd.win1) v(xpd.win4)

.control
set num_threads=1
run
let vh = 0.5*v(VDD18)[1]
let fails = 0
* ---- window lengths, cycle 2 turn-on and turn-off
let w1_on_ns = -1
meas tran w1_on_ns trig v(REF) val=vh rise=1 td=2045n targ v(xpd.win1) val=vh fall=1 td=2048n
if w1_on_ns lt 0
  let fails = fails + 1
end
let w1_on_ns = w1_on_ns*1e9
echo "w1_on_ns = $&w1_on_ns"
let w1_off_ns = -1
meas tran w1_off_ns trig v(REF) val=vh fall=1 td=2695n targ v(xpd.win1) val=vh fall=1 td=2698n
if w1_off_ns lt 0
  let fails = fails + 1
end
let w1_off_ns = w1_off_ns*1e9
echo "w1_off_ns = $&w1_off_ns"
let w4_on_ns = -1
meas tran w4_on_ns trig v(CMD4) val=vh rise=1 td=2045n targ v(xpd.win4) val=vh fall=1 td=2048n
if w4_on_ns lt 0
  let fails = fails + 1
end
let w4_on_ns = w4_on_ns*1e9
echo "w4_on_ns = $&w4_on_ns"
let w4_off_ns = -1
meas tran w4_off_ns trig v(CMD4) val=vh fall=1 td=2695n targ v(xpd.win4) val=vh fall=1 td=2698n
if w4_off_ns lt 0
  let fails = fails + 1
end
let w4_off_ns = w4_off_ns*1e9
echo "w4_off_ns = $&w4_off_ns"
* ---- decisions, read 300 ns after each edge
meas tran up_on_1_v find v(UP_ON) at=1350n
let up_on_1 = up_on_1_v gt vh
meas tran va_on_1_v find v(VALID_ON) at=1350n
let va_on_1 = va_on_1_v gt vh
meas tran ena_on_1_v find v(ENA_ON) at=1350n
let ena_on_1 = ena_on_1_v gt vh
meas tran enb_on_1_v find v(ENB_ON) at=1350n
let enb_on_1 = enb_on_1_v gt vh
meas tran enc_on_1_v find v(ENC_ON) at=1350n
let enc_on_1 = enc_on_1_v gt vh
meas tran end_on_1_v find v(END_ON) at=1350n
let end_on_1 = end_on_1_v gt vh
let n_on_1 = ena_on_1 + enb_on_1 + 2*enc_on_1 + 4*end_on_1
meas tran up_on_2_v find v(UP_ON) at=2350n
let up_on_2 = up_on_2_v gt vh
meas tran va_on_2_v find v(VALID_ON) at=2350n
let va_on_2 = va_on_2_v gt vh
meas tran ena_on_2_v find v(ENA_ON) at=2350n
let ena_on_2 = ena_on_2_v gt vh
meas tran enb_on_2_v find v(ENB_ON) at=2350n
let enb_on_2 = enb_on_2_v gt vh
meas tran enc_on_2_v find v(ENC_ON) at=2350n
let enc_on_2 = enc_on_2_v gt vh
meas tran end_on_2_v find v(END_ON) at=2350n
let end_on_2 = end_on_2_v gt vh
let n_on_2 = ena_on_2 + enb_on_2 + 2*enc_on_2 + 4*end_on_2
meas tran up_on_3_v find v(UP_ON) at=3350n
let up_on_3 = up_on_3_v gt vh
meas tran va_on_3_v find v(VALID_ON) at=3350n
let va_on_3 = va_on_3_v gt vh
meas tran ena_on_3_v find v(ENA_ON) at=3350n
let ena_on_3 = ena_on_3_v gt vh
meas tran enb_on_3_v find v(ENB_ON) at=3350n
let enb_on_3 = enb_on_3_v gt vh
meas tran enc_on_3_v find v(ENC_ON) at=3350n
let enc_on_3 = enc_on_3_v gt vh
meas tran end_on_3_v find v(END_ON) at=3350n
let end_on_3 = end_on_3_v gt vh
let n_on_3 = ena_on_3 + enb_on_3 + 2*enc_on_3 + 4*end_on_3
meas tran up_on_4_v find v(UP_ON) at=4350n
let up_on_4 = up_on_4_v gt vh
meas tran va_on_4_v find v(VALID_ON) at=4350n
let va_on_4 = va_on_4_v gt vh
meas tran ena_on_4_v find v(ENA_ON) at=4350n
let ena_on_4 = ena_on_4_v gt vh
meas tran enb_on_4_v find v(ENB_ON) at=4350n
let enb_on_4 = enb_on_4_v gt vh
meas tran enc_on_4_v find v(ENC_ON) at=4350n
let enc_on_4 = enc_on_4_v gt vh
meas tran end_on_4_v find v(END_ON) at=4350n
let end_on_4 = end_on_4_v gt vh
let n_on_4 = ena_on_4 + enb_on_4 + 2*enc_on_4 + 4*end_on_4
meas tran up_on_5_v find v(UP_ON) at=5350n
let up_on_5 = up_on_5_v gt vh
meas tran va_on_5_v find v(VALID_ON) at=5350n
let va_on_5 = va_on_5_v gt vh
meas tran ena_on_5_v find v(ENA_ON) at=5350n
let ena_on_5 = ena_on_5_v gt vh
meas tran enb_on_5_v find v(ENB_ON) at=5350n
let enb_on_5 = enb_on_5_v gt vh
meas tran enc_on_5_v find v(ENC_ON) at=5350n
let enc_on_5 = enc_on_5_v gt vh
meas tran end_on_5_v find v(END_ON) at=5350n
let end_on_5 = end_on_5_v gt vh
let n_on_5 = ena_on_5 + enb_on_5 + 2*enc_on_5 + 4*end_on_5
meas tran up_on_6_v find v(UP_ON) at=6350n
let up_on_6 = up_on_6_v gt vh
meas tran va_on_6_v find v(VALID_ON) at=6350n
let va_on_6 = va_on_6_v gt vh
meas tran ena_on_6_v find v(ENA_ON) at=6350n
let ena_on_6 = ena_on_6_v gt vh
meas tran enb_on_6_v find v(ENB_ON) at=6350n
let enb_on_6 = enb_on_6_v gt vh
meas tran enc_on_6_v find v(ENC_ON) at=6350n
let enc_on_6 = enc_on_6_v gt vh
meas tran end_on_6_v find v(END_ON) at=6350n
let end_on_6 = end_on_6_v gt vh
let n_on_6 = ena_on_6 + enb_on_6 + 2*enc_on_6 + 4*end_on_6
meas tran up_on_7_v find v(UP_ON) at=7350n
let up_on_7 = up_on_7_v gt vh
meas tran va_on_7_v find v(VALID_ON) at=7350n
let va_on_7 = va_on_7_v gt vh
meas tran ena_on_7_v find v(ENA_ON) at=7350n
let ena_on_7 = ena_on_7_v gt vh
meas tran enb_on_7_v find v(ENB_ON) at=7350n
let enb_on_7 = enb_on_7_v gt vh
meas tran enc_on_7_v find v(ENC_ON) at=7350n
let enc_on_7 = enc_on_7_v gt vh
meas tran end_on_7_v find v(END_ON) at=7350n
let end_on_7 = end_on_7_v gt vh
let n_on_7 = ena_on_7 + enb_on_7 + 2*enc_on_7 + 4*end_on_7
meas tran up_on_8_v find v(UP_ON) at=8350n
let up_on_8 = up_on_8_v gt vh
meas tran va_on_8_v find v(VALID_ON) at=8350n
let va_on_8 = va_on_8_v gt vh
meas tran ena_on_8_v find v(ENA_ON) at=8350n
let ena_on_8 = ena_on_8_v gt vh
meas tran enb_on_8_v find v(ENB_ON) at=8350n
let enb_on_8 = enb_on_8_v gt vh
meas tran enc_on_8_v find v(ENC_ON) at=8350n
let enc_on_8 = enc_on_8_v gt vh
meas tran end_on_8_v find v(END_ON) at=8350n
let end_on_8 = end_on_8_v gt vh
let n_on_8 = ena_on_8 + enb_on_8 + 2*enc_on_8 + 4*end_on_8
meas tran up_on_9_v find v(UP_ON) at=9350n
let up_on_9 = up_on_9_v gt vh
meas tran va_on_9_v find v(VALID_ON) at=9350n
let va_on_9 = va_on_9_v gt vh
meas tran ena_on_9_v find v(ENA_ON) at=9350n
let ena_on_9 = ena_on_9_v gt vh
meas tran enb_on_9_v find v(ENB_ON) at=9350n
let enb_on_9 = enb_on_9_v gt vh
meas tran enc_on_9_v find v(ENC_ON) at=9350n
let enc_on_9 = enc_on_9_v gt vh
meas tran end_on_9_v find v(END_ON) at=9350n
let end_on_9 = end_on_9_v gt vh
let n_on_9 = ena_on_9 + enb_on_9 + 2*enc_on_9 + 4*end_on_9
meas tran up_on_10_v find v(UP_ON) at=10350n
let up_on_10 = up_on_10_v gt vh
meas tran va_on_10_v find v(VALID_ON) at=10350n
let va_on_10 = va_on_10_v gt vh
meas tran ena_on_10_v find v(ENA_ON) at=10350n
let ena_on_10 = ena_on_10_v gt vh
meas tran enb_on_10_v find v(ENB_ON) at=10350n
let enb_on_10 = enb_on_10_v gt vh
meas tran enc_on_10_v find v(ENC_ON) at=10350n
let enc_on_10 = enc_on_10_v gt vh
meas tran end_on_10_v find v(END_ON) at=10350n
let end_on_10 = end_on_10_v gt vh
let n_on_10 = ena_on_10 + enb_on_10 + 2*enc_on_10 + 4*end_on_10
meas tran up_on_11_v find v(UP_ON) at=11350n
let up_on_11 = up_on_11_v gt vh
meas tran va_on_11_v find v(VALID_ON) at=11350n
let va_on_11 = va_on_11_v gt vh
meas tran ena_on_11_v find v(ENA_ON) at=11350n
let ena_on_11 = ena_on_11_v gt vh
meas tran enb_on_11_v find v(ENB_ON) at=11350n
let enb_on_11 = enb_on_11_v gt vh
meas tran enc_on_11_v find v(ENC_ON) at=11350n
let enc_on_11 = enc_on_11_v gt vh
meas tran end_on_11_v find v(END_ON) at=11350n
let end_on_11 = end_on_11_v gt vh
let n_on_11 = ena_on_11 + enb_on_11 + 2*enc_on_11 + 4*end_on_11
meas tran up_off_1_v find v(UP_OFF) at=2000n
let up_off_1 = up_off_1_v gt vh
meas tran va_off_1_v find v(VALID_OFF) at=2000n
let va_off_1 = va_off_1_v gt vh
meas tran ena_off_1_v find v(ENA_OFF) at=2000n
let ena_off_1 = ena_off_1_v gt vh
meas tran enb_off_1_v find v(ENB_OFF) at=2000n
let enb_off_1 = enb_off_1_v gt vh
meas tran enc_off_1_v find v(ENC_OFF) at=2000n
let enc_off_1 = enc_off_1_v gt vh
meas tran end_off_1_v find v(END_OFF) at=2000n
let end_off_1 = end_off_1_v gt vh
let n_off_1 = ena_off_1 + enb_off_1 + 2*enc_off_1 + 4*end_off_1
meas tran up_off_2_v find v(UP_OFF) at=3000n
let up_off_2 = up_off_2_v gt vh
meas tran va_off_2_v find v(VALID_OFF) at=3000n
let va_off_2 = va_off_2_v gt vh
meas tran ena_off_2_v find v(ENA_OFF) at=3000n
let ena_off_2 = ena_off_2_v gt vh
meas tran enb_off_2_v find v(ENB_OFF) at=3000n
let enb_off_2 = enb_off_2_v gt vh
meas tran enc_off_2_v find v(ENC_OFF) at=3000n
let enc_off_2 = enc_off_2_v gt vh
meas tran end_off_2_v find v(END_OFF) at=3000n
let end_off_2 = end_off_2_v gt vh
let n_off_2 = ena_off_2 + enb_off_2 + 2*enc_off_2 + 4*end_off_2
meas tran up_off_3_v find v(UP_OFF) at=4000n
let up_off_3 = up_off_3_v gt vh
meas tran va_off_3_v find v(VALID_OFF) at=4000n
let va_off_3 = va_off_3_v gt vh
meas tran ena_off_3_v find v(ENA_OFF) at=4000n
let ena_off_3 = ena_off_3_v gt vh
meas tran enb_off_3_v find v(ENB_OFF) at=4000n
let enb_off_3 = enb_off_3_v gt vh
meas tran enc_off_3_v find v(ENC_OFF) at=4000n
let enc_off_3 = enc_off_3_v gt vh
meas tran end_off_3_v find v(END_OFF) at=4000n
let end_off_3 = end_off_3_v gt vh
let n_off_3 = ena_off_3 + enb_off_3 + 2*enc_off_3 + 4*end_off_3
meas tran up_off_4_v find v(UP_OFF) at=5000n
let up_off_4 = up_off_4_v gt vh
meas tran va_off_4_v find v(VALID_OFF) at=5000n
let va_off_4 = va_off_4_v gt vh
meas tran ena_off_4_v find v(ENA_OFF) at=5000n
let ena_off_4 = ena_off_4_v gt vh
meas tran enb_off_4_v find v(ENB_OFF) at=5000n
let enb_off_4 = enb_off_4_v gt vh
meas tran enc_off_4_v find v(ENC_OFF) at=5000n
let enc_off_4 = enc_off_4_v gt vh
meas tran end_off_4_v find v(END_OFF) at=5000n
let end_off_4 = end_off_4_v gt vh
let n_off_4 = ena_off_4 + enb_off_4 + 2*enc_off_4 + 4*end_off_4
meas tran up_off_5_v find v(UP_OFF) at=6000n
let up_off_5 = up_off_5_v gt vh
meas tran va_off_5_v find v(VALID_OFF) at=6000n
let va_off_5 = va_off_5_v gt vh
meas tran ena_off_5_v find v(ENA_OFF) at=6000n
let ena_off_5 = ena_off_5_v gt vh
meas tran enb_off_5_v find v(ENB_OFF) at=6000n
let enb_off_5 = enb_off_5_v gt vh
meas tran enc_off_5_v find v(ENC_OFF) at=6000n
let enc_off_5 = enc_off_5_v gt vh
meas tran end_off_5_v find v(END_OFF) at=6000n
let end_off_5 = end_off_5_v gt vh
let n_off_5 = ena_off_5 + enb_off_5 + 2*enc_off_5 + 4*end_off_5
meas tran up_off_6_v find v(UP_OFF) at=7000n
let up_off_6 = up_off_6_v gt vh
meas tran va_off_6_v find v(VALID_OFF) at=7000n
let va_off_6 = va_off_6_v gt vh
meas tran ena_off_6_v find v(ENA_OFF) at=7000n
let ena_off_6 = ena_off_6_v gt vh
meas tran enb_off_6_v find v(ENB_OFF) at=7000n
let enb_off_6 = enb_off_6_v gt vh
meas tran enc_off_6_v find v(ENC_OFF) at=7000n
let enc_off_6 = enc_off_6_v gt vh
meas tran end_off_6_v find v(END_OFF) at=7000n
let end_off_6 = end_off_6_v gt vh
let n_off_6 = ena_off_6 + enb_off_6 + 2*enc_off_6 + 4*end_off_6
meas tran up_off_7_v find v(UP_OFF) at=8000n
let up_off_7 = up_off_7_v gt vh
meas tran va_off_7_v find v(VALID_OFF) at=8000n
let va_off_7 = va_off_7_v gt vh
meas tran ena_off_7_v find v(ENA_OFF) at=8000n
let ena_off_7 = ena_off_7_v gt vh
meas tran enb_off_7_v find v(ENB_OFF) at=8000n
let enb_off_7 = enb_off_7_v gt vh
meas tran enc_off_7_v find v(ENC_OFF) at=8000n
let enc_off_7 = enc_off_7_v gt vh
meas tran end_off_7_v find v(END_OFF) at=8000n
let end_off_7 = end_off_7_v gt vh
let n_off_7 = ena_off_7 + enb_off_7 + 2*enc_off_7 + 4*end_off_7
meas tran up_off_8_v find v(UP_OFF) at=9000n
let up_off_8 = up_off_8_v gt vh
meas tran va_off_8_v find v(VALID_OFF) at=9000n
let va_off_8 = va_off_8_v gt vh
meas tran ena_off_8_v find v(ENA_OFF) at=9000n
let ena_off_8 = ena_off_8_v gt vh
meas tran enb_off_8_v find v(ENB_OFF) at=9000n
let enb_off_8 = enb_off_8_v gt vh
meas tran enc_off_8_v find v(ENC_OFF) at=9000n
let enc_off_8 = enc_off_8_v gt vh
meas tran end_off_8_v find v(END_OFF) at=9000n
let end_off_8 = end_off_8_v gt vh
let n_off_8 = ena_off_8 + enb_off_8 + 2*enc_off_8 + 4*end_off_8
meas tran up_off_9_v find v(UP_OFF) at=10000n
let up_off_9 = up_off_9_v gt vh
meas tran va_off_9_v find v(VALID_OFF) at=10000n
let va_off_9 = va_off_9_v gt vh
meas tran ena_off_9_v find v(ENA_OFF) at=10000n
let ena_off_9 = ena_off_9_v gt vh
meas tran enb_off_9_v find v(ENB_OFF) at=10000n
let enb_off_9 = enb_off_9_v gt vh
meas tran enc_off_9_v find v(ENC_OFF) at=10000n
let enc_off_9 = enc_off_9_v gt vh
meas tran end_off_9_v find v(END_OFF) at=10000n
let end_off_9 = end_off_9_v gt vh
let n_off_9 = ena_off_9 + enb_off_9 + 2*enc_off_9 + 4*end_off_9
meas tran up_off_10_v find v(UP_OFF) at=11000n
let up_off_10 = up_off_10_v gt vh
meas tran va_off_10_v find v(VALID_OFF) at=11000n
let va_off_10 = va_off_10_v gt vh
meas tran ena_off_10_v find v(ENA_OFF) at=11000n
let ena_off_10 = ena_off_10_v gt vh
meas tran enb_off_10_v find v(ENB_OFF) at=11000n
let enb_off_10 = enb_off_10_v gt vh
meas tran enc_off_10_v find v(ENC_OFF) at=11000n
let enc_off_10 = enc_off_10_v gt vh
meas tran end_off_10_v find v(END_OFF) at=11000n
let end_off_10 = end_off_10_v gt vh
let n_off_10 = ena_off_10 + enb_off_10 + 2*enc_off_10 + 4*end_off_10
meas tran up_off_11_v find v(UP_OFF) at=12000n
let up_off_11 = up_off_11_v gt vh
meas tran va_off_11_v find v(VALID_OFF) at=12000n
let va_off_11 = va_off_11_v gt vh
meas tran ena_off_11_v find v(ENA_OFF) at=12000n
let ena_off_11 = ena_off_11_v gt vh
meas tran enb_off_11_v find v(ENB_OFF) at=12000n
let enb_off_11 = enb_off_11_v gt vh
meas tran enc_off_11_v find v(ENC_OFF) at=12000n
let enc_off_11 = enc_off_11_v gt vh
meas tran end_off_11_v find v(END_OFF) at=12000n
let end_off_11 = end_off_11_v gt vh
let n_off_11 = ena_off_11 + enb_off_11 + 2*enc_off_11 + 4*end_off_11
* ---- expected pattern
if (up_on_1 ne 1) or (va_on_1 ne 1) or (n_on_1 ne 8)
  let fails = fails + 1
  echo "mismatch on cycle 1: up $&up_on_1 valid $&va_on_1 n $&n_on_1, want 1 1 8"
end
if (up_on_2 ne 0) or (va_on_2 ne 1) or (n_on_2 ne 4)
  let fails = fails + 1
  echo "mismatch on cycle 2: up $&up_on_2 valid $&va_on_2 n $&n_on_2, want 0 1 4"
end
if (up_on_3 ne 1) or (va_on_3 ne 1) or (n_on_3 ne 2)
  let fails = fails + 1
  echo "mismatch on cycle 3: up $&up_on_3 valid $&va_on_3 n $&n_on_3, want 1 1 2"
end
if (up_on_4 ne 0) or (va_on_4 ne 1) or (n_on_4 ne 1)
  let fails = fails + 1
  echo "mismatch on cycle 4: up $&up_on_4 valid $&va_on_4 n $&n_on_4, want 0 1 1"
end
if (up_on_5 ne 1) or (va_on_5 ne 1) or (n_on_5 ne 1)
  let fails = fails + 1
  echo "mismatch on cycle 5: up $&up_on_5 valid $&va_on_5 n $&n_on_5, want 1 1 1"
end
if (up_on_6 ne 1) or (va_on_6 ne 0) or (n_on_6 ne 1)
  let fails = fails + 1
  echo "mismatch on cycle 6: up $&up_on_6 valid $&va_on_6 n $&n_on_6, want 1 0 1"
end
if (up_on_7 ne 0) or (va_on_7 ne 1) or (n_on_7 ne 1)
  let fails = fails + 1
  echo "mismatch on cycle 7: up $&up_on_7 valid $&va_on_7 n $&n_on_7, want 0 1 1"
end
if (up_on_8 ne 1) or (va_on_8 ne 1) or (n_on_8 ne 1)
  let fails = fails + 1
  echo "mismatch on cycle 8: up $&up_on_8 valid $&va_on_8 n $&n_on_8, want 1 1 1"
end
if (up_on_9 ne 0) or (va_on_9 ne 1) or (n_on_9 ne 1)
  let fails = fails + 1
  echo "mismatch on cycle 9: up $&up_on_9 valid $&va_on_9 n $&n_on_9, want 0 1 1"
end
if (up_on_10 ne 1) or (va_on_10 ne 1) or (n_on_10 ne 1)
  let fails = fails + 1
  echo "mismatch on cycle 10: up $&up_on_10 valid $&va_on_10 n $&n_on_10, want 1 1 1"
end
if (up_on_11 ne 0) or (va_on_11 ne 1) or (n_on_11 ne 1)
  let fails = fails + 1
  echo "mismatch on cycle 11: up $&up_on_11 valid $&va_on_11 n $&n_on_11, want 0 1 1"
end
if (up_off_1 ne 1) or (va_off_1 ne 1) or (n_off_1 ne 8)
  let fails = fails + 1
  echo "mismatch off cycle 1: up $&up_off_1 valid $&va_off_1 n $&n_off_1, want 1 1 8"
end
if (up_off_2 ne 0) or (va_off_2 ne 1) or (n_off_2 ne 4)
  let fails = fails + 1
  echo "mismatch off cycle 2: up $&up_off_2 valid $&va_off_2 n $&n_off_2, want 0 1 4"
end
if (up_off_3 ne 0) or (va_off_3 ne 0) or (n_off_3 ne 4)
  let fails = fails + 1
  echo "mismatch off cycle 3: up $&up_off_3 valid $&va_off_3 n $&n_off_3, want 0 0 4"
end
if (up_off_4 ne 0) or (va_off_4 ne 0) or (n_off_4 ne 4)
  let fails = fails + 1
  echo "mismatch off cycle 4: up $&up_off_4 valid $&va_off_4 n $&n_off_4, want 0 0 4"
end
if (up_off_5 ne 0) or (va_off_5 ne 0) or (n_off_5 ne 4)
  let fails = fails + 1
  echo "mismatch off cycle 5: up $&up_off_5 valid $&va_off_5 n $&n_off_5, want 0 0 4"
end
if (up_off_6 ne 0) or (va_off_6 ne 0) or (n_off_6 ne 4)
  let fails = fails + 1
  echo "mismatch off cycle 6: up $&up_off_6 valid $&va_off_6 n $&n_off_6, want 0 0 4"
end
if (up_off_7 ne 0) or (va_off_7 ne 0) or (n_off_7 ne 4)
  let fails = fails + 1
  echo "mismatch off cycle 7: up $&up_off_7 valid $&va_off_7 n $&n_off_7, want 0 0 4"
end
if (up_off_8 ne 0) or (va_off_8 ne 0) or (n_off_8 ne 4)
  let fails = fails + 1
  echo "mismatch off cycle 8: up $&up_off_8 valid $&va_off_8 n $&n_off_8, want 0 0 4"
end
if (up_off_9 ne 0) or (va_off_9 ne 0) or (n_off_9 ne 4)
  let fails = fails + 1
  echo "mismatch off cycle 9: up $&up_off_9 valid $&va_off_9 n $&n_off_9, want 0 0 4"
end
if (up_off_10 ne 1) or (va_off_10 ne 0) or (n_off_10 ne 8)
  let fails = fails + 1
  echo "mismatch off cycle 10: up $&up_off_10 valid $&va_off_10 n $&n_off_10, want 1 0 8"
end
if (up_off_11 ne 1) or (va_off_11 ne 1) or (n_off_11 ne 8)
  let fails = fails + 1
  echo "mismatch off cycle 11: up $&up_off_11 valid $&va_off_11 n $&n_off_11, want 1 1 8"
end
echo "decision_early_on = $&up_on_1"
echo "decision_late_on = $&up_on_2"
echo "decision_early_off = $&up_off_1"
echo "decision_late_off = $&up_off_2"
echo "valid_outside_w1 = $&va_on_6"
echo "ladder_on_c1 = $&n_on_1"
echo "ladder_on_c2 = $&n_on_2"
echo "ladder_on_c3 = $&n_on_3"
echo "ladder_on_c4 = $&n_on_4"
echo "ladder_on_c5 = $&n_on_5"
* ---- unit steps, cycle 5 down and cycle 6 up, in mV
meas tran a_030_4 find v(V03) at=4040n
meas tran b_030_4 find v(V03) at=4350n
let step_down_030_mv = 1000*(b_030_4 - a_030_4)
echo "step_down_030_mv = $&step_down_030_mv"
meas tran a_030_5 find v(V03) at=5040n
meas tran b_030_5 find v(V03) at=5350n
let step_up_030_mv = 1000*(b_030_5 - a_030_5)
echo "step_up_030_mv = $&step_up_030_mv"
let cu = 0.001*step_up_030_mv/(2*vh - a_030_5)
let cd = -0.001*step_down_030_mv/a_030_4
let asym_030_pct = 100*(cu/cd - 1)
echo "step_asym_030_pct = $&asym_030_pct"
meas tran a_060_4 find v(V06) at=4040n
meas tran b_060_4 find v(V06) at=4350n
let step_down_060_mv = 1000*(b_060_4 - a_060_4)
echo "step_down_060_mv = $&step_down_060_mv"
meas tran a_060_5 find v(V06) at=5040n
meas tran b_060_5 find v(V06) at=5350n
let step_up_060_mv = 1000*(b_060_5 - a_060_5)
echo "step_up_060_mv = $&step_up_060_mv"
let cu = 0.001*step_up_060_mv/(2*vh - a_060_5)
let cd = -0.001*step_down_060_mv/a_060_4
let asym_060_pct = 100*(cu/cd - 1)
echo "step_asym_060_pct = $&asym_060_pct"
meas tran a_090_4 find v(V09) at=4040n
meas tran b_090_4 find v(V09) at=4350n
let step_down_090_mv = 1000*(b_090_4 - a_090_4)
echo "step_down_090_mv = $&step_down_090_mv"
meas tran a_090_5 find v(V09) at=5040n
meas tran b_090_5 find v(V09) at=5350n
let step_up_090_mv = 1000*(b_090_5 - a_090_5)
echo "step_up_090_mv = $&step_up_090_mv"
let cu = 0.001*step_up_090_mv/(2*vh - a_090_5)
let cd = -0.001*step_down_090_mv/a_090_4
let asym_090_pct = 100*(cu/cd - 1)
echo "step_asym_090_pct = $&asym_090_pct"
* ---- timeout: first RST_OFF pulse after release, and VOFF after it
let t_to = -1
meas tran t_to when v(RST_OFF)=vh rise=1 td=950n
if t_to lt 0
  let fails = fails + 1
end
let timeout_cycle = floor((t_to - 50n)/1000n)
echo "timeout_cycle = $&timeout_cycle"
let t_ro = -1
meas tran t_ro when v(RST_OFF)=vh fall=1 td=950n
if t_ro lt 0
  let fails = fails + 1
end
let rst_pulse_ns = (t_ro - t_to)*1e9
echo "timeout_pulse_ns = $&rst_pulse_ns"
let t_to2 = -1
meas tran t_to2 when v(RST_OFF)=vh rise=2 td=950n
if (t_to2 gt 0) and (t_to2 lt 1.21e-05n)
  let fails = fails + 1
  echo "second RST_OFF pulse at $&t_to2"
end
meas tran voff_before find v(VOFF) at=10690n
meas tran voff_after find v(VOFF) at=11000n
let voff_after_mv = 1000*voff_after
echo "voff_before_timeout = $&voff_before"
echo "voff_after_timeout_mv = $&voff_after_mv"
if (timeout_cycle ne 10) or (abs(voff_after_mv) gt 3) or (voff_before lt 0.05)
  let fails = fails + 1
end
* ---- HOLD again at the end, turn-on side
meas tran von_before find v(VON) at=12090n
meas tran von_hold find v(VON) at=12490n
let von_hold_mv = 1000*von_hold
meas tran up_hold_v find v(UP_ON) at=12490n
let up_hold = up_hold_v gt vh
meas tran va_hold_v find v(VALID_ON) at=12490n
let va_hold = va_hold_v gt vh
meas tran ena_hold_v find v(ENA_ON) at=12490n
let ena_hold = ena_hold_v gt vh
meas tran enb_hold_v find v(ENB_ON) at=12490n
let enb_hold = enb_hold_v gt vh
meas tran enc_hold_v find v(ENC_ON) at=12490n
let enc_hold = enc_hold_v gt vh
meas tran end_hold_v find v(END_ON) at=12490n
let end_hold = end_hold_v gt vh
let n_hold = ena_hold + enb_hold + 2*enc_hold + 4*end_hold
echo "von_before_hold = $&von_before"
echo "von_hold_mv = $&von_hold_mv"
echo "ladder_hold = $&n_hold"
if (abs(von_hold_mv) gt 3) or (n_hold ne 8) or (up_hold ne 1) or (va_hold ne 0) or (von_before lt 0.05)
  let fails = fails + 1
end
echo "failures = $&fails"
.endc

.end
