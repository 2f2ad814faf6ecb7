mismatch bench: detection path skew from the switch currents to the arbiter
* ============================================================================
* mismatch.sp : detection path skew, replica switches to pd's arbiter
* ============================================================================
* Each detector sits on a 1/100 replica of its power switch. The replica
* carries 1/100 of the inductor current and its drain is clamped by a diode
* at its off level, so current leads voltage at turn-on and voltage leads
* current at turn-off, as in the converter. Each replica gate is driven
* through separate turn-on and turn-off resistances, set for the converter's
* drain-source slopes at tt (about 0.8 V/ns at S1, 1 V/ns at S4).

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
.param vpos     = 5.3
.param ton1     = 50n
.param toff1    = 730n
.param ton2     = 1050n
.param ivalley  = 2.1m
.param ipeak    = 4.4m
.param tlead4   = 0
.param ron1     = 90k
.param roff1    = 60k
.param ron4     = 205k
.param roff4    = 70k

VDD   VDD18 0    {vdd}
VINB  VINB  0    {vin}
VIND  VIND  0    {vin}
VPB   VPB   0    {vpos}
VPD   VPD   0    {vpos}
VNEG  NEG   0    -15
VHI   HI    0    20
IREF  VDD18 IREF 10u

XBIAS VDD18 0 IREF VBN VBP IB1 IB4 bias

* ----------------------------------------------------------------------------
* S1 replica: pfet_g5v0d10v5 W=120, source at VIN, drain X1
* ----------------------------------------------------------------------------
VI1   VINB S1S  0
XS1   X1 GS1 S1S VINB sky130_fd_pr__pfet_g5v0d10v5 W=120 L=0.5 nf=12
+     ad=34.8 as=34.8 pd=260 ps=260
VG1   GD1 0 PWL(0 {vin} {ton1-2n} {vin} {ton1} 0 {toff1-2n} 0 {toff1} {vin}
+     {ton2-2n} {vin} {ton2} 0)
BG1   GD1 GS1 I = v(GD1,GS1) < 0 ? v(GD1,GS1)/{ron1} : v(GD1,GS1)/{roff1}
IL1   X1 NEG PWL(0 {ivalley} {ton1} {ivalley} {toff1} {ipeak} {ton2} {ivalley})
DCL1  CL1 X1 dclamp
VCL1  CL1 0 {vin-5.05+0.39}

* ----------------------------------------------------------------------------
* S4 replica: nfet_g5v0d10v5 W=60, source at PGND, drain X3
* ----------------------------------------------------------------------------
VI4   S4S 0 0
XS4   X3 GS4 S4S 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6
+     ad=17.4 as=17.4 pd=130 ps=130
VG4   GD4 0 PWL(0 0 {ton1-2n+tlead4} 0 {ton1+tlead4} {vpos}
+     {toff1-2n+tlead4} {vpos} {toff1+tlead4} 0
+     {ton2-2n+tlead4} 0 {ton2+tlead4} {vpos})
BG4   GD4 GS4 I = v(GD4,GS4) > 0 ? v(GD4,GS4)/{ron4} : v(GD4,GS4)/{roff4}
IL4   HI X3 PWL(0 {ivalley} {ton1} {ivalley} {toff1} {ipeak} {ton2} {ivalley})
DCL4  X3 CL4 dclamp
VCL4  CL4 0 {6.0-0.39}

.model dclamp d is=1n n=1.0 rs=2 cjo=0.5p vj=0.6 m=0.5 tt=0

* ----------------------------------------------------------------------------
* Detection paths
* ----------------------------------------------------------------------------
VK1   S1S  S1K 0
VX1   X1   X1K 0
XDET1 VIND 0 S1K X1K IB1 D1 D1B det1
XLS1  VDD18 0 D1 D1B E1 ls_det

VK4   S4K  S4S 0
VX4   X3K  X3  0
XDET4 VPD 0 S4K X3K IB4 D4 D4B det4
XLS4  VDD18 0 D4 D4B E4 ls_det lfall=35 lrise=15
* det4's edge trim, as in homing_edge

* ----------------------------------------------------------------------------
* Decision logic up to its arbiter
* ----------------------------------------------------------------------------
* REF and CMD4 switch 10 ns and 7 ns ahead of the replica gates, about as far
* as S1's driver and S4's buffer put them, so that E1 and E4 arrive inside
* their windows. The detection paths end at the arbiter's requests, req1b and
* req4b, which fall as each arrival is accepted.
VREF  refs  0    PWL(0 0 {ton1-10n} 0 {ton1-9.5n} {vdd} {toff1-10n} {vdd}
+     {toff1-9.5n} 0)
RREF  refs  REF  1k
VCMD4 cmds  0    PWL(0 0 {ton1-7n+tlead4} 0 {ton1-6.5n+tlead4} {vdd}
+     {toff1-7n+tlead4} {vdd} {toff1-6.5n+tlead4} 0)
RCMD4 cmds  CMD4 1k
VHOLD HOLD  0    0
CE1   E1    0    30f
CE4   E4    0    30f
XPD   VDD18 0 VBN VBP REF CMD4 E1 E4 HOLD UP_ON VALID_ON UP_OFF VALID_OFF
+     RST_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON RST_OFF PRE_OFF
+     SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF pd

