* ============================================================================
* pd.spice : edge decision and step sequencer, both edges
* ============================================================================
* The front end and the sequencer serve both edges, because the turn-on and
* turn-off decisions never overlap. REF steers each decision into the state
* of its own edge. Latches and flops are hand-written with weak keepers to
* keep the transistor count low. A flop master without a keeper is clocked
* only by a pulse of a few ns, during which its node holds its charge.

.subckt pd VDD18 AGND VBN VBP REF CMD4 E1 E4 HOLD UP_ON VALID_ON UP_OFF
+ VALID_OFF RST_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON RST_OFF PRE_OFF
+ SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF
* VBP is left unconnected, because every timer is a VBN mirror.

* ----------------------------------------------------------------------------
* Input polarity
* ----------------------------------------------------------------------------
xvrefb   REF     AGND    AGND    VDD18   VDD18   refb    sky130_fd_sc_hd__inv_1
xvcmdb   CMD4    AGND    AGND    VDD18   VDD18   cmdb    sky130_fd_sc_hd__inv_1
xve1b    E1      AGND    AGND    VDD18   VDD18   e1b     sky130_fd_sc_hd__inv_1
xve4b    E4      AGND    AGND    VDD18   VDD18   e4b     sky130_fd_sc_hd__inv_1
xvholdb  HOLD    AGND    AGND    VDD18   VDD18   holdb   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Windows, one timer per edge and input
* ----------------------------------------------------------------------------
* wXn is high while its input is low and for the window after it rises

* W1n, 40 ns
xpw1n    xw1n    REF     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge, as delay_starved.csv
xsw1n    xw1n    REF     mw1n    AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xbw1n    mw1n    VBN     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xcw1n    xw1n    AGND    sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65  $ about 40 ns at 1 uA, delay_starved.csv
xiw1np   y1n     xw1n    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xiw1nn   y1n     xw1n    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj1np    w1n     y1n     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj1nn    w1n     y1n     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* W1f, 40 ns
xpw1f    xw1f    refb    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge, as delay_starved.csv
xsw1f    xw1f    refb    mw1f    AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xbw1f    mw1f    VBN     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xcw1f    xw1f    AGND    sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65  $ about 40 ns at 1 uA, delay_starved.csv
xiw1fp   y1f     xw1f    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xiw1fn   y1f     xw1f    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj1fp    w1f     y1f     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj1fn    w1f     y1f     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* W4n, 20 ns
xpw4n    xw4n    CMD4    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge, as delay_starved.csv
xsw4n    xw4n    CMD4    mw4n    AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xbw4n    mw4n    VBN     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xcw4n    xw4n    AGND    sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3  $ about 20 ns at 1 uA, delay_starved.csv
xiw4np   y4n     xw4n    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xiw4nn   y4n     xw4n    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj4np    w4n     y4n     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj4nn    w4n     y4n     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* W4f, 20 ns
xpw4f    xw4f    cmdb    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge, as delay_starved.csv
xsw4f    xw4f    cmdb    mw4f    AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xbw4f    mw4f    VBN     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xcw4f    xw4f    AGND    sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3  $ about 20 ns at 1 uA, delay_starved.csv
xiw4fp   y4f     xw4f    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xiw4fn   y4f     xw4f    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj4fp    w4f     y4f     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj4fn    w4f     y4f     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* open window of the edge in progress
xm1nn    w1n     REF     win1    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gates, logic load only
xm1np    w1n     refb    win1    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1fn    w1f     refb    win1    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1fp    w1f     REF     win1    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4nn    w4n     CMD4    win4    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4np    w4n     cmdb    win4    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4fn    w4f     cmdb    win4    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4fp    w4f     CMD4    win4    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0      win1    win4    AGND    AGND    VDD18   VDD18   d0      sky130_fd_sc_hd__nor2_1  $ decision: both windows closed
xd0b     d0      AGND    AGND    VDD18   VDD18   d0b     sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Arrival latches, cleared after the transfer
* ----------------------------------------------------------------------------
* Ratioed: keepers are weak, so a set stack or the clear pair always wins.

* A1: E1 inside W1
xka1p    a1b     a1      VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xka1n    a1b     a1      AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xla1p    a1      a1b     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xla1n    a1      a1b     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1n1    a1b     E1      a1n1    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ three in series overcome a keeper 13 to 1
xa1n2    a1n1    REF     a1n2    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n3    a1n2    w1n     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1f1    a1b     e1b     a1f1    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1f2    a1f1    refb    a1f2    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1f3    a1f2    w1f     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra11    a1      d3      ra1     AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear from the end of SHR
xra12    ra1     d0      AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ until the next window opens

