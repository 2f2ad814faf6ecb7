converter: homing_edge in the hybrid converter, S4 edges against S1
* ============================================================================
* converter.sp : converter testbench around homing_edge
* ============================================================================
* The kit header, the cells netlist and the run's parameters are included by
* name from the folder that ngspice runs in. Without a converter.param there,
* the typical one beside this deck is taken. `make converter` leaves a typical
* header.spice, cells.spice and the compiled self-test selftest.vvp in
* build/converter_tt for a run by hand.

.include header.spice
.include cells.spice
.include converter.param
.include ../circuit/homing_edge.spice
.include power_stage.spice

* duty is S1's on-time over the period, and ref_fall the point of the ramp
* SAW where REF falls.
.param period     = 1u
.param ref_delay  = 2n
.param ref_fall   = {duty - (s1_fall - s1_rise - ref_delay) / period}
.param rload      = {10 / iload}
.param s2_on      = {60n / period}
.param s2_off     = {ref_fall - 30n / period}
.param s3_on      = {ref_fall + 80n / period}
.param s3_off     = {1 - 20n / period}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VBATT    BATT   0      {vin}
RBATT    BATT   VBAT   50m
VDDS     VDDS   0      {vdd}
RDDS     VDDS   VDDB   0.5
CDDB     VDDB   0      100n
VMVDD    VDDB   VDD18  0
VMIREF   VDDB   IRS    0
IREF     IRS    IREF   10u

* ----------------------------------------------------------------------------
* Power stage and load
* ----------------------------------------------------------------------------
XPS      VBAT 0 PGND VIN S1S X1 X2 X3 VP VN G1 G2 G3 DR4 power_stage
+        il0={il0} vcf0={vcf0} vo0=10 vop0=5.3 vbat0={vin}
RLOAD    VP     VN     {10 / iload_start}

* Load step and drifted V_ON for the relock run (make drift-relock), idle in
* every other run: at step_at the load rises from iload_start to iload and
* a charge into DUTYI moves the duty by duty_jump, so that the slow duty loop
* needs not find the new operating point. Until drift_until, V_ON is held at
* VDD18 through 1 kohm.
.param   rstep    = {10 / max(iload - iload_start, 1e-6)}
RSTEP    VP     NSTEP  {rstep}
SSTEP    NSTEP  VN     STEPC  0      swbench
VSTEPC   STEPC  0      pwl(0 0 {step_at} 0 {step_at + 1n} 1)
IJUMP    0      DUTYI  pulse(0 {duty_jump * 10} {step_at} 1n 1n 98n 1)
SDRIFT   VDRIFT VON    DRIFTC 0      swbench
VDRIFTS  VDRIFT 0      {vdd}
VDRIFTC  DRIFTC 0      pwl(0 {drift_until > 0 ? 1 : 0} {max(drift_until, 1n)} {drift_until > 0 ? 1 : 0} {max(drift_until, 1n) + 1n} 0)
.model   swbench  sw vt=0.5 vh=0.1 ron=1k roff=1e12

* ----------------------------------------------------------------------------
* Duty loop and timing
* ----------------------------------------------------------------------------
* The error of V_P - V_N is integrated into REF's duty. REF and S1's command
* fall where the ramp SAW crosses their thresholds, and rise with their own
* windows, which stay low while SAW returns to zero.
VSAW     SAW    0      pulse(0 1 0 {period - 1n} 1n 0 {period})
BDUTYI   0      DUTYI  i = '4e-3 * (10 - (v(vp) - v(vn)))'
CDUTY    DUTYI  0      1u     ic=0
BDUTY    DUTY   0      v = 'ref_fall + v(dutyi)'
VREFW    REFW   0      pulse(0 1 {ref_delay} 0.2n 0.2n {period - ref_delay - 3n} {period})
BREFR    REFR   0      v = 'v(refw) * 0.5 * (1 + tanh((v(duty) - v(saw)) * 2e4))'

* ----------------------------------------------------------------------------
* REF into the IP
* ----------------------------------------------------------------------------
BREF     REFD   0      v = 'vdd * v(refr)'
RREF     REFD   REF    200
CREF     REF    0      20f

* ----------------------------------------------------------------------------
* S1 driver
* ----------------------------------------------------------------------------
* S1's command follows REF's rise by s1_rise and its fall by s1_fall.
VS1W     S1W    0      pulse(0 1 {ref_delay + s1_rise} 0.2n 0.2n {period - ref_delay - s1_rise - 3n} {period})
BS1C     S1C    0      v = 'v(s1w) * 0.5 * (1 + tanh((v(duty) + s1_fall / period - v(saw)) * 2e4))'
RS1C     S1C    S1CF   1k
CS1C     S1CF   0      1p
BG1      G1D    0      v = 'v(vin) * (1 - v(s1cf))'
RG1      G1D    G1     0.05

