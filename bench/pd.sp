pd bench: decisions, ladder, unit steps, HOLD and timeout
* ============================================================================
* pd.sp : decision and step sequencer with its two integrators
* ============================================================================
* REF runs at 1 MHz with 650 ns high, CMD4 follows 8 ns (turn-on) and 10 ns
* (turn-off) later. Each edge of each cycle follows a pattern:
*   U  E4 before E1 (S4 first)      D  E1 before E4
*   X  E1 60 ns after REF, outside W1
*   P  E1 falls 10 ns before REF, so it is already moved as W1 opens
*   Q  E4 falls between REF and CMD4, so it is already moved as W4 opens
*   cycle   0  1  2  3  4  5  6  7  8  9  10 11
*   on      U  U  D  U  D  U  X  D  U  D  U  D
*   off     U  U  D  X  X  P  X  Q  X  X  X  U
* HOLD is high until 900 ns and again from 12100 ns. A bench switch sets VON
* to 0.3, 0.6 and 0.9 V before the unit steps of cycles 4 and 5, 7 and 8,
* 9 and 10. The turn-off side has no valid decision in cycles 3 to 10 and
* must time out in cycle 10, give or take one.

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
+ 2700.5n 0 3050n 0 3050.5n {vdd} 3700n {vdd} 3700.5n 0 4050n 0 4050.5n {vdd}
+ 4700n {vdd} 4700.5n 0 5050n 0 5050.5n {vdd} 5700n {vdd} 5700.5n 0 6050n 0
+ 6050.5n {vdd} 6700n {vdd} 6700.5n 0 7050n 0 7050.5n {vdd} 7700n {vdd}
+ 7700.5n 0 8050n 0 8050.5n {vdd} 8700n {vdd} 8700.5n 0 9050n 0 9050.5n {vdd}
+ 9700n {vdd} 9700.5n 0 10050n 0 10050.5n {vdd} 10700n {vdd} 10700.5n 0
+ 11050n 0 11050.5n {vdd} 11700n {vdd} 11700.5n 0)
RREF   refs   REF    1k
VCMD4  cmd4s  0 PWL(0 0 58n 0 58.5n {vdd} 710n {vdd} 710.5n 0 1058n 0
+ 1058.5n {vdd} 1710n {vdd} 1710.5n 0 2058n 0 2058.5n {vdd} 2710n {vdd}
+ 2710.5n 0 3058n 0 3058.5n {vdd} 3710n {vdd} 3710.5n 0 4058n 0 4058.5n {vdd}
+ 4710n {vdd} 4710.5n 0 5058n 0 5058.5n {vdd} 5710n {vdd} 5710.5n 0 6058n 0
+ 6058.5n {vdd} 6710n {vdd} 6710.5n 0 7058n 0 7058.5n {vdd} 7710n {vdd}
+ 7710.5n 0 8058n 0 8058.5n {vdd} 8710n {vdd} 8710.5n 0 9058n 0 9058.5n {vdd}
+ 9710n {vdd} 9710.5n 0 10058n 0 10058.5n {vdd} 10710n {vdd} 10710.5n 0
+ 11058n 0 11058.5n {vdd} 11710n {vdd} 11710.5n 0)
RCMD4  cmd4s  CMD4   1k
VE1    e1s    0 PWL(0 0 70n 0 70.5n {vdd} 722n {vdd} 722.5n 0 1070n 0
+ 1070.5n {vdd} 1722n {vdd} 1722.5n 0 2062n 0 2062.5n {vdd} 2714n {vdd}
+ 2714.5n 0 3070n 0 3070.5n {vdd} 3760n {vdd} 3760.5n 0 4062n 0 4062.5n {vdd}
+ 4760n {vdd} 4760.5n 0 5070n 0 5070.5n {vdd} 5690n {vdd} 5690.5n 0 6110n 0
+ 6110.5n {vdd} 6760n {vdd} 6760.5n 0 7062n 0 7062.5n {vdd} 7714n {vdd}
+ 7714.5n 0 8070n 0 8070.5n {vdd} 8760n {vdd} 8760.5n 0 9062n 0 9062.5n {vdd}
+ 9760n {vdd} 9760.5n 0 10070n 0 10070.5n {vdd} 10760n {vdd} 10760.5n 0
+ 11062n 0 11062.5n {vdd} 11722n {vdd} 11722.5n 0)
RE1    e1s    E1     1k
VE4    e4s    0 PWL(0 0 62n 0 62.5n {vdd} 714n {vdd} 714.5n 0 1062n 0
+ 1062.5n {vdd} 1714n {vdd} 1714.5n 0 2068n 0 2068.5n {vdd} 2720n {vdd}
+ 2720.5n 0 3062n 0 3062.5n {vdd} 3714n {vdd} 3714.5n 0 4068n 0 4068.5n {vdd}
+ 4714n {vdd} 4714.5n 0 5062n 0 5062.5n {vdd} 5714n {vdd} 5714.5n 0 6062n 0
+ 6062.5n {vdd} 6714n {vdd} 6714.5n 0 7068n 0 7068.5n {vdd} 7705n {vdd}
+ 7705.5n 0 8062n 0 8062.5n {vdd} 8714n {vdd} 8714.5n 0 9068n 0 9068.5n {vdd}
+ 9714n {vdd} 9714.5n 0 10062n 0 10062.5n {vdd} 10714n {vdd} 10714.5n 0
+ 11068n 0 11068.5n {vdd} 11714n {vdd} 11714.5n 0)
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
* delay line gate on each control voltage, self-test inputs on UP and VALID
CVON       VON       0  80f
CVOFF      VOFF      0  80f
CUP_ON     UP_ON     0  5f
CVALID_ON  VALID_ON  0  5f
CUP_OFF    UP_OFF    0  5f
CVALID_OFF VALID_OFF 0  5f