* A4: E4 inside W4
xka4p    a4b     a4      VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xka4n    a4b     a4      AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xla4p    a4      a4b     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xla4n    a4      a4b     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4n1    a4b     E4      a4n1    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ three in series overcome a keeper 13 to 1
xa4n2    a4n1    CMD4    a4n2    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4n3    a4n2    w4n     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4f1    a4b     e4b     a4f1    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4f2    a4f1    cmdb    a4f2    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4f3    a4f2    w4f     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra41    a4      d3      ra4     AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear from the end of SHR
xra42    ra4     d0      AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ until the next window opens

* UP: E4 inside W4 while A1 is still low
xkup     ub      u       VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xkun     ub      u       AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlup     u       ub      VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xlun     u       ub      AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1     ub      E4      un1     AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ three in series overcome a keeper 13 to 1
xun2     un1     CMD4    un2     AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xun3     un2     w4n     ua1     AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuf1     ub      e4b     uf1     AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuf2     uf1     cmdb    uf2     AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuf3     uf2     w4f     ua1     AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xua1     ua1     a1b     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ blocks the set once A1 is in
xru1     u       d3      ru      AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear from the end of SHR
xru2     ru      d0      AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ until the next window opens

* decision inputs
xvcb     a1      a4      holdb   AGND    AGND    VDD18   VDD18   vcb     sky130_fd_sc_hd__nand3_1  $ VALID, none under HOLD
xvc      vcb     AGND    AGND    VDD18   VDD18   vc      sky130_fd_sc_hd__inv_1
xus      ub      AGND    AGND    VDD18   VDD18   us      sky130_fd_sc_hd__inv_1  $ UP, driven
xusb     u       AGND    AGND    VDD18   VDD18   usb     sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* rising edges delayed from the decision
xpdp     xdp     d0      VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge, as delay_starved.csv
xsdp     xdp     d0      mdp     AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xbdp     mdp     VBN     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xcdp     xdp     AGND    sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  $ about 4 ns at 1 uA, delay_starved.csv
xidpp    dp      xdp     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xidpn    dp      xdp     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd1     xd1     dp      VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge, as delay_starved.csv
xsd1     xd1     dp      md1     AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xbd1     md1     VBN     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xcd1     xd1     AGND    sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85  $ about 15 ns at 1 uA, delay_starved.csv
xid1p    d1      xd1     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xid1n    d1      xd1     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2     xd2     d1      VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge, as delay_starved.csv
xsd2     xd2     d1      md2     AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xbd2     md2     VBN     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xcd2     xd2     AGND    sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33  $ about 3 ns at 1 uA, delay_starved.csv
xid2p    d2      xd2     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xid2n    d2      xd2     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd3     xd3     d2      VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge, as delay_starved.csv
xsd3     xd3     d2      md3     AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xbd3     md3     VBN     AGND    AGND  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xcd3     xd3     AGND    sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85  $ about 15 ns at 1 uA, delay_starved.csv
xid3p    d3      xd3     VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xid3n    d3      xd3     AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpb     dp      AGND    AGND    VDD18   VDD18   dpb     sky130_fd_sc_hd__inv_1
xd2b     d2      AGND    AGND    VDD18   VDD18   d2b     sky130_fd_sc_hd__inv_1

* phases: decide, precharge, share
xphd     d0b     dp      AGND    AGND    VDD18   VDD18   phd     sky130_fd_sc_hd__nor2_1
xphdb    phd     AGND    AGND    VDD18   VDD18   phdb    sky130_fd_sc_hd__inv_1
xphp     dpb     d1      AGND    AGND    VDD18   VDD18   php     sky130_fd_sc_hd__nor2_1
xphs     d2b     d3      AGND    AGND    VDD18   VDD18   phs     sky130_fd_sc_hd__nor2_1

* ----------------------------------------------------------------------------
* Turn-on edge
* ----------------------------------------------------------------------------

* VALID, latched in the decide phase
xvon1n   vcb     phd     von1    AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series overpower the keeper
xvon1p   vcb     phdb    von1    VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvon2n   von1    REF     vonn    AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvon2p   von1    refb    vonn    VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvonqp   VALID_ON vonn    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvonqn   VALID_ON vonn    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvonkp   vonn    VALID_ON VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xvonkn   vonn    VALID_ON AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvonr    vonn    rstonb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset, against the keeper only