* ----------------------------------------------------------------------------
* S2 and S3 drivers
* ----------------------------------------------------------------------------
* S2 conducts inside S1's on-time. S3 is off from 22 ns before REF rises to
* 80 ns after REF falls, past S4's latest turn-off. S3 also turns off once
* the inductor current falls below 5 mA, as a synchronous rectifier does in
* discontinuous conduction. Otherwise current returns from V_P through S1's
* body diode into VIN, and the simulation stalls when S3 opens against it.
BS2      G2D    0      v = 'v(vn) * 0.25 * (1 + tanh((v(saw) - s2_on) * 2e3)) * (1 + tanh((s2_off - v(saw) + v(dutyi)) * 2e3))'
RG2      G2D    G2     0.2
BS3      G3D    0      v = 'v(vp) * (1 - 0.125 * (1 + tanh((v(saw) - s3_on - v(dutyi)) * 2e3)) * (1 + tanh((s3_off - v(saw)) * 2e3)) * (1 + tanh((i(v.xps.vml) - 5m) / 1.5m)))'
RG3      G3D    G3     0.05

* Ring damper
* In discontinuous conduction the inductor rings with the switches'
* capacitance at about 15 MHz once S3 opens, which held the simulator's step
* small for the rest of each cycle at 30 mA. Like a converter's anti-ringing
* switch, 470 ohm across the inductor damps it from then until the cycle
* ends. It is open whenever the inductor carries more than 5 mA.
BDAMP    DAMPC  0      v = '0.25 * (1 + tanh((v(saw) - s3_on - v(dutyi)) * 2e3)) * (1 - tanh((i(v.xps.vml) - 5m) / 1.5m))'
SDAMP    X1     XDAMP  DAMPC  0      swdamp
RDAMP    XDAMP  X3     470
.model   swdamp   sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ----------------------------------------------------------------------------
* Self-test
* ----------------------------------------------------------------------------
* The self-test runs in Icarus through d_cosim, compiled by the bench script
* into selftest.vvp. RESET_N pulses low at the start and START rises at
* start_at, each between 100 ns and 500 ns after a REF rise as the tester must
* move them. The next REF rise releases HOLD. Every bridge has its own instance,
* because a dac_bridge with several inputs gave unknown levels for ones.
VRESETN  RESETNA 0     pwl(0 {vdd} 2n {vdd} 2.2n 0 200n 0 200.2n {vdd})
VSTART   STARTA  0     pwl(0 0 {start_at} 0 {start_at + 1n} {vdd})
* One threshold: between two thresholds an adc_bridge gives an unknown
* level, and Verilog takes both 0 to x and x to 1 as rising edges.
.model   tolog   adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model   toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.5n t_fall=0.5n
AREF     [REF]       [ref_d]       tolog
ARESETN  [RESETNA]   [resetn_d]    tolog
ASTART   [STARTA]    [start_d]     tolog
AUPON    [UP_ON]     [up_on_d]     tolog
AVALON   [VALID_ON]  [valid_on_d]  tolog
AUPOFF   [UP_OFF]    [up_off_d]    tolog
AVALOFF  [VALID_OFF] [valid_off_d] tolog
ASELF    [ref_d resetn_d start_d up_on_d valid_on_d up_off_d valid_off_d]
+        [hold_d pass_d count5_d count4_d count3_d count2_d count1_d count0_d] selftest
.model   selftest d_cosim simulation="ivlng" sim_args=["selftest.vvp"]
AHOLD    [hold_d]    [HOLDD]       toanalog
APASS    [pass_d]    [PASS]        toanalog
ACOUNT5  [count5_d]  [COUNT5]      toanalog
ACOUNT4  [count4_d]  [COUNT4]      toanalog
ACOUNT3  [count3_d]  [COUNT3]      toanalog
ACOUNT2  [count2_d]  [COUNT2]      toanalog
ACOUNT1  [count1_d]  [COUNT1]      toanalog
ACOUNT0  [count0_d]  [COUNT0]      toanalog
RHOLD    HOLDD   HOLD  200

* ----------------------------------------------------------------------------
* homing_edge
* ----------------------------------------------------------------------------
* Supply and sense pins are metered. VPDRV is not, because it carries S4's
* gate charge.
VMVIN    VIN    VIN_IP 0
VMVP     VP     VP_IP  0
VMS1SRC  S1S    S1SRC  0
VMX1     X1     X1_IP  0
XIP      VDD18 0 VIN_IP VP_IP PGND VP IREF REF HOLD S1SRC X1_IP PGND X3 DR4
+        UP_ON UP_OFF VALID_ON VALID_OFF VON VOFF homing_edge

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.save v(ref) v(vp) v(vn) v(s1s) v(x1) v(x3) v(pgnd) v(xip.e1) v(xip.e4) v(von) v(voff)
+     v(hold) v(pass) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+     i(v.xps.vms1) i(v.xps.vms4) i(l.xps.l1) i(v.xps.vmcop)
+     i(vmvdd) i(vmiref) i(vmvin) i(vmvp) i(vms1src) i(vmx1)
* reltol = 1e-4 keeps S4's edges within 0.02 ns of a 0.25 ns maximum step
* at a 1 ns maximum step. The default reltol moved them by up to 0.5 ns.
.options method=gear maxord=2 reltol=1e-4
.tran 0.5n {tstop} 0 1n uic

* The bench script defines "stepped" and extends the run itself.
.control
set num_threads=1
* ngspice sets trtol to 1 for a deck with event-driven instances, which
* only adds steps here: the self-test reads logic levels once a cycle.
set xtrtol=7
set norefvalue
set filetype=binary
if $?stepped
  echo converter deck loaded
else
  run
  write converter.raw
  quit
end
.endc

.end
