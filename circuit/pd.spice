* ============================================================================
* pd.spice : edge qualification, decision and step sequencer
* ============================================================================
* Both edges share the windows, the arrival latches and the sequencer, because
* the turn-on and turn-off decisions never overlap. REF steers each write into
* the state of its own edge. Every stored bit is a ratioed latch whose keepers
* are weak (L=1 PMOS), so a write stack or a reset device always wins.
*
* Each latch node carries a 20 fF MIM ballast. Without it, ngspice with gear
* and the default trtol steps 1 to 2 ns across internal edges and can settle
* an undriven latch in its other state.

.subckt pd VDD18 AGND VBN VBP REF CMD4 E1 E4 HOLD UP_ON VALID_ON UP_OFF
+ VALID_OFF RST_ON PRE_ON SHR_ON ENA_ON ENB_ON ENC_ON END_ON RST_OFF PRE_OFF
+ SHR_OFF ENA_OFF ENB_OFF ENC_OFF END_OFF

* ----------------------------------------------------------------------------
* Input polarity
* ----------------------------------------------------------------------------
xrefbp    refb       REF        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives most pass gates
xrefbn    refb       REF        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcmdbp    cmdb       CMD4       VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcmdbn    cmdb       CMD4       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1bp     e1b        E1         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1bn     e1b        E1         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4bp     e4b        E4         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe4bn     e4b        E4         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------
* A both-edge starved inverter delays REF (CMD4) and the XOR of input and
* delayed copy is the window. The 1 uA units of VBP and VBN set both edges.

* W1, 40 ns after each REF edge
xw1ps     w1sp       VBP        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=3.6  l=2    ad=1.044 as=1.044 pd=7.78 ps=7.78  $ VBP unit, trimmed to match the falling edge
xw1pw     w1x        REF        w1sp       VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xw1nw     w1x        REF        w1sn       AGND   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xw1ns     w1sn       VBN        AGND       AGND   sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xw1c      w1x        AGND                         sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6  $ about 45 fF for 40 ns at 1 uA, delay_starved.csv
xr1ap     r1a        w1x        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xr1an     r1a        w1x        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr1bp     r1db       r1a        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two more gain stages, so the window edges are sharp
xr1bn     r1db       r1a        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1dp     r1d        r1db       VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1dn     r1d        r1db       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1rn     w1         REF        r1db       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1rp     w1         refb       r1db       VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1fn     w1         refb       r1d        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1fp     w1         REF        r1d        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1bp     w1b        w1         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw1bn     w1b        w1         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* W4, 20 ns after each CMD4 edge
xw4ps     w4sp       VBP        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=3.6  l=2    ad=1.044 as=1.044 pd=7.78 ps=7.78  $ VBP unit, trimmed to match the falling edge
xw4pw     w4x        CMD4       w4sp       VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xw4nw     w4x        CMD4       w4sn       AGND   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xw4ns     w4sn       VBN        AGND       AGND   sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xw4c      w4x        AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  $ about 22 fF for 20 ns at 1 uA, delay_starved.csv
xr4ap     r4a        w4x        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xr4an     r4a        w4x        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4bp     r4db       r4a        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two more gain stages, so the window edges are sharp
xr4bn     r4db       r4a        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4dp     r4d        r4db       VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr4dn     r4d        r4db       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4rn     w4         CMD4       r4db       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4rp     w4         cmdb       r4db       VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4fn     w4         cmdb       r4d        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4fp     w4         CMD4       r4d        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4bp     w4b        w4         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw4bn     w4b        w4         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Arrival qualification
* ----------------------------------------------------------------------------
* e1y (e4y) is high while E1 (E4) still agrees with the delayed reference,
* that is, before its edge. It does not move at the reference edge itself, so
* the prime latch P1 (P4), open while its window is closed, closes on a
* settled level. An arrival counts only if the input was primed.