* precharge and share
xpponb   php     REF     AGND    AGND    VDD18   VDD18   pponb   sky130_fd_sc_hd__nand2_1
xppon    pponb   AGND    AGND    VDD18   VDD18   ppon    sky130_fd_sc_hd__inv_1
xpronb   ppon    VALID_ON AGND    AGND    VDD18   VDD18   pronb   sky130_fd_sc_hd__nand2_1
xpron    pronb   AGND    AGND    VDD18   VDD18   PRE_ON  sky130_fd_sc_hd__inv_1
xshonb   phs     REF     VALID_ON AGND    AGND    VDD18   VDD18   shonb   sky130_fd_sc_hd__nand3_1
xshon    shonb   AGND    AGND    VDD18   VDD18   SHR_ON  sky130_fd_sc_hd__inv_1

* UP, taken over at the start of the precharge
xuon1n   usb     PRE_ON  uonn    AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ overpowers the keeper
xuon1p   usb     pronb   uonn    VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuonqp   UP_ON   uonn    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuonqn   UP_ON   uonn    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuonkp   uonn    UP_ON   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xuonkn   uonn    UP_ON   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuonr    uonn    RST_ON  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset to UP, against the keeper only

* reversal clock for the ladder, before UP moves
xxon1n   usb     UP_ON   rvon    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pass-gate XOR of new and held UP
xxon1p   usb     uonn    rvon    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxon2n   us      uonn    rvon    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxon2p   us      UP_ON   rvon    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckonb   phd     REF     vc      rvon    AGND    AGND    VDD18   VDD18   ckonb   sky130_fd_sc_hd__nand4_1
xckon    ckonb   AGND    AGND    VDD18   VDD18   ckon    sky130_fd_sc_hd__inv_1

* ladder: Gray count 00, 01, 11, 10 for 8, 4, 2, 1 units
* Bit 1 is held inverted, as END.
xlm0onn  END_ON  ckonb   lm0on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, held during the clock pulse only
xlm0onp  END_ON  ckon    lm0on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlm0onip lmb0on  lm0on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlm0onin lmb0on  lm0on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls0onn  lmb0on  ckon    ls0on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xls0onp  lmb0on  ckonb   ls0on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xls0onip q0on    ls0on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls0onin q0on    ls0on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls0onkp ls0on   q0on    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xls0onkn ls0on   q0on    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls0onr  ls0on   rstonb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset, against the keeper only
xlm1onn  ENB_ON  ckonb   lm1on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, held during the clock pulse only
xlm1onp  ENB_ON  ckon    lm1on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlm1onip lmb1on  lm1on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlm1onin lmb1on  lm1on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls1onn  lmb1on  ckon    ls1on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xls1onp  lmb1on  ckonb   ls1on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xls1onip END_ON  ls1on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls1onin END_ON  ls1on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls1onkp ls1on   END_ON  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xls1onkn ls1on   END_ON  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls1onr  ls1on   RST_ON  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset, against the keeper only
xq1on    END_ON  AGND    AGND    VDD18   VDD18   q1on    sky130_fd_sc_hd__inv_1
xenaon   q0on    AGND    AGND    VDD18   VDD18   ENA_ON  sky130_fd_sc_hd__inv_1
xenbon   q1on    q0on    AGND    AGND    VDD18   VDD18   ENB_ON  sky130_fd_sc_hd__nor2_1
xencon   q1on    ENA_ON  END_ON  q0on    AGND    AGND    VDD18   VDD18   ENC_ON  sky130_fd_sc_hd__a22oi_1

