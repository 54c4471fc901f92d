lulpipe residue: stage 1 residue error and output common-mode drift
* ==========================================================================
* residue.sp: stage 1 residue and output common mode of OTA 1
* ==========================================================================
* core12 runs with the stage 1 and 2 switches, comparators and logic, and
* stage 3's sampling network as load. After eight settling cycles the input
* steps to nine levels, 10 ns after each sampling instant. Sample s is
* taken near (s + 1) * 100 ns, stage 1 holds it in the following PHI1 and
* stage 2 in the PHI2 after that.

.param lsb = {1.0 / 256}
.param t0  = 810n
.param l0  = -0.49
.param l1  = -0.30
.param l2  = -0.15
.param l3  = -0.10
.param l4  = 0.002
.param l5  = 0.10
.param l6  = 0.15
.param l7  = 0.30
.param l8  = 0.49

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
+ {t0 + 800n} {vcm_level + pos*l7/2} {t0 + 800.5n} {vcm_level + pos*l8/2})
vinn inn_src 0 pwl(0 {vcm_level + neg*l0/2}
+ {t0 + 100n} {vcm_level + neg*l0/2} {t0 + 100.5n} {vcm_level + neg*l1/2}
+ {t0 + 200n} {vcm_level + neg*l1/2} {t0 + 200.5n} {vcm_level + neg*l2/2}
+ {t0 + 300n} {vcm_level + neg*l2/2} {t0 + 300.5n} {vcm_level + neg*l3/2}
+ {t0 + 400n} {vcm_level + neg*l3/2} {t0 + 400.5n} {vcm_level + neg*l4/2}
+ {t0 + 500n} {vcm_level + neg*l4/2} {t0 + 500.5n} {vcm_level + neg*l5/2}
+ {t0 + 600n} {vcm_level + neg*l5/2} {t0 + 600.5n} {vcm_level + neg*l6/2}
+ {t0 + 700n} {vcm_level + neg*l6/2} {t0 + 700.5n} {vcm_level + neg*l7/2}
+ {t0 + 800n} {vcm_level + neg*l7/2} {t0 + 800.5n} {vcm_level + neg*l8/2})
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
.tran 1n 1820n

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
let cmf = 0
let cmt = 0
let gap = 0
let done = 0
let s = 8
while s lt 17
  let ts = (s + 1) * 100e-9 - 1e-9
  let te = (s + 1) * 100e-9 + 49.5e-9
  let vin = -1
  let res = -1
  let d1 = -1
  let d2 = -1
  let vr = -1
  meas tran vin find vin_diff at=$&ts
  meas tran res find out_diff at=$&te
  meas tran d1 find v(xadc.xpair1.t1) at=$&te
  meas tran d2 find v(xadc.xpair1.t2) at=$&te
  meas tran vr find ref_diff at=$&te
  let dec = (d1 gt 0.8) + (d2 gt 0.8) - 1
  let err = abs(res - (2 * vin - dec * vr))
  if err gt worst
    let worst = err
  end
  echo "sample $&s vin $&vin d $&dec residue $&res error_mv $&err"

  * common mode over the folded hold (stage 1) and the telescopic hold (stage 2)
  let f1 = (s + 1) * 100e-9 + 2.1e-9 + 6e-9
  let f2 = (s + 1) * 100e-9 + 49.9e-9
  let g1 = (s + 1) * 100e-9 + 49.9e-9
  let g2 = (s + 1) * 100e-9 + 52.1e-9 + 6e-9
  let h2 = (s + 1) * 100e-9 + 99.9e-9
  meas tran fmax max vcm_out from=$&f1 to=$&f2
  meas tran fmin min vcm_out from=$&f1 to=$&f2
  meas tran tmax max vcm_out from=$&g2 to=$&h2
  meas tran tmin min vcm_out from=$&g2 to=$&h2
  meas tran gmax max vcm_out from=$&g1 to=$&g2
  meas tran gmin min vcm_out from=$&g1 to=$&g2
  meas tran vcmref find v(vcm) at=$&g1
  if fmax - fmin gt cmf
    let cmf = fmax - fmin
  end
  if tmax - tmin gt cmt
    let cmt = tmax - tmin
  end
  if abs(gmax - vcmref) gt gap
    let gap = abs(gmax - vcmref)
  end
  if abs(gmin - vcmref) gt gap
    let gap = abs(gmin - vcmref)
  end
  if vin gt -1
    let done = done + 1
  end
  let s = s + 1
end

let stage1_error_pct = worst * 100
let cm_drift_folded_mv = cmf * 1e3
let cm_drift_telescopic_mv = cmt * 1e3
let cm_gap_mv = gap * 1e3
echo "samples_read = $&done"
echo "stage1_error_pct = $&stage1_error_pct"
echo "cm_drift_folded_mv = $&cm_drift_folded_mv"
echo "cm_drift_telescopic_mv = $&cm_drift_telescopic_mv"
echo "cm_gap_mv = $&cm_gap_mv"
.endc
.end