* ----------------------------------------------------------------------------
* Trip levels
* ----------------------------------------------------------------------------
* A second pair of detectors sees drain-source ramps of about 9 mV/ns. The
* trip is the mean of the rising and falling crossings, which cancels most
* of the path delay.
IREFT  VDD18 IREFT 10u
XBIAST VDD18 0 IREFT VBNT VBPT IB1T IB4T bias

VINT   VINT  0    {vin}
VR1    VINT  X1T  PWL(0 0.2 100n 0.2 500n 3.5 600n 3.5 1000n 0.2)
XDET1T VINT  0 VINT X1T IB1T D1T D1BT det1

VPT    VPT   0    {vpos}
VR4    X3T   0    PWL(0 0.2 100n 0.2 500n 4.5 600n 4.5 1000n 0.2)
XDET4T VPT   0 0 X3T IB4T D4T D4BT det4

.control
set num_threads=1
save v(X1T) v(X3T) v(D1T) v(D4T) v(VINT) v(VPT) v(xdet1.g) v(X1) v(S1S) v(X3) v(E1) v(E4) v(VDD18) i(VI1) i(VI4)
+    v(REF) v(CMD4) v(xpd.req1b) v(xpd.req4b)
+    i(VIND) i(VK1) i(VX1) i(VPD)
tran 0.1n 1060n 0 0.5n

let vds1 = v(S1S) - v(X1)
let vds4 = v(X3)
let is1  = i(VI1)
let is4  = i(VI4)
let vmid = v(VDD18)[0]/2

* a failed measure leaves its preset of -1
let ti1_on = -1
let ti4_on = -1
let te1_on = -1
let te4_on = -1
let tv1_on = -1
let tv4_on = -1
let tsl1_a = -1
let tsl1_b = -1
let tsl4_a = -1
let tsl4_b = -1
let ti1_off = -1
let ti4_off = -1
let te1_off = -1
let te4_off = -1
let tv1_off = -1
let tv4_off = -1
let tsl1_c = -1
let tsl1_d = -1
let tsl4_c = -1
let tsl4_d = -1
let tq1_on = -1
let tq4_on = -1
let tq1_off = -1
let tq4_off = -1
let tc1_on = -1
let tc4_on = -1
let tc1_off = -1
let tc4_off = -1

* turn-on
meas tran ti1_on  when is1=1.05m rise=1 from=40n
meas tran ti4_on  when is4=1.05m rise=1 from=40n
meas tran te1_on  when v(E1)=vmid rise=1 from=40n
meas tran te4_on  when v(E4)=vmid rise=1 from=40n
meas tran tv1_on  when vds1=1.2 fall=1 from=40n
meas tran tv4_on  when vds4=2.15 fall=1 from=40n
meas tran tsl1_a  when vds1=3.5 fall=1 from=40n
meas tran tsl1_b  when vds1=1.5 fall=1 from=40n
meas tran tsl4_a  when vds4=3.5 fall=1 from=40n
meas tran tsl4_b  when vds4=1.5 fall=1 from=40n

* requests: each is high from 1 ns after its reference edge until the
* arrival is accepted
meas tran tc1_on  when v(REF)=vmid rise=1
meas tran tc4_on  when v(CMD4)=vmid rise=1
let tc1_on = tc1_on + 1n
let tc4_on = tc4_on + 1n
meas tran tq1_on  when v(xpd.req1b)=vmid fall=1 from=$&tc1_on
meas tran tq4_on  when v(xpd.req4b)=vmid fall=1 from=$&tc4_on

* turn-off
meas tran ti1_off when is1=2.2m fall=1 from=720n
meas tran ti4_off when is4=2.2m fall=1 from=720n
meas tran te1_off when v(E1)=vmid fall=1 from=720n
meas tran te4_off when v(E4)=vmid fall=1 from=720n
meas tran tv1_off when vds1=1.2 rise=1 from=720n
meas tran tv4_off when vds4=2.15 rise=1 from=720n
meas tran tsl1_c  when vds1=1.5 rise=1 from=720n
meas tran tsl1_d  when vds1=3.5 rise=1 from=720n
meas tran tsl4_c  when vds4=1.5 rise=1 from=720n
meas tran tsl4_d  when vds4=3.5 rise=1 from=720n
meas tran tc1_off when v(REF)=vmid fall=1
meas tran tc4_off when v(CMD4)=vmid fall=1
let tc1_off = tc1_off + 1n
let tc4_off = tc4_off + 1n
meas tran tq1_off when v(xpd.req1b)=vmid fall=1 from=$&tc1_off
meas tran tq4_off when v(xpd.req4b)=vmid fall=1 from=$&tc4_off

