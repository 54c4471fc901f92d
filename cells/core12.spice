* ==========================================================================
* core12.spice: OTA 1, its CMFB and the stage 1 and 2 arrays
* ==========================================================================
* This is the drawn core, so it holds kit devices only. Its wire loads come
* from the extraction. The CMFB loop is closed one level up (cmfb_in to
* cmfb_out), where a bench can break it.

.subckt core12 sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 trimp trimn sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ outp outn cmfb_in cmfb_out steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd vss

* ------------------------------------------------------- OTA and CMFB
xota  sn1 sp1 sn2 sp2 outp outn cmfb_in steer steer_b vbp vbpc vbn vbnc vbnt vdd vss ota_shared scale=1
xcmfb outp outn cmfb_out vcm vbias_cmfb phi1l phi1l_b phi2l phi2l_b vdd vss cmfb_sc

* ---------------------------------------------------- odd-stage array
xcap1a sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 mdac_caps
xcap1b sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 mdac_caps

* ------------------------------------------------------ offset trim
* The smallest plate the kit draws. The offset trim swings the bottom
* plates, and each femtofarad here costs stage 1 about 0.2% of its loop
* feedback factor.
xtrimp sp1 trimp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrimn sn1 trimn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* --------------------------------------------------- even-stage array
xcap2  sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2 mdac_caps

.ends core12