* cycles without VALID: 3-bit ripple down-counter, cleared by VALID or HOLD
xrcon    VALID_ON HOLD    AGND    AGND    VDD18   VDD18   rconb   sky130_fd_sc_hd__nor2_1
xcconb   phs     REF     rconb   AGND    AGND    VDD18   VDD18   cconb   sky130_fd_sc_hd__nand3_1
xccon    cconb   AGND    AGND    VDD18   VDD18   ccon    sky130_fd_sc_hd__inv_1
xcm0onn  c0onb   cconb   cm0on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, held during the clock pulse only
xcm0onp  c0onb   ccon    cm0on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm0onip cmb0on  cm0on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm0onin cmb0on  cm0on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs0onn  cmb0on  ccon    cs0on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xcs0onp  cmb0on  cconb   cs0on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcs0onip c0on    cs0on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs0onin c0on    cs0on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs0onkp cs0on   c0on    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xcs0onkn cs0on   c0on    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs0onr  cs0on   rconb   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear, against the keeper only
xcb0onp  c0onb   c0on    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb0onn  c0onb   c0on    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm1onn  c1onb   c0onb   cm1on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master
xcm1onp  c1onb   c0on    cm1on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm1onip cmb1on  cm1on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm1onin cmb1on  cm1on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm1onkp cm1on   cmb1on  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, the clock is a level here
xcm1onkn cm1on   cmb1on  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1onn  cmb1on  c0on    cs1on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xcs1onp  cmb1on  c0onb   cs1on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcs1onip c1on    cs1on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1onin c1on    cs1on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1onkp cs1on   c1on    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xcs1onkn cs1on   c1on    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1onr  cs1on   rconb   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear, against the keeper only
xcb1onp  c1onb   c1on    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb1onn  c1onb   c1on    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2onn  c2onb   c1onb   cm2on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master
xcm2onp  c2onb   c1on    cm2on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm2onip cmb2on  cm2on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2onin cmb2on  cm2on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2onkp cm2on   cmb2on  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, the clock is a level here
xcm2onkn cm2on   cmb2on  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2onn  cmb2on  c1on    cs2on   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xcs2onp  cmb2on  c1onb   cs2on   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcs2onip c2on    cs2on   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2onin c2on    cs2on   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2onkp cs2on   c2on    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xcs2onkn cs2on   c2on    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2onr  cs2on   rconb   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear, against the keeper only
xcb2onp  c2onb   c2on    VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb2onn  c2onb   c2on    AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timeout at the eighth: count 001 in the precharge phase
xtoon    ppon    c0on    c1onb   c2onb   AGND    AGND    VDD18   VDD18   toonb   sky130_fd_sc_hd__nand4_1
xrson    toonb   holdb   AGND    AGND    VDD18   VDD18   RST_ON  sky130_fd_sc_hd__nand2_1
xrsonb   RST_ON  AGND    AGND    VDD18   VDD18   rstonb  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Turn-off edge
* ----------------------------------------------------------------------------

* VALID, latched in the decide phase
xvoff1n  vcb     phd     voff1   AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series overpower the keeper
xvoff1p  vcb     phdb    voff1   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvoff2n  voff1   refb    voffn   AGND  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvoff2p  voff1   REF     voffn   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvoffqp  VALID_OFF voffn   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvoffqn  VALID_OFF voffn   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvoffkp  voffn   VALID_OFF VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xvoffkn  voffn   VALID_OFF AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvoffr   voffn   rstoffb VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset, against the keeper only

* precharge and share
xppoffb  php     refb    AGND    AGND    VDD18   VDD18   ppoffb  sky130_fd_sc_hd__nand2_1
xppoff   ppoffb  AGND    AGND    VDD18   VDD18   ppoff   sky130_fd_sc_hd__inv_1
xproffb  ppoff   VALID_OFF AGND    AGND    VDD18   VDD18   proffb  sky130_fd_sc_hd__nand2_1
xproff   proffb  AGND    AGND    VDD18   VDD18   PRE_OFF sky130_fd_sc_hd__inv_1
xshoffb  phs     refb    VALID_OFF AGND    AGND    VDD18   VDD18   shoffb  sky130_fd_sc_hd__nand3_1
xshoff   shoffb  AGND    AGND    VDD18   VDD18   SHR_OFF sky130_fd_sc_hd__inv_1

* UP, taken over at the start of the precharge
xuoff1n  usb     PRE_OFF uoffn   AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ overpowers the keeper
xuoff1p  usb     proffb  uoffn   VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuoffqp  UP_OFF  uoffn   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuoffqn  UP_OFF  uoffn   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuoffkp  uoffn   UP_OFF  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xuoffkn  uoffn   UP_OFF  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuoffr   uoffn   RST_OFF AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset to UP, against the keeper only

* reversal clock for the ladder, before UP moves
xxoff1n  usb     UP_OFF  rvoff   AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pass-gate XOR of new and held UP
xxoff1p  usb     uoffn   rvoff   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxoff2n  us      uoffn   rvoff   AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxoff2p  us      UP_OFF  rvoff   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckoffb  phd     refb    vc      rvoff   AGND    AGND    VDD18   VDD18   ckoffb  sky130_fd_sc_hd__nand4_1
xckoff   ckoffb  AGND    AGND    VDD18   VDD18   ckoff   sky130_fd_sc_hd__inv_1

