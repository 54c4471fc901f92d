* ==========================================================================
* stage_logic.spice: decision latch, re-latch and reference-switch drivers
* ==========================================================================

.subckt stage_logic outp outn hold t dec mload sload rp rp_b rn rn_b vdd vss

* ------------------------------------------------------------- decision latch
* Inverters keep the latch state off the comparator outputs. A NAND latch
* loads one output more than the other, depending on the last decision,
* and that shifted the threshold by tens of millivolts. The inverters have
* weak pull-ups, so the common dip of both outputs to about VDD - |Vtp|
* before they split still reads as high.
xsetp   set            outn      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsetn   set            outn      vss            vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold
xclrp   clear          outp      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xclrn   clear          outp      vss            vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold

xtp1    t_up           clear     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp2    t              tbar      t_up           vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtn1    t              clear     vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtn2    t              tbar      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtbp1   tbar_up        set       vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtbp2   tbar           t         tbar_up        vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtbn1   tbar           set       vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtbn2   tbar           t         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------- clock complements
xmclkp  mload_b        mload     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmclkn  mload_b        mload     vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsclkp  sload_b        sload     vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsclkn  sload_b        sload     vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------- master latch
xmip1   master_up      t         vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmip2   master_b       mload_b   master_up      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmin2   master_b       mload     master_down    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmin1   master_down    t         vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmop    master         master_b  vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xmon    master         master_b  vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmkp1   master_keep_up master    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmkp2   master_b       mload     master_keep_up vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmkn2   master_b       mload_b   master_keep_dn vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmkn1   master_keep_dn master    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------- slave latch
xsip1   slave_up       master    vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsip2   slave_b        sload_b   slave_up       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsin2   slave_b        sload     slave_down     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsin1   slave_down     master    vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsop    dec            slave_b   vdd            vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xson    dec            slave_b   vss            vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84  ps=1.84
xskp1   slave_keep_up  dec       vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xskp2   slave_b        sload     slave_keep_up  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xskn2   slave_b        sload_b   slave_keep_dn  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xskn1   slave_keep_dn  dec       vss            vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------- reference drivers
* A side may turn on only while the other side's PMOS gate is high. That
* gate is the last to rise at turn-off, so the two pairs of transmission
* gates never conduct together, even when t changes during hold.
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
cwset         set       0  1f
cwclear       clear     0  1f
cwt           t         0  2f
cwtbar        tbar      0  1f
cwtup         t_up      0  0.5f
cwtbarup      tbar_up   0  0.5f
cwmloadb      mload_b   0  1f
cwsloadb      sload_b   0  1f
cwmasterb     master_b  0  1f
cwmaster      master    0  1f
cwslaveb      slave_b   0  1f
cwdec         dec       0  3f
cwnott        not_t     0  1f
cwdrivep      drive_p   0  1f
cwdriven      drive_n   0  1f
cwrp          rp        0  2f
cwrpb         rp_b      0  2f
cwrn          rn        0  2f
cwrnb         rn_b      0  2f

.ends stage_logic
