lulpipe ota_ac: gain and loop phase margins of OTA 1 and OTA 2
* ==========================================================================
* ota_ac.sp: gain and loop margins of core12 and core34
* ==========================================================================

.include ../cells/ota_shared.spice
.include ../cells/cmfb_sc.spice
.include ../cells/mdac_caps.spice
.include ../cells/mdac_switches.spice
.include ../cells/bootstrap.spice
.include ../cells/comparator.spice
.include ../cells/bias_gen.spice
.include ../cells/core12.spice
.include ../cells/core34.spice

* ==========================================================================
* hold network of a stage pair, next odd stage as the load
* ==========================================================================
* The feedback side of each Cf switch (fb1, fb2) is a port, so the loop can
* be broken there. scale_odd is the number of odd-stage switch slices: 2 for
* stage 1, 1 for stages 3 and 5.
.subckt holdnet vinp vinn outp outn fb1p fb1n fb2p fb2n
+ sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_p vcmi_n vrefp vrefn next_out
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch vdd vss
+ params: scale_odd=1

* bootstraps
xbinp vinp   gin1p phi2l phi2l_b vdd vss bootstrap
xbinn vinn   gin1n phi2l phi2l_b vdd vss bootstrap
xbs1p outp   g1p   phi1l phi1l_b vdd vss bootstrap
xbs1n outn   g1n   phi1l phi1l_b vdd vss bootstrap
xbs2p outp   gnp   phi2l phi2l_b vdd vss bootstrap
xbs2n outn   gnn   phi2l phi2l_b vdd vss bootstrap
xbtop vcmi_n gtop2 phi1e phi1e_b vdd vss bootstrap

* odd stage, decision D = 0
xsw1 vinp vinn fb1p fb1n sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1
+ vcmi_p vrefp vrefn gin1p gin1n g1p g1n phi2e
+ phi1l phi1l_b vss vdd vss vdd phi1l phi1l_b vdd vss mdac_switches m={scale_odd}

* even stage, decision D = 0
xsw2 outp outn fb2p fb2n sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_n vrefp vrefn g1p g1n gnp gnn gtop2
+ phi2l phi2l_b vss vdd vss vdd phi2l phi2l_b vdd vss mdac_switches
xcmp3 outp outn vrefn vrefp latch c3p c3n vdd vss comparator
xcmp4 outp outn vrefp vrefn latch c4p c4n vdd vss comparator

* next odd stage, one slice
* Its Cf switch is a plain gate to a stand-in for the next OTA output, which
* only gives its plates a level while PHI1 is high.
xswx outp outn next_out next_out sp_next sn_next bx1p bx2p bxfp bx1n bx2n bxfn
+ vcmi_p vrefp vrefn gnp gnn phi1l phi1l phi2e
+ phi1l phi1l_b vss vdd vss vdd phi1l phi1l_b vdd vss mdac_switches
xcapx sp_next sn_next bx1p bx2p bxfp bx1n bx2n bxfn mdac_caps
xcmp5 outp outn vrefn vrefp latch c5p c5n vdd vss comparator
xcmp6 outp outn vrefp vrefn latch c6p c6n vdd vss comparator

* next-stage array wiring, from the core34 extraction less each plate's
* coupling to its own summing node
cwbx1p bx1p    0 4.3f
cwbx2p bx2p    0 4.3f
cwbxfp bxfp    0 24f
cwbx1n bx1n    0 4.3f
cwbx2n bx2n    0 4.3f
cwbxfn bxfn    0 24f
cwspx  sp_next 0 27f
cwsnx  sn_next 0 27f

.ends holdnet

* ==========================================================================
* tie of a node with no dc path
* ==========================================================================
* The node hangs on an inductor from ref + voff + ga (ap - an) + gb (bp - bn),
* through a switch that holds it only for the initial operating point of
* the transient. m reads the offset that the node reaches.
.subckt tie node ref ap an bp bn params: ga=0 gb=0
eref  a    0   ref 0  1
voff  b    a   dc  0
ea    e    b   ap  an {ga}
eb    c    e   bp  bn {gb}
lhold d    c   1m
shold node d   ctl 0  tieswitch
vctl  ctl  0   dc  1  pwl(0 1 0.1n 0 1 0)
esens m    0   node c 1
.ends tie

