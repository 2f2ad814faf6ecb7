* ============================================================================
* buf4.spice : tapered gate driver for S4
* ============================================================================

.subckt buf4 VPDRV PGND IN DR4

* ----------------------------------------------------------------------------
* Taper, fan-out about 6
* ----------------------------------------------------------------------------
xs1p   n1   IN   VPDRV VPDRV sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5       ad=0.58  as=0.58  pd=4.58   ps=4.58
xs1n   n1   IN   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5       ad=0.29  as=0.29  pd=2.58   ps=2.58
xs2p   n2   n1   VPDRV VPDRV sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5       ad=2.9   as=2.9   pd=20.58  ps=20.58
xs2n   n2   n1   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5       ad=0.87  as=0.87  pd=6.58   ps=6.58
xs3p   n3   n2   VPDRV VPDRV sky130_fd_pr__pfet_g5v0d10v5 w=24   l=0.5 nf=2  ad=3.48  as=3.48  pd=24.58  ps=24.58
xs3n   n3   n2   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5       ad=2.32  as=2.32  pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* sized for 2 to 3 ns edges into S4's gate, about 12 pF
xs4p   DR4  n3   VPDRV VPDRV sky130_fd_pr__pfet_g5v0d10v5 w=100  l=0.5 nf=10 ad=2.9   as=2.9   pd=20.58  ps=20.58
xs4n   DR4  n3   PGND  PGND  sky130_fd_pr__nfet_g5v0d10v5 w=40   l=0.5 nf=4  ad=2.9   as=2.9   pd=20.58  ps=20.58

.ends buf4
