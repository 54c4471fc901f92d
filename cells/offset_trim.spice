* ==========================================================================
* offset_trim.spice: stage 1 offset trim, ladder and plate drivers
* ==========================================================================
* Each trim plate samples one mux output and holds on the other, a swing of
* 2 OFFSET v_t. The step referred to the input is 4 v_t Ctrim / (Cs + Cf),
* about 0.86 mV, and follows VREFN and two ratios, of poly units and of MIM
* plates. The 2 x 2 um plate carries more edge than a 5 x 5 um unit, so the
* MIM corners move the step by about 5% either way.

.subckt offset_trim trimp trimn off0 off1 off2 off3 off4 off5 vrefn phi1l phi2l vdd vss

* ================================================================ ladder
* 78 equal units from VSS to VREFN put 65 taps 9.62 mV apart between
* 67 mV and 0.68 V. The seven units at each end keep the top tap low
* enough for an NMOS to pass it at ss_cold. With the plates extracted the
* step lies 8% inside its upper limit at ss_cold and the range 8% above its
* lower limit at ff_hot. The ladder draws 2.6 to 3.0 uA of VREFN.
* Every unit, the end ones included, is the same device, so the tap ratios
* hold whatever the sheet and head resistance.

* ------------------------------------------------------------ bottom
xrlow1  vss    low1   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrlow2  low1   low2   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrlow3  low2   low3   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrlow4  low3   low4   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrlow5  low4   low5   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrlow6  low5   low6   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrlow7  low6   tap0   vss sky130_fd_pr__res_high_po_0p35 l=2.5

* ------------------------------------------------------------- taps
xr1     tap0   tap1   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr2     tap1   tap2   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr3     tap2   tap3   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr4     tap3   tap4   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr5     tap4   tap5   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr6     tap5   tap6   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr7     tap6   tap7   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr8     tap7   tap8   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr9     tap8   tap9   vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr10    tap9   tap10  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr11    tap10  tap11  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr12    tap11  tap12  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr13    tap12  tap13  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr14    tap13  tap14  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr15    tap14  tap15  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr16    tap15  tap16  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr17    tap16  tap17  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr18    tap17  tap18  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr19    tap18  tap19  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr20    tap19  tap20  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr21    tap20  tap21  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr22    tap21  tap22  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr23    tap22  tap23  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr24    tap23  tap24  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr25    tap24  tap25  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr26    tap25  tap26  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr27    tap26  tap27  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr28    tap27  tap28  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr29    tap28  tap29  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr30    tap29  tap30  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr31    tap30  tap31  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr32    tap31  tap32  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr33    tap32  tap33  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr34    tap33  tap34  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr35    tap34  tap35  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr36    tap35  tap36  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr37    tap36  tap37  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr38    tap37  tap38  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr39    tap38  tap39  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr40    tap39  tap40  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr41    tap40  tap41  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr42    tap41  tap42  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr43    tap42  tap43  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr44    tap43  tap44  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr45    tap44  tap45  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr46    tap45  tap46  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr47    tap46  tap47  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr48    tap47  tap48  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr49    tap48  tap49  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr50    tap49  tap50  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr51    tap50  tap51  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr52    tap51  tap52  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr53    tap52  tap53  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr54    tap53  tap54  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr55    tap54  tap55  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr56    tap55  tap56  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr57    tap56  tap57  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr58    tap57  tap58  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr59    tap58  tap59  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr60    tap59  tap60  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr61    tap60  tap61  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr62    tap61  tap62  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr63    tap62  tap63  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xr64    tap63  tap64  vss sky130_fd_pr__res_high_po_0p35 l=2.5

* --------------------------------------------------------------- top
xrhigh1 tap64  high1  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrhigh2 high1  high2  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrhigh3 high2  high3  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrhigh4 high3  high4  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrhigh5 high4  high5  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrhigh6 high5  high6  vss sky130_fd_pr__res_high_po_0p35 l=2.5
xrhigh7 high6  vrefn  vss sky130_fd_pr__res_high_po_0p35 l=2.5

* ========================================================= code selects
* u = OFFSET + 32 in offset binary, so bit 5 of u is off5_b.
xinv0p off0_b off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0n off0_b off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p off1_b off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1n off1_b off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p off2_b off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n off2_b off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p off3_b off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n off3_b off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4p off4_b off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4n off4_b off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5p off5_b off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5n off5_b off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ================================================================ muxes
* vpos = tap(u)
xpos0 pos0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ off0 off0_b off1 off1_b off2 off2_b vss trim_mux8
xpos1 pos1 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ off0 off0_b off1 off1_b off2 off2_b vss trim_mux8
xpos2 pos2 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ off0 off0_b off1 off1_b off2 off2_b vss trim_mux8
xpos3 pos3 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ off0 off0_b off1 off1_b off2 off2_b vss trim_mux8
xpos4 pos4 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ off0 off0_b off1 off1_b off2 off2_b vss trim_mux8
xpos5 pos5 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ off0 off0_b off1 off1_b off2 off2_b vss trim_mux8
xpos6 pos6 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55
+ off0 off0_b off1 off1_b off2 off2_b vss trim_mux8
xpos7 pos7 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ off0 off0_b off1 off1_b off2 off2_b vss trim_mux8
xpos  vpos pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7
+ off3 off3_b off4 off4_b off5_b off5 vss trim_mux8

* vneg = tap(64 - u), the same tree on taps 1 to 64 with every select inverted
xneg0 neg0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ off0_b off0 off1_b off1 off2_b off2 vss trim_mux8
xneg1 neg1 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ off0_b off0 off1_b off1 off2_b off2 vss trim_mux8
xneg2 neg2 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ off0_b off0 off1_b off1 off2_b off2 vss trim_mux8
xneg3 neg3 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ off0_b off0 off1_b off1 off2_b off2 vss trim_mux8
xneg4 neg4 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40
+ off0_b off0 off1_b off1 off2_b off2 vss trim_mux8
xneg5 neg5 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ off0_b off0 off1_b off1 off2_b off2 vss trim_mux8
xneg6 neg6 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56
+ off0_b off0 off1_b off1 off2_b off2 vss trim_mux8
xneg7 neg7 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ off0_b off0 off1_b off1 off2_b off2 vss trim_mux8
xneg  vneg neg0 neg1 neg2 neg3 neg4 neg5 neg6 neg7
+ off3_b off3 off4_b off4 off5 off5_b vss trim_mux8

* ======================================================== plate drivers
* The positive plate samples vpos and holds on vneg. A fall of the plate in
* hold raises outp, so a positive code raises the output code.
xsampp vpos phi2l trimp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdp vneg phi1l trimp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsampn vneg phi2l trimn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdn vpos phi1l trimn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* =========================================================== wire loads
* trim plates' bottom plates and their lines to core12
cwtrimp trimp 0 8f
cwtrimn trimn 0 8f
cwvpos  vpos  0 3f
cwvneg  vneg  0 3f
* select lines across both trees
cwoff0  off0   0 5f
cwoff0b off0_b 0 5f
cwoff1  off1   0 5f
cwoff1b off1_b 0 5f
cwoff2  off2   0 5f
cwoff2b off2_b 0 5f
cwoff3  off3   0 3f
cwoff3b off3_b 0 3f
cwoff4  off4   0 3f
cwoff4b off4_b 0 3f
cwoff5  off5   0 3f
cwoff5b off5_b 0 3f

.ends offset_trim