* inputs against the delayed references
xe1ypn    e1y        r1d        E1         AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1ypp    e1y        r1db       E1         VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1ynn    e1y        r1db       e1b        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1ynp    e1y        r1d        e1b        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4ypn    e4y        r4d        E4         AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4ypp    e4y        r4db       E4         VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4ynn    e4y        r4db       e4b        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4ynp    e4y        r4d        e4b        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* P1 and P4: input in its pre-edge state as the window opens
xp1dp     e1z        e1y        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ restores the level before the latch
xp1dn     e1z        e1y        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1tn     p1z        w1b        e1z        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1tp     p1z        w1         e1z        VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1ip     p1         p1z        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1in     p1         p1z        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1kp     p1z        p1         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak feedback, loses to the pass gate
xp1kn     p1z        p1         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c      p1z        AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xp1d      p1         AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xp4dp     e4z        e4y        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ restores the level before the latch
xp4dn     e4z        e4y        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4tn     p4z        w4b        e4z        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4tp     p4z        w4         e4z        VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4ip     p4         p4z        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4in     p4         p4z        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4kp     p4z        p4         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak feedback, loses to the pass gate
xp4kn     p4z        p4         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4c      p4z        AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xp4d      p4         AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* A1: E1 moved inside W1 after being primed
xa1ap     a1         a1b        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1an     a1         a1b        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1bp     a1b        a1         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1bn     a1b        a1         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1k      a1         AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xa1m      a1b        AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xa1w      a1n        w1         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ four in series overcome a keeper 6 to 1
xa1p      a1m        p1         a1n        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1r      a1r        REF        a1m        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1e      a1b        E1         a1r        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1f      a1f        refb       a1m        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1g      a1b        e1b        a1f        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1c      a1         dD         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear after the share phase
xa1h      a1         HOLD       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no decision under HOLD

* A4: E4 moved inside W4 after being primed
xa4ap     a4         a4b        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4an     a4         a4b        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4bp     a4b        a4         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4bn     a4b        a4         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4k      a4         AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xa4m      a4b        AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xa4w      a4n        w4         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ four in series overcome a keeper 6 to 1
xa4p      a4m        p4         a4n        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4r      a4r        CMD4       a4m        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4e      a4b        E4         a4r        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4f      a4f        cmdb       a4m        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4g      a4b        e4b        a4f        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4c      a4         dD         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear after the share phase

* U: E4 arrived while A1 was still low, so S4 came first
xuap      u          ub         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuan      u          ub         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xubp      ub         u          VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xubn      ub         u          AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuk       u          AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xum       ub         AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xus       ub         a1b        us         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xut       us         a4         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuc       u          dD         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear after the share phase

* VALID condition
xvca      vcb        a1         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvcb      vcb        a4         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvcc      vcb        a1         vcm        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvcd      vcm        a4         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvcp      vc         vcb        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvcn      vc         vcb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* d0 rises when both windows have closed. Four starved stages then time the
* write phase (12 ns), PRE (15 ns), a gap (10 ns) and SHR (15 ns). dD stays
* high until the next window opens and clears the arrival latches.

