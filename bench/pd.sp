pd bench: windows, decision offset, ladder, unit steps, HOLD and timeout
* ============================================================================
* pd.sp : decision offset and sequencing of pd with both integrators
* ============================================================================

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
* REF runs with a 300 ns period and CMD4 follows 8 ns (turn-on) and 10 ns
* (turn-off) later. Cycle k starts at 50 ns + k x 300 ns. Each edge of E1
* comes 20 ns after its REF edge, and E4 leads it as listed below.
*   cycle   0         HOLD
*   cycles  1 to 21   E4 leads by -1.0, 1.0, -0.9, 0.9 ... -0.1, 0.1, 0 ns
*                     at both edges
*   cycles 22 to 25   turn-on edge E1 at 60 ns, E4 at 45 ns, E1 at -10 ns,
*                     E4 at 4 ns (late or already moved), then E4 leads by
*                     2 ns and -2 ns in turn
*   cycles 22 to 29   turn-off edge E1 at 55 ns, E1 at -10 ns, E4 at 5 ns,
*                     E4 at 45 ns, twice, then E4 leads by 2 ns in cycle 30
*   cycle  31         HOLD again
VREF   refs   0      PULSE(0 {vdd} 50n 0.5n 0.5n 149.5n 300n)
RREF   refs   REF    1k
VCMD4  cmd4s  0      PULSE(0 {vdd} 58n 0.5n 0.5n 151.5n 300n)
RCMD4  cmd4s  CMD4   1k
VE1    e1s    0      PWL(0n 0 70n 0 70.5n {vdd} 220n {vdd} 220.5n 0 370n 0
+ 370.5n {vdd} 520n {vdd} 520.5n 0 670n 0 670.5n {vdd} 820n {vdd} 820.5n 0
+ 970n 0 970.5n {vdd} 1120n {vdd} 1120.5n 0 1270n 0 1270.5n {vdd} 1420n {vdd}
+ 1420.5n 0 1570n 0 1570.5n {vdd} 1720n {vdd} 1720.5n 0 1870n 0 1870.5n {vdd}
+ 2020n {vdd} 2020.5n 0 2170n 0 2170.5n {vdd} 2320n {vdd} 2320.5n 0 2470n 0
+ 2470.5n {vdd} 2620n {vdd} 2620.5n 0 2770n 0 2770.5n {vdd} 2920n {vdd}
+ 2920.5n 0 3070n 0 3070.5n {vdd} 3220n {vdd} 3220.5n 0 3370n 0 3370.5n {vdd}
+ 3520n {vdd} 3520.5n 0 3670n 0 3670.5n {vdd} 3820n {vdd} 3820.5n 0 3970n 0
+ 3970.5n {vdd} 4120n {vdd} 4120.5n 0 4270n 0 4270.5n {vdd} 4420n {vdd}
+ 4420.5n 0 4570n 0 4570.5n {vdd} 4720n {vdd} 4720.5n 0 4870n 0 4870.5n {vdd}
+ 5020n {vdd} 5020.5n 0 5170n 0 5170.5n {vdd} 5320n {vdd} 5320.5n 0 5470n 0
+ 5470.5n {vdd} 5620n {vdd} 5620.5n 0 5770n 0 5770.5n {vdd} 5920n {vdd}
+ 5920.5n 0 6070n 0 6070.5n {vdd} 6220n {vdd} 6220.5n 0 6370n 0 6370.5n {vdd}
+ 6520n {vdd} 6520.5n 0 6710n 0 6710.5n {vdd} 6855n {vdd} 6855.5n 0 6970n 0
+ 6970.5n {vdd} 7090n {vdd} 7090.5n 0 7240n 0 7240.5n {vdd} 7420n {vdd}
+ 7420.5n 0 7570n 0 7570.5n {vdd} 7720n {vdd} 7720.5n 0 7870n 0 7870.5n {vdd}
+ 8055n {vdd} 8055.5n 0 8170n 0 8170.5n {vdd} 8290n {vdd} 8290.5n 0 8470n 0
+ 8470.5n {vdd} 8620n {vdd} 8620.5n 0 8770n 0 8770.5n {vdd} 8920n {vdd}
+ 8920.5n 0 9070n 0 9070.5n {vdd} 9220n {vdd} 9220.5n 0 9370n 0 9370.5n {vdd}
+ 9520n {vdd} 9520.5n 0)
RE1    e1s    E1     1k
VE4    e4s    0      PWL(0n 0 68n 0 68.5n {vdd} 218n {vdd} 218.5n 0 371n 0
+ 371.5n {vdd} 521n {vdd} 521.5n 0 669n 0 669.5n {vdd} 819n {vdd} 819.5n 0
+ 970.9n 0 971.4n {vdd} 1120.9n {vdd} 1121.4n 0 1269.1n 0 1269.6n {vdd}
+ 1419.1n {vdd} 1419.6n 0 1570.8n 0 1571.3n {vdd} 1720.8n {vdd} 1721.3n 0
+ 1869.2n 0 1869.7n {vdd} 2019.2n {vdd} 2019.7n 0 2170.7n 0 2171.2n {vdd}
+ 2320.7n {vdd} 2321.2n 0 2469.3n 0 2469.8n {vdd} 2619.3n {vdd} 2619.8n 0
+ 2770.6n 0 2771.1n {vdd} 2920.6n {vdd} 2921.1n 0 3069.4n 0 3069.9n {vdd}
+ 3219.4n {vdd} 3219.9n 0 3370.5n 0 3371n {vdd} 3520.5n {vdd} 3521n 0
+ 3669.5n 0 3670n {vdd} 3819.5n {vdd} 3820n 0 3970.4n 0 3970.9n {vdd}
+ 4120.4n {vdd} 4120.9n 0 4269.6n 0 4270.1n {vdd} 4419.6n {vdd} 4420.1n 0
+ 4570.3n 0 4570.8n {vdd} 4720.3n {vdd} 4720.8n 0 4869.7n 0 4870.2n {vdd}
+ 5019.7n {vdd} 5020.2n 0 5170.2n 0 5170.7n {vdd} 5320.2n {vdd} 5320.7n 0
+ 5469.8n 0 5470.3n {vdd} 5619.8n {vdd} 5620.3n 0 5770.1n 0 5770.6n {vdd}
+ 5920.1n {vdd} 5920.6n 0 6069.9n 0 6070.4n {vdd} 6219.9n {vdd} 6220.4n 0
+ 6370n 0 6370.5n {vdd} 6520n {vdd} 6520.5n 0 6668n 0 6668.5n {vdd}
+ 6818n {vdd} 6818.5n 0 6995n 0 6995.5n {vdd} 7118n {vdd} 7118.5n 0 7268n 0
+ 7268.5n {vdd} 7405n {vdd} 7405.5n 0 7554n 0 7554.5n {vdd} 7745n {vdd}
+ 7745.5n 0 7868n 0 7868.5n {vdd} 8018n {vdd} 8018.5n 0 8172n 0 8172.5n {vdd}
+ 8318n {vdd} 8318.5n 0 8468n 0 8468.5n {vdd} 8605n {vdd} 8605.5n 0 8772n 0
+ 8772.5n {vdd} 8945n {vdd} 8945.5n 0 9068n 0 9068.5n {vdd} 9218n {vdd}
+ 9218.5n 0 9368n 0 9368.5n {vdd} 9518n {vdd} 9518.5n 0)
RE4    e4s    E4     1k
VHOLD  holds  0      PWL(0 0 0.1n 0 0.6n {vdd} 320n {vdd} 320.5n 0 9345n 0 9345.5n {vdd})
RHOLD  holds  HOLD   1k

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
XPD    VDD18 0 VBN VBP REF CMD4 E1 E4 HOLD UP_ON VALID_ON UP_OFF VALID_OFF
+      RST_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON RST_OFF PRE_OFF
+      SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF pd
XION   VDD18 0 VBP RST_ON UP_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON VON stepint
XIOFF  VDD18 0 VBP RST_OFF UP_OFF PRE_OFF SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF VOFF stepint
* wires of the analog top level, delay line gates, self-test inputs
CE1        E1        0  30f
CE4        E4        0  30f
CCMD4      CMD4      0  30f
CVON       VON       0  80f
CVOFF      VOFF      0  80f
CUP_ON     UP_ON     0  5f
CVALID_ON  VALID_ON  0  5f
CUP_OFF    UP_OFF    0  5f
CVALID_OFF VALID_OFF 0  5f