* trip levels on the slow ramps
let vds1t = v(VINT) - v(X1T)
let vds4t = v(X3T)
let vh1 = v(VINT)[0]/2
let vh4 = v(VPT)[0]/2
let vt1_up = -1
let vt1_dn = -1
let vt4_up = -1
let vt4_dn = -1
meas tran vt1_up find vds1t when v(D1T)=vh1 fall=1 from=100n
meas tran vt1_dn find vds1t when v(D1T)=vh1 rise=1 from=550n
meas tran vt4_up find vds4t when v(D4T)=vh4 fall=1 from=100n
meas tran vt4_dn find vds4t when v(D4T)=vh4 rise=1 from=550n
meas tran gate1 avg v(xdet1.g) from=50n to=1050n

* average current over one period
let idet1 = -i(VIND) + i(VK1) + i(VX1)
let idet4 = -i(VPD)
meas tran idet1_avg avg idet1 from=50n to=1050n
meas tran idet4_avg avg idet4 from=50n to=1050n

let fails = 0
if ti1_on < 0
  let fails = fails + 1
end
if ti4_on < 0
  let fails = fails + 1
end
if te1_on < 0
  let fails = fails + 1
end
if te4_on < 0
  let fails = fails + 1
end
if tv1_on < 0
  let fails = fails + 1
end
if tv4_on < 0
  let fails = fails + 1
end
if tsl1_a < 0
  let fails = fails + 1
end
if tsl1_b < 0
  let fails = fails + 1
end
if tsl4_a < 0
  let fails = fails + 1
end
if tsl4_b < 0
  let fails = fails + 1
end
if ti1_off < 0
  let fails = fails + 1
end
if ti4_off < 0
  let fails = fails + 1
end
if te1_off < 0
  let fails = fails + 1
end
if te4_off < 0
  let fails = fails + 1
end
if tv1_off < 0
  let fails = fails + 1
end
if tv4_off < 0
  let fails = fails + 1
end
if tsl1_c < 0
  let fails = fails + 1
end
if tsl1_d < 0
  let fails = fails + 1
end
if tsl4_c < 0
  let fails = fails + 1
end
if tsl4_d < 0
  let fails = fails + 1
end
if (tc1_on < 0) or (tc4_on < 0) or (tq1_on < 0) or (tq4_on < 0)
  let fails = fails + 1
end
if (tc1_off < 0) or (tc4_off < 0) or (tq1_off < 0) or (tq4_off < 0)
  let fails = fails + 1
end
if vt1_up < 0
  let fails = fails + 1
end
if vt1_dn < 0
  let fails = fails + 1
end
if vt4_up < 0
  let fails = fails + 1
end
if vt4_dn < 0
  let fails = fails + 1
end
if fails > 0
  echo "measurement failed"
  quit 1
end

* skew up to the arbiter's requests, and up to E1 and E4
let skew_rise = ((tq4_on - ti4_on) - (tq1_on - ti1_on))*1e9
let skew_fall = ((tq4_off - ti4_off) - (tq1_off - ti1_off))*1e9
let skew_rise_e = ((te4_on - ti4_on) - (te1_on - ti1_on))*1e9
let skew_fall_e = ((te4_off - ti4_off) - (te1_off - ti1_off))*1e9
let d1_on  = (tq1_on - tv1_on)*1e9
let d4_on  = (tq4_on - tv4_on)*1e9
let d1_off = (tq1_off - tv1_off)*1e9
let d4_off = (tq4_off - tv4_off)*1e9
let a1_on  = (tq1_on - te1_on)*1e9
let a4_on  = (tq4_on - te4_on)*1e9
let a1_off = (tq1_off - te1_off)*1e9
let a4_off = (tq4_off - te4_off)*1e9
let slope1_on  = 2/(tsl1_b - tsl1_a)*1e-9
let slope4_on  = 2/(tsl4_b - tsl4_a)*1e-9
let slope1_off = 2/(tsl1_d - tsl1_c)*1e-9
let slope4_off = 2/(tsl4_d - tsl4_c)*1e-9
let iq1 = idet1_avg*1e6
let iq4 = idet4_avg*1e6
echo "skew_rise_ns = $&skew_rise"
echo "skew_fall_ns = $&skew_fall"
echo "skew_rise_e_ns = $&skew_rise_e"
echo "skew_fall_e_ns = $&skew_fall_e"
echo "arbiter1_rise_ns = $&a1_on"
echo "arbiter4_rise_ns = $&a4_on"
echo "arbiter1_fall_ns = $&a1_off"
echo "arbiter4_fall_ns = $&a4_off"
echo "path1_rise_ns = $&d1_on"
echo "path4_rise_ns = $&d4_on"
echo "path1_fall_ns = $&d1_off"
echo "path4_fall_ns = $&d4_off"
echo "slope1_on_v_per_ns = $&slope1_on"
echo "slope4_on_v_per_ns = $&slope4_on"
echo "slope1_off_v_per_ns = $&slope1_off"
echo "slope4_off_v_per_ns = $&slope4_off"
let trip1 = (vt1_up + vt1_dn)/2
let trip4 = (vt4_up + vt4_dn)/2
echo "trip_det1_v = $&trip1"
echo "trip_det4_v = $&trip4"
echo "gate_det1_v = $&gate1"
echo "iq_det1_ua = $&iq1"
echo "iq_det4_ua = $&iq4"
.endc
.end
