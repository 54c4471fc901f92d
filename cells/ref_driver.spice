* ==========================================================================
* ref_driver.spice: gate drivers of a stage's reference switches
* ==========================================================================
* A side may turn on only while the other side's PMOS gate is high. That
* gate is the last to rise at turn-off, so the two pairs of transmission
* gates never conduct together, even when t changes during hold.
* Both sides are off while hold is low.

.subckt ref_driver t hold rp rp_b rn rn_b vdd vss

xntp    not_t          t         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xntn    not_t          t         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

xpgp1   drive_p        hold      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpgp2   drive_p        t         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpgp3   drive_p        rn_b      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpgn3   drive_p        rn_b      drive_p_mid    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpgn2   drive_p_mid    t         drive_p_low    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xpgn1   drive_p_low    hold      vss            vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrpp    rp             drive_p   vdd            vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 20 fF of switch gates in 0.2 ns
xrpn    rp             drive_p   vss            vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xrpbp   rp_b           rp        vdd            vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xrpbn   rp_b           rp        vss            vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

xngp1   drive_n        hold      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xngp2   drive_n        not_t     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xngp3   drive_n        rp_b      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xngn3   drive_n        rp_b      drive_n_mid    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xngn2   drive_n_mid    not_t     drive_n_low    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xngn1   drive_n_low    hold      vss            vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xrnp    rn             drive_n   vdd            vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xrnn    rn             drive_n   vss            vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xrnbp   rn_b           rn        vdd            vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xrnbn   rn_b           rn        vss            vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ------------------------------------------------------------- wire loads
cwnott        not_t     0  1f
cwdrivep      drive_p   0  1f
cwdriven      drive_n   0  1f
cwrp          rp        0  2f
cwrpb         rp_b      0  2f
cwrn          rn        0  2f
cwrnb         rn_b      0  2f

.ends ref_driver
