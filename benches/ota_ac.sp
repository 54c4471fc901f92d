lulpipe ota_ac: shared OTA gain and loop phase margins, both configurations
* ==========================================================================
* ota_ac.sp: shared OTA gain and loop margins, both configurations
* ==========================================================================

.include ../cells/ota_shared.spice
.include ../cells/cmfb_sc.spice
.include ../cells/mdac_caps.spice
.include ../cells/mdac_switches.spice
.include ../cells/bootstrap.spice
.include ../cells/bias_gen.spice
.include ../cells/core12.spice

* ==========================================================================
* hold network of stages 1 and 2, stage 3 sampling as the load
* ==========================================================================
* The feedback side of each Cf switch (fb1, fb2) is a port, so the loop can
* be broken there.
.subckt holdnet vinp vinn outp outn fb1p fb1n fb2p fb2n
+ sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_p vcmi_n vrefp vrefn o2p o2n sp3 sn3
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b vdd vss

* bootstraps
xbinp vinp   gin1p phi2l phi2l_b vdd vss bootstrap
xbinn vinn   gin1n phi2l phi2l_b vdd vss bootstrap
xbs1p outp   g1p   phi1l phi1l_b vdd vss bootstrap
xbs1n outn   g1n   phi1l phi1l_b vdd vss bootstrap
xbs2p outp   gnp   phi2l phi2l_b vdd vss bootstrap
xbs2n outn   gnn   phi2l phi2l_b vdd vss bootstrap
xbtop vcmi_n gtop2 phi1e phi1e_b vdd vss bootstrap

* stage 1, decision D = 0
xsw1 vinp vinn fb1p fb1n sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1
+ vcmi_p vrefp vrefn gin1p gin1n g1p g1n phi2e
+ phi1l phi1l_b vss vdd vss vdd phi1l phi1l_b vdd vss mdac_switches scale=2

* stage 2, decision D = 0
xsw2 outp outn fb2p fb2n sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_n vrefp vrefn g1p g1n gnp gnn gtop2
+ phi2l phi2l_b vss vdd vss vdd phi2l phi2l_b vdd vss mdac_switches scale=1

* stage 3, one slice of core34
* Its Cf switch is a plain gate to a stand-in for the OTA 2 output, which
* only gives its plates a level while PHI1 is high.
xsw3 outp outn o2p o2n sp3 sn3 b1p3 b2p3 bfp3 b1n3 b2n3 bfn3
+ vcmi_p vrefp vrefn gnp gnn phi1l phi1l phi2e
+ phi1l phi1l_b vss vdd vss vdd phi1l phi1l_b vdd vss mdac_switches scale=1
xcap3 sp3 sn3 b1p3 b2p3 bfp3 b1n3 b2n3 bfn3 mdac_caps

* output runs to the next stage pair
cwoutp outp 0 10f
cwoutn outn 0 10f

.ends holdnet

* ==========================================================================
* core 1-2 with its cmfb net split, for the common-mode loop only
* ==========================================================================
* The CMFB loop closes inside core12, where no bench element can break it.
* This copy is built from the same cells and wire loads.
.subckt core12_cmbreak sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ outp outn steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd vss cmfb_ota cmfb_sense
xota  sn1 sp1 sn2 sp2 outp outn cmfb_ota steer steer_b vbp vbpc vbn vbnc vbnt vdd vss ota_shared scale=1
xcmfb outp outn cmfb_sense vcm vbias_cmfb phi1l phi1l_b phi2l phi2l_b vdd vss cmfb_sc
xcap1a sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 mdac_caps
xcap1b sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 mdac_caps
xcap2  sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2 mdac_caps
cwsp1  sp1  0 2f
cwsn1  sn1  0 2f
cwsp2  sp2  0 2f
cwsn2  sn2  0 2f
cwoutp outp 0 6f
cwoutn outn 0 6f
.ends core12_cmbreak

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
vin   vin0  0 1.0
rinp  vin0  vinp 50
rinn  vin0  vinn 50
vo2   o20   0 1.0
ro2   o20   o2 50
ibias vdd ibias 10u
xbias ibias vbp vbpc vbn vbnc vbnt vcmi_p vcmi_n vbias_cmfb vdd vss bias_gen

