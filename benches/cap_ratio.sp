lulpipe cap_ratio: Cs to Cf ratio of both stage arrays in core12
* ==========================================================================
* cap_ratio.sp: Cs to Cf ratio of the stage 1 and 2 arrays
* ==========================================================================
* Each summing node is held at AC ground by a 0 V source, and one group of
* bottom plates at a time is driven with 1 V at 1 MHz. The current into the
* summing node counts the capacitance between the two nets, wiring coupling
* included, which is what sets the residue gain. A ratio error e moves the
* stage 1 residue by e (Vin - D Vref), at most 0.375 V times e.

xcore sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 0 0 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ outp outn cmfb_in cmfb_out steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd 0 core12

* supply and static levels, OTA held off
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
voutp  outp       0 1
voutn  outn       0 1
vst    steer      0 0
vstb   steer_b    0 {vdd}
vp1    phi1l      0 0
vp1b   phi1l_b    0 {vdd}
vp2    phi2l      0 0
vp2b   phi2l_b    0 {vdd}

* summing nodes at AC ground
vsp1 sp1 0 0.25
vsn1 sn1 0 0.25
vsp2 sp2 0 0.97
vsn2 sn2 0 0.97

* bottom plates
vb1p1 b1p1 0 1 ac 0
vb2p1 b2p1 0 1 ac 0
vbfp1 bfp1 0 1 ac 0
vb1n1 b1n1 0 1 ac 0
vb2n1 b2n1 0 1 ac 0
vbfn1 bfn1 0 1 ac 0
vb1p2 b1p2 0 1 ac 0
vb2p2 b2p2 0 1 ac 0
vbfp2 bfp2 0 1 ac 0
vb1n2 b1n2 0 1 ac 0
vb2n2 b2n2 0 1 ac 0
vbfn2 bfn2 0 1 ac 0

.control
set num_threads=1

* Cs: both halves driven
alter vb1p1 ac = 1
alter vb2p1 ac = 1
alter vb1n1 ac = 1
alter vb2n1 ac = 1
alter vb1p2 ac = 1
alter vb2p2 ac = 1
alter vb1n2 ac = 1
alter vb2n2 ac = 1
ac lin 1 1meg 1meg
let cs_p1 = abs(imag(i(vsp1)))
let cs_n1 = abs(imag(i(vsn1)))
let cs_p2 = abs(imag(i(vsp2)))
let cs_n2 = abs(imag(i(vsn2)))
set csplot = $curplot

* Cf
alter vb1p1 ac = 0
alter vb2p1 ac = 0
alter vb1n1 ac = 0
alter vb2n1 ac = 0
alter vb1p2 ac = 0
alter vb2p2 ac = 0
alter vb1n2 ac = 0
alter vb2n2 ac = 0
alter vbfp1 ac = 1
alter vbfn1 ac = 1
alter vbfp2 ac = 1
alter vbfn2 ac = 1
ac lin 1 1meg 1meg
let cf_p1 = abs(imag(i(vsp1)))
let cf_n1 = abs(imag(i(vsn1)))
let cf_p2 = abs(imag(i(vsp2)))
let cf_n2 = abs(imag(i(vsn2)))
set cfplot = $curplot

* whole summing node, every other net at AC ground
alter vbfp1 ac = 0
alter vbfn1 ac = 0
alter vbfp2 ac = 0
alter vbfn2 ac = 0
alter vsp1 ac = 1
alter vsn1 ac = 1
alter vsp2 ac = 1
alter vsn2 ac = 1
ac lin 1 1meg 1meg
let sum_p1 = abs(imag(i(vsp1)))
let sum_n1 = abs(imag(i(vsn1)))
let sum_p2 = abs(imag(i(vsp2)))
let sum_n2 = abs(imag(i(vsn2)))

let fF = 1e15 / (2 * pi * 1e6)
let cs_p1 = {$csplot}.cs_p1 * fF
let cs_n1 = {$csplot}.cs_n1 * fF
let cs_p2 = {$csplot}.cs_p2 * fF
let cs_n2 = {$csplot}.cs_n2 * fF
let cf_p1 = {$cfplot}.cf_p1 * fF
let cf_n1 = {$cfplot}.cf_n1 * fF
let cf_p2 = {$cfplot}.cf_p2 * fF
let cf_n2 = {$cfplot}.cf_n2 * fF
let sum_p1 = sum_p1 * fF
let sum_n1 = sum_n1 * fF
let sum_p2 = sum_p2 * fF
let sum_n2 = sum_n2 * fF
echo "stage 1 Cs $&cs_p1 $&cs_n1 fF, Cf $&cf_p1 $&cf_n1 fF"
echo "stage 2 Cs $&cs_p2 $&cs_n2 fF, Cf $&cf_p2 $&cf_n2 fF"

if cf_p1 lt 100 or cf_n1 lt 100 or cf_p2 lt 50 or cf_n2 lt 50
  echo "ERROR: a feedback capacitor was not found"
  quit 1
end
let e1 = abs(cs_p1 / cf_p1 - 1)
let e1n = abs(cs_n1 / cf_n1 - 1)
if e1n gt e1
  let e1 = e1n
end
let e2 = abs(cs_p2 / cf_p2 - 1)
let e2n = abs(cs_n2 / cf_n2 - 1)
if e2n gt e2
  let e2 = e2n
end
let stage1_ratio_error_pct = e1 * 100
let stage2_ratio_error_pct = e2 * 100
echo "stage1_ratio_error_pct = $&stage1_ratio_error_pct"
echo "stage2_ratio_error_pct = $&stage2_ratio_error_pct"

* Summing-node capacitance besides Cs and Cf: the wiring of the extraction
* and the gate of the input pair, here with the OTA held off.
let extra_p1 = sum_p1 - cs_p1 - cf_p1
let extra_n1 = sum_n1 - cs_n1 - cf_n1
let extra_p2 = sum_p2 - cs_p2 - cf_p2
let extra_n2 = sum_n2 - cs_n2 - cf_n2
echo "stage 1 summing node $&sum_p1 $&sum_n1 fF, besides Cs and Cf $&extra_p1 $&extra_n1 fF"
echo "stage 2 summing node $&sum_p2 $&sum_n2 fF, besides Cs and Cf $&extra_p2 $&extra_n2 fF"
let stage1_sum_extra_ff = max(extra_p1, extra_n1)
let stage2_sum_extra_ff = max(extra_p2, extra_n2)
echo "stage1_sum_extra_ff = $&stage1_sum_extra_ff"
echo "stage2_sum_extra_ff = $&stage2_sum_extra_ff"
.endc
.end
