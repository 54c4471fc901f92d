* ==========================================================================
* cmfb_sc.spice: switched-capacitor common-mode feedback
* ==========================================================================

.subckt cmfb_sc outp outn cmfb vcm vbias_cmfb phi1l phi1l_b phi2l phi2l_b vdd vss

* ------------------------------------------------------- sense capacitors
* Top plates on cmfb, the high-impedance side. 212 fF a side keeps cmfb at
* about half of the output common-mode step against the gates of the full
* loads.
xcsp  cmfb outp sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15
xcsn  cmfb outn sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15

* ----------------------------------------------------- refresh capacitors
* Set a is across the sense capacitors in PHI1, set b in PHI2, because the
* OTA is never idle. Each set is charged to vcm and vbias_cmfb whenever its
* own phase is low, gaps included. Its plates then never float, so the
* operating point and power-up start from the refreshed charge. The
* thresholds make the change-over break before make at every level here.
* Each refresh capacitor is half a sense capacitor, which brings the output
* common mode within 20 mV of vcm about six cycles after power-up.
xcap  rac  rap  sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xcan  rac  ran  sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xcbp  rbc  rbp  sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13
xcbn  rbc  rbn  sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13

* ------------------------------------------------------------- switches
* The gates to the outputs pass 0.75 V to 1.25 V, where a 2/0.15 and 4/0.15
* gate reaches 71 to 170 kohm at ss, -40 C. The two refresh capacitors of a
* set hang across the outputs, so at that width they were a 10 ns
* differential load that the residue still showed at the end of the hold.
* These gates are four times wider.

* set a
xmaopn  rap  phi1l   outp       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmaopp  rap  phi1l_b outp       vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmaonn  ran  phi1l   outn       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmaonp  ran  phi1l_b outn       vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmacn   rac  phi1l   cmfb       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmacp   rac  phi1l_b cmfb       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmarpn  rap  phi1l_b vcm        vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmarpp  rap  phi1l   vcm        vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmarnn  ran  phi1l_b vcm        vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmarnp  ran  phi1l   vcm        vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmarcn  rac  phi1l_b vbias_cmfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmarcp  rac  phi1l   vbias_cmfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* set b
xmbopn  rbp  phi2l   outp       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbopp  rbp  phi2l_b outp       vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmbonn  rbn  phi2l   outn       vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbonp  rbn  phi2l_b outn       vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmbcn   rbc  phi2l   cmfb       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcp   rbc  phi2l_b cmfb       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbrpn  rbp  phi2l_b vcm        vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbrpp  rbp  phi2l   vcm        vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbrnn  rbn  phi2l_b vcm        vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbrnp  rbn  phi2l   vcm        vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbrcn  rbc  phi2l_b vbias_cmfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbrcp  rbc  phi2l   vbias_cmfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends cmfb_sc
