lulpipe converter: 64-sample ramp at the centres of codes 2, 6, ..., 254
* ==========================================================================
* converter.sp: whole converter on transistors with d_cosim correction
* ==========================================================================
* Eight settling cycles, the ramp, then twelve code centres in scrambled
* order that reach every flash output and every code modulo 4, then +0.6 V
* and -0.6 V of over-range, each followed by a code centre. Sample s is
* taken at the fall of PHI2 near (s + 1) * 100 ns and its code is registered
* at the rise of PHI1 four periods later; the bench reads it at
* (s + 5) * 100 ns + 50 ns. With ncal set, CAL rises after the settling
* cycles and every sample after it moves ncal periods later.

.param lsb       = {1.0 / 256}

* ncal cycles of offset calibration before the ramp (make mismatch); none
* in sign-off, where every row is met at OFFSET 0 with CALSEL low.
.param ncal      = 0
.csparam ncal    = {ncal}
.param tcal      = 800n
.csparam tcal    = {tcal}
.param tfirst    = {900n + ncal * 100n}
.param vstart    = {(2 - 127.5) * lsb}
.param slope     = {4 * lsb / 100n}
.param tramp     = {tfirst + 6310n}
.param vramp     = {vstart + slope * (tramp - tfirst)}
.param tend      = {tramp + 1600n}

* scrambled codes 129 3 250 64 191 0 126 255 33 160 97 222
.param lv0  = {(129 - 127.5) * lsb}
.param lv1  = {(3   - 127.5) * lsb}
.param lv2  = {(250 - 127.5) * lsb}
.param lv3  = {(64  - 127.5) * lsb}
.param lv4  = {(191 - 127.5) * lsb}
.param lv5  = {(0   - 127.5) * lsb}
.param lv6  = {(126 - 127.5) * lsb}
.param lv7  = {(255 - 127.5) * lsb}
.param lv8  = {(33  - 127.5) * lsb}
.param lv9  = {(160 - 127.5) * lsb}
.param lv10 = {(97  - 127.5) * lsb}
.param lv11 = {(222 - 127.5) * lsb}

* over-range, then codes 37 and 218
.param over = 0.6
.param lr0  = {(37  - 127.5) * lsb}
.param lr1  = {(218 - 127.5) * lsb}

.include ../cells/core34.spice
.include ../cells/stage_pair.spice
.include ../cells/lulpipe.spice

.include lulpipe_bench.inc