* preset of VON before each pair of unit steps
VSET   vset   0 PWL(0 0 3700n 0 3701n 0.3 6700n 0.3 6701n 0.6 8700n 0.6 8701n 0.9)
VSETG  vsetg  0 PWL(0 0 3750n 0 3751n 1 3950n 1 3951n 0 6750n 0 6751n 1 6950n 1
+ 6951n 0 8750n 0 8751n 1 8950n 1 8951n 0)
SSET   VON    vset   vsetg  0  swset
.model swset sw vt=0.5 vh=0.1 ron=1k roff=1e13

.options method=gear maxord=2
.tran 1n 12500n 0 5n
.save v(VDD18) v(REF) v(CMD4) v(UP_ON) v(VALID_ON) v(UP_OFF) v(VALID_OFF)
+ v(RST_ON) v(RST_OFF) v(ENA_ON) v(ENB_ON) v(ENC_ON) v(END_ON) v(ENA_OFF)
+ v(ENB_OFF) v(ENC_OFF) v(END_OFF) v(VON) v(VOFF) v(xpd.w1) v(xpd.w4) i(VDD)

.control
set num_threads=1
run
let vh = 0.5*v(VDD18)[0]
let fails = 0

* ---- windows, cycle 2 turn-on and turn-off
let w1_on_ns = -1
meas tran w1_on_ns trig v(REF) val=vh rise=1 td=2045n targ v(xpd.w1) val=vh fall=1 td=2048n
let w1_off_ns = -1
meas tran w1_off_ns trig v(REF) val=vh fall=1 td=2695n targ v(xpd.w1) val=vh fall=1 td=2698n
let w4_on_ns = -1
meas tran w4_on_ns trig v(CMD4) val=vh rise=1 td=2045n targ v(xpd.w4) val=vh fall=1 td=2055n
let w4_off_ns = -1
meas tran w4_off_ns trig v(CMD4) val=vh fall=1 td=2695n targ v(xpd.w4) val=vh fall=1 td=2705n
if (w1_on_ns lt 0) or (w1_off_ns lt 0) or (w4_on_ns lt 0) or (w4_off_ns lt 0)
  let fails = fails + 1
end
let w1_on_ns = w1_on_ns*1e9
let w1_off_ns = w1_off_ns*1e9
let w4_on_ns = w4_on_ns*1e9
let w4_off_ns = w4_off_ns*1e9
echo "w1_on_ns = $&w1_on_ns"
echo "w1_off_ns = $&w1_off_ns"
echo "w4_on_ns = $&w4_on_ns"
echo "w4_off_ns = $&w4_off_ns"

* ---- timeout: first RST_OFF pulse after release, and VOFF after it
let t_to = -1
meas tran t_to when v(RST_OFF)=vh rise=1 td=1200n
let t_ro = -1
meas tran t_ro when v(RST_OFF)=vh fall=1 td=$&t_to
if (t_to lt 0) or (t_ro lt 0)
  let fails = fails + 1
end
let timeout_cycle = floor((t_to - 50n)/1u)
let timeout_pulse_ns = (t_ro - t_to)*1e9
echo "timeout_cycle = $&timeout_cycle"
echo "timeout_pulse_ns = $&timeout_pulse_ns"
let t_to2 = -1
meas tran t_to2 when v(RST_OFF)=vh rise=2 td=1200n
if (t_to2 gt 0) and (t_to2 lt 12.1u)
  let fails = fails + 1
  echo "second RST_OFF pulse at $&t_to2"