* ----------------------------------------------------------------------------
* Presets for the unit steps
* ----------------------------------------------------------------------------
* Bench switches set VON to 0.3, 0.6 and 0.9 V before cycles 5, 7 and 9,
* and VOFF to 0.6 V before the turn-off edge of cycle 11. Each preset is
* followed by a down step and an up step of one transfer.
VSET   vset   0      PWL(0 0 1300n 0 1301n 0.3 1900n 0.3 1901n 0.6 2500n 0.6
+ 2501n 0.9)
VSETG  vsetg  0      PWL(0 0 1450n 0 1451n 1 1530n 1 1531n 0 2050n 0 2051n 1
+ 2130n 1 2131n 0 2650n 0 2651n 1 2730n 1 2731n 0)
SSET   VON    vset   vsetg  0      swset
VSETF  vsetf  0      0.6
VSETFG vsetfg 0      PWL(0 0 3450n 0 3451n 1 3490n 1 3491n 0)
SSETF  VOFF   vsetf  vsetfg 0      swset
.model swset sw vt=0.5 vh=0.1 ron=1k roff=1e13

* The maximum step is half the converter bench's.
.options method=gear maxord=2
.tran 1n 9650n 0 0.5n
.save v(VDD18) v(REF) v(CMD4) v(E1) v(E4) v(HOLD) v(UP_ON) v(VALID_ON)
+ v(UP_OFF) v(VALID_OFF) v(RST_ON) v(RST_OFF) v(SHR_ON) v(SHR_OFF)
+ v(ENA_ON) v(ENB_ON) v(ENC_ON) v(END_ON) v(ENA_OFF) v(ENB_OFF) v(ENC_OFF)
+ v(END_OFF) v(VON) v(VOFF) v(xpd.win1) v(xpd.win4) v(xpd.first1b)
+ v(xpd.first4b) v(xion.vrst) v(xioff.vrst) i(VDD)

