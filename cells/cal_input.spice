* ==========================================================================
* cal_input.spice: stage 1 input selection for offset calibration
* ==========================================================================
* The three bootstraps are placed at the top level, where their drawn cell
* is simulated. This cell gates their phases and holds the switches that
* their boosted gates drive.

.subckt cal_input vinp vinn vcm gin1p gin1n gcal b1p b2p bfp b1n b2n bfn
+ cmp_inp cmp_inn calsel phi2l_b ph_in ph_in_b ph_cal ph_cal_b vdd vss

* ----------------------------------------------------------- calsel_b
xmcalp  calsel_b  calsel    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcaln  calsel_b  calsel    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -------------------------------------------------- input phase, NOR
* Both phases are taken from phi2l_b through a NOR, and each complement
* one inverter later, so the bootstraps see ph switch before ph_b as
* they do on the clock generator's own phases.
xmina   ph_in     phi2l_b   vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminb   ph_in     calsel    vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmipa   in_mid    calsel    vdd       vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmipb   ph_in     phi2l_b   in_mid    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmibn   ph_in_b   ph_in     vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibp   ph_in_b   ph_in     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -------------------------------------------- calibration phase, NOR
xmcna   ph_cal    phi2l_b   vss       vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcnb   ph_cal    calsel_b  vss       vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpa   cal_mid   calsel_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcpb   ph_cal    phi2l_b   cal_mid   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbn   ph_cal_b  ph_cal    vss       vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcbp   ph_cal_b  ph_cal    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------- comparator inputs
* gin1p is high exactly while the input tracks and falls after the
* comparators latch, so the comparators see the input as before.
xmcmpp  vinp      gin1p     cmp_inp   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcmpn  vinn      gin1n     cmp_inn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --------------------------------------------------- VCM onto stage 1
* Widths follow the capacitors as on the input side, at 0.42 um a unit
* pair, which keeps the bootstrap's load at 4.2 um.
xmv1p   vcm       gcal      b1p       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmv2p   vcm       gcal      b2p       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvfp   vcm       gcal      bfp       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmv1n   vcm       gcal      b1n       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmv2n   vcm       gcal      b2n       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvfn   vcm       gcal      bfn       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmvcp   vcm       gcal      cmp_inp   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvcn   vcm       gcal      cmp_inn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------- wire loads
cwcmpp   cmp_inp   0 5f
cwcmpn   cmp_inn   0 5f
cwphin   ph_in     0 5f
cwphinb  ph_in_b   0 5f
cwphcal  ph_cal    0 3f
cwphcalb ph_cal_b  0 3f
cwcalsel calsel    0 3f
cwcalb   calsel_b  0 1f
cwinmid  in_mid    0 0.5f
cwcalmid cal_mid   0 0.5f

.ends cal_input