* ==========================================================================
* clocks
* ==========================================================================
* Derived phases are driven directly. PHI1 holds stage 1 (folded), PHI2
* holds stage 2 (telescopic). The dc values equal the start of each pulse
* and are changed to the levels of a hold before each small-signal run.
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

* ==========================================================================
* device under test and its copy for the common-mode loop
* ==========================================================================
xcore sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ outp outn steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd vss core12
xhold vinp vinn outp outn fb1p fb1n fb2p fb2n
+ sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_p vcmi_n vrefp vrefn o2 o2 sp3 sn3
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b vdd vss holdnet

xcopy csp1 csn1 cb1p1 cb2p1 cbfp1 cb1n1 cb2n1 cbfn1 csp2 csn2 cb1p2 cb2p2 cbfp2 cb1n2 cb2n2 cbfn2
+ coutp coutn steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd vss ccmo ccms core12_cmbreak
xchold vinp vinn coutp coutn coutp coutn coutp coutn
+ csp1 csn1 cb1p1 cb2p1 cbfp1 cb1n1 cb2n1 cbfn1 csp2 csn2 cb1p2 cb2p2 cbfp2 cb1n2 cb2n2 cbfn2
+ vcmi_p vcmi_n vrefp vrefn o2 o2 csp3 csn3
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b vdd vss holdnet

* ==========================================================================
* loop breaks
* ==========================================================================
* A series source (+ on the feedback side) and a shunt current into that
* side give the loop gain by double injection.
vz1p  fb1p outp dc 0 ac 0
vz1n  fb1n outn dc 0 ac 0
iz1p  0 fb1p dc 0 ac 0
iz1n  0 fb1n dc 0 ac 0
vz2p  fb2p outp dc 0 ac 0
vz2n  fb2n outn dc 0 ac 0
iz2p  0 fb2p dc 0 ac 0
iz2n  0 fb2n dc 0 ac 0
vzcm  ccmo ccms dc 0 ac 0
izcm  0 ccmo dc 0 ac 0

* ==========================================================================
* ties for nodes with no dc path
* ==========================================================================
* Each floating node hangs on an inductor from its own level, a reference
* node plus an offset source, through a switch that holds it only for the
* initial operating point. The inductors are 1 mH in the transient, because
* 1 GH stalls the time step, and 1 GH from the operating points on. The
* offsets are set to the levels reached at the end of each hold. The cmfb
* and summing-node ties add the output error at unity gain, which closes
* the open-loop dc solution the way the switched-capacitor loops do.
.nodeset v(outp)=1 v(outn)=1 v(coutp)=1 v(coutn)=1
.nodeset v(sp1)=0.25 v(sn1)=0.25 v(csp1)=0.25 v(csn1)=0.25
.nodeset v(sp2)=0.95 v(sn2)=0.95 v(csp2)=0.95 v(csn2)=0.95

vtie   tie 0 dc 1 pwl(0 1 0.1n 0 1 0)
.model tieswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e9)

eref_cm     tcma 0 vbias_cmfb 0 1
voff_cm     tcmb tcma dc 0
ecmp_cm     tcmc tcmb outp vcm 0.5
ecmn_cm     tcmd tcmc outn vcm 0.5
ltie_cm     lcm tcmd 1m
stie_cm     xcore.cmfb lcm tie 0 tieswitch

eref_sp1    tsp1a 0 vcmi_p 0 1
voff_sp1    tsp1b tsp1a dc 0
edm_sp1     tsp1c tsp1b outp outn 0.5
ltie_sp1    lsp1 tsp1c 1m
stie_sp1    sp1 lsp1 tie 0 tieswitch

eref_sn1    tsn1a 0 vcmi_p 0 1
voff_sn1    tsn1b tsn1a dc 0
edm_sn1     tsn1c tsn1b outp outn -0.5
ltie_sn1    lsn1 tsn1c 1m
stie_sn1    sn1 lsn1 tie 0 tieswitch

eref_sp2    tsp2a 0 vcmi_n 0 1
voff_sp2    tsp2b tsp2a dc 0
edm_sp2     tsp2c tsp2b outp outn 0.5
ltie_sp2    lsp2 tsp2c 1m
stie_sp2    sp2 lsp2 tie 0 tieswitch

