lulpipe tracking: stage 1 held error on a full-scale 1.84 MHz sine
* ==========================================================================
* tracking.sp: stage 1 input tracking on a full-scale sine
* ==========================================================================
* 38 samples, because 7/38 is the convergent of fin/fs = 23/125 that comes
* before it: the samples span 6.99 periods of the sine, and every phase lies
* within 0.8% of a cycle of an even 1/38 grid.

.param fin    = 1.84meg
.param amp    = 0.5
.param nwarm  = 8
.param nsamp  = 38
.param tstop  = {(nwarm + nsamp) * 100n + 60n}
* nwarm and nsamp are repeated in the control block, which cannot read .param.

.include ../cells/stage_pair.spice
.include front_end.inc

.include lulpipe_bench.inc

* ----------------------------------------------------------------- input
vinp inp_src 0 sin({vcm_level} {amp/2} {fin})
vinn inn_src 0 sin({vcm_level} {-amp/2} {fin})
rinp inp_src vinp 50
rinn inn_src vinn 50

* ------------------------------------------------------------------- ADC
xadc vdd 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2
+ out1p out1n d0 d1 d2 d3 front_end
* the correction logic's input bridges
cdec0 d0 0 5f
cdec1 d1 0 5f
cdec2 d2 0 5f
cdec3 d3 0 5f

* reltol is tightened because at the default the held error of a sample
* moves by up to 0.4 mV at ss_cold, which is as large as the figures.
.option klu reltol=1e-4
.tran 1n {tstop}

.control
set num_threads=1
save vdd inp_src inn_src vrefp vrefn out1p out1n xadc.xpair1.t1 xadc.xpair1.t2
run
let vin_src = v(inp_src) - v(inn_src)
let out_diff = v(out1p) - v(out1n)
let ref_diff = v(vrefp) - v(vrefn)
let logic_half = vecmax(v(vdd)) / 2

let nwarm = 8
let nsamp = 38
let unset = 1e30
let failed = 0

* ============================================================== hold ends
* Sample k is taken at the fall of PHI2 near (nwarm + k + 1) * 100 ns and
* held in the PHI1 that follows.
let residue = vector(nsamp)
let decision = vector(nsamp)
let vref = vector(nsamp)
let k = 0
while k lt nsamp
  let te = (nwarm + k + 1) * 100e-9 + 49.5e-9
  let out_end = unset
  let t1_end = unset
  let t2_end = unset
  let ref_end = unset
  meas tran out_end find out_diff at=$&te
  meas tran t1_end find v(xadc.xpair1.t1) at=$&te
  meas tran t2_end find v(xadc.xpair1.t2) at=$&te
  meas tran ref_end find ref_diff at=$&te
  let failed = failed + (out_end gt 1e29) + (t1_end gt 1e29) + (t2_end gt 1e29) + (ref_end gt 1e29)
  let residue[k] = out_end
  let decision[k] = (t1_end gt logic_half) + (t2_end gt logic_half) - 1
  let vref[k] = ref_end
  let k = k + 1
end

* A failed measure keeps its old value, so each one starts from unset and
* any failure quits before a figure is printed.
if failed gt 0
  echo "tracking: $&failed measures failed at the hold ends"
  quit 1
end

* ============================================================ delay fit
* Gauss-Newton on one delay for every sample, measured from the 50% point
* of the PHI2 source fall. The error is nearly linear in the delay, so four
* steps are plenty, and the fifth pass only reads the samples at the result.
* The input is interpolated here rather than with meas, because meas takes
* its instant as text with six digits, which is 1 ps steps at 4 us.
let last = length(time) - 1
let half_span = 0.25e-9
let reading = vector(3)
let vin = vector(nsamp)
let slope = vector(nsamp)
let delay = 0
let pass = 0
while pass lt 5
  let k = 0
  while k lt nsamp
    let j = 0
    while j lt 3
      let tj = (nwarm + k + 1) * 100e-9 - 0.1e-9 + delay + (j - 1) * half_span
      let below = floor(mean(time le tj) * length(time) + 0.5) - 1
      let reading[j] = unset
      if (below ge 0) * (below lt last)
        let t_lo = time[below]
        let t_hi = time[below + 1]
        let v_lo = vin_src[below]
        let v_hi = vin_src[below + 1]
        let reading[j] = v_lo + (v_hi - v_lo) * (tj - t_lo) / (t_hi - t_lo)
      else
        let failed = failed + 1
      end
      let j = j + 1
    end
    let vin[k] = reading[1]
    let slope[k] = (reading[2] - reading[0]) / (2 * half_span)
    let k = k + 1
  end
  let error = residue - (2 * vin - decision * vref)
  let step = mean(error * slope) / (2 * mean(slope * slope))
  if pass lt 4
    let delay = delay + step
  end
  let pass = pass + 1
end

if failed gt 0
  echo "tracking: $&failed input readings out of the run"
  quit 1
end
if abs(step) gt 0.1e-12
  echo "tracking: delay fit did not converge, last step $&step s"
  quit 1
end

* ====================================================== level and slope
* error = c0 + c1 * vin + c2 * dvin/dt, least squares on centred sums
let vin_mean = mean(vin)
let slope_mean = mean(slope)
let error_mean = mean(error)
let vin_c = vin - vin_mean
let slope_c = slope - slope_mean
let error_c = error - error_mean
let sxx = mean(vin_c * vin_c)
let syy = mean(slope_c * slope_c)
let sxy = mean(vin_c * slope_c)
let sxe = mean(vin_c * error_c)
let sye = mean(slope_c * error_c)
let det = sxx * syy - sxy * sxy
if det le 0
  echo "tracking: level and slope are degenerate over the samples"
  quit 1
end
let c1 = (syy * sxe - sxy * sye) / det
let c2 = (sxx * sye - sxy * sxe) / det
let c0 = error_mean - c1 * vin_mean - c2 * slope_mean
let left = error - c0 - c1 * vin - c2 * slope

let k = 0
while k lt nsamp
  let vin_k = vin[k]
  let dec_k = decision[k]
  let res_k = residue[k]
  let err_k = error[k] * 1e3
  echo "sample $&k vin $&vin_k d $&dec_k residue $&res_k error_mv $&err_k"
  let k = k + 1
end

* ================================================================ figures
let error_rms_mv = sqrt(mean(error * error)) * 1e3
let error_worst_mv = vecmax(abs(error)) * 1e3
let delay_ps = delay * 1e12
let fit_offset_mv = c0 * 1e3
let fit_level_pct = c1 * 100
let fit_slope_ps = c2 * 1e12
let fit_residual_mv = sqrt(mean(left * left)) * 1e3
echo "error_rms_mv = $&error_rms_mv"
echo "error_worst_mv = $&error_worst_mv"
echo "delay_ps = $&delay_ps"
echo "fit_offset_mv = $&fit_offset_mv"
echo "fit_level_pct = $&fit_level_pct"
echo "fit_slope_ps = $&fit_slope_ps"
echo "fit_residual_mv = $&fit_residual_mv"
.endc
.end
