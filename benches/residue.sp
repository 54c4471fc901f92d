lulpipe residue: stage 1 residue error and output common-mode drift
* ==========================================================================
* residue.sp: stage 1 residue and output common mode of OTA 1
* ==========================================================================
* core12 runs with the stage 1 and 2 switches, comparators and logic, and
* stage 3's sampling network as load. After eight settling cycles the input
* steps to 26 levels, 10 ns after each sampling instant. Sample s is taken
* near (s + 1) * 100 ns, stage 1 holds it in the following PHI1 and stage 2
* in the PHI2 after that.
*
*   samples  8 to 16   a nine-level staircase from -0.49 V to +0.49 V
*   samples 17 to 22   full scale of alternate sign, -0.498 V and +0.498 V,
*                      so OTA 1 swings between full-scale residues of
*                      opposite sign from one hold to the next
*   samples 23 to 33   over-range samples of +-0.6 V (23, 26, 29 and 31),
*                      each followed by in-range samples: code 37 and code
*                      218 centres after +0.6 V, code 0 and code 218 after
*                      -0.6 V, full scale of the other sign after +0.6 V,
*                      and +-0.315 V (a stage 1 residue near Vref/4, the
*                      largest swing of stage 2) after -0.6 V
*
* The residue error and both drift rows read every sample inside full
* scale (|vin| < 0.5 V), both holds of each. The over-range samples are
* held as the others but not read: the residue that stage 2 would hold
* lies beyond the swing of OTA 1. The settling row reads the staircase, whose steps the
* settling budget is written for, and stage1_settle_all_ns prints the worst
* in-range sample, full-scale steps of opposite sign included.
*
* The drift rows read the output common mode from 6 ns after the start of
* each hold to its end, its values at both ends of the window included.
* In the first nanoseconds the output bootstraps and the MDAC switches take
* their charge from the outputs, a kick of about 100 mV that the
* common-mode loop removes within a few of its time constants. The whole-
* hold excursion from VCM, kick included, is printed as cm_excursion_*_mv.

.param lsb = {1.0 / 256}
.param t0  = 810n
.param l0  = -0.49
.param l1  = -0.3
.param l2  = -0.15
.param l3  = -0.1
.param l4  = 0.002
.param l5  = 0.1
.param l6  = 0.15
.param l7  = 0.3
.param l8  = 0.49
.param l9  = -0.498
.param l10 = 0.498
.param l11 = -0.498
.param l12 = 0.498
.param l13 = -0.498
.param l14 = 0.498
.param l15 = 0.6
.param l16 = -0.354
.param l17 = 0.354
.param l18 = -0.6
.param l19 = -0.498
.param l20 = 0.354
.param l21 = 0.6
.param l22 = -0.498
.param l23 = -0.6
.param l24 = 0.315
.param l25 = -0.315

.include ../cells/stage_pair.spice
.include front_end.inc

.include lulpipe_bench.inc