eref_sn2    tsn2a 0 vcmi_n 0 1
voff_sn2    tsn2b tsn2a dc 0
edm_sn2     tsn2c tsn2b outp outn -0.5
ltie_sn2    lsn2 tsn2c 1m
stie_sn2    sn2 lsn2 tie 0 tieswitch

eref_g1p    tg1pa 0 vss 0 1
voff_g1p    tg1pb tg1pa dc 0
ltie_g1p    lg1p tg1pb 1m
stie_g1p    xhold.g1p lg1p tie 0 tieswitch

eref_g1n    tg1na 0 vss 0 1
voff_g1n    tg1nb tg1na dc 0
ltie_g1n    lg1n tg1nb 1m
stie_g1n    xhold.g1n lg1n tie 0 tieswitch

eref_gtop2  tgtop2a 0 vss 0 1
voff_gtop2  tgtop2b tgtop2a dc 0
ltie_gtop2  lgtop2 tgtop2b 1m
stie_gtop2  xhold.gtop2 lgtop2 tie 0 tieswitch

eref_gin1p  tgin1pa 0 vss 0 1
voff_gin1p  tgin1pb tgin1pa dc 0
ltie_gin1p  lgin1p tgin1pb 1m
stie_gin1p  xhold.gin1p lgin1p tie 0 tieswitch

eref_gin1n  tgin1na 0 vss 0 1
voff_gin1n  tgin1nb tgin1na dc 0
ltie_gin1n  lgin1n tgin1nb 1m
stie_gin1n  xhold.gin1n lgin1n tie 0 tieswitch

eref_gnp    tgnpa 0 vss 0 1
voff_gnp    tgnpb tgnpa dc 0
ltie_gnp    lgnp tgnpb 1m
stie_gnp    xhold.gnp lgnp tie 0 tieswitch

eref_gnn    tgnna 0 vss 0 1
voff_gnn    tgnnb tgnna dc 0
ltie_gnn    lgnn tgnnb 1m
stie_gnn    xhold.gnn lgnn tie 0 tieswitch

eref_sp3    tsp3a 0 vcmi_p 0 1
voff_sp3    tsp3b tsp3a dc 0
ltie_sp3    lsp3 tsp3b 1m
stie_sp3    sp3 lsp3 tie 0 tieswitch

eref_sn3    tsn3a 0 vcmi_p 0 1
voff_sn3    tsn3b tsn3a dc 0
ltie_sn3    lsn3 tsn3b 1m
stie_sn3    sn3 lsn3 tie 0 tieswitch

eref_ccm    tccma 0 vbias_cmfb 0 1
voff_ccm    tccmb tccma dc 0
ecmp_ccm    tccmc tccmb coutp vcm 0.5
ecmn_ccm    tccmd tccmc coutn vcm 0.5
ltie_ccm    lccm tccmd 1m
stie_ccm    ccmo lccm tie 0 tieswitch

eref_csp1   tcsp1a 0 vcmi_p 0 1
voff_csp1   tcsp1b tcsp1a dc 0
edm_csp1    tcsp1c tcsp1b coutp coutn 0.5
ltie_csp1   lcsp1 tcsp1c 1m
stie_csp1   csp1 lcsp1 tie 0 tieswitch

eref_csn1   tcsn1a 0 vcmi_p 0 1
voff_csn1   tcsn1b tcsn1a dc 0
edm_csn1    tcsn1c tcsn1b coutp coutn -0.5
ltie_csn1   lcsn1 tcsn1c 1m
stie_csn1   csn1 lcsn1 tie 0 tieswitch

eref_csp2   tcsp2a 0 vcmi_n 0 1
voff_csp2   tcsp2b tcsp2a dc 0
edm_csp2    tcsp2c tcsp2b coutp coutn 0.5
ltie_csp2   lcsp2 tcsp2c 1m
stie_csp2   csp2 lcsp2 tie 0 tieswitch

eref_csn2   tcsn2a 0 vcmi_n 0 1
voff_csn2   tcsn2b tcsn2a dc 0
edm_csn2    tcsn2c tcsn2b coutp coutn -0.5
ltie_csn2   lcsn2 tcsn2c 1m
stie_csn2   csn2 lcsn2 tie 0 tieswitch