.model tieswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e9)

* ==========================================================================
* supplies, references and bias
* ==========================================================================
vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrp0  0 1.25
rrp   vrp0  vrefp 20
vrn   vrn0  0 0.75
rrn   vrn0  vrefn 20
vcm   vcm0  0 1.0
rcm   vcm0  vcm 20
ibias vdd ibias 10u
xbias ibias vbp vbpc vbn vbnc vbnt vcmi_p vcmi_n vbias_cmfb vdd vss bias_gen

* stage inputs and the next OTA's output
vin      vin0  0       1.0
rinp_12  vin0  vinp_12 50
rinn_12  vin0  vinn_12 50
rinp_34  vin0  vinp_34 50
rinn_34  vin0  vinn_34 50
vnext    next0 0       1.0
rnext_12 next0 next_12 50
rnext_34 next0 next_34 50

* ==========================================================================
* clocks
* ==========================================================================
* Derived phases are driven directly. PHI1 holds the odd stage (folded),
* PHI2 the even stage (telescopic). The dc values equal the start of each
* pulse and are changed to the levels of a hold before each small-signal
* run. The comparators are held in reset, because a latched comparator has
* no dependable operating point. Their input devices then sit in triode at
* zero drain voltage, as they do after a decision.
vp1e  p1e  0 dc 0     pulse(0 {vdd} 1n 0.2n 0.2n 47.8n 100n)
vp1eb p1eb 0 dc {vdd} pulse({vdd} 0 1n 0.2n 0.2n 47.8n 100n)
vp1l  p1l  0 dc 0     pulse(0 {vdd} 1.3n 0.2n 0.2n 47.8n 100n)
vp1lb p1lb 0 dc {vdd} pulse({vdd} 0 1.3n 0.2n 0.2n 47.8n 100n)
vp2e  p2e  0 dc 0     pulse(0 {vdd} 51n 0.2n 0.2n 47.8n 100n)
vp2eb p2eb 0 dc {vdd} pulse({vdd} 0 51n 0.2n 0.2n 47.8n 100n)
vp2l  p2l  0 dc 0     pulse(0 {vdd} 51.3n 0.2n 0.2n 47.8n 100n)
vp2lb p2lb 0 dc {vdd} pulse({vdd} 0 51.3n 0.2n 0.2n 47.8n 100n)
vst   st   0 dc {vdd} pulse({vdd} 0 49.6n 0.2n 0.2n 49.8n 100n)
vstb  stb  0 dc 0     pulse(0 {vdd} 49.6n 0.2n 0.2n 49.8n 100n)
vlat  lat  0 dc 0
rp1e  p1e  phi1e   50
rp1eb p1eb phi1e_b 50
rp1l  p1l  phi1l   50
rp1lb p1lb phi1l_b 50
rp2e  p2e  phi2e   50
rp2eb p2eb phi2e_b 50
rp2l  p2l  phi2l   50
rp2lb p2lb phi2l_b 50
rst   st   steer   50
rstb  stb  steer_b 50
rlat  lat  latch   50

* ==========================================================================
* OTA 1: core12 with stages 1 and 2, stage 3 as the load
* ==========================================================================
xcore_12 sp1_12 sn1_12 b1p1_12 b2p1_12 bfp1_12 b1n1_12 b2n1_12 bfn1_12 vss vss
+ sp2_12 sn2_12 b1p2_12 b2p2_12 bfp2_12 b1n2_12 b2n2_12 bfn2_12
+ outp_12 outn_12 cmfb_in_12 cmfb_out_12 steer steer_b phi1l phi1l_b phi2l phi2l_b
+ vcm vbias_cmfb vbp vbpc vbn vbnc vbnt vdd vss core12
xhold_12 vinp_12 vinn_12 outp_12 outn_12 fb1p_12 fb1n_12 fb2p_12 fb2n_12
+ sp1_12 sn1_12 b1p1_12 b2p1_12 bfp1_12 b1n1_12 b2n1_12 bfn1_12
+ sp2_12 sn2_12 b1p2_12 b2p2_12 bfp2_12 b1n2_12 b2n2_12 bfn2_12
+ vcmi_p vcmi_n vrefp vrefn next_12
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch vdd vss holdnet scale_odd=2

