lulpipe offset_trim: stage 1 offset trim step and range under CALSEL
* ==========================================================================
* offset_trim.sp: stage 1 offset trim step and range
* ==========================================================================
* CALSEL is high from the start while the input sits at +0.3 V, so every
* held sample that does not read zero plus the offset shows the input
* leaking through. After eight cycles at code 0, OFFSET steps through the
* eight codes below, one a period. Each code changes 10 ns after the rise of
* PHI2, early in stage 1's sampling phase, so the hold that follows is
* clean. Sample s is held from (s + 1) * 100 ns + 2.2 ns and read 0.3 ns
* before the end of that hold. Its input-referred offset is the held output
* over the nominal gain of 2.
*
* All 64 codes in one transient take about 7 CPU minutes at tt, and there
* every step lay within 0.5% of the others. The codes stepped are both ends,
* both sides of 0 and of the carries into the two top bits of
* u = OFFSET + 32:
*   -32 -31 -1 0 1 15 16 31

.param nwarm  = 8
.param ncodes = 8
.param tstart = {nwarm * 100n + 62n}
.param tstop  = {(nwarm + ncodes) * 100n + 50n}
* nwarm and the codes are repeated in the control block, which cannot read
* .param.

.include ../cells/stage_pair.spice

.include lulpipe_bench.inc

* ================================================================ inputs
vinp inp_src 0 {vcm_level + 0.15}
vinn inn_src 0 {vcm_level - 0.15}
rinp inp_src vinp 50
rinn inn_src vinn 50

vcalsel calsel_src 0 {vdd}
rcalsel calsel_src calsel 50

* --------------------------------------------------------- trim code
* two's complement, every bit low (code 0) during the warm-up
voff0 off0_src 0 pwl(0 0 {tstart + 100n} 0 {tstart + 100.2n} {vdd}
+ {tstart + 300n} {vdd} {tstart + 300.2n} 0
+ {tstart + 400n} 0 {tstart + 400.2n} {vdd}
+ {tstart + 600n} {vdd} {tstart + 600.2n} 0
+ {tstart + 700n} 0 {tstart + 700.2n} {vdd})
voff1 off1_src 0 pwl(0 0 {tstart + 200n} 0 {tstart + 200.2n} {vdd}
+ {tstart + 300n} {vdd} {tstart + 300.2n} 0
+ {tstart + 500n} 0 {tstart + 500.2n} {vdd}
+ {tstart + 600n} {vdd} {tstart + 600.2n} 0
+ {tstart + 700n} 0 {tstart + 700.2n} {vdd})
voff2 off2_src 0 pwl(0 0 {tstart + 200n} 0 {tstart + 200.2n} {vdd}
+ {tstart + 300n} {vdd} {tstart + 300.2n} 0
+ {tstart + 500n} 0 {tstart + 500.2n} {vdd}
+ {tstart + 600n} {vdd} {tstart + 600.2n} 0
+ {tstart + 700n} 0 {tstart + 700.2n} {vdd})
voff3 off3_src 0 pwl(0 0 {tstart + 200n} 0 {tstart + 200.2n} {vdd}
+ {tstart + 300n} {vdd} {tstart + 300.2n} 0
+ {tstart + 500n} 0 {tstart + 500.2n} {vdd}
+ {tstart + 600n} {vdd} {tstart + 600.2n} 0
+ {tstart + 700n} 0 {tstart + 700.2n} {vdd})
voff4 off4_src 0 pwl(0 0 {tstart + 200n} 0 {tstart + 200.2n} {vdd}
+ {tstart + 300n} {vdd} {tstart + 300.2n} 0
+ {tstart + 600n} 0 {tstart + 600.2n} {vdd})
voff5 off5_src 0 pwl(0 0 {tstart} 0 {tstart + 0.2n} {vdd}
+ {tstart + 300n} {vdd} {tstart + 300.2n} 0)
roff0 off0_src off0 50
roff1 off1_src off1 50
roff2 off2_src off2 50
roff3 off3_src off3 50
roff4 off4_src off4 50
roff5 off5_src off5 50

* ====================================================== stage 1 and load
* As front_end.inc, with CALSEL and OFFSET brought out.

* clocks and bias
xclk phi1 phi2 phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b
+ steer steer_b latch_odd latch_even vdd 0 clock_gen
xbias ibias vbp vbpc vbn vbnc vbnt vcmi_p vcmi_n vbias_cmfb vdd 0 bias_gen

