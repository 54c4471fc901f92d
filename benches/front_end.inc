* ==========================================================================
* front_end.inc: clocks, bias, stages 1 and 2, and stage 3 as load
* ==========================================================================
* Stage 3 appears only as its sampling network and comparators: its
* feedback and reference switches stay open, so OTA 1 sees the load it drives
* in PHI2.

.subckt front_end vdd vss vinp vinn vrefp vrefn vcm ibias phi1 phi2
+ out1p out1n dec0 dec1 dec2 dec3

* clocks and bias
xclk phi1 phi2 phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b
+ steer steer_b latch_odd latch_even vdd vss clock_gen
xbias ibias vbp vbpc vbn vbnc vbnt vcmi_p vcmi_n vbias_cmfb vdd vss bias_gen

* stage 1 input and offset trim, calibration off and trim code 0
xcal vinp vinn vcm gin1p gin1n gcal b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 cmp1p cmp1n
+ vss phi2l_b phin phin_b phcal phcal_b vdd vss cal_input
xbinp vinp gin1p phin phin_b vdd vss bootstrap
xbinn vinn gin1n phin phin_b vdd vss bootstrap
xbcal vcm  gcal  phcal phcal_b vdd vss bootstrap
xtrim trim1p trim1n vss vss vss vss vss vss vrefn phi1l phi2l vdd vss offset_trim

* stages 1 and 2
xcore1 sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 trim1p trim1n sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ out1p out1n cmfb1 cmfb1 steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd vss core12
xpair1 vinp vinn gin1p gin1n cmp1p cmp1n out1p out1n gin3p gin3n
+ sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_p vcmi_n vrefp vrefn
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch_odd latch_even
+ dec0 dec1 dec2 dec3 vdd vss stage_pair scale_odd=2

* stage 3 sampling network
xsw3 out1p out1n vcm vcm sp3 sn3 b1p3 b2p3 bfp3 b1n3 b2n3 bfn3
+ vcmi_p vrefp vrefn gin3p gin3n vss vss phi2e
+ vss vdd vss vdd vss vdd vss vdd vdd vss mdac_switches
xcap3 sp3 sn3 b1p3 b2p3 bfp3 b1n3 b2n3 bfn3 mdac_caps
* stage 3 array wiring, from the core34 extraction less each plate's
* coupling to its own summing node
cwb1p3 b1p3 0 4.3f
cwb2p3 b2p3 0 4.3f
cwbfp3 bfp3 0 24f
cwb1n3 b1n3 0 4.3f
cwb2n3 b2n3 0 4.3f
cwbfn3 bfn3 0 24f
cwsp3  sp3  0 27f
cwsn3  sn3  0 27f
xcmp5 out1p out1n vrefn vrefp latch_odd c5p c5n vdd vss comparator
xcmp6 out1p out1n vrefp vrefn latch_odd c6p c6n vdd vss comparator

.ends front_end