end
meas tran voff_before find v(VOFF) at=8690n
meas tran voff_after find v(VOFF) at=11650n
let voff_after_timeout_mv = 1000*voff_after
echo "voff_before_timeout = $&voff_before"
echo "voff_after_timeout_mv = $&voff_after_timeout_mv"
if (timeout_cycle lt 9) or (timeout_cycle gt 11) or (abs(voff_after_timeout_mv) gt 3) or (voff_before lt 0.05)
  let fails = fails + 1
end

* ---- decisions, read 300 ns after each edge of cycles 1 to 11
compose up_on_want  values 0 1 0 1 0 1 1 0 1 0 1 0
compose va_on_want  values 0 1 1 1 1 1 0 1 1 1 1 1
compose n_on_want   values 0 8 4 2 1 1 1 1 1 1 1 1
compose up_off_want values 0 1 0 0 0 0 0 0 0 0 1 1
compose va_off_want values 0 1 1 0 0 0 0 0 0 0 0 1
compose n_off_want  values 0 8 4 4 4 4 4 4 4 4 8 8
compose got_up_on  values 0 0 0 0 0 0 0 0 0 0 0 0
compose got_va_on  values 0 0 0 0 0 0 0 0 0 0 0 0
compose got_n_on   values 0 0 0 0 0 0 0 0 0 0 0 0
compose got_up_off values 0 0 0 0 0 0 0 0 0 0 0 0
compose got_va_off values 0 0 0 0 0 0 0 0 0 0 0 0
compose got_n_off  values 0 0 0 0 0 0 0 0 0 0 0 0
* from the timeout on, the turn-off side is back at UP = 1, no VALID and 8
let k = timeout_cycle
while (k ge 9) and (k le 10)
  let up_off_want[k] = 1
  let n_off_want[k] = 8
  let k = k + 1
end
let k = 1
while k le 11
  let tk = k*1u + 350n
  meas tran m_up find v(UP_ON) at=$&tk
  meas tran m_va find v(VALID_ON) at=$&tk
  meas tran m_ea find v(ENA_ON) at=$&tk
  meas tran m_eb find v(ENB_ON) at=$&tk
  meas tran m_ec find v(ENC_ON) at=$&tk
  meas tran m_ed find v(END_ON) at=$&tk
  let got_up_on[k] = m_up gt vh
  let got_va_on[k] = m_va gt vh
  let got_n_on[k] = (m_ea gt vh) + (m_eb gt vh) + 2*(m_ec gt vh) + 4*(m_ed gt vh)
  let tk = k*1u + 1000n
  meas tran m_up find v(UP_OFF) at=$&tk
  meas tran m_va find v(VALID_OFF) at=$&tk
  meas tran m_ea find v(ENA_OFF) at=$&tk
  meas tran m_eb find v(ENB_OFF) at=$&tk
  meas tran m_ec find v(ENC_OFF) at=$&tk
  meas tran m_ed find v(END_OFF) at=$&tk
  let got_up_off[k] = m_up gt vh
  let got_va_off[k] = m_va gt vh
  let got_n_off[k] = (m_ea gt vh) + (m_eb gt vh) + 2*(m_ec gt vh) + 4*(m_ed gt vh)
  let bad = (got_up_on[k] ne up_on_want[k]) + (got_va_on[k] ne va_on_want[k]) + (got_n_on[k] ne n_on_want[k])
  let bad = bad + (got_up_off[k] ne up_off_want[k]) + (got_va_off[k] ne va_off_want[k]) + (got_n_off[k] ne n_off_want[k])
  if bad gt 0
    let fails = fails + 1
    let a = got_up_on[k]
    let b = got_va_on[k]
    let c = got_n_on[k]
    let d = got_up_off[k]
    let e = got_va_off[k]
    let f = got_n_off[k]
    echo "mismatch in cycle $&k: on $&a $&b $&c, off $&d $&e $&f"
  end
  let k = k + 1
end
let decision_early_on = got_up_on[1]
let decision_late_on = got_up_on[2]
let decision_early_off = got_up_off[1]
let decision_late_off = got_up_off[2]
let valid_late_e1 = got_va_on[6]
let valid_moved_e1 = got_va_off[5]
let valid_moved_e4 = got_va_off[7]
let ladder_on_c1 = got_n_on[1]
let ladder_on_c2 = got_n_on[2]
let ladder_on_c3 = got_n_on[3]
let ladder_on_c4 = got_n_on[4]
let ladder_on_c5 = got_n_on[5]
echo "decision_early_on = $&decision_early_on"
echo "decision_late_on = $&decision_late_on"
echo "decision_early_off = $&decision_early_off"
echo "decision_late_off = $&decision_late_off"
echo "valid_late_e1 = $&valid_late_e1"
echo "valid_moved_e1 = $&valid_moved_e1"
echo "valid_moved_e4 = $&valid_moved_e4"
echo "ladder_on_c1 = $&ladder_on_c1"
echo "ladder_on_c2 = $&ladder_on_c2"
echo "ladder_on_c3 = $&ladder_on_c3"
echo "ladder_on_c4 = $&ladder_on_c4"
echo "ladder_on_c5 = $&ladder_on_c5"