.control
set num_threads=1
run
let vh = 0.5*v(VDD18)[0]
let vdd0 = v(VDD18)[0]
let fails = 0
let measfail = 0

* ----------------------------------------------------------------------------
* Windows, cycle 2
* ----------------------------------------------------------------------------
let win1_on = -1
meas tran win1_on trig v(REF) val=$&vh rise=1 td=640n targ v(xpd.win1) val=$&vh fall=1 td=645n
let win1_off = -1
meas tran win1_off trig v(REF) val=$&vh fall=1 td=790n targ v(xpd.win1) val=$&vh fall=1 td=795n
let win4_on = -1
meas tran win4_on trig v(CMD4) val=$&vh rise=1 td=650n targ v(xpd.win4) val=$&vh fall=1 td=655n
let win4_off = -1
meas tran win4_off trig v(CMD4) val=$&vh fall=1 td=800n targ v(xpd.win4) val=$&vh fall=1 td=805n
let win1_open = -1
meas tran win1_open trig v(REF) val=$&vh rise=1 td=640n targ v(xpd.win1) val=$&vh rise=1 td=640n
let win4_open = -1
meas tran win4_open trig v(CMD4) val=$&vh rise=1 td=650n targ v(xpd.win4) val=$&vh rise=1 td=650n
if (win1_on lt 0) or (win1_off lt 0) or (win4_on lt 0) or (win4_off lt 0) or (win1_open lt 0) or (win4_open lt 0)
  let measfail = measfail + 1
end
let win1_on_ns = win1_on*1e9
let win1_off_ns = win1_off*1e9
let win4_on_ns = win4_on*1e9
let win4_off_ns = win4_off*1e9
let win1_open_ns = win1_open*1e9
let win4_open_ns = win4_open*1e9
echo "win1_on_ns = $&win1_on_ns"
echo "win1_off_ns = $&win1_off_ns"
echo "win4_on_ns = $&win4_on_ns"
echo "win4_off_ns = $&win4_off_ns"
echo "win1_open_ns = $&win1_open_ns"
echo "win4_open_ns = $&win4_open_ns"
* win1 must hold det1's edge after S1's driver delay (at most 30 ns) and
* end before the slow ramps of light load (50 ns). win4 must hold det4's
* turn-off edge, which the mismatch bench puts up to 19 ns after CMD4.
if (win1_on_ns lt 32) or (win1_on_ns gt 46) or (win1_off_ns lt 32) or (win1_off_ns gt 46)
  let fails = fails + 1
end
if (win4_on_ns lt 20) or (win4_on_ns gt 32) or (win4_off_ns lt 20) or (win4_off_ns gt 32)
  let fails = fails + 1
end

