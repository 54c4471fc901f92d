=========================================================
lulpipe: 8-bit 10 MS/s pipelined ADC for SKY130, datasheet
=========================================================

1. Description
==============

lulpipe is an 8-bit, 10 MS/s fully differential pipelined analog-to-digital
converter in SKY130 thin-oxide devices (nfet_01v8, pfet_01v8) and
cap_mim_m3_1 capacitors, for the sensor-interface tiles of automotive and
industrial controllers. Six 1.5-bit stages and a 2-bit flash resolve the
code. Adjacent stages share one OTA, whose current the clock steers
between a PMOS input pair (folded cascode, odd stage) and an NMOS input
pair (telescopic cascode, even stage), so three OTAs serve six stages and
none is ever idle. There is no front sample-and-hold: stage 1 and its two
comparators sample the input on the same clock edge through bootstrapped
switches. A switched-capacitor common-mode feedback sets each OTA's output
common mode. Digital error correction aligns the stage decisions and adds
them with overlap in a small synthesised block.

The converter runs from 1.71 V to 1.89 V over -40 C to 125 C with a 1 V
peak-to-peak differential full scale and dissipates 1.387 mW at
typical conditions (converter.power_mw, CI run of commit a33781d). A
start-up calibration trims stage 1's offset in the analog domain to within
a quarter of an LSB (section 11).

2. Interface
============

2.1 Analog cell
---------------

The analog cell lulpipe has the ports in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 V to 1.89 V
   * - VINP, VINN
     - input
     - differential input around VCM, 1 V peak-to-peak differential
   * - VREFP, VREFN, VCM
     - input
     - 1.25 V, 0.75 V and 1.00 V, each decoupled by at least 10 pF inside the IP
   * - IBIAS
     - input
     - 10 uA reference current into the pin
   * - PHI1, PHI2
     - input
     - 10 MHz non-overlapping clocks, at least 2 ns apart
   * - DEC[14:0]
     - output
     - t1 and t2 of stages 1 to 6 (DEC[2k-2], DEC[2k-1] for stage k), then
       the flash thermometer DEC[14:12]
   * - CALSEL
     - input
     - while high, stage 1 and its two comparators sample VCM on both
       sides, and the input switches stay open
   * - OFFSET[5:0]
     - input
     - stage 1 offset trim code, two's complement, -32 to 31; 0 is the
       untrimmed converter and positive codes raise the output code

The input is sampled at the fall of PHI2. Every DEC bit is stable around
each rise of PHI1, where the correction logic samples it. Counting the
rises of PHI1 from 0 at the one that ends the sampling gap, stages 1 and 2
are captured at rise 1, stages 3 and 4 at rise 2, stages 5 and 6 at rise 3
and the flash at rise 4.

2.2 Correction logic
--------------------

The digital side of the IP (rtl/lulpipe_logic.sv) holds the correction
logic (rtl/correction.sv) and the offset calibration (rtl/calibration.sv)
and has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - PHI1 of the analog cell
   * - rst_n
     - input
     - asynchronous reset, active low, clears every alignment register,
       OFFSET and CALSEL
   * - cal
     - input
     - a rise starts an offset calibration (section 11); two flip-flops
       synchronise it to clk
   * - dec[14:0]
     - input
     - DEC[14:0] of the analog cell
   * - code[7:0]
     - output
     - registered output code
   * - valid
     - output
     - high from the fourth rising clk after reset is released, and low
       from the start of a calibration until its first valid code
   * - calsel
     - output
     - CALSEL of the analog cell
   * - offset[5:0]
     - output
     - OFFSET[5:0] of the analog cell, held between calibrations

The code of the sample taken at the fall of PHI2 is registered at rise 4,
the fifth rise of PHI1 after the sampling instant, so the latency is four
clock periods and the gap.
The logic computes

    code = clip(126 + F + sum over k = 1..6 of (t1_k + t2_k - 1) * 2^(7-k), 0, 255)

where F is the number of flash bits set. The centre of code n lies at
(n - 127.5) LSB of differential input, with LSB = 1 V / 256.

