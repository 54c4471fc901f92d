* ==========================================================================
* relatch.spice: master-slave re-latch of a decision for the correction
* ==========================================================================
* The master follows t while mload is high and holds it when mload falls;
* the slave passes the master to dec while sload is high. Odd stages and
* the flash use it, so that every decision reaches the correction logic
* stable across the rise of PHI1 (README, decision timing).

.subckt relatch t dec mload sload vdd vss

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

* ------------------------------------------------------------- wire loads
cwmloadb      mload_b   0  1f
cwsloadb      sload_b   0  1f
cwmasterb     master_b  0  1f
cwmaster      master    0  1f
cwslaveb      slave_b   0  1f
cwdec         dec       0  3f

.ends relatch