* ----------------------------------------------------------------------------
* Decisions, read after each sequence
* ----------------------------------------------------------------------------
* Turn-on results are read 140 ns after REF rises, turn-off results 140 ns
* after it falls. A want of 9 is not checked: the decision at leads below
* 0.5 ns belongs to the offset, and UP after the tie is either.
compose up_on_want  values 1 0 1 0 1 0 1 0 1 0 1 0 1 9 9 9 9 9 9 9 9 9 9 9 9 9 1 0 1 0 1 1
compose va_on_want  values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 0
compose n_on_want   values 8 4 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 8
compose up_off_want values 1 0 1 0 1 0 1 0 1 0 1 0 1 9 9 9 9 9 9 9 9 9 9 9 9 9 9 9 9 9 1 1
compose va_off_want values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 0
compose n_off_want  values 8 4 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 8 8
let ncyc = length(up_on_want)
let got_up_on  = 0*up_on_want
let got_va_on  = 0*up_on_want
let got_n_on   = 0*up_on_want
let got_up_off = 0*up_on_want
let got_va_off = 0*up_on_want
let got_n_off  = 0*up_on_want
let k = 0
while k lt ncyc
  let tk = 50n + k*300n + 140n
  let j = 0
  while j lt 2
    let m_up = -99
    let m_va = -99
    let m_ea = -99
    let m_eb = -99
    let m_ec = -99
    let m_ed = -99
    if j eq 0
      meas tran m_up find v(UP_ON) at=$&tk
      meas tran m_va find v(VALID_ON) at=$&tk
      meas tran m_ea find v(ENA_ON) at=$&tk
      meas tran m_eb find v(ENB_ON) at=$&tk
      meas tran m_ec find v(ENC_ON) at=$&tk
      meas tran m_ed find v(END_ON) at=$&tk
    else
      meas tran m_up find v(UP_OFF) at=$&tk
      meas tran m_va find v(VALID_OFF) at=$&tk
      meas tran m_ea find v(ENA_OFF) at=$&tk
      meas tran m_eb find v(ENB_OFF) at=$&tk
      meas tran m_ec find v(ENC_OFF) at=$&tk
      meas tran m_ed find v(END_OFF) at=$&tk
    end
    if (m_up lt -90) or (m_va lt -90) or (m_ea lt -90) or (m_eb lt -90) or (m_ec lt -90) or (m_ed lt -90)
      let measfail = measfail + 1
    end
    let nn = (m_ea gt vh) + (m_eb gt vh) + 2*(m_ec gt vh) + 4*(m_ed gt vh)
    if j eq 0
      let got_up_on[k] = m_up gt vh
      let got_va_on[k] = m_va gt vh
      let got_n_on[k] = nn
    else
      let got_up_off[k] = m_up gt vh
      let got_va_off[k] = m_va gt vh
      let got_n_off[k] = nn
    end
    let tk = tk + 150n
    let j = j + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Decision offset, cycles 1 to 21
* ----------------------------------------------------------------------------
* The offset is the lead of E4 at which the decision turns from down to up,
* halfway between the largest lead decided down and the smallest decided up.
* Leads run -1.0, 1.0, -0.9, 0.9 ... -0.1, 0.1, 0 ns. They are built here
* because compose reads a minus sign between two values as a subtraction.
let nlead = 21
let lead = vector(nlead)
let i = 0
while i lt nlead - 1
  let lead[i] = (1 - 0.1*floor(i/2))*(2*(i - 2*floor(i/2)) - 1)
  let i = i + 1
end
let lead[nlead - 1] = 0
let dn_max_on = -2
let up_min_on = 2
let dn_max_off = -2
let up_min_off = 2
let i = 0
while i lt nlead
  let k = i + 1
  if got_va_on[k] eq 0
    let fails = fails + 1
    let ll = lead[i]
    echo "no valid turn-on decision at lead $&ll ns"
  end
  if got_va_off[k] eq 0
    let fails = fails + 1
    let ll = lead[i]
    echo "no valid turn-off decision at lead $&ll ns"
  end
  if (got_up_on[k] eq 0) and (lead[i] gt dn_max_on)
    let dn_max_on = lead[i]
  end
  if (got_up_on[k] eq 1) and (lead[i] lt up_min_on)
    let up_min_on = lead[i]
  end
  if (got_up_off[k] eq 0) and (lead[i] gt dn_max_off)
    let dn_max_off = lead[i]
  end
  if (got_up_off[k] eq 1) and (lead[i] lt up_min_off)
    let up_min_off = lead[i]
  end
  let i = i + 1
