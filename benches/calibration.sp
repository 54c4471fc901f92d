lulpipe calibration: offset calibration on transistors, then code centres
* ==========================================================================
* calibration.sp: whole converter calibrated, then probed
* ==========================================================================
* CAL rises after eight settling cycles. After ncal cycles the input steps
* through five probes around the 127/128 transition, 1/8 LSB apart, and
* then four code centres. Sample s is taken at the fall of PHI2 near
* (s + 1) * 100 ns, its level is applied 10 ns after the sample before it
* was taken, and its code is read at (s + 5) * 100 ns + 50 ns. The input sits at the
* centre of code 200 during the calibration, which CALSEL must keep out, and
* the first code flagged valid after it must be code 200.

.param lsb   = {1.0 / 256}
.param ncal  = 40
.csparam ncal = {ncal}
.param tcal  = 800n
.csparam tcal = {tcal}
.param first = {8 + ncal}
.param held_code = 200
.csparam held_code = {held_code}
.param hold  = {(held_code - 127.5) * lsb}

* probes, then the centres of codes 0, 127, 128 and 255
.param p0 = {-0.25 * lsb}
.param p1 = {-0.125 * lsb}
.param p2 = 0
.param p3 = {0.125 * lsb}
.param p4 = {0.25 * lsb}
.param c0 = {(0 - 127.5) * lsb}
.param c1 = {(127 - 127.5) * lsb}
.param c2 = {(128 - 127.5) * lsb}
.param c3 = {(255 - 127.5) * lsb}
.param t0 = {first * 100n + 10n}
.param tend = {(first + 14) * 100n}

.include ../cells/core34.spice
.include ../cells/stage_pair.spice
.include ../cells/lulpipe.spice

.include lulpipe_bench.inc

* ----------------------------------------------------------------- input
.param pos = 1
.param neg = -1
vinp inp_src 0 pwl(0 {vcm_level + pos*hold/2} {t0} {vcm_level + pos*hold/2}
+ {t0 + 0.5n}      {vcm_level + pos*p0/2} {t0 + 100n}  {vcm_level + pos*p0/2}
+ {t0 + 100.5n}    {vcm_level + pos*p1/2} {t0 + 200n}  {vcm_level + pos*p1/2}
+ {t0 + 200.5n}    {vcm_level + pos*p2/2} {t0 + 300n}  {vcm_level + pos*p2/2}
+ {t0 + 300.5n}    {vcm_level + pos*p3/2} {t0 + 400n}  {vcm_level + pos*p3/2}
+ {t0 + 400.5n}    {vcm_level + pos*p4/2} {t0 + 500n}  {vcm_level + pos*p4/2}
+ {t0 + 500.5n}    {vcm_level + pos*c0/2} {t0 + 600n}  {vcm_level + pos*c0/2}
+ {t0 + 600.5n}    {vcm_level + pos*c1/2} {t0 + 700n}  {vcm_level + pos*c1/2}
+ {t0 + 700.5n}    {vcm_level + pos*c2/2} {t0 + 800n}  {vcm_level + pos*c2/2}
+ {t0 + 800.5n}    {vcm_level + pos*c3/2})
vinn inn_src 0 pwl(0 {vcm_level + neg*hold/2} {t0} {vcm_level + neg*hold/2}
+ {t0 + 0.5n}      {vcm_level + neg*p0/2} {t0 + 100n}  {vcm_level + neg*p0/2}
+ {t0 + 100.5n}    {vcm_level + neg*p1/2} {t0 + 200n}  {vcm_level + neg*p1/2}
+ {t0 + 200.5n}    {vcm_level + neg*p2/2} {t0 + 300n}  {vcm_level + neg*p2/2}
+ {t0 + 300.5n}    {vcm_level + neg*p3/2} {t0 + 400n}  {vcm_level + neg*p3/2}
+ {t0 + 400.5n}    {vcm_level + neg*p4/2} {t0 + 500n}  {vcm_level + neg*p4/2}
+ {t0 + 500.5n}    {vcm_level + neg*c0/2} {t0 + 600n}  {vcm_level + neg*c0/2}
+ {t0 + 600.5n}    {vcm_level + neg*c1/2} {t0 + 700n}  {vcm_level + neg*c1/2}
+ {t0 + 700.5n}    {vcm_level + neg*c2/2} {t0 + 800n}  {vcm_level + neg*c2/2}
+ {t0 + 800.5n}    {vcm_level + neg*c3/2})
rinp inp_src vinp 50
rinn inn_src vinn 50

