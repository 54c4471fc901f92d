comparator thresholds by bisection, five comparators with stage logic loads
* ==========================================================================
* comparator.sp: threshold errors and decision time of the comparators
* ==========================================================================

* The logic slices load the comparators as schematics in every
* configuration that has no drawing of them.
.include ../cells/decision_latch.spice
.include ../cells/relatch.spice
.include ../cells/ref_driver.spice
.include ../cells/stage_logic.spice
.include ../cells/flash_logic.spice

* ------------------------------------------------------- supply and references
vsupply   vdd        0          {vdd}
vrefp     refp_src   0          1.25
rrefp     refp_src   vrefp      20
vrefn     refn_src   0          0.75
rrefn     refn_src   vrefn      20
vcmsrc    cm_src     0          1.0
rcm       cm_src     vcm        20

* ------------------------------------------------------- clocks
* The comparators latch at 1 ns as phi2e falls, and the odd-stage slices
* then see phi1e and phi1l rise after the gap, as in the converter.
vlatch    latch_src  0          pulse(0 {vdd} 1n 0.2n 0.2n 40n 80n)
rlatch    latch_src  latch      50
vphi2e    phi2e_src  0          pulse({vdd} 0 1n 0.2n 0.2n 40n 80n)
rphi2e    phi2e_src  phi2e      50
vphi1e    phi1e_src  0          pulse(0 {vdd} 3n 0.2n 0.2n 40n 80n)
rphi1e    phi1e_src  phi1e      50
vphi1l    phi1l_src  0          pulse(0 {vdd} 3.3n 0.2n 0.2n 40n 80n)
rphi1l    phi1l_src  phi1l      50

* ------------------------------------------------------- inputs
* The control block moves the second level of each pulse.
vinp1     inp1_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinp1     inp1_src   inp1       50
vinn1     inn1_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinn1     inn1_src   inn1       50
vinp2     inp2_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinp2     inp2_src   inp2       50
vinn2     inn2_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinn2     inn2_src   inn2       50
vinp3     inp3_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinp3     inp3_src   inp3       50
vinn3     inn3_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinn3     inn3_src   inn3       50
vinp4     inp4_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinp4     inp4_src   inp4       50
vinn4     inn4_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinn4     inn4_src   inn4       50
vinp5     inp5_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinp5     inp5_src   inp5       50
vinn5     inn5_src   0          pulse(1.0 1.0 0.1n 0.2n 0.2n 40n 80n)
rinn5     inn5_src   inn5       50

* ------------------------------------------------------- comparators
* stage thresholds +Vref/4 and -Vref/4, flash thresholds +Vref/2, 0, -Vref/2
xcmp1     inp1 inn1 vrefp vrefn latch outp1 outn1 vdd 0 comparator
xcmp2     inp2 inn2 vrefn vrefp latch outp2 outn2 vdd 0 comparator
xcmp3     inp3 inn3 vrefp vrefn latch outp3 outn3 vdd 0 comparator_flash
xcmp4     inp4 inn4 vcm   vcm   latch outp4 outn4 vdd 0 comparator_flash
xcmp5     inp5 inn5 vrefn vrefp latch outp5 outn5 vdd 0 comparator_flash

* ------------------------------------------------------- stage logic loads
xlogic1   outp1 outn1 phi1l t1 dec1 phi1e phi2e rp1 rpb1 rn1 rnb1 vdd 0 stage_logic
xlogic2   outp2 outn2 phi1l t2 dec2 phi1e phi2e rp2 rpb2 rn2 rnb2 vdd 0 stage_logic
xlogic3   outp3 outn3 t3 dec3 phi1e phi2e vdd 0 flash_logic
xlogic4   outp4 outn4 t4 dec4 phi1e phi2e vdd 0 flash_logic
xlogic5   outp5 outn5 t5 dec5 phi1e phi2e vdd 0 flash_logic

* reference switch gates of stage 1 and the digital inputs
crp1      rp1        0          20f
crpb1     rpb1       0          20f
crn1      rn1        0          20f
crnb1     rnb1       0          20f
crp2      rp2        0          20f
crpb2     rpb2       0          20f
crn2      rn2        0          20f
crnb2     rnb2       0          20f
cdec1     dec1       0          5f
cdec2     dec2       0          5f
cdec3     dec3       0          5f
cdec4     dec4       0          5f
cdec5     dec5       0          5f

* Start every decision and re-latch from a known state.
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0
.ic v(xlogic1.xrelat.master)=0 v(xlogic2.xrelat.master)=0 v(xlogic3.xrelat.master)=0
.ic v(xlogic4.xrelat.master)=0 v(xlogic5.xrelat.master)=0

.control
set num_threads=1
save v(latch) v(vdd) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(t1) v(t2) v(t3) v(t4) v(t5)

* ------------------------------------------------------- bisection
let common = 1.0
let nominal = vector(5)
let nominal[0] = 0.125
let nominal[1] = -0.125
let nominal[2] = 0.25
let nominal[3] = 0
let nominal[4] = -0.25
let span = 0.1
let low = nominal - span
let high = nominal + span
let iterations = 10
let failed = 0