* output runs to the next stage pair
cwoutp_12 outp_12 0 10f
cwoutn_12 outn_12 0 10f

* ==========================================================================
* OTA 2: core34 with stages 3 and 4, stage 5 as the load
* ==========================================================================
xcore_34 sp1_34 sn1_34 b1p1_34 b2p1_34 bfp1_34 b1n1_34 b2n1_34 bfn1_34
+ sp2_34 sn2_34 b1p2_34 b2p2_34 bfp2_34 b1n2_34 b2n2_34 bfn2_34
+ outp_34 outn_34 cmfb_in_34 cmfb_out_34 steer steer_b phi1l phi1l_b phi2l phi2l_b
+ vcm vbias_cmfb vbp vbpc vbn vbnc vbnt vdd vss core34
xhold_34 vinp_34 vinn_34 outp_34 outn_34 fb1p_34 fb1n_34 fb2p_34 fb2n_34
+ sp1_34 sn1_34 b1p1_34 b2p1_34 bfp1_34 b1n1_34 b2n1_34 bfn1_34
+ sp2_34 sn2_34 b1p2_34 b2p2_34 bfp2_34 b1n2_34 b2n2_34 bfn2_34
+ vcmi_p vcmi_n vrefp vrefn next_34
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch vdd vss holdnet scale_odd=1

cwoutp_34 outp_34 0 8f
cwoutn_34 outn_34 0 8f

* ==========================================================================
* loop breaks
* ==========================================================================
* A series source (+ on the feedback side) and a shunt current into that
* side give the loop gain by double injection. The differential loop is
* broken at the Cf switch of the stage in hold, the common-mode loop at
* the CMFB output. In the transient, the series sources also step the
* differential loop by 20 mV in the second hold of each phase (115 ns and
* 165 ns), and return to zero once that hold has ended. The step is four
* times the millivolt that the output still drifts by there at ss_cold.
vbrk1p_12 fb1p_12    outp_12     dc 0 ac 0 pulse(0  10m 115n 0.2n 0.2n 35n 1)
vbrk1n_12 fb1n_12    outn_12     dc 0 ac 0 pulse(0 -10m 115n 0.2n 0.2n 35n 1)
vbrk2p_12 fb2p_12    outp_12     dc 0 ac 0 pulse(0  10m 165n 0.2n 0.2n 35n 1)
vbrk2n_12 fb2n_12    outn_12     dc 0 ac 0 pulse(0 -10m 165n 0.2n 0.2n 35n 1)
vbrkcm_12 cmfb_in_12 cmfb_out_12 dc 0 ac 0
ibrk1p_12 0          fb1p_12     dc 0 ac 0
ibrk1n_12 0          fb1n_12     dc 0 ac 0
ibrk2p_12 0          fb2p_12     dc 0 ac 0
ibrk2n_12 0          fb2n_12     dc 0 ac 0
ibrkcm_12 0          cmfb_in_12  dc 0 ac 0

vbrk1p_34 fb1p_34    outp_34     dc 0 ac 0 pulse(0  10m 115n 0.2n 0.2n 35n 1)
vbrk1n_34 fb1n_34    outn_34     dc 0 ac 0 pulse(0 -10m 115n 0.2n 0.2n 35n 1)
vbrk2p_34 fb2p_34    outp_34     dc 0 ac 0 pulse(0  10m 165n 0.2n 0.2n 35n 1)
vbrk2n_34 fb2n_34    outn_34     dc 0 ac 0 pulse(0 -10m 165n 0.2n 0.2n 35n 1)
vbrkcm_34 cmfb_in_34 cmfb_out_34 dc 0 ac 0
ibrk1p_34 0          fb1p_34     dc 0 ac 0
ibrk1n_34 0          fb1n_34     dc 0 ac 0
ibrk2p_34 0          fb2p_34     dc 0 ac 0
ibrk2n_34 0          fb2n_34     dc 0 ac 0
ibrkcm_34 0          cmfb_in_34  dc 0 ac 0