* ------------------------------------------------------------------- ADC
xadc vdd 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ calsel off0 off1 off2 off3 off4 off5 lulpipe

* ------------------------------------------------------------ correction
* As in converter.sp, with CAL in and CALSEL and OFFSET out.
vrst rst 0 pwl(0 0 20n 0 20.2n {vdd})
vcal cal 0 pwl(0 0 {tcal} 0 {tcal + 0.2n} {vdd})
abrin [cal rst phi1 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] tobits
.model tobits adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
acorr [q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] null correction
.model correction d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/correction_cosim.vvp"]
abrout [o8 o7 o6 o5 o4 o3 o2 o1 o0] [valid k7 k6 k5 k4 k3 k2 k1 k0] tolevels
.model tolevels dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
abrtrim [o15 o14 o13 o12 o11 o10 o9] [off5 off4 off3 off2 off1 off0 calsel] tologic
.model tologic dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

.option xtrtol=7 klu
.tran 5n {tend}

.control
set num_threads=1
save k0 k1 k2 k3 k4 k5 k6 k7 valid calsel off0 off1 off2 off3 off4 off5
run
let code = v(k0) + 2*v(k1) + 4*v(k2) + 8*v(k3) + 16*v(k4) + 32*v(k5) + 64*v(k6) + 128*v(k7)
let first = 8 + ncal
let tfirst = first * 100e-9

* trim code and cycles
let offset_code = 0
let bit = 0
while bit lt 6
  let level = 0
  meas tran level find v(off$&bit) at=$&tfirst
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
let first_code = -1000
let tfirst_code = tvalid + 50e-9
meas tran first_code find code at=$&tfirst_code
let first_error = abs(floor(first_code + 0.5) - held_code)
let selected = 0
meas tran selected find v(calsel) at=$&tfirst
if selected gt 0.8
  let cal_cycles = 1000
end

* probes: the transition lies between the last probe under 128 and the
* first at 128 or above, so the larger of their magnitudes bounds the offset
* left; 0.5 means that it lies outside the probes
* compose would read "-0.25 -0.125" as one difference, so the levels are
* computed from the probe index
let bound = 0.5
let below = -1
let k = 0
let read = 0
while k lt 5
  let tread = (first + k + 5) * 100e-9 + 50e-9
  let ck = -1000
  let vk = 0
  meas tran ck find code at=$&tread
  meas tran vk find v(valid) at=$&tread
  let ck = floor(ck + 0.5)
  if vk gt 0.5
    let read = read + 1
  end
  let level = (k - 2) * 0.125
  echo "probe $&k level $&level code $&ck"
  if ck lt 128
    let below = k
  end
  let k = k + 1
end
if below ge 0
  if below lt 4
    let bound = abs((below - 2) * 0.125)
    if abs((below - 1) * 0.125) gt bound
      let bound = abs((below - 1) * 0.125)
    end
  end
end

* code centres
compose centre values 0 127 128 255
let worst = 0
let k = 0
while k lt 4
  let tread = (first + 5 + k + 5) * 100e-9 + 50e-9
  let ck = -1000
  let vk = 0
  meas tran ck find code at=$&tread
  meas tran vk find v(valid) at=$&tread
  let ck = floor(ck + 0.5)
  let ideal = centre[k]
  let err = abs(ck - ideal)
  if vk lt 0.5
    let err = 1000
  else
    let read = read + 1
  end
  if err gt worst
    let worst = err
  end
  echo "centre $&k code $&ck ideal $&ideal"
  let k = k + 1
end

echo "samples_read = $&read"
echo "cal_offset_code = $&offset_code"
echo "cal_cycles = $&cal_cycles"
echo "cal_first_code_error_codes = $&first_error"
echo "cal_offset_left_max_lsb = $&bound"
echo "cal_centre_error_codes = $&worst"
.endc
.end