* ----------------------------------------------------------------- input
* Differential input through the sampling instants: held, ramped, then
* stepped 10 ns after each sampling instant with 0.5 ns edges.
.param pos = 1
.param neg = -1
vinp inp_src 0 pwl(0 {vcm_level + pos*vstart/2} {tfirst} {vcm_level + pos*vstart/2}
+ {tramp} {vcm_level + pos*vramp/2}
+ {tramp + 0.5n}   {vcm_level + pos*lv0/2}  {tramp + 100n}  {vcm_level + pos*lv0/2}
+ {tramp + 100.5n} {vcm_level + pos*lv1/2}  {tramp + 200n}  {vcm_level + pos*lv1/2}
+ {tramp + 200.5n} {vcm_level + pos*lv2/2}  {tramp + 300n}  {vcm_level + pos*lv2/2}
+ {tramp + 300.5n} {vcm_level + pos*lv3/2}  {tramp + 400n}  {vcm_level + pos*lv3/2}
+ {tramp + 400.5n} {vcm_level + pos*lv4/2}  {tramp + 500n}  {vcm_level + pos*lv4/2}
+ {tramp + 500.5n} {vcm_level + pos*lv5/2}  {tramp + 600n}  {vcm_level + pos*lv5/2}
+ {tramp + 600.5n} {vcm_level + pos*lv6/2}  {tramp + 700n}  {vcm_level + pos*lv6/2}
+ {tramp + 700.5n} {vcm_level + pos*lv7/2}  {tramp + 800n}  {vcm_level + pos*lv7/2}
+ {tramp + 800.5n} {vcm_level + pos*lv8/2}  {tramp + 900n}  {vcm_level + pos*lv8/2}
+ {tramp + 900.5n} {vcm_level + pos*lv9/2}  {tramp + 1000n} {vcm_level + pos*lv9/2}
+ {tramp + 1000.5n} {vcm_level + pos*lv10/2} {tramp + 1100n} {vcm_level + pos*lv10/2}
+ {tramp + 1100.5n} {vcm_level + pos*lv11/2} {tramp + 1200n} {vcm_level + pos*lv11/2}
+ {tramp + 1200.5n} {vcm_level + pos*over/2}  {tramp + 1300n} {vcm_level + pos*over/2}
+ {tramp + 1300.5n} {vcm_level + pos*lr0/2}   {tramp + 1400n} {vcm_level + pos*lr0/2}
+ {tramp + 1400.5n} {vcm_level - pos*over/2}  {tramp + 1500n} {vcm_level - pos*over/2}
+ {tramp + 1500.5n} {vcm_level + pos*lr1/2})
vinn inn_src 0 pwl(0 {vcm_level + neg*vstart/2} {tfirst} {vcm_level + neg*vstart/2}
+ {tramp} {vcm_level + neg*vramp/2}
+ {tramp + 0.5n}   {vcm_level + neg*lv0/2}  {tramp + 100n}  {vcm_level + neg*lv0/2}
+ {tramp + 100.5n} {vcm_level + neg*lv1/2}  {tramp + 200n}  {vcm_level + neg*lv1/2}
+ {tramp + 200.5n} {vcm_level + neg*lv2/2}  {tramp + 300n}  {vcm_level + neg*lv2/2}
+ {tramp + 300.5n} {vcm_level + neg*lv3/2}  {tramp + 400n}  {vcm_level + neg*lv3/2}
+ {tramp + 400.5n} {vcm_level + neg*lv4/2}  {tramp + 500n}  {vcm_level + neg*lv4/2}
+ {tramp + 500.5n} {vcm_level + neg*lv5/2}  {tramp + 600n}  {vcm_level + neg*lv5/2}
+ {tramp + 600.5n} {vcm_level + neg*lv6/2}  {tramp + 700n}  {vcm_level + neg*lv6/2}
+ {tramp + 700.5n} {vcm_level + neg*lv7/2}  {tramp + 800n}  {vcm_level + neg*lv7/2}
+ {tramp + 800.5n} {vcm_level + neg*lv8/2}  {tramp + 900n}  {vcm_level + neg*lv8/2}
+ {tramp + 900.5n} {vcm_level + neg*lv9/2}  {tramp + 1000n} {vcm_level + neg*lv9/2}
+ {tramp + 1000.5n} {vcm_level + neg*lv10/2} {tramp + 1100n} {vcm_level + neg*lv10/2}
+ {tramp + 1100.5n} {vcm_level + neg*lv11/2} {tramp + 1200n} {vcm_level + neg*lv11/2}
+ {tramp + 1200.5n} {vcm_level + neg*over/2}  {tramp + 1300n} {vcm_level + neg*over/2}
+ {tramp + 1300.5n} {vcm_level + neg*lr0/2}   {tramp + 1400n} {vcm_level + neg*lr0/2}
+ {tramp + 1400.5n} {vcm_level - neg*over/2}  {tramp + 1500n} {vcm_level - neg*over/2}
+ {tramp + 1500.5n} {vcm_level + neg*lr1/2})
rinp inp_src vinp 50
rinn inn_src vinn 50

* ------------------------------------------------------------------- ADC
xadc vdd 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ calsel off0 off1 off2 off3 off4 off5 lulpipe

* ------------------------------------------------------------ correction
* d_cosim takes its vectors most significant bit first.
vrst rst 0 pwl(0 0 20n 0 20.2n {vdd})
vcal cal 0 pwl(0 0 {tcal} 0 {tcal + 0.2n} {ncal > 0 ? vdd : 0})
abrin [cal rst phi1 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] tobits
* One threshold for both levels: a level between in_low and in_high reads
* as unknown, and 0 -> x -> 1 on the clock is two rising edges in Verilog.
.model tobits adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
acorr [q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] null correction
.model correction d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/correction_cosim.vvp"]
abrout [o8 o7 o6 o5 o4 o3 o2 o1 o0] [valid c7 c6 c5 c4 c3 c2 c1 c0] tolevels
.model tolevels dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
abrtrim [o15 o14 o13 o12 o11 o10 o9] [off5 off4 off3 off2 off1 off0 calsel] tologic
.model tologic dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* The XSPICE bridges would cut trtol to 1 for the whole circuit. The
* decisions they carry are static at every clock edge, so the analog
* default of 7 stands. KLU halves the time of a run this size. The step
* is bounded at 5 ns: truncation error sets it in every transition, and the
* clock and input edges are breakpoints. At tt a 1 ns bound gave the same
* 80 codes and power to 0.01% (doc/notes.rst, converter run time).
.option xtrtol=7 klu
.tran 5n {tend + 450n}

.control
set num_threads=1
save vdd vinp vinn vrefp_src vrefn_src vcm_src ibias phi1_src phi2_src inp_src inn_src
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vphi1) i(vphi2) i(vinp) i(vinn)
+ c0 c1 c2 c3 c4 c5 c6 c7 valid off0 off1 off2 off3 off4 off5
run

