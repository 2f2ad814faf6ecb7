* ============================================================================
* stepint.spice : switched-capacitor step integrator, passive sharing
* ============================================================================
* The unit capacitor is set once, by UNIT_W below, against the delay slope of
* vcdl. A disabled bank is neither precharged nor shared. Each bank has one
* share switch, gated by SHR and its enable, because a node between two
* switches in series drifts at 85 C while its bank is disabled and lands on
* VCTL when the bank is enabled again.

.subckt stepint VDD18 AGND RST UP PRE SHR ENA ENB ENC END VCTL

.param UNIT_W = 2.6
* unit capacitor side in um, about 15 fF; the only place the step is sized

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------
xcint    VCTL    AGND    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF; 1 unit moves VCTL by about 0.85 % of its distance to the rail
xrst     VCTL    RST     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clears 2 pF within a 15 ns pulse, small for little charge injection

* ----------------------------------------------------------------------------
* Precharge and share polarity
* ----------------------------------------------------------------------------
xpu      PRE     UP      AGND    AGND    VDD18   VDD18   preupb  sky130_fd_sc_hd__nand2_1
xpreb    PRE     AGND    AGND    VDD18   VDD18   preb    sky130_fd_sc_hd__inv_1
xpd      preb    UP      AGND    AGND    VDD18   VDD18   predn   sky130_fd_sc_hd__nor2_1

* ----------------------------------------------------------------------------
* Bank A, 1 unit
* ----------------------------------------------------------------------------
xca0     ba      AGND    sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
xena     ENA     AGND    AGND    VDD18   VDD18   enab    sky130_fd_sc_hd__inv_1
xgab     SHR     ENA     AGND    AGND    VDD18   VDD18   gab     sky130_fd_sc_hd__nand2_1
xga      gab     AGND    AGND    VDD18   VDD18   ga      sky130_fd_sc_hd__inv_1
xpua     pa      preupb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum; 15 fF settles in well under 1 ns
xqua     ba      enab    pa      VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a disabled bank keeps its last level
xqda     ba      ENA     na      AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xpda     na      predn   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xrsa     ba      RST     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties the bank under reset
xsan     ba      ga      VCTL    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, for least charge injection
xsap     ba      gab     VCTL    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bank B, 1 unit
* ----------------------------------------------------------------------------
xcb0     bb      AGND    sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
xenb     ENB     AGND    AGND    VDD18   VDD18   enbb    sky130_fd_sc_hd__inv_1
xgbb     SHR     ENB     AGND    AGND    VDD18   VDD18   gbb     sky130_fd_sc_hd__nand2_1
xgb      gbb     AGND    AGND    VDD18   VDD18   gb      sky130_fd_sc_hd__inv_1
xpub     pb      preupb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum; 15 fF settles in well under 1 ns
xqub     bb      enbb    pb      VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a disabled bank keeps its last level
xqdb     bb      ENB     nb      AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xpdb     nb      predn   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xrsb     bb      RST     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties the bank under reset
xsbn     bb      gb      VCTL    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, for least charge injection
xsbp     bb      gbb     VCTL    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bank C, 2 units
* ----------------------------------------------------------------------------
xcc0     bc      AGND    sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
xcc1     bc      AGND    sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
xenc     ENC     AGND    AGND    VDD18   VDD18   encb    sky130_fd_sc_hd__inv_1
xgcb     SHR     ENC     AGND    AGND    VDD18   VDD18   gcb     sky130_fd_sc_hd__nand2_1
xgc      gcb     AGND    AGND    VDD18   VDD18   gc      sky130_fd_sc_hd__inv_1
xpuc     pc      preupb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum; 30 fF settles in well under 1 ns
xquc     bc      encb    pc      VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a disabled bank keeps its last level
xqdc     bc      ENC     nc      AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xpdc     nc      predn   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xrsc     bc      RST     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties the bank under reset
xscn     bc      gc      VCTL    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, for least charge injection
xscp     bc      gcb     VCTL    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bank D, 4 units
* ----------------------------------------------------------------------------
xcd0     bd      AGND    sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
xcd1     bd      AGND    sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
xcd2     bd      AGND    sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
xcd3     bd      AGND    sky130_fd_pr__cap_mim_m3_1 w={UNIT_W} l={UNIT_W}
xend     END     AGND    AGND    VDD18   VDD18   endb    sky130_fd_sc_hd__inv_1
xgdb     SHR     END     AGND    AGND    VDD18   VDD18   gdb     sky130_fd_sc_hd__nand2_1
xgd      gdb     AGND    AGND    VDD18   VDD18   gd      sky130_fd_sc_hd__inv_1
xpud     pd      preupb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum; 60 fF settles in well under 1 ns
xqud     bd      endb    pd      VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a disabled bank keeps its last level
xqdd     bd      END     nd      AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as above
xpdd     nd      predn   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xrsd     bd      RST     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties the bank under reset
xsdn     bd      gd      VCTL    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, for least charge injection
xsdp     bd      gdb     VCTL    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends stepint