* ==========================================================================
* ties of nodes with no dc path
* ==========================================================================
* The CMFB and summing-node ties add the output error at unity gain, which
* closes the open-loop dc solution the way the switched-capacitor loops do.
* Bootstrap gates hang on VSS, the next stage's top plates on vcmi_p.
.nodeset v(outp_12)=1 v(outn_12)=1 v(outp_34)=1 v(outn_34)=1
.nodeset v(sp1_12)=0.25 v(sn1_12)=0.25 v(sp1_34)=0.25 v(sn1_34)=0.25
.nodeset v(sp2_12)=0.95 v(sn2_12)=0.95 v(sp2_34)=0.95 v(sn2_34)=0.95

xtie_cmfb_12   cmfb_in_12       vbias_cmfb outp_12 vcm     outn_12 vcm tie ga=0.5 gb=0.5
xtie_sp1_12    sp1_12           vcmi_p     outp_12 outn_12 0       0   tie ga=0.5
xtie_sn1_12    sn1_12           vcmi_p     outp_12 outn_12 0       0   tie ga=-0.5
xtie_sp2_12    sp2_12           vcmi_n     outp_12 outn_12 0       0   tie ga=0.5
xtie_sn2_12    sn2_12           vcmi_n     outp_12 outn_12 0       0   tie ga=-0.5
xtie_g1p_12    xhold_12.g1p     vss        0       0       0       0   tie
xtie_g1n_12    xhold_12.g1n     vss        0       0       0       0   tie
xtie_gtop2_12  xhold_12.gtop2   vss        0       0       0       0   tie
xtie_gin1p_12  xhold_12.gin1p   vss        0       0       0       0   tie
xtie_gin1n_12  xhold_12.gin1n   vss        0       0       0       0   tie
xtie_gnp_12    xhold_12.gnp     vss        0       0       0       0   tie
xtie_gnn_12    xhold_12.gnn     vss        0       0       0       0   tie
xtie_spnext_12 xhold_12.sp_next vcmi_p     0       0       0       0   tie
xtie_snnext_12 xhold_12.sn_next vcmi_p     0       0       0       0   tie

xtie_cmfb_34   cmfb_in_34       vbias_cmfb outp_34 vcm     outn_34 vcm tie ga=0.5 gb=0.5
xtie_sp1_34    sp1_34           vcmi_p     outp_34 outn_34 0       0   tie ga=0.5
xtie_sn1_34    sn1_34           vcmi_p     outp_34 outn_34 0       0   tie ga=-0.5
xtie_sp2_34    sp2_34           vcmi_n     outp_34 outn_34 0       0   tie ga=0.5
xtie_sn2_34    sn2_34           vcmi_n     outp_34 outn_34 0       0   tie ga=-0.5
xtie_g1p_34    xhold_34.g1p     vss        0       0       0       0   tie
xtie_g1n_34    xhold_34.g1n     vss        0       0       0       0   tie
xtie_gtop2_34  xhold_34.gtop2   vss        0       0       0       0   tie
xtie_gin1p_34  xhold_34.gin1p   vss        0       0       0       0   tie
xtie_gin1n_34  xhold_34.gin1n   vss        0       0       0       0   tie
xtie_gnp_34    xhold_34.gnp     vss        0       0       0       0   tie
xtie_gnn_34    xhold_34.gnn     vss        0       0       0       0   tie
xtie_spnext_34 xhold_34.sp_next vcmi_p     0       0       0       0   tie
xtie_snnext_34 xhold_34.sn_next vcmi_p     0       0       0       0   tie