xd0a      d0m        w1         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd0b      d0         w4         d0m        VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd0c      d0         w1         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0d      d0         w4         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage A, 12 ns
xsap      xa         d0         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast reset
xsan      xa         d0         ma         AGND   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xsam      ma         VBN        AGND       AGND   sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xsac      xa         AGND                         sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ 12 ns at 1 uA, delay_starved.csv
xsaip     ga         xa         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xsain     ga         xa         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsabp     dAb        ga         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two more gain stages for sharp phase edges
xsabn     dAb        ga         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaop     dA         dAb        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaon     dA         dAb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage B, 15 ns
xsbp      xb         dA         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast reset
xsbn      xb         dA         mb         AGND   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xsbm      mb         VBN        AGND       AGND   sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xsbc      xb         AGND                         sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9  $ 15 ns at 1 uA, delay_starved.csv
xsbip     gb         xb         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xsbin     gb         xb         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsbbp     dBb        gb         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two more gain stages for sharp phase edges
xsbbn     dBb        gb         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbop     dB         dBb        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbon     dB         dBb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage C, 10 ns
xscp      xc         dB         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast reset
xscn      xc         dB         mc         AGND   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xscm      mc         VBN        AGND       AGND   sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xscc      xc         AGND                         sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4  $ 10 ns at 1 uA, delay_starved.csv
xscip     dC         xc         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xscin     dC         xc         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage D, 15 ns
xsdp      xd         dC         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast reset
xsdn      xd         dC         md         AGND   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, as delay_starved.csv
xsdm      md         VBN        AGND       AGND   sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit mirror, 1 uA
xsdc      xd         AGND                         sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9  $ 15 ns at 1 uA, delay_starved.csv
xsdip     gd         xd         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next inverter of delay_starved.csv
xsdin     gd         xd         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdbp     dDb        gd         VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two more gain stages for sharp phase edges
xsdbn     dDb        gd         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdop     dD         dDb        VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsdon     dD         dDb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phases
xphdn     phd        dAb        d0         AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphdp     phd        dA         d0         VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphdz     phd        dA         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphpn     php        dBb        dA         AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphpp     php        dB         dA         VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphpz     php        dB         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphsn     phs        dDb        dC         AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphsp     phs        dD         dC         VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphsz     phs        dD         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Transfer strobes
* ----------------------------------------------------------------------------
* PRE and SHR pass only for a valid decision, and only to the edge of REF.

xpvn      pre        vc         php        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpvp      pre        vcb        php        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpvz      pre        vcb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsvn      shr        vc         phs        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsvp      shr        vcb        phs        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsvz      shr        vcb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponn     PRE_ON     REF        pre        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponp     PRE_ON     refb       pre        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xponz     PRE_ON     refb       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpofn     PRE_OFF    refb       pre        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpofp     PRE_OFF    REF        pre        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpofz     PRE_OFF    REF        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsonn     SHR_ON     REF        shr        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsonp     SHR_ON     refb       shr        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsonz     SHR_ON     refb       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsofn     SHR_OFF    refb       shr        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsofp     SHR_OFF    REF        shr        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsofz     SHR_OFF    REF        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Decision writes
* ----------------------------------------------------------------------------
* The write phase is split by REF into one strobe per edge, and again by the
* VALID condition for UP and the ladder. Every latch node is written through
* its own strobe device at the top of its stack, so no two latch nodes share
* a node while the strobes are off, and the shared stacks below the strobe
* devices are grounded whenever a strobe is on.

xwonn     won        REF        phd        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwonp     won        refb       phd        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwonz     won        refb       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwofn     wof        refb       phd        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwofp     wof        REF        phd        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwofz     wof        REF        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnv       nv         vc         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ VALID <= 1
xnvb      nvb        vcb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ VALID <= 0
xvonn     von        vc         won        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvonp     von        vcb        won        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvonz     von        vcb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvofn     vof        vc         wof        AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvofp     vof        vcb        wof        VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvofz     vof        vcb        AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu       nu         u          AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ UP, up decision
xnd       nd         ub         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ UP, down decision
xlu       lu         u          AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ladder, up decision
xld       ld         ub         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ladder, down decision

* ----------------------------------------------------------------------------
* VALID, UP and step ladder
* ----------------------------------------------------------------------------
* Ladder states 8, 4, 2, 1 are held Gray-coded as (q1, q0) = 00, 01, 11, 10,
* with END = not q1 and ENA = not q0. UP is 1 after reset, so the first down
* decision counts as a reversal. Reversals then alternate in direction, and in
* states 8, 4 and 2 the held UP is 1, 0 and 1, so the ladder steps on
*   down: q0 <= not q1        up: q1 <= q1 or q0
* without reading UP, and UP and the ladder are written in the same phase.

