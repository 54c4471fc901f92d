lulpipe charge_injection: stage 1 summing-node charge at the end of sampling
* ==========================================================================
* charge_injection.sp: stage 1 sampling charge injection
* ==========================================================================
* Stage 1 samples twice and holds with D = 0, the feedback switches closed
* onto stand-in outputs at the ideal residue (VCM plus and minus the
* differential input), so the summing nodes stay at their sampled level as
* in closed loop. The differential summing-node voltage is read late in the
* second hold and referred to the input with (Cs + Cf)/Ctot, which three
* 10 mV steps that follow give from the same deck. It also holds the part
* that Cs/Cf - 1 leaves there, under 0.03 mV at 0.25 V of input. Common-mode steps of the stand-in outputs and of both references
* give Cf and Cs over the common-mode Ctot, so their ratio. A differential
* step of the outputs gives Cf over the differential Ctot, which also holds
* the coupling between the summing nodes through the idle OTA inputs.

.param vdiff  = 0
.param tstop  = 250n
* vdiff is repeated in the control block.

* --------------------------------------------------------------- devices
xcore sp sn b1p b2p bfp b1n b2n bfn 0 0 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ outp outn cmfb_in cmfb_out steer steer_b cphi1l cphi1l_b cphi2l cphi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd 0 core12

xsw vinp vinn outp outn sp sn b1p b2p bfp b1n b2n bfn vcmi vrefp vrefn
+ gsp gsn gfp gfn gtop rp1 rp1_b rn1 rn1_b rp2 rp2_b rn2 rn2_b vdd 0
+ mdac_switches m=2

xbsp vinp gsp phi2l phi2l_b vdd 0 bootstrap
xbsn vinn gsn phi2l phi2l_b vdd 0 bootstrap
xbfp outp gfp phi1l phi1l_b vdd 0 bootstrap
xbfn outn gfn phi1l phi1l_b vdd 0 bootstrap

* ----------------------------------------------------------------- input
vinp vinp_src 0 {1.0 + vdiff / 2}
vinn vinn_src 0 {1.0 - vdiff / 2}
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* ------------------------------------------------- references and output
* steps at 232 ns (outputs), 238 ns (references) and 244 ns (outn alone)
vvrefp vrefp_src 0 pwl(0 1.25 238n 1.25 238.2n 1.26)
vvrefn vrefn_src 0 pwl(0 0.75 238n 0.75 238.2n 0.76)
voutp  outp_src  0 pwl(0 {1.0 + vdiff} 232n {1.0 + vdiff} 232.2n {1.01 + vdiff})
voutn  outn_src  0 pwl(0 {1.0 - vdiff} 232n {1.0 - vdiff} 232.2n {1.01 - vdiff} 244n {1.01 - vdiff} 244.2n {0.99 - vdiff})
vvcmi  vcmi_src  0 0.25
rrefp  vrefp_src vrefp 20
rrefn  vrefn_src vrefn 20
rvcmi  vcmi_src  vcmi  20
routp  outp_src  outp  50
routn  outn_src  outn  50

* ------------------------------------------------------- core, OTA off
vvdd   vdd        0 {vdd}
vvbp   vbp        0 {vdd}
vvbpc  vbpc       0 {vdd}
vvbn   vbn        0 0
vvbnc  vbnc       0 0
vvbnt  vbnt       0 0
vcmin  cmfb_in    0 {vdd}
vcmout cmfb_out   0 1
vvcm   vcm        0 1
vvbc   vbias_cmfb 0 1
vst    steer      0 0
vstb   steer_b    0 {vdd}
vcp1   cphi1l     0 0
vcp1b  cphi1l_b   0 {vdd}
vcp2   cphi2l     0 0
vcp2b  cphi2l_b   0 {vdd}

* stage 2 array parked
vsp2   sp2  0 0.97
vsn2   sn2  0 0.97
vb1p2  b1p2 0 1
vb2p2  b2p2 0 1
vbfp2  bfp2 0 1
vb1n2  b1n2 0 1
vb2n2  b2n2 0 1
vbfn2  bfn2 0 1