3. Operating conditions
=======================

Every figure in this datasheet was taken at one of the three corners of the
table below, which are the corners of sign-off. Four more crossings of
process, supply, temperature and passives are recorded in doc/sweeps.rst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 125 C
     - low

The benches drive the clocks, the input and the references through real
source impedances (50 ohm with 0.2 ns edges for signals and clocks, 20 ohm
for the references) and feed 10 uA into IBIAS.

4. Performance
==============

The table below gives every specification row and the main figures at the
three corners. Each figure names its source. "Extracted" marks a bench that
holds drawn blocks (core12, core34, the bootstrap, the MDAC switch slice
and the comparators) as their capacitance-only extractions, with the bias
generator, the clock generator and the stage logic as schematics with
junction areas and estimated wire loads. "Model" marks the real-number
model parameterised from the block runs at the same corner. All figures
come from the CI run of commit a33781d on 2026-12-23 (.ci/run in a fresh
clone held to two cores, signoff run of both configurations), at OFFSET 0
with CALSEL low.

.. list-table::
   :header-rows: 1

   * - Parameter (figure)
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Resolution
     -
     - design
     - 8 bits
     - 8 bits
     - 8 bits
   * - Conversion rate
     -
     - design
     - 10 MS/s
     - 10 MS/s
     - 10 MS/s
   * - Ramp at 64 code centres, worst code error (converter.ramp_error_codes)
     - 0 at tt, 1 elsewhere
     - extracted
     - 0
     - 0
     - 0
   * - Twelve scrambled code centres (converter.order_error_codes)
     - 0 at tt, 1 elsewhere
     - extracted
     - 0
     - 0
     - 0
   * - Over-range of +-0.6 V clipped to 255 and 0 (converter.overrange_error_codes)
     - 0
     - extracted
     - 0
     - 0
     - 0
   * - Code after each over-range (converter.recovery_error_codes)
     - 0 at tt, 1 elsewhere
     - extracted
     - 0
     - 0
     - 0
   * - Power from every bench source (converter.power_mw)
     - 3.5 mW at tt
     - extracted
     - 1.387 mW
     - 1.275 mW
     - 1.563 mW
   * - Model against transistors on the ramp (converter.model_error_codes)
     - 1 code
     - model, extracted
     - 0
     - 0
     - 0
   * - Start-up after a 1 us supply ramp (startup.settle_cycles)
     - 20 cycles
     - extracted
     - 6
     - 7
     - 7
   * - Stage 1 residue error at the end of hold (residue.stage1_error_pct)
     - 0.25% FS
     - extracted
     - 0.081%
     - 0.055%
     - 0.123%
   * - Stage 1 settling to 0.25 mV (residue.stage1_settle_ns)
     - 40 ns
     - extracted
     - 34.0 ns
     - 35.4 ns
     - 39.2 ns
   * - Output common-mode drift, folded hold (residue.cm_drift_folded_mv)
     - 20 mV
     - extracted
     - 5.9 mV
     - 16.4 mV
     - 10.3 mV
   * - Output common-mode drift, telescopic hold (residue.cm_drift_telescopic_mv)
     - 20 mV
     - extracted
     - 2.8 mV
     - 7.7 mV
     - 5.0 mV
   * - Stage 1 held error on a 1.84 MHz sine, rms (model.tracking_error_rms_mv)
     - 1.57 mV
     - extracted
     - 0.36 mV
     - 0.26 mV
     - 0.64 mV
   * - OTA 1 DC gain, folded (ota_ac.gain_folded_db)
     - 64 dB
     - extracted
     - 70.5 dB
     - 71.5 dB
     - 67.6 dB
   * - OTA 1 DC gain, telescopic (ota_ac.gain_telescopic_db)
     - 64 dB
     - extracted
     - 72.0 dB
     - 74.0 dB
     - 67.5 dB
   * - OTA 1 phase margin, folded (ota_ac.pm_folded_deg)
     - 60 deg
     - extracted
     - 84.0 deg
     - 87.7 deg
     - 83.7 deg
   * - OTA 1 phase margin, telescopic (ota_ac.pm_telescopic_deg)
     - 60 deg
     - extracted
     - 87.7 deg
     - 92.0 deg
     - 87.2 deg
   * - OTA 1 common-mode loop margin, folded (ota_ac.cm_pm_folded_deg)
     - 45 deg
     - extracted
     - 75.2 deg
     - 75.4 deg
     - 76.0 deg
   * - OTA 1 common-mode loop margin, telescopic (ota_ac.cm_pm_telescopic_deg)
     - 45 deg
     - extracted
     - 78.5 deg
     - 78.7 deg
     - 78.9 deg
   * - OTA 2 DC gain, folded and telescopic (ota_ac.gain_*_core34_db)
     - 64 dB
     - extracted
     - 69.6 / 71.8 dB
     - 70.7 / 73.7 dB
     - 66.4 / 67.4 dB
   * - OTA 2 phase margin, folded and telescopic (ota_ac.pm_*_core34_deg)
     - 60 deg
     - extracted
     - 85.8 / 88.4 deg
     - 89.7 / 92.9 deg
     - 85.6 / 88.0 deg
   * - SNDR, 1.838 MHz at -0.5 dBFS (model.sndr_db)
     - 46 dB, 48 dB stretch
     - model
     - 49.35 dB
     - 49.38 dB
     - 49.16 dB
   * - SFDR (model.sfdr_db)
     - 58 dB stretch
     - model
     - 68.1 dB
     - 67.4 dB
     - 65.4 dB
   * - ENOB (model.enob_bits)
     -
     - model
     - 7.91
     - 7.91
     - 7.87
   * - DNL, sine histogram (model.dnl_lsb)
     -
     - model
     - 0.08 LSB
     - 0.12 LSB
     - 0.14 LSB
   * - INL, sine histogram (model.inl_lsb)
     -
     - model
     - 0.14 LSB
     - 0.11 LSB
     - 0.24 LSB
   * - Input-referred noise, estimate (model.noise_estimate_uv)
     -
     - .noise estimate, extracted
     - 220 uV
     - 188 uV
     - 267 uV