* turn-on edge
xvson     VALID_ONb  won        nv         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series overcome a keeper 6 to 1
xvron     VALID_ON   won        nvb        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuson     UP_ONb     von        nu         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuron     UP_ON      von        nd         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1won    END_ON     von        q1uon      AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ up: set q1 if q0
xq1con    q1uon      q0on       lu         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0won    ENA_ON     von        q0son      AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ down: set q0 if not q1
xq0con    q0son      END_ON     ld         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0von    q0on       von        q0ron      AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ down: clear q0 if q1
xq0don    q0ron      q1on       ld         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvaonap   VALID_ON   VALID_ONb  VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvaonan   VALID_ON   VALID_ONb  AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvaonbp   VALID_ONb  VALID_ON   VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvaonbn   VALID_ONb  VALID_ON   AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvaonk    VALID_ON   AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xvaonm    VALID_ONb  AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xuponap   UP_ON      UP_ONb     VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuponan   UP_ON      UP_ONb     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuponbp   UP_ONb     UP_ON      VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuponbn   UP_ONb     UP_ON      AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuponk    UP_ON      AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xuponm    UP_ONb     AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xq0onap   q0on       ENA_ON     VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0onan   q0on       ENA_ON     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0onbp   ENA_ON     q0on       VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0onbn   ENA_ON     q0on       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0onk    q0on       AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xq0onm    ENA_ON     AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xq1onap   q1on       END_ON     VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1onan   q1on       END_ON     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1onbp   END_ON     q1on       VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1onbn   END_ON     q1on       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1onk    q1on       AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xq1onm    END_ON     AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xvzon     VALID_ON   RST_ON     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset, against a keeper only
xupzon    UP_ONb     RST_ON     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset to UP = 1
xq0zon    q0on       RST_ON     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset to 8
xq1zon    q1on       RST_ON     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bank enables
xenbonn   ENB_ON     END_ON     ENA_ON     AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbonp   ENB_ON     q1on       ENA_ON     VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbzon   ENB_ON     q1on       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenconn   ENC_ON     q1on       q0on       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenconp   ENC_ON     END_ON     q0on       VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xendonn   ENC_ON     END_ON     ENA_ON     AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xendonp   ENC_ON     q1on       ENA_ON     VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-off edge
xvsoff    VALID_OFFb wof        nv         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series overcome a keeper 6 to 1
xvroff    VALID_OFF  wof        nvb        AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xusoff    UP_OFFb    vof        nu         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuroff    UP_OFF     vof        nd         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1woff   END_OFF    vof        q1uoff     AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ up: set q1 if q0
xq1coff   q1uoff     q0off      lu         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0woff   ENA_OFF    vof        q0soff     AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ down: set q0 if not q1
xq0coff   q0soff     END_OFF    ld         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0voff   q0off      vof        q0roff     AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ down: clear q0 if q1
xq0doff   q0roff     q1off      ld         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvaoffap  VALID_OFF  VALID_OFFb VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvaoffan  VALID_OFF  VALID_OFFb AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvaoffbp  VALID_OFFb VALID_OFF  VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvaoffbn  VALID_OFFb VALID_OFF  AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvaoffk   VALID_OFF  AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xvaoffm   VALID_OFFb AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xupoffap  UP_OFF     UP_OFFb    VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupoffan  UP_OFF     UP_OFFb    AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupoffbp  UP_OFFb    UP_OFF     VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupoffbn  UP_OFFb    UP_OFF     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupoffk   UP_OFF     AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xupoffm   UP_OFFb    AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xq0offap  q0off      ENA_OFF    VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0offan  q0off      ENA_OFF    AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0offbp  ENA_OFF    q0off      VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0offbn  ENA_OFF    q0off      AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq0offk   q0off      AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xq0offm   ENA_OFF    AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xq1offap  q1off      END_OFF    VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1offan  q1off      END_OFF    AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1offbp  END_OFF    q1off      VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1offbn  END_OFF    q1off      AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1offk   q1off      AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xq1offm   END_OFF    AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xvzoff    VALID_OFF  RST_OFF    AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset, against a keeper only
xupzoff   UP_OFFb    RST_OFF    AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset to UP = 1
xq0zoff   q0off      RST_OFF    AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset to 8
xq1zoff   q1off      RST_OFF    AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bank enables
xenboffn  ENB_OFF    END_OFF    ENA_OFF    AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenboffp  ENB_OFF    q1off      ENA_OFF    VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbzoff  ENB_OFF    q1off      AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencoffn  ENC_OFF    q1off      q0off      AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencoffp  ENC_OFF    END_OFF    q0off      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xendoffn  ENC_OFF    END_OFF    ENA_OFF    AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xendoffp  ENC_OFF    q1off      ENA_OFF    VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Timeout
* ----------------------------------------------------------------------------
* Each decision of an edge without VALID takes a 24 fC packet (2 uA for the
* write phase) from that edge's timer capacitor, which VALID holds at VDD18.
* About the eighth packet takes it below the first inverter and sets the
* timeout latch, whose true node is RST. The set latch restores the capacitor
* in the other half of the cycle, and the next window of the same edge clears
* the latch, so RST lasts from the decision to the next window of its edge.
* HOLD holds the capacitor low.