end
if (dn_max_on gt up_min_on) or (dn_max_off gt up_min_off)
  let fails = fails + 1
  echo "decision not monotonic in the lead"
end
let offset_on_signed_ns = (dn_max_on + up_min_on)/2
let offset_off_signed_ns = (dn_max_off + up_min_off)/2
let offset_on_ns = abs(offset_on_signed_ns)
let offset_off_ns = abs(offset_off_signed_ns)
echo "offset_on_ns = $&offset_on_ns"
echo "offset_off_ns = $&offset_off_ns"
echo "offset_on_signed_ns = $&offset_on_signed_ns"
echo "offset_off_signed_ns = $&offset_off_signed_ns"

* tie, cycle 21: time from the arrivals to the grant. The search for the
* grant starts 1 ns before the arrivals, after the grant that the previous
* phase leaves until CMD4 switches.
let tie_on = -1
let tie_on_a = -1
let tie_on_b = -1
meas tran tie_on_a trig v(E1) val=$&vh rise=1 td=6350n targ v(xpd.first1b) val=$&vh fall=1 td=6369n
meas tran tie_on_b trig v(E1) val=$&vh rise=1 td=6350n targ v(xpd.first4b) val=$&vh fall=1 td=6369n
if (tie_on_a gt 0) and (tie_on_a lt 100n)
  let tie_on = tie_on_a
end
if (tie_on_b gt 0) and (tie_on_b lt 100n)
  let tie_on = tie_on_b
end
let tie_off = -1
let tie_off_a = -1
let tie_off_b = -1
meas tran tie_off_a trig v(E1) val=$&vh fall=1 td=6500n targ v(xpd.first1b) val=$&vh fall=1 td=6519n
meas tran tie_off_b trig v(E1) val=$&vh fall=1 td=6500n targ v(xpd.first4b) val=$&vh fall=1 td=6519n
if (tie_off_a gt 0) and (tie_off_a lt 100n)
  let tie_off = tie_off_a
end
if (tie_off_b gt 0) and (tie_off_b lt 100n)
  let tie_off = tie_off_b
end
if (tie_on lt 0) or (tie_off lt 0)
  let measfail = measfail + 1
end
let tie_on_ns = tie_on*1e9
let tie_off_ns = tie_off*1e9
echo "tie_on_ns = $&tie_on_ns"
echo "tie_off_ns = $&tie_off_ns"
if (tie_on_ns gt 5) or (tie_off_ns gt 5)
  let fails = fails + 1
end

* ----------------------------------------------------------------------------
* Timeout, turn-off edge without a valid decision from cycle 22
* ----------------------------------------------------------------------------
let t_rst = -1
meas tran t_rst when v(RST_OFF)=$&vh rise=1 td=6650n
let t_rel = -1
meas tran t_rel when v(RST_OFF)=$&vh fall=1 td=$&t_rst
if (t_rst lt 0) or (t_rel lt 0)
  let measfail = measfail + 1
end
let timeout_cycles = floor((t_rst - 6650n - 150n)/300n) + 1
let release_cycle = floor((t_rel - 50n)/300n)
echo "timeout_cycles = $&timeout_cycles"
echo "release_cycle = $&release_cycle"
if (timeout_cycles lt 7) or (timeout_cycles gt 8) or (release_cycle ne 30)
  let fails = fails + 1
end
* from the first read after RST, the turn-off side is back at UP = 1 and 8
let k = 22
while k le 29
  if 50n + k*300n + 290n gt t_rst
    let up_off_want[k] = 1
    let n_off_want[k] = 8
  end
  let k = k + 1
end
let voff_before = -99
let voff_reset = -99
let voff_after = -99
let reset_level = -99
meas tran voff_before find v(VOFF) at=6640n
meas tran voff_reset find v(VOFF) at=9140n
meas tran voff_after find v(VOFF) at=9290n
meas tran reset_level find v(xioff.vrst) at=9140n
if (voff_before lt -90) or (voff_reset lt -90) or (voff_after lt -90) or (reset_level lt -90)
  let measfail = measfail + 1