eref_cg1p   tcg1pa 0 vss 0 1
voff_cg1p   tcg1pb tcg1pa dc 0
ltie_cg1p   lcg1p tcg1pb 1m
stie_cg1p   xchold.g1p lcg1p tie 0 tieswitch

eref_cg1n   tcg1na 0 vss 0 1
voff_cg1n   tcg1nb tcg1na dc 0
ltie_cg1n   lcg1n tcg1nb 1m
stie_cg1n   xchold.g1n lcg1n tie 0 tieswitch

eref_cgtop2 tcgtop2a 0 vss 0 1
voff_cgtop2 tcgtop2b tcgtop2a dc 0
ltie_cgtop2 lcgtop2 tcgtop2b 1m
stie_cgtop2 xchold.gtop2 lcgtop2 tie 0 tieswitch

eref_cgin1p tcgin1pa 0 vss 0 1
voff_cgin1p tcgin1pb tcgin1pa dc 0
ltie_cgin1p lcgin1p tcgin1pb 1m
stie_cgin1p xchold.gin1p lcgin1p tie 0 tieswitch

eref_cgin1n tcgin1na 0 vss 0 1
voff_cgin1n tcgin1nb tcgin1na dc 0
ltie_cgin1n lcgin1n tcgin1nb 1m
stie_cgin1n xchold.gin1n lcgin1n tie 0 tieswitch

eref_cgnp   tcgnpa 0 vss 0 1
voff_cgnp   tcgnpb tcgnpa dc 0
ltie_cgnp   lcgnp tcgnpb 1m
stie_cgnp   xchold.gnp lcgnp tie 0 tieswitch

eref_cgnn   tcgnna 0 vss 0 1
voff_cgnn   tcgnnb tcgnna dc 0
ltie_cgnn   lcgnn tcgnnb 1m
stie_cgnn   xchold.gnn lcgnn tie 0 tieswitch

eref_csp3   tcsp3a 0 vcmi_p 0 1
voff_csp3   tcsp3b tcsp3a dc 0
ltie_csp3   lcsp3 tcsp3b 1m
stie_csp3   csp3 lcsp3 tie 0 tieswitch

eref_csn3   tcsn3a 0 vcmi_p 0 1
voff_csn3   tcsn3b tcsn3a dc 0
ltie_csn3   lcsn3 tcsn3b 1m
stie_csn3   csn3 lcsn3 tie 0 tieswitch

.control
set num_threads=1
set noaskquit
save ccmo ccms coutn coutp csn1 csn2 csn3 csp1 csp2 csp3 fb1n fb1p fb2n fb2p i(vz1n) i(vz1p) i(vz2n) i(vz2p) i(vzcm) outn outp sn1 sn2 sn3 sp1 sp2 sp3 vbias_cmfb vcm vcmi_n vcmi_p vdd vss xchold.g1n xchold.g1p xchold.gin1n xchold.gin1p xchold.gnn xchold.gnp xchold.gtop2 xcore.cmfb xhold.g1n xhold.g1p xhold.gin1n xhold.gin1p xhold.gnn xhold.gnp xhold.gtop2

* ------------------------------------------------ transient to both holds
tran 0.1n 300n
linearize
set tranplot = $curplot
let vddv = v(vdd)[0]
if length(time) < 2989
  echo "ERROR: the transient stopped before the end of the second hold"
  quit 1
end