let step = 0
while step lt iterations
  let middle = (low + high) / 2
  let level = common + middle / 2
  let p1 = level[0]
  let p2 = level[1]
  let p3 = level[2]
  let p4 = level[3]
  let p5 = level[4]
  let level = common - middle / 2
  let n1 = level[0]
  let n2 = level[1]
  let n3 = level[2]
  let n4 = level[3]
  let n5 = level[4]
  alter @vinp1[pulse] = [ 1.0 $&p1 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn1[pulse] = [ 1.0 $&n1 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinp2[pulse] = [ 1.0 $&p2 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn2[pulse] = [ 1.0 $&n2 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinp3[pulse] = [ 1.0 $&p3 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn3[pulse] = [ 1.0 $&n3 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinp4[pulse] = [ 1.0 $&p4 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn4[pulse] = [ 1.0 $&n4 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinp5[pulse] = [ 1.0 $&p5 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn5[pulse] = [ 1.0 $&n5 0.1n 0.2n 0.2n 40n 80n ]
  tran 0.1n 6n

  * a comparator fired when outn ends below outp
  let last = length(time) - 1
  let fire1 = v(outp1)[last] gt v(outn1)[last]
  let fire2 = v(outp2)[last] gt v(outn2)[last]
  let fire3 = v(outp3)[last] gt v(outn3)[last]
  let fire4 = v(outp4)[last] gt v(outn4)[last]
  let fire5 = v(outp5)[last] gt v(outn5)[last]
  set fire1 = "$&fire1"
  set fire2 = "$&fire2"
  set fire3 = "$&fire3"
  set fire4 = "$&fire4"
  set fire5 = "$&fire5"
  setplot const
  destroy all

  let fire = vector(5)
  let fire[0] = $fire1
  let fire[1] = $fire2
  let fire[2] = $fire3
  let fire[3] = $fire4
  let fire[4] = $fire5
  let high = fire * middle + (1 - fire) * high
  let low = fire * low + (1 - fire) * middle
  let step = step + 1
end

let threshold = (low + high) / 2
let error = (threshold - nominal) * 1000
let resolution = (high - low) * 1000
let edge = span * 1000 - vecmax(resolution)
if vecmax(abs(error)) gt edge
  echo "ERROR: a threshold lies outside the bisection bracket"
  let failed = 1
end
if vecmax(resolution) gt 0.5
  echo "ERROR: the bisection stopped short of 0.5 mV"
  let failed = 1
end

* ------------------------------------------------------- decision time
* Each comparator sits 1 mV past its own threshold, once on each side.
let overdrive = 0.001
let decision = 0
let side = 0
while side lt 2
  let sign = 1 - 2 * side
  let level = common + (threshold + sign * overdrive) / 2
  let p1 = level[0]
  let p2 = level[1]
  let p3 = level[2]
  let p4 = level[3]
  let p5 = level[4]
  let level = common - (threshold + sign * overdrive) / 2
  let n1 = level[0]
  let n2 = level[1]
  let n3 = level[2]
  let n4 = level[3]
  let n5 = level[4]
  alter @vinp1[pulse] = [ 1.0 $&p1 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn1[pulse] = [ 1.0 $&n1 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinp2[pulse] = [ 1.0 $&p2 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn2[pulse] = [ 1.0 $&n2 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinp3[pulse] = [ 1.0 $&p3 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn3[pulse] = [ 1.0 $&n3 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinp4[pulse] = [ 1.0 $&p4 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn4[pulse] = [ 1.0 $&n4 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinp5[pulse] = [ 1.0 $&p5 0.1n 0.2n 0.2n 40n 80n ]
  alter @vinn5[pulse] = [ 1.0 $&n5 0.1n 0.2n 0.2n 40n 80n ]
  tran 0.1n 12n

  let half = v(vdd)[0] / 2
  let last = length(time) - 1
  let wave = v(latch)
  let above = wave gt half
  let index = length(above) - mean(above) * length(above)
  let late = wave[index]
  let early = wave[index - 1]
  let start = time[index - 1] + (half - early) * (time[index] - time[index - 1]) / (late - early)

  * outp - outn rises through vdd/2 when the comparator fires
  let slowest = 0
  let unresolved = 0
  foreach k 1 2 3 4 5
    if side eq 0
      let wave = v(outp$k) - v(outn$k)
    else
      let wave = v(outn$k) - v(outp$k)
    end
    let above = wave gt half
    let index = length(above) - mean(above) * length(above)
    if wave[last] lt half
      let unresolved = 1
    else
      let late = wave[index]
      let early = wave[index - 1]
      let crossing = time[index - 1] + (half - early) * (time[index] - time[index - 1]) / (late - early)
      if crossing - start gt slowest
        let slowest = crossing - start
      end
    end
  end

  let state = v(t1)[last] + v(t2)[last] + v(t3)[last] + v(t4)[last] + v(t5)[last]
  if side eq 0
    let wrong = state lt 5 * 0.9 * v(vdd)[0]
  else
    let wrong = state gt 5 * 0.1 * v(vdd)[0]
  end
  set slowest = "$&slowest"
  set unresolved = "$&unresolved"
  set wrong = "$&wrong"
  setplot const
  destroy all

  if $unresolved
    echo "ERROR: a comparator did not resolve 1 mV of overdrive"
    let failed = 1
  end
  if $wrong
    echo "ERROR: a stage logic slice holds the wrong decision"
    let failed = 1
  end
  if $slowest * 1e9 gt decision
    let decision = $slowest * 1e9
  end
  let side = side + 1
end

* ------------------------------------------------------- figures
if failed eq 0
  let figure = error[0]
  echo "error_plus_quarter_mv = $&figure"
  let figure = error[1]
  echo "error_minus_quarter_mv = $&figure"
  let figure = error[2]
  echo "error_plus_half_mv = $&figure"
  let figure = error[3]
  echo "error_zero_mv = $&figure"
  let figure = error[4]
  echo "error_minus_half_mv = $&figure"
  echo "decision_ns = $&decision"
else
  echo "ERROR: no figures printed"
end
.endc
.end