xtm       t0         VBN        AGND       AGND   sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units, 2 uA, so leakage at 85 C stays small
xtw       t1         phd        t0         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtv       t2         vcb        t1         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* turn-on edge
xtson     vton       REF        t2         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtcon     vton       AGND                         sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8  $ about 0.28 pF, crossing after about eight packets
xt1onp    n1on       vton       VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ high threshold, where the packets are still even
xt1onn    n1on       vton       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoonap   RST_ON     tobon      VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoonan   RST_ON     tobon      AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoonbp   tobon      RST_ON     VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoonbn   tobon      RST_ON     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtoonk    RST_ON     AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xtoonm    tobon      AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xtseton   tobon      n1on       AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ timeout
xtwon     twon       w1         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clear in the next window of the edge
xteon     teon       REF        twon       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtron     RST_ON     vton       teon       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ not while HOLD keeps the timer low
xtvon     vton       VALID_ONb  VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restore on VALID, long for low leakage
* restore once timed out, in the other half of the cycle only, so that a
* partly set latch cannot hold the capacitor at the threshold
xthon     tqon       HOLD       VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtkon     tpon       REF        tqon       VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtqon     vton       tobon      tpon       VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtzon     vton       HOLD       AGND       AGND   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ HOLD

* turn-off edge
xtsoff    vtoff      refb       t2         AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtcoff    vtoff      AGND                         sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8  $ about 0.28 pF, crossing after about eight packets
xt1offp   n1off      vtoff      VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ high threshold, where the packets are still even
xt1offn   n1off      vtoff      AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtooffap  RST_OFF    toboff     VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtooffan  RST_OFF    toboff     AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtooffbp  toboff     RST_OFF    VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtooffbn  toboff     RST_OFF    AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtooffk   RST_OFF    AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xtooffm   toboff     AGND                         sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xtsetoff  toboff     n1off      AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ timeout
xtwoff    twoff      w1         AGND       AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clear in the next window of the edge
xteoff    teoff      refb       twoff      AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtroff    RST_OFF    vtoff      teoff      AGND   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ not while HOLD keeps the timer low
xtvoff    vtoff      VALID_OFFb VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restore on VALID, long for low leakage
* restore once timed out, in the other half of the cycle only, so that a
* partly set latch cannot hold the capacitor at the threshold
xthoff    tqoff      HOLD       VDD18      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtkoff    tpoff      refb       tqoff      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtqoff    vtoff      toboff     tpoff      VDD18  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtzoff    vtoff      HOLD       AGND       AGND   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ HOLD
.ends pd