let x_cm = v(xcore.cmfb)-v(vbias_cmfb)-0.5*(v(outp)+v(outn))+v(vcm)
let lev_f_cm = x_cm[2488]
let x_sp1 = v(sp1)-v(vcmi_p)-0.5*(v(outp)-v(outn))
let lev_f_sp1 = x_sp1[2488]
let x_sn1 = v(sn1)-v(vcmi_p)+0.5*(v(outp)-v(outn))
let lev_f_sn1 = x_sn1[2488]
let x_sp2 = v(sp2)-v(vcmi_n)-0.5*(v(outp)-v(outn))
let lev_f_sp2 = x_sp2[2488]
let x_sn2 = v(sn2)-v(vcmi_n)+0.5*(v(outp)-v(outn))
let lev_f_sn2 = x_sn2[2488]
let x_g1p = v(xhold.g1p)-v(vss)
let lev_f_g1p = x_g1p[2488]
let x_g1n = v(xhold.g1n)-v(vss)
let lev_f_g1n = x_g1n[2488]
let x_gtop2 = v(xhold.gtop2)-v(vss)
let lev_f_gtop2 = x_gtop2[2488]
let x_gin1p = v(xhold.gin1p)-v(vss)
let lev_f_gin1p = x_gin1p[2488]
let x_gin1n = v(xhold.gin1n)-v(vss)
let lev_f_gin1n = x_gin1n[2488]
let x_gnp = v(xhold.gnp)-v(vss)
let lev_f_gnp = x_gnp[2488]
let x_gnn = v(xhold.gnn)-v(vss)
let lev_f_gnn = x_gnn[2488]
let x_sp3 = v(sp3)-v(vcmi_p)
let lev_f_sp3 = x_sp3[2488]
let x_sn3 = v(sn3)-v(vcmi_p)
let lev_f_sn3 = x_sn3[2488]
let x_ccm = v(ccmo)-v(vbias_cmfb)-0.5*(v(coutp)+v(coutn))+v(vcm)
let lev_f_ccm = x_ccm[2488]
let x_csp1 = v(csp1)-v(vcmi_p)-0.5*(v(coutp)-v(coutn))
let lev_f_csp1 = x_csp1[2488]
let x_csn1 = v(csn1)-v(vcmi_p)+0.5*(v(coutp)-v(coutn))
let lev_f_csn1 = x_csn1[2488]
let x_csp2 = v(csp2)-v(vcmi_n)-0.5*(v(coutp)-v(coutn))
let lev_f_csp2 = x_csp2[2488]
let x_csn2 = v(csn2)-v(vcmi_n)+0.5*(v(coutp)-v(coutn))
let lev_f_csn2 = x_csn2[2488]
let x_cg1p = v(xchold.g1p)-v(vss)
let lev_f_cg1p = x_cg1p[2488]
let x_cg1n = v(xchold.g1n)-v(vss)
let lev_f_cg1n = x_cg1n[2488]
let x_cgtop2 = v(xchold.gtop2)-v(vss)
let lev_f_cgtop2 = x_cgtop2[2488]
let x_cgin1p = v(xchold.gin1p)-v(vss)
let lev_f_cgin1p = x_cgin1p[2488]
let x_cgin1n = v(xchold.gin1n)-v(vss)
let lev_f_cgin1n = x_cgin1n[2488]
let x_cgnp = v(xchold.gnp)-v(vss)
let lev_f_cgnp = x_cgnp[2488]
let x_cgnn = v(xchold.gnn)-v(vss)
let lev_f_cgnn = x_cgnn[2488]
let x_csp3 = v(csp3)-v(vcmi_p)
let lev_f_csp3 = x_csp3[2488]
let x_csn3 = v(csn3)-v(vcmi_p)
let lev_f_csn3 = x_csn3[2488]

