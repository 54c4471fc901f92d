lulpipe startup: cycles to a settled output common mode after power-up
* ==========================================================================
* startup.sp: start-up of the bias generator and all three OTAs
* ==========================================================================
* Supply and references ramp from zero over 1 us, and the clocks start after
* the ramp. The output common mode of each OTA is read at the end of every
* half period; settle_cycles counts the clock cycles after the ramp until
* every reading of all three stays within 20 mV of VCM.

.param vcm_level = 1.0
.param tramp     = 1u
.param ncycles   = 24

.include ../cells/core34.spice
.include ../cells/stage_pair.spice
.include ../cells/lulpipe.spice

* supply and references
vvdd   vdd       0 pwl(0 0 {tramp} {vdd})
vvrefp vrefp_src 0 pwl(0 0 {tramp} 1.25)
vvrefn vrefn_src 0 pwl(0 0 {tramp} 0.75)
vvcm   vcm_src   0 pwl(0 0 {tramp} {vcm_level})
rrefp  vrefp_src vrefp 20
rrefn  vrefn_src vrefn 20
rvcm   vcm_src   vcm   20
iibias 0 ibias 10u

* clocks from the end of the ramp
vphi1 phi1_src 0 pulse(0 {vdd} {tramp + 2n} 0.2n 0.2n 47.6n 100n)
vphi2 phi2_src 0 pulse(0 {vdd} {tramp + 52n} 0.2n 0.2n 47.6n 100n)
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50

* input at mid-scale
vinp inp_src 0 pwl(0 0 {tramp} {vcm_level + 0.05})
vinn inn_src 0 pwl(0 0 {tramp} {vcm_level - 0.05})
rinp inp_src vinp 50
rinn inn_src vinn 50

* calibration off, trim code 0
xadc vdd 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ 0 0 0 0 0 0 0 lulpipe

* the correction logic's input bridges
cdec0  d0  0 5f
cdec1  d1  0 5f
cdec2  d2  0 5f
cdec3  d3  0 5f
cdec4  d4  0 5f
cdec5  d5  0 5f
cdec6  d6  0 5f
cdec7  d7  0 5f
cdec8  d8  0 5f
cdec9  d9  0 5f
cdec10 d10 0 5f
cdec11 d11 0 5f
cdec12 d12 0 5f
cdec13 d13 0 5f
cdec14 d14 0 5f

* The step is bounded at 5 ns; truncation error sets it through every clock
* edge. At tt a 1 ns bound gave the same settle_cycles, with every reading
* within 0.3 mV (doc/notes.rst, converter run time).
.option klu
.tran 5n {tramp + ncycles * 100n}

.control
set num_threads=1
save vcm xadc.out1p xadc.out1n xadc.out2p xadc.out2n xadc.out3p xadc.out3n
run
let cm1 = (v(xadc.out1p) + v(xadc.out1n)) / 2 - v(vcm)
let cm2 = (v(xadc.out2p) + v(xadc.out2n)) / 2 - v(vcm)
let cm3 = (v(xadc.out3p) + v(xadc.out3n)) / 2 - v(vcm)
let nhalves = 2 * 24
let last = -1
let k = 0
let read = 0
while k lt nhalves
  let tk = 1e-6 + k * 50e-9 + 49.5e-9
  let e1 = 10
  let e2 = 10
  let e3 = 10
  meas tran e1 find cm1 at=$&tk
  meas tran e2 find cm2 at=$&tk
  meas tran e3 find cm3 at=$&tk
  if abs(e1) gt 0.02
    let last = k
  end
  if abs(e2) gt 0.02
    let last = k
  end
  if abs(e3) gt 0.02
    let last = k
  end
  if abs(e1) lt 1
    let read = read + 1
  end
  if abs(e2) lt 1
    let read = read + 1
  end
  if abs(e3) lt 1
    let read = read + 1
  end
  echo "half $&k cm_error_v $&e1 $&e2 $&e3"
  let k = k + 1
end
let settle_cycles = floor((last + 1) / 2 + 0.5)
if last gt nhalves - 3
  let settle_cycles = 1000
end
echo "readings = $&read"
echo "settle_cycles = $&settle_cycles"
.endc
.end
