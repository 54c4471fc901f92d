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
* set a
xmaopn  rap  phi1l   outp       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaopp  rap  phi1l_b outp       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaonn  ran  phi1l   outn       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaonp  ran  phi1l_b outn       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmacn   rac  phi1l   cmfb       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmacp   rac  phi1l_b cmfb       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmarpn  rap  phi1l_b vcm        vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmarpp  rap  phi1l   vcm        vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmarnn  ran  phi1l_b vcm        vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmarnp  ran  phi1l   vcm        vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmarcn  rac  phi1l_b vbias_cmfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmarcp  rac  phi1l   vbias_cmfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* set b
xmbopn  rbp  phi2l   outp       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbopp  rbp  phi2l_b outp       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbonn  rbn  phi2l   outn       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbonp  rbn  phi2l_b outn       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbcn   rbc  phi2l   cmfb       vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcp   rbc  phi2l_b cmfb       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbrpn  rbp  phi2l_b vcm        vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbrpp  rbp  phi2l   vcm        vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbrnn  rbn  phi2l_b vcm        vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbrnp  rbn  phi2l   vcm        vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbrcn  rbc  phi2l_b vbias_cmfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbrcp  rbc  phi2l   vbias_cmfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --------------------------------------------------------- wire loads
* MIM bottom plates to substrate, about 2.8 fF a refresh capacitor and
* 5.6 fF a sense capacitor, plus short straps.
cwsp  outp 0 6.6f
cwsn  outn 0 6.6f
cwrap rap  0 3.8f
cwran ran  0 3.8f
cwrbp rbp  0 3.8f
cwrbn rbn  0 3.8f
cwrac rac  0 1.5f
cwrbc rbc  0 1.5f
cwcm  cmfb 0 2f

.ends cmfb_sc
