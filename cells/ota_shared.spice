* ==========================================================================
* ota_shared.spice: folded or telescopic cascode OTA, steered by phase
* ==========================================================================

.subckt ota_shared inp1 inn1 inp2 inn2 outp outn cmfb steer steer_b
+ vbp vbpc vbn vbnc vbnt vdd vss params: scale=1

* ------------------------------------------------------ PMOS input pair
* Pair and cascodes sit in wells tied to their own sources. 40/0.35 holds
* the pair offset near 2.4 mV sigma and its gate load near 90 fF.
xmtail  tailp vbp     vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8 l=1 m={20*scale} mult={20*scale} ad=1.392 as=1.392 pd=10.18 ps=10.18
xm1a    da1   inp1    tailp tailp sky130_fd_pr__pfet_01v8 w={40*scale}  l=0.35 ad={11.6*scale}  as={11.6*scale}  pd={80*scale+0.58}  ps={80*scale+0.58}
xm1b    db1   inn1    tailp tailp sky130_fd_pr__pfet_01v8 w={40*scale}  l=0.35 ad={11.6*scale}  as={11.6*scale}  pd={80*scale+0.58}  ps={80*scale+0.58}

* PMOS cascodes, gates at VSS
xmpca   xn    vss     da1   da1   sky130_fd_pr__pfet_01v8 w={40*scale}  l=0.25 ad={11.6*scale}  as={11.6*scale}  pd={80*scale+0.58}  ps={80*scale+0.58}
xmpcb   xp    vss     db1   db1   sky130_fd_pr__pfet_01v8 w={40*scale}  l=0.25 ad={11.6*scale}  as={11.6*scale}  pd={80*scale+0.58}  ps={80*scale+0.58}

* pair sinks, on in both phases
* Long and at low overdrive, so their mismatch adds under 1 mV at the input.
* Mirror devices use the units of the bias generator, so each sink takes
* exactly half of the tail current.
xmska   xn    vbn     vss   vss   sky130_fd_pr__nfet_01v8 w=6   l=2 m={5*scale}  mult={5*scale}  ad=1.74  as=1.74  pd=12.58 ps=12.58
xmskb   xp    vbn     vss   vss   sky130_fd_pr__nfet_01v8 w=6   l=2 m={5*scale}  mult={5*scale}  ad=1.74  as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------ steered current
* Two halves of I_L each go to the fold nodes while steer is high and to
* the telescopic tail while steer_b is high. Each output sinks I_L in both
* configurations, so the CMFB level does not step at a phase change.
xmstp   stp   vbn     vss   vss   sky130_fd_pr__nfet_01v8 w=6   l=2 m={5*scale}  mult={5*scale}  ad=1.74  as=1.74  pd=12.58 ps=12.58
xmstn   stn   vbn     vss   vss   sky130_fd_pr__nfet_01v8 w=6   l=2 m={5*scale}  mult={5*scale}  ad=1.74  as=1.74  pd=12.58 ps=12.58
xmsfp   xp    steer   stp   vss   sky130_fd_pr__nfet_01v8 w={4*scale}   l=0.15 ad={1.16*scale}  as={1.16*scale}  pd={8*scale+0.58}   ps={8*scale+0.58}
xmsfn   xn    steer   stn   vss   sky130_fd_pr__nfet_01v8 w={4*scale}   l=0.15 ad={1.16*scale}  as={1.16*scale}  pd={8*scale+0.58}   ps={8*scale+0.58}
xmstp2  tailn steer_b stp   vss   sky130_fd_pr__nfet_01v8 w={4*scale}   l=0.15 ad={1.16*scale}  as={1.16*scale}  pd={8*scale+0.58}   ps={8*scale+0.58}
xmstn2  tailn steer_b stn   vss   sky130_fd_pr__nfet_01v8 w={4*scale}   l=0.15 ad={1.16*scale}  as={1.16*scale}  pd={8*scale+0.58}   ps={8*scale+0.58}

* idle fold nodes
* While telescopic, the fold nodes rest on the tail node. Otherwise the
* mismatch between pair and sink would drive them to a rail, and the pair
* would need most of the gap to recover.
xmxp    tailn steer_b xp    vss   sky130_fd_pr__nfet_01v8 w={1*scale}   l=0.15 ad={0.29*scale}  as={0.29*scale}  pd={2*scale+0.58}   ps={2*scale+0.58}
xmxn    tailn steer_b xn    vss   sky130_fd_pr__nfet_01v8 w={1*scale}   l=0.15 ad={0.29*scale}  as={0.29*scale}  pd={2*scale+0.58}   ps={2*scale+0.58}