end
let voff_reset_mv = 1000*(voff_reset - reset_level)
let voff_release_mv = 1000*(voff_after - reset_level)
echo "reset_level = $&reset_level"
echo "voff_before_timeout = $&voff_before"
echo "voff_after_timeout_mv = $&voff_reset_mv"
echo "voff_release_mv = $&voff_release_mv"
if (voff_before lt 0.05) or (abs(voff_reset_mv) gt 3) or (voff_release_mv lt 50)
  let fails = fails + 1
end

* ----------------------------------------------------------------------------
* Compare with the wanted results
* ----------------------------------------------------------------------------
let k = 0
while k lt ncyc
  let bad = 0
  if up_on_want[k] lt 9
    let bad = bad + (got_up_on[k] ne up_on_want[k])
  end
  if up_off_want[k] lt 9
    let bad = bad + (got_up_off[k] ne up_off_want[k])
  end
  let bad = bad + (got_va_on[k] ne va_on_want[k]) + (got_n_on[k] ne n_on_want[k])
  let bad = bad + (got_va_off[k] ne va_off_want[k]) + (got_n_off[k] ne n_off_want[k])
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
let ladder_on_c1 = got_n_on[1]
let ladder_on_c2 = got_n_on[2]
let ladder_on_c3 = got_n_on[3]
let ladder_off_c1 = got_n_off[1]
let ladder_off_c2 = got_n_off[2]
let ladder_off_c3 = got_n_off[3]
let valid_late_e1_on = got_va_on[22]
let valid_late_e4_on = got_va_on[23]
let valid_moved_e1_on = got_va_on[24]
let valid_moved_e4_on = got_va_on[25]
let valid_late_e1_off = got_va_off[22]
let valid_moved_e1_off = got_va_off[23]
let valid_moved_e4_off = got_va_off[24]
let valid_late_e4_off = got_va_off[25]
echo "ladder_on_c1 = $&ladder_on_c1"
echo "ladder_on_c2 = $&ladder_on_c2"
echo "ladder_on_c3 = $&ladder_on_c3"
echo "ladder_off_c1 = $&ladder_off_c1"
echo "ladder_off_c2 = $&ladder_off_c2"
echo "ladder_off_c3 = $&ladder_off_c3"
echo "valid_late_e1_on = $&valid_late_e1_on"
echo "valid_late_e4_on = $&valid_late_e4_on"
echo "valid_moved_e1_on = $&valid_moved_e1_on"
echo "valid_moved_e4_on = $&valid_moved_e4_on"
echo "valid_late_e1_off = $&valid_late_e1_off"
echo "valid_late_e4_off = $&valid_late_e4_off"
echo "valid_moved_e1_off = $&valid_moved_e1_off"
echo "valid_moved_e4_off = $&valid_moved_e4_off"

* ----------------------------------------------------------------------------
* No step without a qualified pair, and the step delay
* ----------------------------------------------------------------------------
* VON across each sequence of cycles 22 to 25, largest change
let von_unqualified_mv = 0
let k = 22
while k le 25
  let t0 = 50n + k*300n - 5n
  let t1 = t0 + 145n
  let va = -99
  let vb = -99
  meas tran va find v(VON) at=$&t0
  meas tran vb find v(VON) at=$&t1
  if (va lt -90) or (vb lt -90)
    let measfail = measfail + 1
  end
  if abs(1000*(vb - va)) gt abs(von_unqualified_mv)
    let von_unqualified_mv = 1000*(vb - va)
  end
  let k = k + 1
end
let t_step = -1
meas tran t_step trig v(E1) val=$&vh rise=1 td=7850n targ v(SHR_ON) val=$&vh fall=1 td=7850n
if t_step lt 0
  let measfail = measfail + 1
end
let step_delay_ns = t_step*1e9
echo "von_unqualified_mv = $&von_unqualified_mv"
echo "step_delay_ns = $&step_delay_ns"
if (abs(von_unqualified_mv) gt 0.5) or (step_delay_ns gt 100)
  let fails = fails + 1
end

