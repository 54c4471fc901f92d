* ==========================================================================
* core12.spice: OTA 1, its CMFB and the stage 1 and 2 arrays
* ==========================================================================

.subckt core12 sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ outp outn steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd vss

* ------------------------------------------------------- OTA and CMFB
xota  sn1 sp1 sn2 sp2 outp outn cmfb steer steer_b vbp vbpc vbn vbnc vbnt vdd vss ota_shared scale=1
xcmfb outp outn cmfb vcm vbias_cmfb phi1l phi1l_b phi2l phi2l_b vdd vss cmfb_sc

* ---------------------------------------------------- odd-stage array
xcap1a sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 mdac_caps
xcap1b sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 mdac_caps

* --------------------------------------------------- even-stage array
xcap2  sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2 mdac_caps

* --------------------------------------------------------- wire loads
* summing-node straps to the pair gates and output runs to both arrays
cwsp1  sp1  0 2f
cwsn1  sn1  0 2f
cwsp2  sp2  0 2f
cwsn2  sn2  0 2f
cwoutp outp 0 6f
cwoutn outn 0 6f

.ends core12
