* ==========================================================================
* bias_gen.spice: OTA bias bus, summing-node levels, CMFB reference
* ==========================================================================

.subckt bias_gen ibias vbp vbpc vbn vbnc vbnt vcmi_p vcmi_n vbias_cmfb vdd vss

* ---------------------------------------------------------- reference
* The mirrors from ibias have no cascode, so nothing here waits for another
* branch at power-up and no start-up circuit is needed.
xmin     ibias  ibias   vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* xmr0 is 1.2 times xmin, so every OTA runs 20% above its first budget.
* Stage 1 then settles its full-scale residue to 0.25 mV within 40 ns at
* ff, 125 C.
xmr0     vbp    ibias   vss    vss    sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmr2     vbpc   ibias   vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------- vbn
* Cascoded diode, so the OTA sinks see their own drain level here. xms4
* reaches it through a copy of one pair device at the pair's current density
* and gate level, so xms4 sits at the tail's drain voltage and the sinks take
* half of the tail current at every corner.
xms4     ps4    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4.8 l=1    m=2 mult=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmpr     vbn    vcmi_p  ps4    ps4    sky130_fd_pr__pfet_01v8 w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmbnc    vbn    vbnc    nbn    vss    sky130_fd_pr__nfet_01v8 w=5.2 l=0.8  ad=1.508 as=1.508 pd=10.98 ps=10.98
xmbn     nbn    vbn     vss    vss    sky130_fd_pr__nfet_01v8 w=6   l=2    ad=1.74  as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------- PMOS branches
* Mirror devices here and in the OTA are built from the same 4.8/1 PMOS and
* 6/2 NMOS units, because narrow and wide single devices differ by up to 15%
* in current at the same bias.
xmp0     p0     vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4.8 l=1 m=2 mult=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmp0c    vbp    vbpc    p0     vdd    sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* xmpb holds the load drains 0.07 V to 0.1 V above their saturation voltage
* for the gain and still lets the outputs reach 1.25 V at every corner.
xmpa     vbpc   vbpc    pb     vdd    sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpb     pb     vbpc    vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xms0     ps0    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4.8 l=1 m=2 mult=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xms0c    vbnc   vbpc    ps0    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms1     ps1    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4.8 l=1 m=2 mult=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xms1c    va     vbpc    ps1    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms2     ps2    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4.8 l=1 m=2 mult=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xms2c    vcmi_n vbpc    ps2    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms3     ps3    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4.8 l=1 m=2 mult=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xms3c    vbnt   vbpc    ps3    vdd    sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------- vbias_cmfb
* One fifth of an OTA output branch, whose whole load follows cmfb, so both
* load units are diodes here, 4.8/0.5 as in the OTA. xmcd is 7 um instead
* of 4.8 um to lift vbias_cmfb, which offsets the charge that the CMFB
* switches leave.
xmcf     lr     vbias_cmfb vdd vdd    sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmcd     lr     vbias_cmfb vdd vdd    sky130_fd_pr__pfet_01v8 w=7   l=0.5 ad=2.03  as=2.03  pd=14.58 ps=14.58
xmck     vbias_cmfb vbpc lr    vdd    sky130_fd_pr__pfet_01v8 w=16  l=1   ad=4.64  as=4.64  pd=32.58 ps=32.58
xmcc     vbias_cmfb vbnc nc    vss    sky130_fd_pr__nfet_01v8 w=5.2 l=0.8 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmcs     nc     vbn     vss    vss    sky130_fd_pr__nfet_01v8 w=6   l=2   ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---------------------------------------------------------------- vbnc
* The triode device under the diode sets the fold nodes near 0.25 V.
xmna     vbnc   vbnc    nb     vss    sky130_fd_pr__nfet_01v8 w=5.2 l=0.8 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmnb     nb     vbnc    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=1.75 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -------------------------------------------------------------- vcmi_p
* Vgs of a narrow diode less Vgs of a wide follower gives about 0.25 V, and
* it rises with temperature as the PMOS pair threshold falls.
xmva     va     va      vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb     vdd    va      vcmi_p vss    sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The follower only sources, so the top-plate charge that lifts vcmi_p at the
* start of each sampling phase drains through this sink alone. Two units
* (20 uA) bring vcmi_p back within the phase at ss, -40 C. The sink mirrors
* ibias rather than vbn, because the decoupling drags vcmi_p up with the
* supply ramp. That holds xmpr off, and with it vbn, so a sink on vbn never
* started.
xmskv    vcmi_p ibias   vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=2 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* -------------------------------------------------------- vcmi_n, vbnt
* Diode replica of the NMOS pair at its current density on a triode tail
* replica. The weak vbnt diode sets the pair drains about 0.25 V over the
* tail, which keeps the pair out of triode at ff, 125 C.
xmrp     vcmi_n vcmi_n  tr     vss    sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrt     tr     vcmi_n  vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmntr    vbnt   vbnt    tr     vss    sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------- decoupling
* About 4 pF on each summing-node level against the charge of the top-plate
* switches of three stages. The cascode and sink lines carry about 2 pF each,
* because the steering flips the cascodes on and off at every phase and the
* 10 uA diodes alone took most of a phase to recover from that charge.
xdcp1    vdd    vcmi_p  vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcp2    vdd    vcmi_p  vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcn1    vss    vcmi_n  vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcn2    vss    vcmi_n  vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcm     vdd    vbias_cmfb vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdbp     vdd    vbp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbn     vss    vbn     vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdbnc    vss    vbnc    vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdbnt    vss    vbnt    vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdbpc    vdd    vbpc    vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
cwint3  lr         0 1f
cwint4  nc         0 1f

.ends bias_gen