The stage 1 residue error and both drift rows cover every in-range sample
of the residue bench: a nine-level staircase, full-scale residues of
alternate sign, and in-range samples after over-range samples of +-0.6 V.
The drift is read from 6 ns after the start of each hold to its end. The
settling row covers the staircase. After a full-scale step of opposite
sign stage 1 settles to 0.25 mV in 39.9 ns at tt, 41.4 ns at ss_cold and
43.7 ns at ff_hot (residue.stage1_settle_all_ns), beyond the 40 ns line
of the settling budget but within the 47.6 ns hold; the residue row holds
the error left at the end of those holds.

The comparator rows are untrimmed thresholds of the extracted cells, mean
plus and minus three sigma over 30 fixed-seed mismatch samples, against
60 mV either way.

.. list-table::
   :header-rows: 1

   * - Threshold
     - tt
     - ss_cold
     - ff_hot
   * - +Vref/4
     - -16.3 to 15.9 mV
     - -23.7 to 10.7 mV
     - -21.4 to 25.9 mV
   * - -Vref/4
     - -17.6 to 24.9 mV
     - -10.6 to 28.1 mV
     - -24.6 to 28.2 mV
   * - +Vref/2
     - -26.6 to 36.3 mV
     - -40.4 to 29.6 mV
     - -33.2 to 53.4 mV
   * - 0
     - -22.6 to 24.4 mV
     - -20.4 to 21.7 mV
     - -27.7 to 29.8 mV
   * - -Vref/2
     - -34.1 to 27.0 mV
     - -22.2 to 33.5 mV
     - -47.9 to 28.0 mV

5. Dynamic performance and linearity
====================================