* ---------------------------------------------------------------- clocks
* PHI1 is high from 2.2 ns to 49.8 ns and PHI2 from 52.2 ns to 99.8 ns.
* gtop falls 0.3 ns before phi2l, so the top plate opens first.
vphi1  phi1_src  0 pulse(0 {vdd} 2n 0.2n 0.2n 47.6n 100n)
vphi1b phi1b_src 0 pulse({vdd} 0 2n 0.2n 0.2n 47.6n 100n)
vphi2  phi2_src  0 pulse(0 {vdd} 52n 0.2n 0.2n 47.6n 100n)
vphi2b phi2b_src 0 pulse({vdd} 0 52n 0.2n 0.2n 47.6n 100n)
vtop   top_src   0 pulse(0 {vdd} 52n 0.2n 0.2n 47.3n 100n)
rphi1  phi1_src  phi1l   50
rphi1b phi1b_src phi1l_b 50
rphi2  phi2_src  phi2l   50
rphi2b phi2b_src phi2l_b 50
rtop   top_src   gtop    50

* reference gates for D = 0, asserted in PHI1
rrp1   phi1_src  rp1   50
rrp1b  phi1b_src rp1_b 50
rrn2   phi1_src  rn2   50
rrn2b  phi1b_src rn2_b 50
vrp2   rp2   0 0
vrp2b  rp2_b 0 {vdd}
vrn1   rn1   0 0
vrn1b  rn1_b 0 {vdd}

.option klu
.tran 0.05n {tstop}

.control
set num_threads=1
save sp sn vinp vinn
let unset = 1e30
let tsample = 199.7e-9
let times = vector(4)
let times[0] = 230e-9
let times[1] = 237e-9
let times[2] = 243e-9
let times[3] = 249e-9
let vdiffs = vector(3)
let vdiffs[0] = 0
let vdiffs[1] = 0.25
let vdiffs[2] = -0.25
let error_mv = vector(3)
let spv = vector(4)
let snv = vector(4)
let failed = 0

let k = 0
while k lt 3
  let vd = vdiffs[k]
  alterparam vdiff = $&vd
  reset
  run
  let vin_wave = v(vinp) - v(vinn)
  let vin_sample = unset
  meas tran vin_sample find vin_wave at=$&tsample
  let failed = failed + (vin_sample gt 1e29)
  let j = 0
  while j lt 4
    let tj = times[j]
    let sp_at = unset
    let sn_at = unset
    meas tran sp_at find v(sp) at=$&tj
    meas tran sn_at find v(sn) at=$&tj
    let failed = failed + (sp_at gt 1e29) + (sn_at gt 1e29)
    let spv[j] = sp_at
    let snv[j] = sn_at
    let j = j + 1
  end

  * summing-node gains of the three steps
  let cf_cm = (spv[1] - spv[0] + snv[1] - snv[0]) / 2 / 0.01
  let cs_cm = (spv[2] - spv[1] + snv[2] - snv[1]) / 2 / 0.01
  let cf_diff = (spv[3] - spv[2] - snv[3] + snv[2]) / 0.02
  let gain = cf_diff * (cs_cm + cf_cm) / cf_cm
  let ratio = cs_cm / cf_cm
  let error_mv[k] = (spv[0] - snv[0]) / gain * 1000
  let err = error_mv[k]
  let sum_diff = spv[0] - snv[0]
  echo "vdiff $&vd V: sampled $&vin_sample V, sp - sn $&sum_diff V, Cs/Cf $&ratio, (Cs + Cf)/Ctot $&gain, input error $&err mV"
  let k = k + 1
end

if failed gt 0
  echo "ERROR: $&failed measures failed"
  quit 1
end

let stage1_zero_mv = error_mv[0]
let stage1_plus_mv = error_mv[1]
let stage1_minus_mv = error_mv[2]
let stage1_input_mv = vecmax(abs(error_mv))
echo "stage1_zero_mv = $&stage1_zero_mv"
echo "stage1_plus_mv = $&stage1_plus_mv"
echo "stage1_minus_mv = $&stage1_minus_mv"
echo "stage1_input_mv = $&stage1_input_mv"
.endc
.end
