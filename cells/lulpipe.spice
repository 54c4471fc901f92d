* ==========================================================================
* lulpipe.spice: 8-bit 10 MS/s shared-OTA pipelined ADC
* ==========================================================================

.subckt lulpipe vdd vss vinp vinn vrefp vrefn vcm ibias phi1 phi2
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14
+ calsel off0 off1 off2 off3 off4 off5

* ------------------------------------------------------- clocks and bias
xclk phi1 phi2 phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b
+ steer steer_b latch_odd latch_even vdd vss clock_gen
xbias ibias vbp vbpc vbn vbnc vbnt vcmi_p vcmi_n vbias_cmfb vdd vss bias_gen

* ------------------------------------------------------ stage 1 input
xcal vinp vinn vcm gin1p gin1n gcal b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 cmp1p cmp1n
+ calsel phi2l_b phin phin_b phcal phcal_b vdd vss cal_input
xbinp vinp gin1p phin phin_b vdd vss bootstrap
xbinn vinn gin1n phin phin_b vdd vss bootstrap
xbcal vcm  gcal  phcal phcal_b vdd vss bootstrap

* ------------------------------------------------ stage 1 offset trim
xtrim trim1p trim1n off0 off1 off2 off3 off4 off5 vrefn phi1l phi2l vdd vss offset_trim

* ---------------------------------------------------- stages 1 and 2
xcore1 sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 trim1p trim1n sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ out1p out1n cmfb1 cmfb1 steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb vbp vbpc vbn vbnc vbnt vdd vss core12
xpair1 vinp vinn gin1p gin1n cmp1p cmp1n out1p out1n gin3p gin3n
+ sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_p vcmi_n vrefp vrefn
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch_odd latch_even
+ dec0 dec1 dec2 dec3 vdd vss stage_pair scale_odd=2

* ---------------------------------------------------- stages 3 and 4
xcore2 sp3 sn3 b1p3 b2p3 bfp3 b1n3 b2n3 bfn3 sp4 sn4 b1p4 b2p4 bfp4 b1n4 b2n4 bfn4
+ out2p out2n cmfb2 cmfb2 steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb vbp vbpc vbn vbnc vbnt vdd vss core34
xpair2 out1p out1n gin3p gin3n out1p out1n out2p out2n gin5p gin5n
+ sp3 sn3 b1p3 b2p3 bfp3 b1n3 b2n3 bfn3 sp4 sn4 b1p4 b2p4 bfp4 b1n4 b2n4 bfn4
+ vcmi_p vcmi_n vrefp vrefn
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch_odd latch_even
+ dec4 dec5 dec6 dec7 vdd vss stage_pair scale_odd=1

* ---------------------------------------------------- stages 5 and 6
xcore3 sp5 sn5 b1p5 b2p5 bfp5 b1n5 b2n5 bfn5 sp6 sn6 b1p6 b2p6 bfp6 b1n6 b2n6 bfn6
+ out3p out3n cmfb3 cmfb3 steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb vbp vbpc vbn vbnc vbnt vdd vss core34
xpair3 out2p out2n gin5p gin5n out2p out2n out3p out3n gin7p gin7n
+ sp5 sn5 b1p5 b2p5 bfp5 b1n5 b2n5 bfn5 sp6 sn6 b1p6 b2p6 bfp6 b1n6 b2n6 bfn6
+ vcmi_p vcmi_n vrefp vrefn
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch_odd latch_even
+ dec8 dec9 dec10 dec11 vdd vss stage_pair scale_odd=1

* ------------------------------------------------------ 2-bit flash
* Latched at the end of the stage 6 hold, with the odd stages.
xfl1 out3p out3n vrefn vrefp latch_odd f1p f1n vdd vss comparator_flash
xfl2 out3p out3n vcm vcm latch_odd f2p f2n vdd vss comparator_flash
xfl3 out3p out3n vrefp vrefn latch_odd f3p f3n vdd vss comparator_flash
xfll1 f1p f1n ft1 dec12 phi1e phi2e vdd vss flash_logic
xfll2 f2p f2n ft2 dec13 phi1e phi2e vdd vss flash_logic
xfll3 f3p f3n ft3 dec14 phi1e phi2e vdd vss flash_logic

* ------------------------------------------------ reference decoupling
* About 10 pF of thin-oxide NMOS on each reference, 10.4 pF at 0.75 V and
* 11.2 to 11.4 pF at 1.25 V. VREFN leaves only 0.1 V of overdrive at ss,
* -40 C, where a 14.5 um channel holds about 0.5 kohm of channel resistance
* behind its gate (the quasi-static model does not show it), so the devices
* are 2 um fingers.
xdrp1 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdrp2 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdrp3 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdrp4 vss vrefp vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdrn1 vss vrefn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdrn2 vss vrefn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdrn3 vss vrefn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdrn4 vss vrefn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdcm1 vss vcm   vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdcm2 vss vcm   vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdcm3 vss vcm   vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdcm4 vss vcm   vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=9 mult=9 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ---------------------------------------------------------- wire loads
* long clock, reference and output lines across the pipeline
cwout1p out1p 0 10f
cwout1n out1n 0 10f
cwout2p out2p 0 8f
cwout2n out2n 0 8f
cwout3p out3p 0 8f
cwout3n out3n 0 8f
cwrp    vrefp 0 40f
cwrn    vrefn 0 40f
cwvcm   vcm   0 30f
cwvip   vinp  0 10f
cwvin   vinn  0 10f

.ends lulpipe