The spectrum below is the model's output for a 1.838 MHz sine at -0.5 dBFS,
753 cycles in 4096 points, at ff_hot, the corner of lowest SNDR.
The model takes each stage's gain, DAC level and offset, the comparator
thresholds, the tracking delay and odd-order tracking error of stage 1, and
a seeded noise estimate (section 9) from the transistor runs of that
corner. It does not hold the held error left after its fit
(0.03 mV rms at stage 1's output at ff_hot) nor any mismatch.

.. figure:: spectrum.png

   Output spectrum of the model at ff_hot (model bench, ff_hot, CI run of commit a33781d,
   model.sndr_db and model.sfdr_db).

DNL and INL below come from a code histogram of a 2053-cycle sine of
0.51 V amplitude over 32768 samples, which overdrives both end codes.
Their noise is mostly the histogram's own count statistics.

.. figure:: linearity.png

   DNL and INL of the model at ff_hot (model bench, ff_hot, CI run of commit a33781d,
   model.dnl_lsb and model.inl_lsb).

The model and the transistors convert the same 64-sample ramp in the
converter bench at every corner. Their largest code difference is printed
as converter.model_error_codes (section 4).

6. Shared OTA
=============

Each OTA is a folded cascode while its odd stage holds (PHI1) and a
telescopic cascode while its even stage holds (PHI2). The differential loop
is broken at the feedback switch of the stage in hold and measured by
double injection, with the hold network and the next stage's sampling
network as load. The differential and common-mode loops are injected in
runs of their own.

.. figure:: loop_gain.png

   Differential loop gain of OTA 1 on the extracted core12 in both
   configurations at tt (ota_ac bench, tt, CI run of commit a33781d).

The loop gain is flat at the OTA's gain times the feedback factor (63 dB
folded at tt) up to its dominant pole near 20 kHz and crosses unity near
37 MHz. As an independent check of the margins, each hold of the same
deck's transient takes a 20 mV differential step at the loop break. A
two-pole loop with 60 degrees of margin overshoots by 8.7%, and one whose
overshoot stays under 0.01% has at least 75 degrees. The table below gives
the AC margin and the step's overshoot of each loop at every corner
(ota_ac bench, CI run of commit a33781d).

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - OTA 1, folded (pm_folded_deg, step_overshoot_folded_pct)
     - 84.0 deg, 0%
     - 87.7 deg, 0%
     - 83.7 deg, 0%
   * - OTA 1, telescopic
     - 87.7 deg, 0%
     - 92.0 deg, 0%
     - 87.2 deg, 0%
   * - OTA 2, folded
     - 85.8 deg, 0%
     - 89.7 deg, 0%
     - 85.6 deg, 0%
   * - OTA 2, telescopic
     - 88.4 deg, 0%
     - 92.9 deg, 0%
     - 88.0 deg, 0%

The closed-loop gain of stage 1 that the model fits in transient is
1.9991 at tt, 1.9983 at ss_cold and 1.9947 at ff_hot
(model.stage1_gain).

7. Stage 1 residue
==================

The figure below shows the held residue of stage 1 at the end of each hold
against its sampled input, from the 16-sample sine of the model's
characterisation on the extracted core12, with the ideal 1.5-bit transfer
2 Vin - D Vref. The lower panel shows the whole held error, gain and offset
included.

.. figure:: residue_transfer.png

   Stage 1 residue transfer at ff_hot (model bench, ff_hot, CI run of commit 258e902).

8. Drawn blocks
===============

Every block of the signal path is drawn by a short Magic Tcl script of its
own in layout/, which places the kit's generated devices and draws its own
wires. core12 and core34 hold an OTA, its CMFB and the capacitor arrays of
two stages in common centroid inside a ring of dummy units, with ABBA
input pairs and interleaved sink and load units. The MDAC switch slice has
its two sides mirrored and the same switch on every Cs and Cf plate, the
bootstrap keeps its boost capacitor's bottom plate on the driven node, and
the comparators interleave their input and reference fingers on one axis
inside one guard ring, with the latch mirrored about the same axis.