* ----------------------------------------------------------------------------
* Unit steps, as % of the distance to the rail they approach
* ----------------------------------------------------------------------------
compose tpre values 1550n 2150n 2750n 3500n
compose dn_pct values 0 0 0 0
compose up_pct values 0 0 0 0
let j = 0
while j lt 4
  let t0 = tpre[j] - 5n
  let t1 = tpre[j] + 140n
  let t2 = tpre[j] + 295n
  let t3 = tpre[j] + 440n
  let va = -99
  let vb = -99
  let vc = -99
  let vd = -99
  if j lt 3
    meas tran va find v(VON) at=$&t0
    meas tran vb find v(VON) at=$&t1
    meas tran vc find v(VON) at=$&t2
    meas tran vd find v(VON) at=$&t3
  else
    meas tran va find v(VOFF) at=$&t0
    meas tran vb find v(VOFF) at=$&t1
    meas tran vc find v(VOFF) at=$&t2
    meas tran vd find v(VOFF) at=$&t3
  end
  if (va lt -90) or (vb lt -90) or (vc lt -90) or (vd lt -90)
    let measfail = measfail + 1
  end
  let dn_pct[j] = -100*(vb - va)/va
  let up_pct[j] = 100*(vd - vc)/(vdd0 - vc)
  if (dn_pct[j] lt 0.6) or (dn_pct[j] gt 1.1) or (up_pct[j] lt 0.6) or (up_pct[j] gt 1.1)
    let fails = fails + 1
  end
  let j = j + 1
end
let step_down_030_pct = dn_pct[0]
let step_up_030_pct = up_pct[0]
let step_down_060_pct = dn_pct[1]
let step_up_060_pct = up_pct[1]
let step_down_090_pct = dn_pct[2]
let step_up_090_pct = up_pct[2]
let step_down_off_060_pct = dn_pct[3]
let step_up_off_060_pct = up_pct[3]
echo "step_down_030_pct = $&step_down_030_pct"
echo "step_up_030_pct = $&step_up_030_pct"
echo "step_down_060_pct = $&step_down_060_pct"
echo "step_up_060_pct = $&step_up_060_pct"
echo "step_down_090_pct = $&step_down_090_pct"
echo "step_up_090_pct = $&step_up_090_pct"
echo "step_down_off_060_pct = $&step_down_off_060_pct"
echo "step_up_off_060_pct = $&step_up_off_060_pct"

* ----------------------------------------------------------------------------
* Droop of VOFF without steps, cycles 23 to 27
* ----------------------------------------------------------------------------
let da = -99
let db = -99
meas tran da find v(VOFF) at=7240n
meas tran db find v(VOFF) at=8440n
if (da lt -90) or (db lt -90)
  let measfail = measfail + 1
end
let droop_mv_per_us = 1000*(da - db)/1.2
echo "droop_mv_per_us = $&droop_mv_per_us"

* ----------------------------------------------------------------------------
* Supply current of pd and both integrators, cycles 13 to 18
* ----------------------------------------------------------------------------
let ivdd = 0
meas tran ivdd avg i(VDD) from=3950n to=5750n
let iq_ua = -1e6*ivdd - 2
echo "iq_ua = $&iq_ua"

* ----------------------------------------------------------------------------
* HOLD, in cycle 0 and again in cycle 31
* ----------------------------------------------------------------------------
compose thold values 190n 9490n
compose vhold values 0 0 0 0
let j = 0
while j lt 2
  let ta = thold[j]
  let tb = thold[j] + 150n
  let r1 = -99
  let r2 = -99
  let v1 = -99
  let v2 = -99
  let z1 = -99
  let z2 = -99
  meas tran r1 find v(RST_ON) at=$&ta
  meas tran v1 find v(VON) at=$&ta
  meas tran z1 find v(xion.vrst) at=$&ta
  meas tran r2 find v(RST_OFF) at=$&tb
  meas tran v2 find v(VOFF) at=$&tb
  meas tran z2 find v(xioff.vrst) at=$&tb
  if (r1 lt -90) or (r2 lt -90) or (v1 lt -90) or (v2 lt -90) or (z1 lt -90) or (z2 lt -90)
    let measfail = measfail + 1
  end
  let v1 = v1 - z1
  let v2 = v2 - z2
  let vhold[2*j] = 1000*v1
  let vhold[2*j+1] = 1000*v2
  if (r1 lt vh) or (r2 lt vh) or (abs(1000*v1) gt 3) or (abs(1000*v2) gt 3)
    let fails = fails + 1
  end
  let j = j + 1
end
let von_hold_mv = vhold[2]
let voff_hold_mv = vhold[3]
echo "von_hold_mv = $&von_hold_mv"
echo "voff_hold_mv = $&voff_hold_mv"

if measfail gt 0
  echo "measurement failed: $&measfail"
  let fails = fails + measfail
end
echo "failures = $&fails"
.endc

.end