* stage 1 input and offset trim
xcal vinp vinn vcm gin1p gin1n gcal b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 cmp1p cmp1n
+ calsel phi2l_b phin phin_b phcal phcal_b vdd 0 cal_input
xbinp vinp gin1p phin phin_b vdd 0 bootstrap
xbinn vinn gin1n phin phin_b vdd 0 bootstrap
xbcal vcm  gcal  phcal phcal_b vdd 0 bootstrap
xtrim trim1p trim1n off0 off1 off2 off3 off4 off5 vrefn phi1l phi2l vdd 0 offset_trim

* stages 1 and 2
xcore1 sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 trim1p trim1n sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ out1p out1n cmfb1 cmfb1 steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
+ vbp vbpc vbn vbnc vbnt vdd 0 core12
xpair1 vinp vinn gin1p gin1n cmp1p cmp1n out1p out1n gin3p gin3n
+ sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
+ vcmi_p vcmi_n vrefp vrefn
+ phi1e phi1e_b phi2e phi2e_b phi1l phi1l_b phi2l phi2l_b latch_odd latch_even
+ d0 d1 d2 d3 vdd 0 stage_pair scale_odd=2
* the correction logic's input bridges
cdec0 d0 0 5f
cdec1 d1 0 5f
cdec2 d2 0 5f
cdec3 d3 0 5f

* stage 3 sampling network
xsw3 out1p out1n vcm vcm sp3 sn3 b1p3 b2p3 bfp3 b1n3 b2n3 bfn3
+ vcmi_p vrefp vrefn gin3p gin3n 0 0 phi2e
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 mdac_switches
xcap3 sp3 sn3 b1p3 b2p3 bfp3 b1n3 b2n3 bfn3 mdac_caps
cwb1p3 b1p3 0 4.3f
cwb2p3 b2p3 0 4.3f
cwbfp3 bfp3 0 24f
cwb1n3 b1n3 0 4.3f
cwb2n3 b2n3 0 4.3f
cwbfn3 bfn3 0 24f
cwsp3  sp3  0 27f
cwsn3  sn3  0 27f
xcmp5 out1p out1n vrefn vrefp latch_odd c5p c5n vdd 0 comparator
xcmp6 out1p out1n vrefp vrefn latch_odd c6p c6n vdd 0 comparator

* A step is 1.7 mV at the output, and at the default tolerance a held
* sample moves by up to 0.4 mV at ss_cold, so reltol is tightened as in
* the tracking bench.
.option klu reltol=1e-4
.tran 1n {tstop}

.control
set num_threads=1
save out1p out1n xpair1.t1 xpair1.t2
run
let out_diff = v(out1p) - v(out1n)

* =============================================== held offset of each code
* u = OFFSET + 32, because compose reads "-32 -31" as a difference
compose u values 0 1 31 32 33 47 48 63
let codes = u - 32
let nwarm = 8
let ncodes = length(codes)
let read = 0
let moved = 0
let step_max = 0
let step_min = 1e30
let at_low = 0
let at_zero = 0
let at_high = 0
let previous = 0
let k = 0
while k lt ncodes
  let code = codes[k]
  let te = (nwarm + k + 1) * 100e-9 + 49.5e-9
  let held = 1e30
  let d1 = 1e30
  let d2 = 1e30
  meas tran held find out_diff at=$&te
  meas tran d1 find v(xpair1.t1) at=$&te
  meas tran d2 find v(xpair1.t2) at=$&te
  if held lt 1e29 and d1 lt 1e29 and d2 lt 1e29
    let read = read + 1
  end
  let dec = (d1 gt 0.8) + (d2 gt 0.8) - 1
  if dec ne 0
    let moved = moved + 1
  end
  let offset_mv = held / 2 * 1e3
  echo "code $&code offset_mv $&offset_mv d $&dec"

  * steps between adjacent codes only
  if k gt 0
    if code - codes[k - 1] eq 1
      let step = abs(offset_mv - previous)
      if step gt step_max
        let step_max = step
      end
      if step lt step_min
        let step_min = step
      end
    end
  end
  if code eq -32
    let at_low = offset_mv
  end
  if code eq 0
    let at_zero = offset_mv
  end
  if code eq 31
    let at_high = offset_mv
  end
  let previous = offset_mv
  let k = k + 1
end

echo "codes_read = $&read"
if read lt ncodes
  echo "ERROR: $&read of $&ncodes codes were read"
  quit 1
end
* A decision other than 0 means the input reached the comparators.
if moved gt 0
  echo "ERROR: $&moved samples decided other than 0 with CALSEL high"
  quit 1
end

let cal_offset_mv = at_zero
let trim_step_mv = step_max
let trim_step_min_mv = step_min
let trim_range_pos_mv = at_high - at_zero
let trim_range_neg_mv = at_zero - at_low
echo "cal_offset_mv = $&cal_offset_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
.endc
.end