.. figure:: drawn_blocks.png

   From the left: core12, core34, mdac_switches, bootstrap, comparator and
   comparator_flash at one scale (make layout, layout/plot_layout.py).

Each cell has no DRC error in the kit's KLayout deck nor in Magic's full
rules, matches its schematic in LVS and carries one row on itself alone.
The table below gives them (signoff run of signoff/lulpipe_core.toml,
CI run of commit a33781d, extracted, no mismatch).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Row on the block alone
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - core12
     - 28 606 um2
     - 1708 fF
     - Stage 1 Cs/Cf - 1 (cap_ratio)
     - 0.1% max
     - 0.012%
     - 0.011%
     - 0.014%
   * - core34
     - 24 089 um2
     - 1334 fF
     - Stage 3 Cs/Cf - 1 (cap_ratio34)
     - 0.1% max
     - 0.027%
     - 0.024%
     - 0.032%
   * - mdac_switches
     - 2 962 um2
     - 212 fF
     - Stage 1 charge injection, input referred (charge_injection)
     - 0.4 mV max
     - 0.082 mV
     - 0.066 mV
     - 0.101 mV
   * - bootstrap
     - 740 um2
     - 61 fF
     - Boosted Vgs at 1.25 V, and the switch's on-resistance (bootstrap)
     - 1.37 V min, 2100 ohm max
     - 1.47 V, 761 ohm
     - 1.42 V, 869 ohm
     - 1.51 V, 737 ohm
   * - comparator
     - 431 um2
     - 54 fF
     - Threshold error at +Vref/4 and -Vref/4 (comparator)
     - 12 mV
     - 1.1, 1.1 mV
     - -7.3, 8.7 mV
     - 2.4, 0.3 mV
   * - comparator_flash
     - 498 um2
     - 58 fF
     - Threshold error at +Vref/2, 0 and -Vref/2 (comparator)
     - 12 mV
     - 4.4, 1.5, -0.9 mV
     - -6.7, 0.9, 9.1 mV
     - 8.5, 1.9, -4.4 mV

Each stage 1 summing node extracts to 64.4 fF of wiring, of which about
22 fF couple it to its own Cs and Cf plates and are part of them. Besides
Cs and Cf the node carries 56.2 to 58.6 fF with the idle input pair's gate
and the offset trim's plate (cap_ratio.stage1_sum_extra_ff). At the ff_hot OTA gain each fF there adds
0.0002% of stage 1 gain error. The stage 1 array extracts to 223.05 fF of
Cs and 223.07 fF of Cf a side.

9. Noise estimate
=================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the converter's noise is an estimate. It is taken from two
.noise runs at each corner: the stage 1 sampling network in track, read as
the charge that the whole array samples, and OTA 1 in the folded hold with
its hold network, integrated from 1 kHz to 3 GHz and referred to the input
by the stage gain. The model adds their root sum of squares at the input as
seeded Gaussian noise. The later stages are left out. The table below gives
the estimate (model bench, CI run of commit a33781d).

.. list-table::
   :header-rows: 1

   * - Contribution (model bench figure), input-referred, estimate
     - tt
     - ss_cold
     - ff_hot
   * - Stage 1 sampling network (noise_sampling_uv)
     - 127 uV
     - 104 uV
     - 159 uV
   * - OTA 1 in the folded hold (noise_ota_uv)
     - 180 uV
     - 157 uV
     - 214 uV
   * - Root sum of squares (noise_estimate_uv)
     - 220 uV
     - 188 uV
     - 267 uV
   * - kT/C of 424 fF a side, for comparison (noise_kt_c_check_uv)
     - 140 uV
     - 123 uV
     - 161 uV

The estimate stays under the 300 uV of the noise budget at every corner,
which costs at most about 0.25 dB of SNR against the 1.13 mV rms of
quantisation.

10. Correction logic implementation
===================================

rtl/lulpipe_logic.sv, with the correction logic and the calibration, goes
through the stock OpenROAD flow on
sky130_fd_sc_hd (flow/run.sh) at 10 MHz with a 5% derate, timed with the
kit's slow library (ss, 100 C, 1.60 V) and fast library (ff, -40 C,
1.95 V) one at a time.

