model_stepint: reset level and charge-sharing steps of one integrator, for the loop model
* ============================================================================
* model_stepint.sp : stepint steps of 8, 4, 2 and 1 units, both directions
* ============================================================================
* The model bench runs this deck in its own folder, where header.spice and
* cells.spice include the corner's header and netlist. The strobes come from
* 1 kohm sources with 0.5 ns edges, in pd's order: UP and the bank enables
* are written first, PRE charges the enabled banks to the rail that UP
* selects, then SHR shares them with VCTL. VCTL carries its wire and the
* control gate of a delay line, as VON does in homing_edge.
*
* Cycle k starts at k x 300 ns.
*   cycles  0 to 1    RST
*   cycles  2 to 7    up, 8 units (banks A, B, C and D)
*   cycles  8 to 10   down, 8 units
*   cycles 11 to 13   up, 4 units (bank D)
*   cycles 14 to 16   down, 4 units
*   cycles 17 to 19   up, 2 units (bank C)
*   cycles 20 to 22   down, 2 units
*   cycles 23 to 25   up, 1 unit (bank A)
*   cycles 26 to 28   down, 1 unit

.include header.spice
.include cells.spice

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
* Strobes
* ----------------------------------------------------------------------------
vrst   rsts   0      pwl(0 {vdd} 600n {vdd} 600.5n 0)
rrst   rsts   rst    1k
vpre   pres   0      pulse(0 {vdd} 620n 0.5n 0.5n 59.5n 300n)
rpre   pres   pre    1k
vshr   shrs   0      pulse(0 {vdd} 690n 0.5n 0.5n 19.5n 300n)
rshr   shrs   shr    1k
vup    ups    0      pwl(0 {vdd} 2400n {vdd} 2400.5n 0 3300n 0 3300.5n {vdd}
+                        4200n {vdd} 4200.5n 0 5100n 0 5100.5n {vdd}
+                        6000n {vdd} 6000.5n 0 6900n 0 6900.5n {vdd}
+                        7800n {vdd} 7800.5n 0)
rup    ups    up     1k
vena   enas   0      pwl(0 {vdd} 3300n {vdd} 3300.5n 0 6900n 0 6900.5n {vdd})
rena   enas   en_a   1k
venb   enbs   0      pwl(0 {vdd} 3300n {vdd} 3300.5n 0)
renb   enbs   en_b   1k
venc   encs   0      pwl(0 {vdd} 3300n {vdd} 3300.5n 0 5100n 0 5100.5n {vdd}
+                        6900n {vdd} 6900.5n 0)
renc   encs   en_c   1k
vend   ends   0      pwl(0 {vdd} 5100n {vdd} 5100.5n 0)
rend   ends   en_d   1k

* ----------------------------------------------------------------------------
* Integrator and its loads
* ----------------------------------------------------------------------------
xint   vdd18  0      vbp    rst    up     pre    shr    en_a   en_b   en_c   en_d   vctl   stepint
cwire  vctl   0      20f
xline  vdd18  0      0      out    vctl   vbn    vbp    vcdl

.options reltol=1e-4
.control
set num_threads=1
save vdd18 vctl rst up pre shr en_a en_b en_c en_d
tran 0.5n 8700n 0 0.5n
write model_stepint.raw
echo "stepint_run_done"
quit
.endc

.end
