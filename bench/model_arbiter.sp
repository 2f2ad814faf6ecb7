model_arbiter: decision offset of pd at both edges, for the loop model
* ============================================================================
* model_arbiter.sp : pd's decision against the E4 lead in 0.03 ns steps
* ============================================================================
* The model bench runs this deck in its own folder, where header.spice and
* cells.spice include the corner's header and netlist. The stimulus is the
* pd bench's, from 1 kohm sources with 0.5 ns edges, over a narrower sweep.
* REF runs with a 300 ns period and CMD4 follows 8 ns (turn-on) and 10 ns
* (turn-off) later. Cycle k starts at 50 ns + k x 300 ns, and each E1 edge
* comes 20 ns after its REF edge.
*   cycle   0         HOLD
*   cycles  1 to 11   E4 leads by -0.15, 0.15, -0.12, 0.12 ... -0.03, 0.03,
*                     0 ns at both edges

.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD    VDD18  0      {vdd}
VP     VP     0      5.3
IREF   VDD18  IREF   10u
XBIAS  VDD18  0      IREF   VBN    VBP    IB1    IB4    bias
* the detectors' bias diodes, as loads of IB1 and IB4
XD1    IB1    IB1    0      0      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4    IB4    IB4    VP     VP     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Stimulus, 1 kohm sources with 0.5 ns edges
* ----------------------------------------------------------------------------
VREF   refs   0      PULSE(0 {vdd} 50n 0.5n 0.5n 149.5n 300n)
RREF   refs   REF    1k
VCMD4  cmd4s  0      PULSE(0 {vdd} 58n 0.5n 0.5n 151.5n 300n)
RCMD4  cmd4s  CMD4   1k
VE1    e1s    0      PULSE(0 {vdd} 70n 0.5n 0.5n 149.5n 300n)
RE1    e1s    E1     1k
VE4    e4s    0      PWL(0n 0 70n 0 70.5n {vdd} 220n {vdd} 220.5n 0 370.15n 0
+      370.65n {vdd} 520.15n {vdd} 520.65n 0 669.85n 0 670.35n {vdd}
+      819.85n {vdd} 820.35n 0 970.12n 0 970.62n {vdd} 1120.12n {vdd}
+      1120.62n 0 1269.88n 0 1270.38n {vdd} 1419.88n {vdd} 1420.38n 0
+      1570.09n 0 1570.59n {vdd} 1720.09n {vdd} 1720.59n 0 1869.91n 0
+      1870.41n {vdd} 2019.91n {vdd} 2020.41n 0 2170.06n 0 2170.56n {vdd}
+      2320.06n {vdd} 2320.56n 0 2469.94n 0 2470.44n {vdd} 2619.94n {vdd}
+      2620.44n 0 2770.03n 0 2770.53n {vdd} 2920.03n {vdd} 2920.53n 0
+      3069.97n 0 3070.47n {vdd} 3219.97n {vdd} 3220.47n 0 3370n 0
+      3370.5n {vdd} 3520n {vdd} 3520.5n 0)
RE4    e4s    E4     1k
VHOLD  holds  0      PWL(0 0 0.1n 0 0.6n {vdd} 320n {vdd} 320.5n 0)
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

* The maximum step is half the converter bench's.
.options method=gear maxord=2 reltol=1e-4
.tran 1n 3650n 0 0.5n
.save v(VDD18) v(UP_ON) v(VALID_ON) v(UP_OFF) v(VALID_OFF)

.control
set num_threads=1
run
let vh = 0.5*v(VDD18)[0]

* ----------------------------------------------------------------------------
* Decisions, 140 ns after each REF edge
* ----------------------------------------------------------------------------
* Leads are built here because compose reads a minus sign between two
* values as a subtraction.
let nlead = 11
let lead = vector(nlead)
let i = 0
while i lt nlead - 1
  let lead[i] = (0.15 - 0.03*floor(i/2))*(2*(i - 2*floor(i/2)) - 1)
  let i = i + 1
end
let lead[nlead - 1] = 0

let fails = 0
let dn_max_on = -2
let up_min_on = 2
let dn_max_off = -2
let up_min_off = 2
let i = 0
while i lt nlead
  let t_on = 50n + (i + 1)*300n + 140n
  let t_off = t_on + 150n
  let dec_on = -99
  let val_on = -99
  let dec_off = -99
  let val_off = -99
  meas tran dec_on find v(UP_ON) at=$&t_on
  meas tran val_on find v(VALID_ON) at=$&t_on
  meas tran dec_off find v(UP_OFF) at=$&t_off
  meas tran val_off find v(VALID_OFF) at=$&t_off
  if (dec_on lt -90) or (val_on lt -90) or (dec_off lt -90) or (val_off lt -90)
    let fails = fails + 1
  end
  if (val_on lt vh) or (val_off lt vh)
    let fails = fails + 1
    let ll = lead[i]
    echo "no valid decision at lead $&ll ns"
  end
  if (dec_on lt vh) and (lead[i] gt dn_max_on)
    let dn_max_on = lead[i]
  end
  if (dec_on gt vh) and (lead[i] lt up_min_on)
    let up_min_on = lead[i]
  end
  if (dec_off lt vh) and (lead[i] gt dn_max_off)
    let dn_max_off = lead[i]
  end
  if (dec_off gt vh) and (lead[i] lt up_min_off)
    let up_min_off = lead[i]
  end
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Offset, where the decision turns from down to up
* ----------------------------------------------------------------------------
if (dn_max_on gt up_min_on) or (dn_max_off gt up_min_off)
  let fails = fails + 1
  echo "decision not monotonic in the lead"
end
if (dn_max_on lt -1) or (up_min_on gt 1) or (dn_max_off lt -1) or (up_min_off gt 1)
  let fails = fails + 1
  echo "decision did not turn inside the sweep"
end
let offset_on = (dn_max_on + up_min_on)/2
let offset_off = (dn_max_off + up_min_off)/2
echo "arbiter_offset_on_ns = $&offset_on"
echo "arbiter_offset_off_ns = $&offset_off"
echo "arbiter_failures = $&fails"
echo "arbiter_run_done"
quit
.endc

.end