The table below gives the flow's figures (flow bench, CI run of commit
1922e96).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Route and antenna violations (flow.route_violations)
     - 0
     - 0
   * - Setup slack, slow library (flow.setup_slack_slow_ns)
     - 0 ns min
     - 18.5 ns
   * - Hold slack, slow library (flow.hold_slack_slow_ns)
     - 0 ns min
     - 0.60 ns
   * - Setup slack, fast library (flow.setup_slack_fast_ns)
     - 0 ns min
     - 19.4 ns
   * - Hold slack, fast library (flow.hold_slack_fast_ns)
     - 0 ns min
     - 0.15 ns
   * - Self-checking bench failures (logic.failures)
     - 0
     - 0
   * - Unknown outputs after reset (logic.unknown_outputs)
     - 0
     - 0

The worst setup path is the 20 ns bound on the asynchronous reset. The
block holds 225 cells after synthesis, 59 of them flip-flops (146 and 36
before the calibration was added).

The worst hold path at the fast library is a stage of the alignment shift
register, pair2_d1[1] to pair2_d2[1] in the CI run of 1922e96 (pair1_d1[3]
to pair1_d2[3] before): the output of one dfrtp_1 wired straight to the
input of the next, with no logic between them. In the run of 258e902 its
data arrived 0.193 ns after the launching clock edge (clock to Q), the
capturing flip-flop's clock 0.021 ns later than the launching one, and the
hold uncertainty of 0.05 ns and the library hold time of -0.019 ns (less
0.013 ns of reconvergence pessimism) left 0.154 ns; with the calibration
placed beside it the worst such stage leaves 0.147 ns. Every alignment
register has this shape, so its hold slack is set by clock to Q against
the skew between neighbouring flip-flops of one balanced clock tree, and
no logic or wire can shorten it further. The path report is written by
flow/run.sh into sta_fast.log (make flow, 2026-12-21).

11. Offset calibration
======================

The shared OTAs are never idle, so their offset is never cancelled. Stage
1's offset reaches the input as about 1.25 times the OTA's, and over ten
mismatch seeds at tt the untrimmed converter's offset spreads over
-3.07 to +1.97 codes (section 11.4). A calibration at start-up removes it in
stage 1 itself, in the analog domain, so the calibrated transfer keeps all
256 codes. Codes taken at one input level are one whole code in a
noiseless transient and dithered by only about 0.06 LSB of noise on
silicon, so their mean cannot resolve the offset. The logic instead
searches the trim code by successive approximation on the 127/128
transition, with the input of stage 1 switched to VCM.

11.1 Offset trim
----------------

Two 2 x 2 um trim plates (9.2 fF each, the smallest cap_mim_m3_1) hang on
stage 1's summing nodes inside core12's dummy ring. With u = OFFSET + 32,
the positive plate samples vpos = tap(u) while stage 1 samples and holds on
vneg = tap(64 - u) while it holds, and the negative plate does the
opposite. The taps come from a ladder of 78 equal res_high_po units from
VSS to VREFN, 65 taps 9.62 mV apart between 67 mV and 0.68 V, and two
64:1 NMOS trees select them (cells/offset_trim.spice). The step referred
to the input is 4 v_t Ctrim / (Cs + Cf), so it follows VREFN and two
ratios only. At OFFSET 0 both levels sit on tap 32 and no charge moves.
The plates add 10.2 fF to each summing node, about 0.4 ns of stage 1
settling at ff_hot.