let x_cm = v(xcore.cmfb)-v(vbias_cmfb)-0.5*(v(outp)+v(outn))+v(vcm)
let lev_t_cm = x_cm[2988]
let x_sp1 = v(sp1)-v(vcmi_p)-0.5*(v(outp)-v(outn))
let lev_t_sp1 = x_sp1[2988]
let x_sn1 = v(sn1)-v(vcmi_p)+0.5*(v(outp)-v(outn))
let lev_t_sn1 = x_sn1[2988]
let x_sp2 = v(sp2)-v(vcmi_n)-0.5*(v(outp)-v(outn))
let lev_t_sp2 = x_sp2[2988]
let x_sn2 = v(sn2)-v(vcmi_n)+0.5*(v(outp)-v(outn))
let lev_t_sn2 = x_sn2[2988]
let x_g1p = v(xhold.g1p)-v(vss)
let lev_t_g1p = x_g1p[2988]
let x_g1n = v(xhold.g1n)-v(vss)
let lev_t_g1n = x_g1n[2988]
let x_gtop2 = v(xhold.gtop2)-v(vss)
let lev_t_gtop2 = x_gtop2[2988]
let x_gin1p = v(xhold.gin1p)-v(vss)
let lev_t_gin1p = x_gin1p[2988]
let x_gin1n = v(xhold.gin1n)-v(vss)
let lev_t_gin1n = x_gin1n[2988]
let x_gnp = v(xhold.gnp)-v(vss)
let lev_t_gnp = x_gnp[2988]
let x_gnn = v(xhold.gnn)-v(vss)
let lev_t_gnn = x_gnn[2988]
let x_sp3 = v(sp3)-v(vcmi_p)
let lev_t_sp3 = x_sp3[2988]
let x_sn3 = v(sn3)-v(vcmi_p)
let lev_t_sn3 = x_sn3[2988]
let x_ccm = v(ccmo)-v(vbias_cmfb)-0.5*(v(coutp)+v(coutn))+v(vcm)
let lev_t_ccm = x_ccm[2988]
let x_csp1 = v(csp1)-v(vcmi_p)-0.5*(v(coutp)-v(coutn))
let lev_t_csp1 = x_csp1[2988]
let x_csn1 = v(csn1)-v(vcmi_p)+0.5*(v(coutp)-v(coutn))
let lev_t_csn1 = x_csn1[2988]
let x_csp2 = v(csp2)-v(vcmi_n)-0.5*(v(coutp)-v(coutn))
let lev_t_csp2 = x_csp2[2988]
let x_csn2 = v(csn2)-v(vcmi_n)+0.5*(v(coutp)-v(coutn))
let lev_t_csn2 = x_csn2[2988]
let x_cg1p = v(xchold.g1p)-v(vss)
let lev_t_cg1p = x_cg1p[2988]
let x_cg1n = v(xchold.g1n)-v(vss)
let lev_t_cg1n = x_cg1n[2988]
let x_cgtop2 = v(xchold.gtop2)-v(vss)
let lev_t_cgtop2 = x_cgtop2[2988]
let x_cgin1p = v(xchold.gin1p)-v(vss)
let lev_t_cgin1p = x_cgin1p[2988]
let x_cgin1n = v(xchold.gin1n)-v(vss)
let lev_t_cgin1n = x_cgin1n[2988]
let x_cgnp = v(xchold.gnp)-v(vss)
let lev_t_cgnp = x_cgnp[2988]
let x_cgnn = v(xchold.gnn)-v(vss)
let lev_t_cgnn = x_cgnn[2988]
let x_csp3 = v(csp3)-v(vcmi_p)
let lev_t_csp3 = x_csp3[2988]
let x_csn3 = v(csn3)-v(vcmi_p)
let lev_t_csn3 = x_csn3[2988]

* ---------------------------------------------- small-signal set-up
alter vtie dc = 1
alter ltie_cm = 1e9
alter ltie_sp1 = 1e9
alter ltie_sn1 = 1e9
alter ltie_sp2 = 1e9
alter ltie_sn2 = 1e9
alter ltie_g1p = 1e9
alter ltie_g1n = 1e9
alter ltie_gtop2 = 1e9
alter ltie_gin1p = 1e9
alter ltie_gin1n = 1e9
alter ltie_gnp = 1e9
alter ltie_gnn = 1e9
alter ltie_sp3 = 1e9
alter ltie_sn3 = 1e9
alter ltie_ccm = 1e9
alter ltie_csp1 = 1e9
alter ltie_csn1 = 1e9
alter ltie_csp2 = 1e9
alter ltie_csn2 = 1e9
alter ltie_cg1p = 1e9
alter ltie_cg1n = 1e9
alter ltie_cgtop2 = 1e9
alter ltie_cgin1p = 1e9
alter ltie_cgin1n = 1e9
alter ltie_cgnp = 1e9
alter ltie_cgnn = 1e9
alter ltie_csp3 = 1e9
alter ltie_csn3 = 1e9

