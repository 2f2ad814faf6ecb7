model_vcdl: delay of both lines against their control voltages, for the loop model
* ============================================================================
* model_vcdl.sp : command delay against control voltage, both edges
* ============================================================================
* The model bench runs this deck in its own folder, where header.spice and
* cells.spice include the corner's header and netlist. Both control voltages
* take the same value in each run, because each line starves only its own
* edge. The rising line is loaded by the falling line and CMD4 by its wire
* and ls_drv, as in homing_edge.

.include header.spice
.include cells.spice

.param vctl = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd18  0      {vdd}
vp     vp     0      5.3
iref   vdd18  iref   10u
xbias  vdd18  0      iref   vbn    vbp    ib1    ib4    bias
* the detectors' bias diodes, as loads of IB1 and IB4
xd1    ib1    ib1    0      0      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4    ib4    ib4    vp     vp     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* REF through the converter bench's source impedance
* ----------------------------------------------------------------------------
vref   refsrc 0      pulse(0 {vdd} 50n 0.5n 0.5n 110n 1u)
rref   refsrc ref    200
cref   ref    0      20f

* ----------------------------------------------------------------------------
* Control voltages, each on its hold capacitor
* ----------------------------------------------------------------------------
vctl   vctls  0      {vctl}
ron    vctls  von    10k
roff   vctls  voff   10k
xcon   von    0      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcoff  voff   0      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwon   von    0      20f
cwoff  voff   0      20f

* ----------------------------------------------------------------------------
* Delay lines and their loads
* ----------------------------------------------------------------------------
xrise  vdd18  0      ref    riseb  von    vbn    vbp    vcdl
xfall  vdd18  0      riseb  cmd4   voff   vbn    vbp    vcdl
cwcmd  cmd4   0      30f
xls    vdd18  0      vp     0      cmd4   drvin  ls_drv
* S4's gate is left off, because only CMD4 is timed.
xbuf   vp     0      drvin  dr4    buf4

.options reltol=1e-4
.control
set num_threads=1
save ref cmd4 vdd18 von

* the top of the integrator's reach, VDD18 less 50 mV
op
let top = v(vdd18) - 0.05
set top = "$&top"
destroy all

* One run for each control voltage, in 20 mV steps from 0.3 V to 1.4 V and
* 100 mV steps outside, where the delay is flat. A failed measure keeps its
* preset of -1, which the model bench refuses. The maximum step is 0.1 ns,
* because 0.2 ns moved single delays by up to 60 ps.
foreach tenths 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  foreach hundredths 0 2 4 6 8
    let vk = 0.1 * $tenths + 0.01 * $hundredths
    let fine = (vk ge 0.29) and (vk le 1.41)
    if (vk le $top) and ((fine ne 0) or ($hundredths eq 0))
      alterparam vctl = $&vk
      reset
      tran 0.05n 240n 0 0.1n
      let half = 0.5 * v(vdd18)[0]
      let rise = -1
      let fall = -1
      meas tran rise trig v(ref) val=$&half rise=1 targ v(cmd4) val=$&half rise=1
      meas tran fall trig v(ref) val=$&half fall=1 targ v(cmd4) val=$&half fall=1
      let vnode = v(von)[0]
      let rise_ns = rise * 1e9
      let fall_ns = fall * 1e9
      echo "delay_point $&vnode $&rise_ns $&fall_ns"
      destroy all
    end
  end
end
echo "delay_sweep_done"
quit
.endc

.end