The table below gives the trim with CALSEL high and 0.3 V on the input, on
the extracted core12 (offset_trim bench, CI run of commit a33781d). The
bench steps OFFSET through -32, -31, -1, 0, 1, 15, 16 and 31, one code a
period. A run through all 64 codes at tt, on the schematic core12 with a
first ladder of 76 units, found every step between 0.8587 and 0.8592 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (project)
     - tt
     - ss_cold
     - ff_hot
   * - Largest step (offset_trim.trim_step_mv)
     - 0.977 mV (0.25 LSB)
     - 0.854 mV
     - 0.900 mV
     - 0.814 mV
   * - Smallest step (offset_trim.trim_step_min_mv)
     -
     - 0.853 mV
     - 0.884 mV
     - 0.814 mV
   * - OFFSET 31 less OFFSET 0 (offset_trim.trim_range_pos_mv)
     - 23.44 mV (6 LSB) min
     - 26.4 mV
     - 27.6 mV
     - 25.2 mV
   * - OFFSET 0 less OFFSET -32 (offset_trim.trim_range_neg_mv)
     - 23.44 mV (6 LSB) min
     - 27.3 mV
     - 28.5 mV
     - 26.0 mV
   * - Offset at OFFSET 0, CALSEL high (offset_trim.cal_offset_mv)
     -
     - 0.09 mV
     - 0.07 mV
     - 0.11 mV
   * - Step from the model's characterisation (model.trim_step_mv)
     -
     - 0.854 mV
     - 0.893 mV
     - 0.816 mV

The 2 x 2 um plate carries more edge than a 5 x 5 um unit, so the MIM
corners move the step by about 5% either way.

11.2 Input selection
--------------------

CALSEL gates the phase of the two input bootstraps, so the input switches
stay open and the driver sees no sampling charge. A third bootstrap, with
its source on VCM, drives small NMOS switches from VCM onto stage 1's six
bottom-plate nets and onto the inputs of stage 1's comparators, which see
VINP and VINN through a small switch driven by the input bootstrap
(cells/cal_input.spice). The gating adds two gate delays to the input
switch's phase, which still ends after the top-plate switch has opened,
so the sampling instant is unchanged.

11.3 Calibration sequence
-------------------------

The table below gives the sequence in rising edges of clk (PHI1), with S
the third edge after CAL rises.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - S
     - CALSEL rises, VALID falls, OFFSET takes 0 as the first trial of its
       most significant bit
   * - S + 6, S + 12, ... S + 30
     - a bit is decided on whether the code reaches 128, and the next bit
       is tried; the code used is that of the first sample taken after
       the trial
   * - S + 36
     - the last bit is decided, OFFSET is left set and CALSEL falls
   * - S + 41
     - VALID rises with the code of the first sample taken after CALSEL
       fell
   * - S + 41 = CAL + 44
     - end of calibration, within the 100 cycles of the budget

A code of 128 or more drops the trial bit, so an offset beyond the trim
range saturates at -32 or 31 and never wraps. A CAL rise during a
calibration is ignored. A reset clears OFFSET, CALSEL and VALID at once.
The sample held during the PHI1 in which OFFSET changes mixes the old and
new levels, so each decision reads the code of the sample taken at the
end of that period, registered at the fifth edge after the trial.

11.4 Offset before and after calibration
----------------------------------------

The table below gives offset and gain error over ten mismatch seeds at tt,
before and after calibration. The transistor figures come from `make
mismatch` (sweeps/mismatch.toml, bench calibrated, commit 12d7e0c,
2026-12-21), where each seed calibrates on transistors before the ramp.
The search brackets each seed's untrimmed offset to one trim step. The
model figures come from the model bench over the same seeds (same
commit); the model's block decks draw their own mismatch, so they stand
for ten other samples of the design. doc/sweeps.rst (2.1) lists every
seed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before calibration
     - After calibration
   * - Offset, transistors, from the search (codes)
     - -3.07 to +1.97
     - -0.22 to 0 on every seed
   * - Trim code found (OFFSET)
     -
     - -9 to +13
   * - Ramp, scrambled and over-range codes exact at tt
     - 5 of 10 seeds (older record, commit 9496578, doc/sweeps.rst 2.2)
     - 10 of 10 seeds
   * - Code after the +0.6 V over-range exact at tt
     -
     - 9 of 10 seeds (seed 7 one code low)
   * - Offset, model, static transfer (codes)
     - -2.86 to +2.17
     -
   * - Gain error, model, static transfer
     - -0.042% to -0.091%
     - unchanged (the trim moves offset only)