* ---- unit steps on VON, down then up, each as mV and as % of the distance to the rail
compose tdn values 4u 7u 9u
compose dn_mv  values 0 0 0
compose up_mv  values 0 0 0
compose dn_pct values 0 0 0
compose up_pct values 0 0 0
let j = 0
while j lt 3
  let t0 = tdn[j] + 40n
  let t1 = tdn[j] + 350n
  let t2 = tdn[j] + 1040n
  let t3 = tdn[j] + 1350n
  meas tran va find v(VON) at=$&t0
  meas tran vb find v(VON) at=$&t1
  meas tran vc find v(VON) at=$&t2
  meas tran vd find v(VON) at=$&t3
  let dn_mv[j] = 1000*(vb - va)
  let up_mv[j] = 1000*(vd - vc)
  let dn_pct[j] = -100*(vb - va)/va
  let up_pct[j] = 100*(vd - vc)/(2*vh - vc)
  if (dn_pct[j] lt 0.6) or (dn_pct[j] gt 1.1) or (up_pct[j] lt 0.6) or (up_pct[j] gt 1.1)
    let fails = fails + 1
  end
  let j = j + 1
end
let step_down_030_mv = dn_mv[0]
let step_up_030_mv = up_mv[0]
let step_down_060_mv = dn_mv[1]
let step_up_060_mv = up_mv[1]
let step_down_090_mv = dn_mv[2]
let step_up_090_mv = up_mv[2]
let step_down_030_pct = dn_pct[0]
let step_up_030_pct = up_pct[0]
let step_down_060_pct = dn_pct[1]
let step_up_060_pct = up_pct[1]
let step_down_090_pct = dn_pct[2]
let step_up_090_pct = up_pct[2]
echo "step_down_030_mv = $&step_down_030_mv"
echo "step_up_030_mv = $&step_up_030_mv"
echo "step_down_060_mv = $&step_down_060_mv"
echo "step_up_060_mv = $&step_up_060_mv"
echo "step_down_090_mv = $&step_down_090_mv"
echo "step_up_090_mv = $&step_up_090_mv"
echo "step_down_030_pct = $&step_down_030_pct"
echo "step_up_030_pct = $&step_up_030_pct"
echo "step_down_060_pct = $&step_down_060_pct"
echo "step_up_060_pct = $&step_up_060_pct"
echo "step_down_090_pct = $&step_down_090_pct"
echo "step_up_090_pct = $&step_up_090_pct"

* ---- droop of VON at about 0.3 V, between cycles 5 and 6
meas tran da find v(VON) at=5400n
meas tran db find v(VON) at=6700n
let droop_mv_per_us = 1000*(da - db)/1.3
echo "droop_mv_per_us = $&droop_mv_per_us"

* ---- supply current of pd and both integrators over cycles 5 and 6, less the 2 uA bias stand-in
meas tran ivdd avg i(VDD) from=5u to=7u
let iq_ua = -1e6*ivdd - 2
echo "iq_ua = $&iq_ua"

* ---- HOLD again at the end, turn-on side
meas tran von_before find v(VON) at=12090n
meas tran von_hold find v(VON) at=12490n
meas tran h_up find v(UP_ON) at=12490n
meas tran h_va find v(VALID_ON) at=12490n
meas tran h_ea find v(ENA_ON) at=12490n
meas tran h_eb find v(ENB_ON) at=12490n
meas tran h_ec find v(ENC_ON) at=12490n
meas tran h_ed find v(END_ON) at=12490n
let von_hold_mv = 1000*von_hold
let ladder_hold = (h_ea gt vh) + (h_eb gt vh) + 2*(h_ec gt vh) + 4*(h_ed gt vh)
echo "von_before_hold = $&von_before"
echo "von_hold_mv = $&von_hold_mv"
echo "ladder_hold = $&ladder_hold"
if (abs(von_hold_mv) gt 3) or (ladder_hold ne 8) or (h_up lt vh) or (h_va gt vh) or (von_before lt 0.05)
  let fails = fails + 1
end
echo "failures = $&fails"
.endc

.end