* ------------------------------------------------------ folded hold
setplot $tranplot
alter vp1e dc = vddv
alter vp1eb dc = 0
alter vp1l dc = vddv
alter vp1lb dc = 0
alter vp2e dc = 0
alter vp2eb dc = vddv
alter vp2l dc = 0
alter vp2lb dc = vddv
alter vst dc = vddv
alter vstb dc = 0
alter voff_cm dc = lev_f_cm
alter voff_sp1 dc = lev_f_sp1
alter voff_sn1 dc = lev_f_sn1
alter voff_sp2 dc = lev_f_sp2
alter voff_sn2 dc = lev_f_sn2
alter voff_g1p dc = lev_f_g1p
alter voff_g1n dc = lev_f_g1n
alter voff_gtop2 dc = lev_f_gtop2
alter voff_gin1p dc = lev_f_gin1p
alter voff_gin1n dc = lev_f_gin1n
alter voff_gnp dc = lev_f_gnp
alter voff_gnn dc = lev_f_gnn
alter voff_sp3 dc = lev_f_sp3
alter voff_sn3 dc = lev_f_sn3
alter voff_ccm dc = lev_f_ccm
alter voff_csp1 dc = lev_f_csp1
alter voff_csn1 dc = lev_f_csn1
alter voff_csp2 dc = lev_f_csp2
alter voff_csn2 dc = lev_f_csn2
alter voff_cg1p dc = lev_f_cg1p
alter voff_cg1n dc = lev_f_cg1n
alter voff_cgtop2 dc = lev_f_cgtop2
alter voff_cgin1p dc = lev_f_cgin1p
alter voff_cgin1n dc = lev_f_cgin1n
alter voff_cgnp dc = lev_f_cgnp
alter voff_cgnn dc = lev_f_cgnn
alter voff_csp3 dc = lev_f_csp3
alter voff_csn3 dc = lev_f_csn3
op
let cm_ref = v(vcm)
let op_error = max(abs(v(outp)-cm_ref), abs(v(outn)-cm_ref))
let op_error_copy = max(abs(v(coutp)-cm_ref), abs(v(coutn)-cm_ref))
echo "folded operating point: outp $&v(outp) outn $&v(outn) copy $&v(coutp) $&v(coutn)"
if op_error > 0.02 or op_error_copy > 0.02
  echo "ERROR: folded outputs more than 20 mV from VCM at the operating point"
  quit 1
end

* differential loop, voltage injection
alter vz1p ac = 0.5
alter vz1n ac = 0.5
alter vz1n acphase = 180
ac dec 20 1k 3g
let tv = -(v(outp)-v(outn))/(v(fb1p)-v(fb1n))
set voltage_run = $curplot
let gain_ota = db((v(outp)-v(outn))/(v(sn1)-v(sp1)))
let gain_f = -999
meas ac gain_f find gain_ota at=1e3
set gain_f = "$&gain_f"
alter vz1p ac = 0
alter vz1n ac = 0

* differential loop, current injection
alter iz1p ac = 0.5
alter iz1n ac = 0.5
alter iz1n acphase = 180
ac dec 20 1k 3g
let iy = i(vz1p)-i(vz1n)
let ti = iy/(1-iy)
let tv = {$voltage_run}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180+cph(loop)*180/pi
let pm_f = -999
meas ac pm_f find loop_deg when loop_db=0
set pm_f = "$&pm_f"
alter iz1p ac = 0
alter iz1n ac = 0

* common-mode loop, on the copy
alter vzcm ac = 1
ac dec 20 1k 3g
let tv = -v(ccms)/v(ccmo)
set voltage_run = $curplot
alter vzcm ac = 0
alter izcm ac = 1
ac dec 20 1k 3g
let iy = i(vzcm)
let ti = iy/(1-iy)
let tv = {$voltage_run}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180+cph(loop)*180/pi
let cm_pm_f = -999
meas ac cm_pm_f find loop_deg when loop_db=0
set cm_pm_f = "$&cm_pm_f"
alter izcm ac = 0

