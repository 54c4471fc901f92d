lulpipe startup: cycles to a settled output common mode after power-up
* ==========================================================================
* startup.sp: start-up of the bias generator and stage pair 1
* ==========================================================================
* Supply and references ramp from zero over 1 us, and the clocks start after
* the ramp. The output common mode of OTA 1 is read at the end of every half
* period; settle_cycles counts the clock cycles after the ramp until every
* reading stays within 20 mV of VCM.

.param vcm_level = 1.0
.param tramp     = 1u
.param ncycles   = 26

.include ../cells/stage_pair.spice
.include front_end.inc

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

xadc vdd 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2
+ out1p out1n d0 d1 d2 d3 front_end

.option klu
.tran 1n {tramp + ncycles * 100n}

.control
set num_threads=1
save vcm out1p out1n
run
let cm1 = (v(out1p) + v(out1n)) / 2 - v(vcm)
let last = -1
let k = 0
let read = 0
while k lt 52
  let tk = 1e-6 + k * 50e-9 + 49.5e-9
  let e1 = 1
  meas tran e1 find cm1 at=$&tk
  if abs(e1) gt 0.02
    let last = k
  end
  if abs(e1) lt 1
    let read = read + 1
  end
  let k = k + 1
end
let settle_cycles = floor((last + 1) / 2 + 0.5)
if last gt 47
  let settle_cycles = 1000
end
echo "halves_read = $&read"
echo "settle_cycles = $&settle_cycles"
.endc
.end
