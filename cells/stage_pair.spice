* ==========================================================================
* stage_pair.spice: switches, comparators and logic of two stages
* ==========================================================================
* The core (OTA, CMFB and capacitor arrays) is a sibling at the top level.
* The odd stage samples vinp/vinn in PHI2 and holds in PHI1; the even stage
* samples the OTA output in PHI1 and holds in PHI2.

.subckt stage_pair vinp vinn gsp_in gsn_in cmp_inp cmp_inn outp outn gnp gnn
+ sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1
+ sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_p vcmi_n vrefp vrefn
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch_odd latch_even
+ dec1 dec2 dec3 dec4 vdd vss
+ params: scale_odd=1
* scale_odd is the number of switch slices in parallel on the odd stage

* ----------------------------------------------------- output bootstraps
* phase 1: odd-stage feedback and even-stage sampling
xbs1p outp g1p phi1l phi1l_b vdd vss bootstrap
xbs1n outn g1n phi1l phi1l_b vdd vss bootstrap
* phase 2: even-stage feedback and the next odd stage's sampling
xbs2p outp gnp phi2l phi2l_b vdd vss bootstrap
xbs2n outn gnn phi2l phi2l_b vdd vss bootstrap
* even-stage top plates at vcmi_n
xbstop vcmi_n gtop2 phi1e phi1e_b vdd vss bootstrap

* ------------------------------------------------------------ odd stage
* Stage 1's comparators sit behind the calibration input's switches, so
* cmp_inp and cmp_inn are ports of their own.
xcmp1 cmp_inp cmp_inn vrefn vrefp latch_odd c1p c1n vdd vss comparator
xcmp2 cmp_inp cmp_inn vrefp vrefn latch_odd c2p c2n vdd vss comparator
xlog1 c1p c1n phi1l t1 dec1 phi1e phi2e rp11 rp11_b rn11 rn11_b vdd vss stage_logic
xlog2 c2p c2n phi1l t2 dec2 phi1e phi2e rp12 rp12_b rn12 rn12_b vdd vss stage_logic
xsw1 vinp vinn outp outn sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1
+ vcmi_p vrefp vrefn gsp_in gsn_in g1p g1n phi2e
+ rp11 rp11_b rn11 rn11_b rp12 rp12_b rn12 rn12_b vdd vss mdac_switches m={scale_odd}

* ----------------------------------------------------------- even stage
xcmp3 outp outn vrefn vrefp latch_even c3p c3n vdd vss comparator
xcmp4 outp outn vrefp vrefn latch_even c4p c4n vdd vss comparator
xlog3 c3p c3n phi2l t3 dec3 rp21 rp21_b rn21 rn21_b vdd vss even_logic
xlog4 c4p c4n phi2l t4 dec4 rp22 rp22_b rn22 rn22_b vdd vss even_logic
xsw2 outp outn outp outn sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_n vrefp vrefn g1p g1n gnp gnn gtop2
+ rp21 rp21_b rn21 rn21_b rp22 rp22_b rn22 rn22_b vdd vss mdac_switches

.ends stage_pair