* ------------------------------------------------------ telescopic hold
setplot $tranplot
alter vp1e dc = 0
alter vp1eb dc = vddv
alter vp1l dc = 0
alter vp1lb dc = vddv
alter vp2e dc = vddv
alter vp2eb dc = 0
alter vp2l dc = vddv
alter vp2lb dc = 0
alter vst dc = 0
alter vstb dc = vddv
alter voff_cm dc = lev_t_cm
alter voff_sp1 dc = lev_t_sp1
alter voff_sn1 dc = lev_t_sn1
alter voff_sp2 dc = lev_t_sp2
alter voff_sn2 dc = lev_t_sn2
alter voff_g1p dc = lev_t_g1p
alter voff_g1n dc = lev_t_g1n
alter voff_gtop2 dc = lev_t_gtop2
alter voff_gin1p dc = lev_t_gin1p
alter voff_gin1n dc = lev_t_gin1n
alter voff_gnp dc = lev_t_gnp
alter voff_gnn dc = lev_t_gnn
alter voff_sp3 dc = lev_t_sp3
alter voff_sn3 dc = lev_t_sn3
alter voff_ccm dc = lev_t_ccm
alter voff_csp1 dc = lev_t_csp1
alter voff_csn1 dc = lev_t_csn1
alter voff_csp2 dc = lev_t_csp2
alter voff_csn2 dc = lev_t_csn2
alter voff_cg1p dc = lev_t_cg1p
alter voff_cg1n dc = lev_t_cg1n
alter voff_cgtop2 dc = lev_t_cgtop2
alter voff_cgin1p dc = lev_t_cgin1p
alter voff_cgin1n dc = lev_t_cgin1n
alter voff_cgnp dc = lev_t_cgnp
alter voff_cgnn dc = lev_t_cgnn
alter voff_csp3 dc = lev_t_csp3
alter voff_csn3 dc = lev_t_csn3
op
let cm_ref = v(vcm)
let op_error = max(abs(v(outp)-cm_ref), abs(v(outn)-cm_ref))
let op_error_copy = max(abs(v(coutp)-cm_ref), abs(v(coutn)-cm_ref))
echo "telescopic operating point: outp $&v(outp) outn $&v(outn) copy $&v(coutp) $&v(coutn)"
if op_error > 0.02 or op_error_copy > 0.02
  echo "ERROR: telescopic outputs more than 20 mV from VCM at the operating point"
  quit 1
end

* differential loop, voltage injection
alter vz2p ac = 0.5
alter vz2n ac = 0.5
alter vz2n acphase = 180
ac dec 20 1k 3g
let tv = -(v(outp)-v(outn))/(v(fb2p)-v(fb2n))
set voltage_run = $curplot
let gain_ota = db((v(outp)-v(outn))/(v(sn2)-v(sp2)))
let gain_t = -999
meas ac gain_t find gain_ota at=1e3
set gain_t = "$&gain_t"
alter vz2p ac = 0
alter vz2n ac = 0

* differential loop, current injection
alter iz2p ac = 0.5
alter iz2n ac = 0.5
alter iz2n acphase = 180
ac dec 20 1k 3g
let iy = i(vz2p)-i(vz2n)
let ti = iy/(1-iy)
let tv = {$voltage_run}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180+cph(loop)*180/pi
let pm_t = -999
meas ac pm_t find loop_deg when loop_db=0
set pm_t = "$&pm_t"
alter iz2p ac = 0
alter iz2n ac = 0

* common-mode loop, on the copy
alter vzcm ac = 1
ac dec 20 1k 3g
let tv = -v(ccms)/v(ccmo)
set voltage_run = $curplot
alter vzcm ac = 0
alter izcm ac = 1
ac dec 20 1k 3g
let iy = i(vzcm)
let ti = iy/(1-iy)
let tv = {$voltage_run}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180+cph(loop)*180/pi
let cm_pm_t = -999
meas ac cm_pm_t find loop_deg when loop_db=0
set cm_pm_t = "$&cm_pm_t"
alter izcm ac = 0

* ---------------------------------------------------------- figures
set missing = 0
if $gain_f = -999
  echo "ERROR: gain_folded_db was not measured"
  set missing = 1
end
if $gain_t = -999
  echo "ERROR: gain_telescopic_db was not measured"
  set missing = 1
end
if $pm_f = -999
  echo "ERROR: pm_folded_deg was not measured"
  set missing = 1
end
if $pm_t = -999
  echo "ERROR: pm_telescopic_deg was not measured"
  set missing = 1
end
if $cm_pm_f = -999
  echo "ERROR: cm_pm_folded_deg was not measured"
  set missing = 1
end
if $cm_pm_t = -999
  echo "ERROR: cm_pm_telescopic_deg was not measured"
  set missing = 1
end
if $missing = 1
  quit 1
end
echo "gain_folded_db = $gain_f"
echo "gain_telescopic_db = $gain_t"
echo "pm_folded_deg = $pm_f"
echo "pm_telescopic_deg = $pm_t"
echo "cm_pm_folded_deg = $cm_pm_f"
echo "cm_pm_telescopic_deg = $cm_pm_t"
.endc

.end