* ----------------------------------------------------------------- input
.param pos = 1
.param neg = -1
vinp inp_src 0 pwl(0 {vcm_level + pos*l0/2}
+ {t0 + 100n} {vcm_level + pos*l0/2} {t0 + 100.5n} {vcm_level + pos*l1/2}
+ {t0 + 200n} {vcm_level + pos*l1/2} {t0 + 200.5n} {vcm_level + pos*l2/2}
+ {t0 + 300n} {vcm_level + pos*l2/2} {t0 + 300.5n} {vcm_level + pos*l3/2}
+ {t0 + 400n} {vcm_level + pos*l3/2} {t0 + 400.5n} {vcm_level + pos*l4/2}
+ {t0 + 500n} {vcm_level + pos*l4/2} {t0 + 500.5n} {vcm_level + pos*l5/2}
+ {t0 + 600n} {vcm_level + pos*l5/2} {t0 + 600.5n} {vcm_level + pos*l6/2}
+ {t0 + 700n} {vcm_level + pos*l6/2} {t0 + 700.5n} {vcm_level + pos*l7/2}
+ {t0 + 800n} {vcm_level + pos*l7/2} {t0 + 800.5n} {vcm_level + pos*l8/2}
+ {t0 + 900n} {vcm_level + pos*l8/2} {t0 + 900.5n} {vcm_level + pos*l9/2}
+ {t0 + 1000n} {vcm_level + pos*l9/2} {t0 + 1000.5n} {vcm_level + pos*l10/2}
+ {t0 + 1100n} {vcm_level + pos*l10/2} {t0 + 1100.5n} {vcm_level + pos*l11/2}
+ {t0 + 1200n} {vcm_level + pos*l11/2} {t0 + 1200.5n} {vcm_level + pos*l12/2}
+ {t0 + 1300n} {vcm_level + pos*l12/2} {t0 + 1300.5n} {vcm_level + pos*l13/2}
+ {t0 + 1400n} {vcm_level + pos*l13/2} {t0 + 1400.5n} {vcm_level + pos*l14/2}
+ {t0 + 1500n} {vcm_level + pos*l14/2} {t0 + 1500.5n} {vcm_level + pos*l15/2}
+ {t0 + 1600n} {vcm_level + pos*l15/2} {t0 + 1600.5n} {vcm_level + pos*l16/2}
+ {t0 + 1700n} {vcm_level + pos*l16/2} {t0 + 1700.5n} {vcm_level + pos*l17/2}
+ {t0 + 1800n} {vcm_level + pos*l17/2} {t0 + 1800.5n} {vcm_level + pos*l18/2}
+ {t0 + 1900n} {vcm_level + pos*l18/2} {t0 + 1900.5n} {vcm_level + pos*l19/2}
+ {t0 + 2000n} {vcm_level + pos*l19/2} {t0 + 2000.5n} {vcm_level + pos*l20/2}
+ {t0 + 2100n} {vcm_level + pos*l20/2} {t0 + 2100.5n} {vcm_level + pos*l21/2}
+ {t0 + 2200n} {vcm_level + pos*l21/2} {t0 + 2200.5n} {vcm_level + pos*l22/2}
+ {t0 + 2300n} {vcm_level + pos*l22/2} {t0 + 2300.5n} {vcm_level + pos*l23/2}
+ {t0 + 2400n} {vcm_level + pos*l23/2} {t0 + 2400.5n} {vcm_level + pos*l24/2}
+ {t0 + 2500n} {vcm_level + pos*l24/2} {t0 + 2500.5n} {vcm_level + pos*l25/2})
vinn inn_src 0 pwl(0 {vcm_level + neg*l0/2}
+ {t0 + 100n} {vcm_level + neg*l0/2} {t0 + 100.5n} {vcm_level + neg*l1/2}
+ {t0 + 200n} {vcm_level + neg*l1/2} {t0 + 200.5n} {vcm_level + neg*l2/2}
+ {t0 + 300n} {vcm_level + neg*l2/2} {t0 + 300.5n} {vcm_level + neg*l3/2}
+ {t0 + 400n} {vcm_level + neg*l3/2} {t0 + 400.5n} {vcm_level + neg*l4/2}
+ {t0 + 500n} {vcm_level + neg*l4/2} {t0 + 500.5n} {vcm_level + neg*l5/2}
+ {t0 + 600n} {vcm_level + neg*l5/2} {t0 + 600.5n} {vcm_level + neg*l6/2}
+ {t0 + 700n} {vcm_level + neg*l6/2} {t0 + 700.5n} {vcm_level + neg*l7/2}
+ {t0 + 800n} {vcm_level + neg*l7/2} {t0 + 800.5n} {vcm_level + neg*l8/2}
+ {t0 + 900n} {vcm_level + neg*l8/2} {t0 + 900.5n} {vcm_level + neg*l9/2}
+ {t0 + 1000n} {vcm_level + neg*l9/2} {t0 + 1000.5n} {vcm_level + neg*l10/2}
+ {t0 + 1100n} {vcm_level + neg*l10/2} {t0 + 1100.5n} {vcm_level + neg*l11/2}
+ {t0 + 1200n} {vcm_level + neg*l11/2} {t0 + 1200.5n} {vcm_level + neg*l12/2}
+ {t0 + 1300n} {vcm_level + neg*l12/2} {t0 + 1300.5n} {vcm_level + neg*l13/2}
+ {t0 + 1400n} {vcm_level + neg*l13/2} {t0 + 1400.5n} {vcm_level + neg*l14/2}
+ {t0 + 1500n} {vcm_level + neg*l14/2} {t0 + 1500.5n} {vcm_level + neg*l15/2}
+ {t0 + 1600n} {vcm_level + neg*l15/2} {t0 + 1600.5n} {vcm_level + neg*l16/2}
+ {t0 + 1700n} {vcm_level + neg*l16/2} {t0 + 1700.5n} {vcm_level + neg*l17/2}
+ {t0 + 1800n} {vcm_level + neg*l17/2} {t0 + 1800.5n} {vcm_level + neg*l18/2}
+ {t0 + 1900n} {vcm_level + neg*l18/2} {t0 + 1900.5n} {vcm_level + neg*l19/2}
+ {t0 + 2000n} {vcm_level + neg*l19/2} {t0 + 2000.5n} {vcm_level + neg*l20/2}
+ {t0 + 2100n} {vcm_level + neg*l20/2} {t0 + 2100.5n} {vcm_level + neg*l21/2}
+ {t0 + 2200n} {vcm_level + neg*l21/2} {t0 + 2200.5n} {vcm_level + neg*l22/2}
+ {t0 + 2300n} {vcm_level + neg*l22/2} {t0 + 2300.5n} {vcm_level + neg*l23/2}
+ {t0 + 2400n} {vcm_level + neg*l23/2} {t0 + 2400.5n} {vcm_level + neg*l24/2}
+ {t0 + 2500n} {vcm_level + neg*l24/2} {t0 + 2500.5n} {vcm_level + neg*l25/2})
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

