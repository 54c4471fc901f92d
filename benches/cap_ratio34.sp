lulpipe cap_ratio34: Cs to Cf ratio of both stage arrays in core34
* ==========================================================================
* cap_ratio34.sp: Cs to Cf ratio of the stage 3 and 4 arrays
* ==========================================================================
* Each summing node is held at AC ground by a 0 V source, and one group of
* bottom plates at a time is driven with 1 V at 1 MHz. The current into the
* summing node counts the capacitance between the two nets, wiring coupling
* included. Then each summing node is driven alone with every other net at
* AC ground. What it carries beyond its own Cs and Cf is its wiring and the
* gates of its input pair.

xcore sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ outp outn cmfb_in cmfb_out steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd 0 core34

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
vsp1 sp1 0 0.25 ac 0
vsn1 sn1 0 0.25 ac 0
vsp2 sp2 0 0.97 ac 0
vsn2 sn2 0 0.97 ac 0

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
let fF = 1e15 / (2 * pi * 1e6)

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
let cs_p3 = abs(imag(i(vsp1))) * fF
let cs_n3 = abs(imag(i(vsn1))) * fF
let cs_p4 = abs(imag(i(vsp2))) * fF
let cs_n4 = abs(imag(i(vsn2))) * fF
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
let cf_p3 = abs(imag(i(vsp1))) * fF
let cf_n3 = abs(imag(i(vsn1))) * fF
let cf_p4 = abs(imag(i(vsp2))) * fF
let cf_n4 = abs(imag(i(vsn2))) * fF
set cfplot = $curplot
alter vbfp1 ac = 0
alter vbfn1 ac = 0
alter vbfp2 ac = 0
alter vbfn2 ac = 0

* whole summing node, one at a time
alter vsp1 ac = 1
ac lin 1 1meg 1meg
let total_p3 = abs(imag(i(vsp1))) * fF
set p3plot = $curplot
alter vsp1 ac = 0
alter vsn1 ac = 1
ac lin 1 1meg 1meg
let total_n3 = abs(imag(i(vsn1))) * fF
set n3plot = $curplot
alter vsn1 ac = 0
alter vsp2 ac = 1
ac lin 1 1meg 1meg
let total_p4 = abs(imag(i(vsp2))) * fF
set p4plot = $curplot
alter vsp2 ac = 0
alter vsn2 ac = 1
ac lin 1 1meg 1meg
let total_n4 = abs(imag(i(vsn2))) * fF

let cs_p3 = {$csplot}.cs_p3
let cs_n3 = {$csplot}.cs_n3
let cs_p4 = {$csplot}.cs_p4
let cs_n4 = {$csplot}.cs_n4
let cf_p3 = {$cfplot}.cf_p3
let cf_n3 = {$cfplot}.cf_n3
let cf_p4 = {$cfplot}.cf_p4
let cf_n4 = {$cfplot}.cf_n4
let total_p3 = {$p3plot}.total_p3
let total_n3 = {$n3plot}.total_n3
let total_p4 = {$p4plot}.total_p4
echo "stage 3 Cs $&cs_p3 $&cs_n3 fF, Cf $&cf_p3 $&cf_n3 fF"
echo "stage 4 Cs $&cs_p4 $&cs_n4 fF, Cf $&cf_p4 $&cf_n4 fF"

if cf_p3 lt 50 or cf_n3 lt 50 or cf_p4 lt 50 or cf_n4 lt 50
  echo "ERROR: a feedback capacitor was not found"
  quit 1
end
if total_p3 lt 50 or total_n3 lt 50 or total_p4 lt 50 or total_n4 lt 50
  echo "ERROR: a summing-node run did not complete"
  quit 1
end

* ratio error, worse side
let e3 = abs(cs_p3 / cf_p3 - 1)
let e3n = abs(cs_n3 / cf_n3 - 1)
if e3n gt e3
  let e3 = e3n
end
let e4 = abs(cs_p4 / cf_p4 - 1)
let e4n = abs(cs_n4 / cf_n4 - 1)
if e4n gt e4
  let e4 = e4n
end
let stage3_ratio_error_pct = e3 * 100
let stage4_ratio_error_pct = e4 * 100

* summing node beyond its own array
let stage3_sum_p_ff = total_p3 - cs_p3 - cf_p3
let stage3_sum_n_ff = total_n3 - cs_n3 - cf_n3
let stage4_sum_p_ff = total_p4 - cs_p4 - cf_p4
let stage4_sum_n_ff = total_n4 - cs_n4 - cf_n4

echo "stage3_ratio_error_pct = $&stage3_ratio_error_pct"
echo "stage4_ratio_error_pct = $&stage4_ratio_error_pct"
echo "stage3_sum_p_ff = $&stage3_sum_p_ff"
echo "stage3_sum_n_ff = $&stage3_sum_n_ff"
echo "stage4_sum_p_ff = $&stage4_sum_p_ff"
echo "stage4_sum_n_ff = $&stage4_sum_n_ff"
.endc
.end
