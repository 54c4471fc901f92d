* ==========================================================================
* clock_gen.spice: two-phase clock, early and late phases, steering
* ==========================================================================

.subckt clock_gen phi1 phi2 phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l
+ phi2l_b steer steer_b latch_odd latch_even vdd vss

* phase 1 input and non-overlap gate
* gated1 waits for phi2l to fall (and gated2 for phi1l), so the
* phases cannot overlap even when PHI1 and PHI2 do.
xmnin1     phi1_inv      phi1          vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpin1     phi1_inv      phi1          vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmngate1a  gated1        phi1_inv      vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngate1b  gated1        phi2l         vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpgate1a  gate1_mid     phi1_inv      vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpgate1b  gated1        phi2l         gate1_mid     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 early outputs
* Complements and the comparator latch are one inverter later than
* phi1e, so a bootstrap sees ph switch before ph_b and the comparators
* latch just after the top plates open.
xmngb1     gated1_b      gated1        vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpgb1     gated1_b      gated1        vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne1      phi1e         gated1_b      vss           vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpe1      phi1e         gated1_b      vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmntap1    tap1          gated1_b      vss           vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmptap1    tap1          gated1_b      vdd           vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmneb1     phi1e_b       tap1          vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpeb1     phi1e_b       tap1          vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnlat1    latch_even    tap1          vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmplat1    latch_even    tap1          vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 late outputs
* The two long-channel inverters set most of the 0.3 ns from early to late.
xmnda1     delay1_1      tap1          vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpda1     delay1_1      tap1          vdd           vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndb1     delay1_2      delay1_1      vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpdb1     delay1_2      delay1_1      vdd           vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndc1     delay1_3      delay1_2      vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdc1     delay1_3      delay1_2      vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnl1      phi1l         delay1_3      vss           vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpl1      phi1l         delay1_3      vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmndd1     delay1_4      delay1_3      vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdd1     delay1_4      delay1_3      vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnlb1     phi1l_b       delay1_4      vss           vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmplb1     phi1l_b       delay1_4      vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase 2 input and non-overlap gate
xmnin2     phi2_inv      phi2          vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpin2     phi2_inv      phi2          vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmngate2a  gated2        phi2_inv      vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngate2b  gated2        phi1l         vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpgate2a  gate2_mid     phi2_inv      vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpgate2b  gated2        phi1l         gate2_mid     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 2 early outputs
xmngb2     gated2_b      gated2        vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpgb2     gated2_b      gated2        vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne2      phi2e         gated2_b      vss           vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpe2      phi2e         gated2_b      vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmntap2    tap2          gated2_b      vss           vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmptap2    tap2          gated2_b      vdd           vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmneb2     phi2e_b       tap2          vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpeb2     phi2e_b       tap2          vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnlat2    latch_odd     tap2          vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmplat2    latch_odd     tap2          vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 2 late outputs
xmnda2     delay2_1      tap2          vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpda2     delay2_1      tap2          vdd           vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndb2     delay2_2      delay2_1      vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpdb2     delay2_2      delay2_1      vdd           vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndc2     delay2_3      delay2_2      vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdc2     delay2_3      delay2_2      vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnl2      phi2l         delay2_3      vss           vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpl2      phi2l         delay2_3      vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmndd2     delay2_4      delay2_3      vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdd2     delay2_4      delay2_3      vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnlb2     phi2l_b       delay2_4      vss           vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmplb2     phi2l_b       delay2_4      vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* last phase
* Set by phi2l and reset by phi1l, so it tells which gap is running.
xmnlaa     last2         phi1l         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnlab     last2         last2_b       vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmplaa     la_mid        phi1l         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmplab     last2         last2_b       la_mid        vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnlba     last2_b       phi2l         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnlbb     last2_b       last2         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmplba     lb_mid        phi2l         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmplbb     last2_b       last2         lb_mid        vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steer latch
* Forced high by phi1l and low by phi2l, set in the gap after phase 2 and
* reset in the gap after phase 1, so it flips once a gap and never from a
* stale state after start-up.
xmnqa      state         phi2l         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnqb      state         state_b       vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnqc      state         last2_b       q_low         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnqd      q_low         phi1l_b       vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpqa      q_high1       phi2l         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpqb      q_high2       state_b       q_high1       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpqc      state         last2_b       q_high2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpqd      state         phi1l_b       q_high2       vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnqba     state_b       phi1l         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnqbb     state_b       state         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnqbc     state_b       last2         qb_low        vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnqbd     qb_low        phi2l_b       vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpqba     qb_high1      phi1l         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpqbb     qb_high2      state         qb_high1      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpqbc     state_b       last2         qb_high2      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpqbd     state_b       phi2l_b       qb_high2      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* steer drivers
* Both lines come from state, steer_b one inverter later, so they cross
* within about 0.1 ns of each other.
xmnsa      steer_pre     state         vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsa      steer_pre     state         vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnst      steer         steer_pre     vss           vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpst      steer         steer_pre     vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnsba     steer_b_pre1  state         vss           vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsba     steer_b_pre1  state         vdd           vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnsbb     steer_b_pre2  steer_b_pre1  vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsbb     steer_b_pre2  steer_b_pre1  vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnstb     steer_b       steer_b_pre2  vss           vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpstb     steer_b       steer_b_pre2  vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --------------------------------------------------------- wire loads
* Phase lines run the length of the pipeline.
cwphi1e        phi1e         0 30f
cwphi1eb       phi1e_b       0 15f
cwphi2e        phi2e         0 30f
cwphi2eb       phi2e_b       0 15f
cwphi1l        phi1l         0 30f
cwphi1lb       phi1l_b       0 30f
cwphi2l        phi2l         0 30f
cwphi2lb       phi2l_b       0 30f
cwsteer        steer         0 20f
cwsteerb       steer_b       0 20f
cwlatchodd     latch_odd     0 20f
cwlatcheven    latch_even    0 20f
* local nets
cwphi1inv      phi1_inv      0 1f
cwgated1       gated1        0 1f
cwgated1b      gated1_b      0 1f
cwtap1         tap1          0 1f
cwdelay11      delay1_1      0 1f
cwdelay12      delay1_2      0 1f
cwdelay13      delay1_3      0 1f
cwdelay14      delay1_4      0 1f
cwphi2inv      phi2_inv      0 1f
cwgated2       gated2        0 1f
cwgated2b      gated2_b      0 1f
cwtap2         tap2          0 1f
cwdelay21      delay2_1      0 1f
cwdelay22      delay2_2      0 1f
cwdelay23      delay2_3      0 1f
cwdelay24      delay2_4      0 1f
cwlast2        last2         0 1f
cwlast2b       last2_b       0 1f
cwstate        state         0 1f
cwstateb       state_b       0 1f
cwsteerpre     steer_pre     0 1f
cwsteerbpre1   steer_b_pre1  0 1f
cwsteerbpre2   steer_b_pre2  0 1f

.ends clock_gen