.control
set num_threads=1
set noaskquit
set cores = ( 12 34 )
set ties = ( cmfb sp1 sn1 sp2 sn2 g1p g1n gtop2 gin1p gin1n gnp gnn spnext snnext )

save vcm vdd
foreach core $cores
  save outp_{$core} outn_{$core} cmfb_in_{$core} cmfb_out_{$core}
  save fb1p_{$core} fb1n_{$core} fb2p_{$core} fb2n_{$core}
  save sp1_{$core} sn1_{$core} sp2_{$core} sn2_{$core}
  save i(vbrk1p_{$core}) i(vbrk1n_{$core}) i(vbrk2p_{$core}) i(vbrk2n_{$core}) i(vbrkcm_{$core})
  foreach node $ties
    save xtie_{$node}_{$core}.m
  end
end

* ------------------------------------------------ transient to both holds
* The ties are read at the end of the third PHI1 (248.8 ns) and PHI2
* (298.8 ns). Their inductors are 1 mH here, because 1 GH stalls the time
* step, and 1 GH from the operating points on. The step may grow to 1 ns
* between edges, which halves the run and moves no figure by more than
* 0.005.
tran 0.1n 300n 0 1n
linearize
set tranplot = $curplot
let vddv = v(vdd)[0]
if length(time) < 2989
  echo "ERROR: the transient stopped before the end of the second hold"
  quit 1
end

* ------------------------------------------------ closed-loop steps
* Overshoot of the 20 mV differential step, and the least phase margin
* that a two-pole loop with that overshoot has. An overshoot under 0.01 %
* reads as 75 deg, the margin at 0.01 %. Samples are 0.1 ns apart.
foreach core $cores
  if $core = 12
    set tag = ""
  else
    set tag = "_core34"
  end
  let vd = v(outp_{$core})-v(outn_{$core})
  foreach stage 1 2
    if $stage = 1
      set hold = folded
      let first = 1150
      let last = 1485
    else
      set hold = telescopic
      let first = 1650
      let last = 1985
    end
    let before = vd[first-1]
    let after = vd[last]
    let swing = after-before
    let segment = vd[first,last]
    if abs(swing) < 0.01
      echo "ERROR: the $hold step of core{$core} moved the output by $&swing V"
      quit 1
    end
    if swing > 0
      let excess = (vecmax(segment)-after)/swing
    else
      let excess = (after-vecmin(segment))/(-swing)
    end
    let overshoot = 100*excess
    let peak = max(excess, 1e-4)
    let zeta = -ln(peak)/sqrt(pi^2+ln(peak)^2)
    let margin = atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))*180/pi
    echo "step_overshoot_{$hold}{$tag}_pct = $&overshoot"
    echo "step_pm_min_{$hold}{$tag}_deg = $&margin"
  end
end

foreach core $cores
  foreach node $ties
    let level1_{$node}_{$core} = v(xtie_{$node}_{$core}.m)[2488]
    let level2_{$node}_{$core} = v(xtie_{$node}_{$core}.m)[2988]
    alter l.xtie_{$node}_{$core}.lhold = 1e9
  end
end

