* ============================================================================
* ls_drv.spice : level shifter, control domain to driver domain
* ============================================================================
* The latch side that IN low pulls down (nb) is the one that feeds OUT, so
* OUT is held at PGND by a conducting device from the moment VDD18 is up,
* whatever VP does.

.subckt ls_drv VDD18 AGND VP PGND IN OUT

* ----------------------------------------------------------------------------
* Complement in the control domain
* ----------------------------------------------------------------------------
xinvp  inb  IN   VDD18 VDD18 sky130_fd_pr__pfet_01v8        w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xinvn  inb  IN   AGND  AGND  sky130_fd_pr__nfet_01v8        w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Pull-downs see only 1.4 V of gate drive at ss_cold with PGND 0.3 V high,
* about 40 uA/um (gmid_nfet_g5v0d10v5.csv), so they are made 8 times as
* strong as the long cross-coupled loads to win the fight within a few ns.
xpda   na   IN   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5   w=4   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xpdb   nb   inb  PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5   w=4   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xpua   na   nb   VP    VP    sky130_fd_pr__pfet_g5v0d10v5   w=1   l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xpub   nb   na   VP    VP    sky130_fd_pr__pfet_g5v0d10v5   w=1   l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* dummy on na balances the latch load
xdmp   nd   na   VP    VP    sky130_fd_pr__pfet_g5v0d10v5   w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdmn   nd   na   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5   w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xb1p   nc   nb   VP    VP    sky130_fd_pr__pfet_g5v0d10v5   w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb1n   nc   nb   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5   w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xb2p   OUT  nc   VP    VP    sky130_fd_pr__pfet_g5v0d10v5   w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58
xb2n   OUT  nc   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5   w=1.5 l=0.5  ad=0.435 as=0.435 pd=3.58  ps=3.58

.ends ls_drv