* ------------------------------------------------------ folded cascodes
* The switch sits under the cascode, where it has full gate drive, and the
* cascode keeps its junction off the output.
xmofp   cfp   steer   xp    vss   sky130_fd_pr__nfet_01v8 w={4*scale}   l=0.15 ad={1.16*scale}  as={1.16*scale}  pd={8*scale+0.58}   ps={8*scale+0.58}
xmofn   cfn   steer   xn    vss   sky130_fd_pr__nfet_01v8 w={4*scale}   l=0.15 ad={1.16*scale}  as={1.16*scale}  pd={8*scale+0.58}   ps={8*scale+0.58}
xmncp   outp  vbnc    cfp   vss   sky130_fd_pr__nfet_01v8 w={26*scale} l=0.8 ad={7.54*scale} as={7.54*scale} pd={52*scale+0.58} ps={52*scale+0.58}
xmncn   outn  vbnc    cfn   vss   sky130_fd_pr__nfet_01v8 w={26*scale} l=0.8 ad={7.54*scale} as={7.54*scale} pd={52*scale+0.58} ps={52*scale+0.58}

* ---------------------------------------------------- NMOS input pair
* Gate load held near 60 fF, under a third of Cs + Cf of stage 2.
xm2a    d2a   inp2    tailn vss   sky130_fd_pr__nfet_01v8 w={20*scale} l=0.5 ad={5.8*scale} as={5.8*scale} pd={40*scale+0.58} ps={40*scale+0.58}
xm2b    d2b   inn2    tailn vss   sky130_fd_pr__nfet_01v8 w={20*scale} l=0.5 ad={5.8*scale} as={5.8*scale} pd={40*scale+0.58} ps={40*scale+0.58}

* telescopic cascodes
xmotn   ctn   steer_b d2a   vss   sky130_fd_pr__nfet_01v8 w={4*scale}   l=0.15 ad={1.16*scale}  as={1.16*scale}  pd={8*scale+0.58}   ps={8*scale+0.58}
xmotp   ctp   steer_b d2b   vss   sky130_fd_pr__nfet_01v8 w={4*scale}   l=0.15 ad={1.16*scale}  as={1.16*scale}  pd={8*scale+0.58}   ps={8*scale+0.58}
xmntn   outn  vbnt    ctn   vss   sky130_fd_pr__nfet_01v8 w={26*scale} l=0.8 ad={7.54*scale} as={7.54*scale} pd={52*scale+0.58} ps={52*scale+0.58}
xmntp   outp  vbnt    ctp   vss   sky130_fd_pr__nfet_01v8 w={26*scale} l=0.8 ad={7.54*scale} as={7.54*scale} pd={52*scale+0.58} ps={52*scale+0.58}

* ------------------------------------------------------- cascoded loads
* The whole load follows cmfb, in two instances for two mismatch draws.
* With half of it on vbp the common mode took 20 ns to recover from the
* switch charge at the start of each hold. Short units, because their gates
* load the CMFB sense capacitors: at 4.8/0.5 cmfb follows about 0.58 of an
* output common-mode step, and the common mode recovers from the charge
* taken at the start of each hold with about 1.5 ns at ff, 125 C. The
* offset trim takes out the mismatch that the small gate area adds to the
* input offset. vbpc leaves each load above its saturation voltage, which
* the gain at ff, 125 C needs. The wide cascodes keep 1.25 V within reach
* at ss, 1.71 V, 125 C, where each device needs 0.2 V.
xmlap   lp    cmfb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 m={5*scale}  mult={5*scale}  ad=1.392 as=1.392 pd=10.18 ps=10.18
xmlbp   lp    cmfb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 m={5*scale}  mult={5*scale}  ad=1.392 as=1.392 pd=10.18 ps=10.18
xmlkp   outp  vbpc    lp    vdd   sky130_fd_pr__pfet_01v8 w={80*scale} l=1 ad={23.2*scale} as={23.2*scale} pd={160*scale+0.58} ps={160*scale+0.58}
xmlan   ln    cmfb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 m={5*scale}  mult={5*scale}  ad=1.392 as=1.392 pd=10.18 ps=10.18
xmlbn   ln    cmfb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 m={5*scale}  mult={5*scale}  ad=1.392 as=1.392 pd=10.18 ps=10.18
xmlkn   outn  vbpc    ln    vdd   sky130_fd_pr__pfet_01v8 w={80*scale} l=1 ad={23.2*scale} as={23.2*scale} pd={160*scale+0.58} ps={160*scale+0.58}

.ends ota_shared