* codes
let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7)
let nwarm = 8 + ncal
let j = 0
let worst = 0
let read = 0
let ramp_codes = vector(64) * 0
while j lt 64
  let tread = (nwarm + j + 5) * 100e-9 + 50e-9
  let cj = -1000
  let vj = 0
  meas tran cj find code at=$&tread
  meas tran vj find v(valid) at=$&tread
  let cj = floor(cj + 0.5)
  let ideal = 2 + 4 * j
  let err = abs(cj - ideal)
  if vj lt 0.5
    let err = 1000
  end
  if err gt worst
    let worst = err
  end
  if cj gt -1000
    let read = read + 1
  end
  echo "sample $&j code $&cj ideal $&ideal"
  let ramp_codes[j] = cj - ideal
  let j = j + 1
end

* offset, and the ramp error left after removing it
let offset_codes = mean(ramp_codes)
let shift = floor(offset_codes + 0.5)
let ramp_error_after_offset_codes = vecmax(abs(ramp_codes - shift))

* scrambled codes

compose order values 129 3 250 64 191 0 126 255 33 160 97 222
let i = 0
let worst_order = 0
while i lt 12
  let tread = (nwarm + 64 + i + 5) * 100e-9 + 50e-9
  let cj = -1000
  let vj = 0
  meas tran cj find code at=$&tread
  meas tran vj find v(valid) at=$&tread
  let cj = floor(cj + 0.5)
  let ideal = order[i]
  let err = abs(cj - ideal)
  if vj lt 0.5
    let err = 1000
  end
  if err gt worst_order
    let worst_order = err
  end
  if cj gt -1000
    let read = read + 1
  end
  echo "scrambled $&i code $&cj ideal $&ideal"
  let i = i + 1
end

* over-range and the code centre after each
compose clipped values 255 0
compose after values 37 218
let i = 0
let worst_clip = 0
let worst_after = 0
while i lt 2
  let tclip = (nwarm + 76 + 2 * i + 5) * 100e-9 + 50e-9
  let tafter = tclip + 100e-9
  let cc = -1000
  let ca = -1000
  let vc = 0
  let va = 0
  meas tran cc find code at=$&tclip
  meas tran vc find v(valid) at=$&tclip
  meas tran ca find code at=$&tafter
  meas tran va find v(valid) at=$&tafter
  let cc = floor(cc + 0.5)
  let ca = floor(ca + 0.5)
  let errc = abs(cc - clipped[i])
  let erra = abs(ca - after[i])
  if vc lt 0.5
    let errc = 1000
  end
  if va lt 0.5
    let erra = 1000
  end
  if errc gt worst_clip
    let worst_clip = errc
  end
  if erra gt worst_after
    let worst_after = erra
  end
  if cc gt -1000
    let read = read + 1
  end
  if ca gt -1000
    let read = read + 1
  end
  let ideal_clip = clipped[i]
  let ideal_after = after[i]
  echo "overrange $&i code $&cc ideal $&ideal_clip"
  echo "after $&i code $&ca ideal $&ideal_after"
  let i = i + 1
end

* power from every bench source over the ramp
let tstart = (nwarm + 1) * 100e-9
let tstop = (nwarm + 65) * 100e-9
let psrc = -v(vdd)*i(vvdd) - v(vrefp_src)*i(vvrefp) - v(vrefn_src)*i(vvrefn) - v(vcm_src)*i(vvcm)
+ - v(phi1_src)*i(vphi1) - v(phi2_src)*i(vphi2) - v(inp_src)*i(vinp) - v(inn_src)*i(vinn)
+ + 10e-6 * v(ibias)
meas tran pavg avg psrc from=$&tstart to=$&tstop
let power_mw = pavg * 1e3
let ramp_error_codes = worst
let order_error_codes = worst_order
let overrange_error_codes = worst_clip
let recovery_error_codes = worst_after
echo "samples_read = $&read"
echo "order_error_codes = $&order_error_codes"
echo "ramp_error_codes = $&ramp_error_codes"
echo "overrange_error_codes = $&overrange_error_codes"
echo "offset_codes = $&offset_codes"
echo "ramp_error_after_offset_codes = $&ramp_error_after_offset_codes"
echo "recovery_error_codes = $&recovery_error_codes"
echo "power_mw = $&power_mw"

* calibration: the trim code left in place and the cycles from CAL to VALID
if ncal gt 0
  let tread = nwarm * 100e-9
  let offset_code = 0
  let bit = 0
  while bit lt 6
    let level = 0
    meas tran level find v(off$&bit) at=$&tread
    if level gt 0.8
      let offset_code = offset_code + 2^bit
    end
    let bit = bit + 1
  end
  if offset_code gt 31
    let offset_code = offset_code - 64
  end
  let tvalid = 0
  meas tran tvalid when v(valid)=0.5 rise=1 from=$&tcal
  let cal_cycles = ceil((tvalid - tcal) / 100e-9)
  echo "cal_offset_code = $&offset_code"
  echo "cal_cycles = $&cal_cycles"
end
.endc
.end
