* ==========================================================================
* core34.spice: scaled OTA, its CMFB and two one-slice arrays
* ==========================================================================

.subckt core34 sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ outp outn cmfb_in cmfb_out steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd vss

* ------------------------------------------------------- OTA and CMFB
* Stages 3 to 6 carry half the capacitance of stage 1, so OTA 2 and OTA 3
* run at 0.6 of OTA 1.
xota  sn1 sp1 sn2 sp2 outp outn cmfb_in steer steer_b vbp vbpc vbn vbnc vbnt vdd vss ota_shared scale=0.6
xcmfb outp outn cmfb_out vcm vbias_cmfb phi1l phi1l_b phi2l phi2l_b vdd vss cmfb_sc

* ---------------------------------------------------- odd-stage array
xcap1  sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 mdac_caps

* --------------------------------------------------- even-stage array
xcap2  sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2 mdac_caps

* --------------------------------------------------------- wire loads
* This core is not drawn, so it carries the estimates of its cells here.
* Inner nets of the OTA and the CMFB are reached by their hierarchical
* names.

* OTA inner nets
cwtailp xota.tailp 0 3f
cwda1   xota.da1   0 1f
cwdb1   xota.db1   0 1f
cwxp    xota.xp    0 2f
cwxn    xota.xn    0 2f
cwstp   xota.stp   0 1f
cwstn   xota.stn   0 1f
cwtailn xota.tailn 0 1.5f
cwcfp   xota.cfp   0 0.5f
cwcfn   xota.cfn   0 0.5f
cwd2a   xota.d2a   0 1f
cwd2b   xota.d2b   0 1f
cwctp   xota.ctp   0 0.5f
cwctn   xota.ctn   0 0.5f
cwlp    xota.lp    0 1f
cwln    xota.ln    0 1f

* CMFB refresh plates: MIM bottom plate, about 2.8 fF each, and straps
cwrap   xcmfb.rap  0 3.8f
cwran   xcmfb.ran  0 3.8f
cwrbp   xcmfb.rbp  0 3.8f
cwrbn   xcmfb.rbn  0 3.8f
cwrac   xcmfb.rac  0 1.5f
cwrbc   xcmfb.rbc  0 1.5f

* outputs: OTA drains 3 fF, sense-capacitor bottom plates 6.6 fF, runs to
* both arrays 6 fF
cwoutp  outp     0 15.6f
cwoutn  outn     0 15.6f
cwcmin  cmfb_in  0 2f
cwcmout cmfb_out 0 2f

* arrays: Metal3 bottom plate to substrate, 1.6 fF a unit (area plus fringe
* of a 5.6 um square), and 2 fF of routing per plate net
cwb1p1  b1p1 0 3.6f
cwb2p1  b2p1 0 3.6f
cwbfp1  bfp1 0 5.2f
cwb1n1  b1n1 0 3.6f
cwb2n1  b2n1 0 3.6f
cwbfn1  bfn1 0 5.2f
cwb1p2  b1p2 0 3.6f
cwb2p2  b2p2 0 3.6f
cwbfp2  bfp2 0 5.2f
cwb1n2  b1n2 0 3.6f
cwb2n2  b2n2 0 3.6f
cwbfn2  bfn2 0 5.2f

* summing nodes: top-plate straps over the array and to the pair gates
cwsp1   sp1 0 5f
cwsn1   sn1 0 5f
cwsp2   sp2 0 5f
cwsn2   sn2 0 5f

.ends core34