* ladder: Gray count 00, 01, 11, 10 for 8, 4, 2, 1 units
* Bit 1 is held inverted, as END.
xlm0offn END_OFF ckoffb  lm0off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, held during the clock pulse only
xlm0offp END_OFF ckoff   lm0off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlm0offip lmb0off lm0off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlm0offin lmb0off lm0off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls0offn lmb0off ckoff   ls0off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xls0offp lmb0off ckoffb  ls0off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xls0offip q0off   ls0off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls0offin q0off   ls0off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls0offkp ls0off  q0off   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xls0offkn ls0off  q0off   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls0offr ls0off  rstoffb VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset, against the keeper only
xlm1offn ENB_OFF ckoffb  lm1off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, held during the clock pulse only
xlm1offp ENB_OFF ckoff   lm1off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlm1offip lmb1off lm1off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlm1offin lmb1off lm1off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls1offn lmb1off ckoff   ls1off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xls1offp lmb1off ckoffb  ls1off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xls1offip END_OFF ls1off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls1offin END_OFF ls1off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls1offkp ls1off  END_OFF VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xls1offkn ls1off  END_OFF AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xls1offr ls1off  RST_OFF AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset, against the keeper only
xq1off   END_OFF AGND    AGND    VDD18   VDD18   q1off   sky130_fd_sc_hd__inv_1
xenaoff  q0off   AGND    AGND    VDD18   VDD18   ENA_OFF sky130_fd_sc_hd__inv_1
xenboff  q1off   q0off   AGND    AGND    VDD18   VDD18   ENB_OFF sky130_fd_sc_hd__nor2_1
xencoff  q1off   ENA_OFF END_OFF q0off   AGND    AGND    VDD18   VDD18   ENC_OFF sky130_fd_sc_hd__a22oi_1

* cycles without VALID: 3-bit ripple down-counter, cleared by VALID or HOLD
xrcoff   VALID_OFF HOLD    AGND    AGND    VDD18   VDD18   rcoffb  sky130_fd_sc_hd__nor2_1
xccoffb  phs     refb    rcoffb  AGND    AGND    VDD18   VDD18   ccoffb  sky130_fd_sc_hd__nand3_1
xccoff   ccoffb  AGND    AGND    VDD18   VDD18   ccoff   sky130_fd_sc_hd__inv_1
xcm0offn c0offb  ccoffb  cm0off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, held during the clock pulse only
xcm0offp c0offb  ccoff   cm0off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm0offip cmb0off cm0off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm0offin cmb0off cm0off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs0offn cmb0off ccoff   cs0off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xcs0offp cmb0off ccoffb  cs0off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcs0offip c0off   cs0off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs0offin c0off   cs0off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs0offkp cs0off  c0off   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xcs0offkn cs0off  c0off   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs0offr cs0off  rcoffb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear, against the keeper only
xcb0offp c0offb  c0off   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb0offn c0offb  c0off   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm1offn c1offb  c0offb  cm1off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master
xcm1offp c1offb  c0off   cm1off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm1offip cmb1off cm1off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm1offin cmb1off cm1off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm1offkp cm1off  cmb1off VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, the clock is a level here
xcm1offkn cm1off  cmb1off AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1offn cmb1off c0off   cs1off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xcs1offp cmb1off c0offb  cs1off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcs1offip c1off   cs1off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1offin c1off   cs1off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1offkp cs1off  c1off   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xcs1offkn cs1off  c1off   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1offr cs1off  rcoffb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear, against the keeper only
xcb1offp c1offb  c1off   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb1offn c1offb  c1off   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2offn c2offb  c1offb  cm2off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master
xcm2offp c2offb  c1off   cm2off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm2offip cmb2off cm2off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2offin cmb2off cm2off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm2offkp cm2off  cmb2off VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, the clock is a level here
xcm2offkn cm2off  cmb2off AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2offn cmb2off c1off   cs2off  AGND  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave
xcs2offp cmb2off c1offb  cs2off  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcs2offip c2off   cs2off  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2offin c2off   cs2off  AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2offkp cs2off  c2off   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
xcs2offkn cs2off  c2off   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2offr cs2off  rcoffb  VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear, against the keeper only
xcb2offp c2offb  c2off   VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb2offn c2offb  c2off   AGND    AGND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timeout at the eighth: count 001 in the precharge phase
xtooff   ppoff   c0off   c1offb  c2offb  AGND    AGND    VDD18   VDD18   tooffb  sky130_fd_sc_hd__nand4_1
xrsoff   tooffb  holdb   AGND    AGND    VDD18   VDD18   RST_OFF sky130_fd_sc_hd__nand2_1
xrsoffb  RST_OFF AGND    AGND    VDD18   VDD18   rstoffb sky130_fd_sc_hd__inv_1

.ends pd
