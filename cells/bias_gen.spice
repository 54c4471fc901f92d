* ==========================================================================
* bias_gen.spice: OTA bias bus, summing-node levels, CMFB reference
* ==========================================================================

.subckt bias_gen ibias vbp vbpc vbn vbnc vbnt vcmi_p vcmi_n vbias_cmfb vdd vss

* ---------------------------------------------------------- reference
* The mirrors from ibias have no cascode, so nothing here waits for another
* branch at power-up and no start-up circuit is needed.
xmin     ibias  ibias   vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr0     vbp    ibias   vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr1     vbias_cmfb ibias   vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr2     vbpc   ibias   vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------- vbn
* Cascoded diode, so the OTA sinks see their own drain level here.
xmbn     nbn    vbn     vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbnc    vbn    vbnc    nbn    vss    sky130_fd_pr__nfet_01v8 w=5.2 l=0.8 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmskv    vcmi_p vbn     vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------- PMOS branches
* xmp1 is narrower than xmp0 to move vbias_cmfb about 20 mV below the load
* replica, which offsets the charge that the CMFB switches leave on cmfb.
xmp0     p0     vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xmp0c    vbp    vbpc    p0     vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1     p1     vbias_cmfb vdd    vdd    sky130_fd_pr__pfet_01v8 w=7.7 l=1 ad=2.233 as=2.233 pd=15.98 ps=15.98
xmp1c    vbias_cmfb vbpc    p1     vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpa     vbpc   vbpc    pb     vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpb     pb     vbpc    vdd    vdd    sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xms0     ps0    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xms0c    vbnc   vbpc    ps0    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms1     ps1    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xms1c    va     vbpc    ps1    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms2     ps2    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xms2c    vcmi_n vbpc    ps2    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms3     ps3    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xms3c    vbnt   vbpc    ps3    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms4     ps4    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xms4c    vbn    vbpc    ps4    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58


* ---------------------------------------------------------------- vbnc
* The triode device under the diode sets the fold nodes near 0.25 V.
xmna     vbnc   vbnc    nb     vss    sky130_fd_pr__nfet_01v8 w=5.2 l=0.8 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmnb     nb     vbnc    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=1.75 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -------------------------------------------------------------- vcmi_p
* Vgs of a narrow diode less Vgs of a wide follower gives about 0.25 V, and
* it rises with temperature as the PMOS pair threshold falls.
xmva     va     va      vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb     vdd    va      vcmi_p vss    sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* -------------------------------------------------------- vcmi_n, vbnt
* Diode replica of the NMOS pair at its current density on a triode tail
* replica. The weak vbnt diode sets the pair drains about 0.2 V over the tail.
xmrp     vcmi_n vcmi_n  tr     vss    sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrt     tr     vcmi_n  vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmntr    vbnt   vbnt    tr     vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------- decoupling
* About 4 pF on each summing-node level against the charge of the top-plate
* switches of three stages.
xdcp1    vdd    vcmi_p  vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcp2    vdd    vcmi_p  vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcn1    vss    vcmi_n  vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcn2    vss    vcmi_n  vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcm     vdd    vbias_cmfb vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdbp     vdd    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbn     vss    vbn     vss    vss    sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --------------------------------------------------------- wire loads
* bias lines run to all three OTAs
cwvbp   vbp        0 20f
cwvbpc  vbpc       0 20f
cwvbn   vbn        0 20f
cwvbnc  vbnc       0 20f
cwvbnt  vbnt       0 20f
cwcmip  vcmi_p     0 30f
cwcmin  vcmi_n     0 30f
cwcmfb  vbias_cmfb 0 20f
cwib    ibias      0 5f
cwint1  va         0 1f
cwint2  tr         0 1f

.ends bias_gen