The offset left always lies below zero by up to one step, because the
search keeps the largest code at which the converter still reads under
128. The calibration bench (calibration.cal_offset_left_max_lsb, two
seeds at tt, CI run of commit 9b8a58e) bounds it by probes 1/8 LSB apart:
0.125 LSB on seed 1 and 0.25 LSB on seed 2, the latter at the row's
limit, with OFFSET -5 and -9 found in 44 cycles, the first valid code
equal to the held input's (code 200) and codes 0, 127, 128 and 255 exact
at their centres on both. Between them the trim step and the
search keep the offset within the budget of 0.25 LSB on every seed. On
ramp codes alone, which sit at code centres, a calibrated converter
leaves nothing to fit, so the transistors' gain error is bounded only to
about 0.4% there; the model puts it near -0.06%.


12. Changes from the original design
====================================

lulpipe carries over the shared-OTA 1.5-bit pipeline of "A low-power,
fully differential pipelined CMOS A/D converter" (Zhu, Ma, Ye and Hong,
Chinese Journal of Semiconductors, 2004). That converter was built in
0.6 um, 5 V CMOS with ten bits, nine stages on five shared OTAs and a 2 V
differential range, and measured at 20 MS/s. The table below sets its
published results (section 4, table 1) beside this converter's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Original, 0.6 um, 5 V, measured
     - lulpipe, SKY130, 1.8 V, model and transistors
   * - Resolution
     - 10 bits
     - 8 bits
   * - Conversion rate
     - 20 MS/s
     - 10 MS/s
   * - Full scale, differential
     - 2 V
     - 1 V
   * - SNR (lulpipe: SNDR, model)
     - 48.4 dB at 1.84 MHz
     - 49.2 dB at 1.838 MHz, worst corner
   * - SFDR
     - 55.8 dB
     - 65.1 dB (model), worst corner
   * - DNL
     - 1.75 LSB (10-bit)
     - 0.14 LSB (8-bit, model)
   * - INL
     - 1.95 LSB (10-bit)
     - 0.25 LSB (8-bit, model)
   * - Power
     - 65 mW at 20 MS/s
     - 1.388 mW at 10 MS/s (transistors, tt)

The original's DNL and INL are in LSB of its 10-bit scale, four times
finer than this converter's LSB. Its SNR and SFDR were measured with a
6 MHz clock and a 1.84 MHz input.

The following changed, and why.

- The supply fell from 5 V to 1.8 V, so the full scale fell to 1 V
  differential and the resolution to 8 bits, where kT/C and the OTA's
  swing still leave the quantisation noise dominant.
- At 1.71 V and -40 C the threshold voltages of nfet_01v8 and pfet_01v8
  add to more than the supply, so no transmission gate passes mid-rail.
  Every switch on a node that swings through mid-rail is a bootstrapped
  NMOS, with one bootstrap for each node, side and phase.
- The PMOS cascodes sit over the input pair with their gates at VSS and
  their wells tied to their sources, which keeps 0.15 V to 0.18 V of
  saturation margin at the extreme corners.
- The steering acts on currents. One NMOS current is steered between the
  folded cascodes and the telescopic tail, so each output sinks the same
  current in both configurations and in the gaps, and the common-mode
  feedback needs no step at a phase change.
- The common-mode feedback is sized against the drift that the original's
  conclusion blames for its lost linearity. Its output gates were widened
  until the refresh capacitors no longer slowed the differential settling,
  and its load units are short, so the output common mode recovers from
  the charge taken at the start of each hold within a few nanoseconds and
  drifts by at most 16.4 mV over a hold with the signal path drawn,
  full-scale swings of opposite sign and over-range samples included.
- The comparator keeps the Lewis-Gray latch with its threshold set by the
  W2/W1 ratio of its four linear-region inputs, and forms the flash as well.
- The correction logic is synthesised with the stock flow rather than drawn.
