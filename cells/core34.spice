* ==========================================================================
* core34.spice: scaled OTA, its CMFB and two one-slice arrays
* ==========================================================================
* A drawn core like core12: kit devices only, wire loads from the
* extraction, the CMFB loop closed one level up.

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

.ends core34
