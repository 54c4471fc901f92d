* ==========================================================================
* mdac_switches.spice: switches of one 1.5-bit MDAC
* ==========================================================================

.subckt mdac_switches vinp vinn outp outn sp sn b1p b2p bfp b1n b2n bfn vcmi
+ vrefp vrefn gsp gsn gfp gfn gtop rp1 rp1_b rn1 rn1_b rp2 rp2_b rn2 rn2_b
+ vdd vss

* bottom-plate sampling
* Widths follow the capacitor each switch serves, so every branch tracks the
* input with the same time constant.
xms1p   vinp  gsp    b1p   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms2p   vinp  gsp    b2p   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsfp   vinp  gsp    bfp   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1n   vinn  gsn    b1n   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms2n   vinn  gsn    b2n   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsfn   vinn  gsn    bfn   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback
xmfp    bfp   gfp    outp  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn    bfn   gfn    outn  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top plate
xmtp    sp    gtop   vcmi  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn    sn    gtop   vcmi  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference gates, decision high
* The gate towards VREFP leans on its PMOS and the one towards VREFN on its
* NMOS, because the other device has almost no overdrive at that level. The
* two sides then inject unequal charge, which is harmless because these gates
* open only after the next stage has sampled.
xmp1a   b1p   rp1    vrefp vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1b   b1p   rp1_b  vrefp vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1c   b1n   rp1    vrefn vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1d   b1n   rp1_b  vrefn vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2a   b2p   rp2    vrefp vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2b   b2p   rp2_b  vrefp vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2c   b2n   rp2    vrefn vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2d   b2n   rp2_b  vrefn vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference gates, decision low
xmn1a   b1p   rn1    vrefn vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1b   b1p   rn1_b  vrefn vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1c   b1n   rn1    vrefp vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn1d   b1n   rn1_b  vrefp vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a   b2p   rn2    vrefn vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2b   b2p   rn2_b  vrefn vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c   b2n   rn2    vrefp vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2d   b2n   rn2_b  vrefp vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mdac_switches
