vcdl: REF to DR4 delay range of both delay lines over the control range
* ============================================================================
* vcdl.sp : delay range of the S4 command path
* ============================================================================

.param vtop  = {vdd - 0.05}
.param scale = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd18  0      {vdd}
vp     vp     0      5.3
vpdrv  vpdrv  vp     0
iref   vdd18  iref   10u
xbias  vdd18  0      iref   vbn    vbp    ib1    ib4    bias
* the detectors' bias diodes, as loads of IB1 and IB4
xd1    ib1    ib1    0      0      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4    ib4    ib4    vp     vp     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* REF, 1 MHz, duty 0.7
* ----------------------------------------------------------------------------
vref   refsrc 0      pulse(0 {vdd} 100n 0.5n 0.5n 699.5n 1u)
rref   refsrc ref    200

* ----------------------------------------------------------------------------
* Command path
* ----------------------------------------------------------------------------
von    von    0      {vtop * scale}
voff   voff   0      {vtop * scale}
xrise  vdd18  0      ref    mid    von   vbn vbp vcdl
xfall  vdd18  0      mid    cmd4   voff  vbn vbp vcdl
xls    vdd18  0      vp     pgnd   cmd4  cmdp  ls_drv
xbuf   vpdrv  pgnd   cmdp   dr4    buf4

* ----------------------------------------------------------------------------
* S4 and its package
* ----------------------------------------------------------------------------
* S4 is W = 6000 um in six parts, because the kit's bins end at W = 1010 um.
xs4a   x3     dr4    pgnd   pgnd   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=29 as=29 pd=201 ps=201
xs4b   x3     dr4    pgnd   pgnd   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=29 as=29 pd=201 ps=201
xs4c   x3     dr4    pgnd   pgnd   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=29 as=29 pd=201 ps=201
xs4d   x3     dr4    pgnd   pgnd   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=29 as=29 pd=201 ps=201
xs4e   x3     dr4    pgnd   pgnd   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=29 as=29 pd=201 ps=201
xs4f   x3     dr4    pgnd   pgnd   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=10 ad=29 as=29 pd=201 ps=201
rload  vp     x3     10
lpkg   pgnd   pkg    1n
rpkg   pkg    0      10m

* ----------------------------------------------------------------------------
* Control at both ends of the reachable range
* ----------------------------------------------------------------------------
.control
set num_threads=1
save vdd18 ref dr4 pgnd
set failed = 0

foreach end 0 1
  alterparam scale = $end
  reset
  tran 0.05n 1.05u
  let vgs4 = v(dr4) - v(pgnd)
  let half = 0.5 * v(vdd18)[0]
  let delay_rise = -1
  let delay_fall = -1
  meas tran delay_rise trig v(ref) val=$&half rise=1 targ vgs4 val=2.65 rise=1
  meas tran delay_fall trig v(ref) val=$&half fall=1 targ vgs4 val=2.65 fall=1
  if delay_rise <= 0
    set failed = 1
  end
  if delay_fall <= 0
    set failed = 1
  end
  set rise_$end = "$&delay_rise"
  set fall_$end = "$&delay_fall"
  destroy all
end

if $failed = 0
  let range_rise = ($rise_1 - $rise_0) * 1e9
  let range_fall = ($fall_1 - $fall_0) * 1e9
  let rise_min = $rise_0 * 1e9
  let rise_max = $rise_1 * 1e9
  let fall_min = $fall_0 * 1e9
  let fall_max = $fall_1 * 1e9
  echo "delay_rise_min_ns = $&rise_min"
  echo "delay_rise_max_ns = $&rise_max"
  echo "delay_fall_min_ns = $&fall_min"
  echo "delay_fall_max_ns = $&fall_max"
  echo "range_rise_ns = $&range_rise"
  echo "range_fall_ns = $&range_fall"
else
  echo "error: a delay measure failed"
end
quit
.endc

.end