.option klu
.tran 1n 3520n

.control
set num_threads=1
save vinp vinn vrefp vrefn vcm out1p out1n xadc.xpair1.t1 xadc.xpair1.t2
run
let vcm_out = (v(out1p) + v(out1n)) / 2
let vin_diff = v(vinp) - v(vinn)
let out_diff = v(out1p) - v(out1n)
let ref_diff = v(vrefp) - v(vrefn)

* stage 1 residue at the end of each hold
let worst = 0
let settle = 0
let settle_all = 0
let cmf = 0
let cmt = 0
let exf = 0
let ext = 0
let done = 0
let inrange = 0
let s = 8
while s lt 34
  let tp = (s + 1) * 100e-9
  let ts = tp - 1e-9
  let th = tp + 2.2e-9
  let te = tp + 49.5e-9
  let vin = -100
  let res = -100
  let d1 = -100
  let d2 = -100
  let vr = -100
  meas tran vin find vin_diff at=$&ts
  meas tran res find out_diff at=$&te
  meas tran d1 find v(xadc.xpair1.t1) at=$&te
  meas tran d2 find v(xadc.xpair1.t2) at=$&te
  meas tran vr find ref_diff at=$&te
  let dec = (d1 gt 0.8) + (d2 gt 0.8) - 1
  let err = abs(res - (2 * vin - dec * vr))
  let held = abs(vin) lt 0.5
  if held gt 0
    let inrange = inrange + 1
  end
  if (err gt worst) * held
    let worst = err
  end
  let err_mv = err * 1e3

  * last time the output is 0.25 mV or more from its end-of-hold value
  let away = abs(out_diff - res)
  let tl = -1
  meas tran tl when away=0.25e-3 cross=last from=$&th to=$&te
  let tset = tl - tp
  if tl gt 0
    if (tset gt settle) * (s lt 17)
      let settle = tset
    end
    if (tset gt settle_all) * held
      let settle_all = tset
    end
  else
    let done = done - 100
  end

  * common mode: drift after the kick, and the excursion over each hold
  let f1 = tp + 2.1e-9 + 6e-9
  let f0 = tp + 2.1e-9
  let f2 = tp + 49.9e-9
  let g2 = tp + 52.1e-9 + 6e-9
  let g0 = tp + 52.1e-9
  let h2 = tp + 99.9e-9
  let fmax = -1
  let fmin = -1
  let tmax = -1
  let tmin = -1
  let xfmax = -1
  let xfmin = -1
  let xtmax = -1
  let xtmin = -1
  let vcmref = -1
  let fa = -1
  let fb = -1
  let ta = -1
  let tb = -1
  meas tran fmax max vcm_out from=$&f1 to=$&f2
  meas tran fmin min vcm_out from=$&f1 to=$&f2
  meas tran tmax max vcm_out from=$&g2 to=$&h2
  meas tran tmin min vcm_out from=$&g2 to=$&h2
  * max and min see only the time points inside a window, so each window
  * also takes its values at both ends, interpolated
  meas tran fa find vcm_out at=$&f1
  meas tran fb find vcm_out at=$&f2
  meas tran ta find vcm_out at=$&g2
  meas tran tb find vcm_out at=$&h2
  let ends_read = (fa gt 0) * (fb gt 0) * (ta gt 0) * (tb gt 0)
  if fa gt fmax
    let fmax = fa
  end
  if fb gt fmax
    let fmax = fb
  end
  if fa lt fmin
    let fmin = fa
  end
  if fb lt fmin
    let fmin = fb
  end
  if ta gt tmax
    let tmax = ta
  end
  if tb gt tmax
    let tmax = tb
  end
  if ta lt tmin
    let tmin = ta
  end
  if tb lt tmin
    let tmin = tb
  end
  meas tran xfmax max vcm_out from=$&f0 to=$&f2
  meas tran xfmin min vcm_out from=$&f0 to=$&f2
  meas tran xtmax max vcm_out from=$&g0 to=$&h2
  meas tran xtmin min vcm_out from=$&g0 to=$&h2
  meas tran vcmref find v(vcm) at=$&f2
  if (fmax - fmin gt cmf) * held
    let cmf = fmax - fmin
  end
  if (tmax - tmin gt cmt) * held
    let cmt = tmax - tmin
  end
  if (abs(xfmax - vcmref) gt exf) * held
    let exf = abs(xfmax - vcmref)
  end
  if (abs(xfmin - vcmref) gt exf) * held
    let exf = abs(xfmin - vcmref)
  end
  if (abs(xtmax - vcmref) gt ext) * held
    let ext = abs(xtmax - vcmref)
  end
  if (abs(xtmin - vcmref) gt ext) * held
    let ext = abs(xtmin - vcmref)
  end
  let tset_ns = tset * 1e9
  let df_mv = (fmax - fmin) * 1e3
  let dt_mv = (tmax - tmin) * 1e3
  echo "sample $&s vin $&vin d $&dec residue $&res read $&held error_mv $&err_mv settle_ns $&tset_ns drift_folded_mv $&df_mv drift_telescopic_mv $&dt_mv"
  let cm_read = (fmax gt 0) * (fmin gt 0) * (tmax gt 0) * (tmin gt 0) * (xfmax gt 0) * (xfmin gt 0) * (xtmax gt 0) * (xtmin gt 0) * (vcmref gt 0) * ends_read
  let read = (vin gt -100) * (res gt -100) * (d1 gt -100) * (d2 gt -100) * (vr gt -100)
  if read gt 0
    if cm_read gt 0
      let done = done + 1
    end
  end
  let s = s + 1
end

let stage1_error_pct = worst * 100
let stage1_settle_ns = settle * 1e9
let stage1_settle_all_ns = settle_all * 1e9
let cm_drift_folded_mv = cmf * 1e3
let cm_drift_telescopic_mv = cmt * 1e3
let cm_excursion_folded_mv = exf * 1e3
let cm_excursion_telescopic_mv = ext * 1e3
echo "samples_read = $&done"
echo "samples_in_range = $&inrange"
if done lt 26
  echo "ERROR: $&done of 26 samples were read"
  quit 1
end
if inrange ne 22
  echo "ERROR: $&inrange samples inside full scale, 22 expected"
  quit 1
end
echo "stage1_error_pct = $&stage1_error_pct"
echo "stage1_settle_ns = $&stage1_settle_ns"
echo "stage1_settle_all_ns = $&stage1_settle_all_ns"
echo "cm_drift_folded_mv = $&cm_drift_folded_mv"
echo "cm_drift_telescopic_mv = $&cm_drift_telescopic_mv"
echo "cm_excursion_folded_mv = $&cm_excursion_folded_mv"
echo "cm_excursion_telescopic_mv = $&cm_excursion_telescopic_mv"
.endc
.end