* ---------------------------------------------------- each hold in turn
* Every offset is set to the level of its node at the end of the hold.
set missing = 0
foreach stage 1 2
  setplot $tranplot
  if $stage = 1
    set hold = folded
    set high = ( vp1e vp1l vp2eb vp2lb vst )
    set low = ( vp1eb vp1lb vp2e vp2l vstb )
  else
    set hold = telescopic
    set high = ( vp1eb vp1lb vp2e vp2l vstb )
    set low = ( vp1e vp1l vp2eb vp2lb vst )
  end
  foreach source $high
    alter $source dc = vddv
  end
  foreach source $low
    alter $source dc = 0
  end
  foreach core $cores
    foreach node $ties
      alter v.xtie_{$node}_{$core}.voff dc = level{$stage}_{$node}_{$core}
    end
  end

  * operating point
  op
  foreach core $cores
    let outp_level = v(outp_{$core})
    let outn_level = v(outn_{$core})
    let op_error = max(abs(outp_level-v(vcm)), abs(outn_level-v(vcm)))
    echo "$hold operating point, core{$core}: outp $&outp_level outn $&outn_level"
    if op_error > 0.02
      echo "ERROR: core{$core} $hold outputs more than 20 mV from VCM at the operating point"
      quit 1
    end
  end

  * The differential and common-mode injections run apart. Sharing a run
  * relies on exact symmetry, and on the extracted core the common-mode
  * signal leaked into the summing-node difference, which halved the
  * feedback factor below 1 MHz and put the loop gain 18 dB low there.
  foreach core $cores
    if $core = 12
      set tag = ""
    else
      set tag = "_core34"
    end

    * differential loop, voltage injection
    alter vbrk{$stage}p_{$core} ac = 0.5
    alter vbrk{$stage}n_{$core} ac = 0.5
    alter vbrk{$stage}n_{$core} acphase = 180
    ac dec 20 1k 3g
    set dm_run = $curplot
    let tv_dm = -(v(outp_{$core})-v(outn_{$core}))/(v(fb{$stage}p_{$core})-v(fb{$stage}n_{$core}))
    let gain_ota = db((v(outp_{$core})-v(outn_{$core}))/(v(sn{$stage}_{$core})-v(sp{$stage}_{$core})))
    let gain = -999
    meas ac gain find gain_ota at=1e3
    alter vbrk{$stage}p_{$core} ac = 0
    alter vbrk{$stage}n_{$core} ac = 0

    * differential loop, current injection
    alter ibrk{$stage}p_{$core} ac = 0.5
    alter ibrk{$stage}n_{$core} ac = 0.5
    alter ibrk{$stage}n_{$core} acphase = 180
    ac dec 20 1k 3g
    set loop_run = $curplot
    let iy = i(vbrk{$stage}p_{$core})-i(vbrk{$stage}n_{$core})
    let ti = iy/(1-iy)
    let tv = {$dm_run}.tv_dm
    let loop = (tv*ti-1)/(tv+ti+2)
    let loop_db = db(loop)
    let loop_deg = 180+cph(loop)*180/pi
    let pm = -999
    meas ac pm find loop_deg when loop_db=0
    * loop gain curve for the datasheet plot
    wrdata loop_{$hold}_{$core}.txt loop_db loop_deg
    alter ibrk{$stage}p_{$core} ac = 0
    alter ibrk{$stage}n_{$core} ac = 0

    * common-mode loop, voltage then current injection
    alter vbrkcm_{$core} ac = 1
    ac dec 20 1k 3g
    set cm_run = $curplot
    let tv_cm = -v(cmfb_out_{$core})/v(cmfb_in_{$core})
    alter vbrkcm_{$core} ac = 0
    alter ibrkcm_{$core} ac = 1
    ac dec 20 1k 3g
    let iy = i(vbrkcm_{$core})
    let ti = iy/(1-iy)
    let tv = {$cm_run}.tv_cm
    let loop = (tv*ti-1)/(tv+ti+2)
    let loop_db = db(loop)
    let loop_deg = 180+cph(loop)*180/pi
    let cm_pm = -999
    meas ac cm_pm find loop_deg when loop_db=0
    alter ibrkcm_{$core} ac = 0

    * figures
    let gain = {$dm_run}.gain
    let pm = {$loop_run}.pm
    if gain = -999
      echo "ERROR: gain_{$hold}{$tag}_db was not measured"
      set missing = 1
    else
      echo "gain_{$hold}{$tag}_db = $&gain"
    end
    if pm = -999
      echo "ERROR: pm_{$hold}{$tag}_deg was not measured"
      set missing = 1
    else
      echo "pm_{$hold}{$tag}_deg = $&pm"
    end
    if cm_pm = -999
      echo "ERROR: cm_pm_{$hold}{$tag}_deg was not measured"
      set missing = 1
    else
      echo "cm_pm_{$hold}{$tag}_deg = $&cm_pm"
    end
  end
end

if $missing = 1
  quit 1
end
.endc

.end
