* ==========================================================================
* bootstrap.spice: gate booster for NMOS signal switches
* ==========================================================================

.subckt bootstrap src gate ph ph_b vdd vss
* Every instance drives 4 um of switch width: stage 1's input slices, or one
* Cf switch and the next stage's sampling slice.

* boost capacitor
* Bottom plate on bot, the driven node, so its parasitic does not divide the
* boost. The drawn gate net carries about 20 fF besides the switch gates,
* and a 10 x 5 um plate left only 1.21 V of boost at ss_cold, so the plate
* is 10 x 10 um.
xcb   top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* recharge while ph is low
* Gate tied to the boosted gate, so it turns off as the gate rises and never
* sees more than V(src) across its oxide.
xmch  vdd  gate top  top  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbot bot  ph_b vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost path while ph is high
xmpass gate ngate top top  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc  bot  gate  src vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass-device gate
* ngate follows bot while ph is high, so the pass PMOS sees only the boost
* voltage. The ph-gated device starts the edge, the gate-driven one keeps
* ngate on bot when bot rises above VDD less a threshold.
xmnup  ngate ph    vdd vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnon  ngate ph    bot vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmnhold ngate gate bot vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate discharge
* The VDD-gated device keeps the ph_b-gated one under VDD across its oxide.
xmcas  gate vdd  mid vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff  mid  ph_b vss vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bootstrap
