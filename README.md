# lulpipe

lulpipe is an 8-bit, 10 MS/s fully differential pipelined ADC for SKY130,
built at transistor level for the sensor interfaces of automotive and
industrial controllers. Six 1.5-bit stages run on three shared OTAs and a
2-bit flash resolves the last two bits. Each OTA serves two adjacent stages:
the clock steers its current so that it works as a folded cascode for the odd
stage and as a telescopic cascode for the even one, and it is never idle.
There is no front sample-and-hold. Stage 1 and its comparators sample the
input on the same edge. The converter runs from 1.71 to 1.89 V with a 1 V
differential full scale (Vref = 0.5 V), over -40 to 125 C.

## Block diagram

```
            PHI1 PHI2                     IBIAS
               |                            |
          +----------+               +-------------+
          | clock_gen|               |  bias_gen   |
          +----------+               +-------------+
               | phases, STEER             | bias bus, vcmi_p, vcmi_n
  VINP  +------v------+   +-------------+   +-------------+   +-------+
  VINN->| stages 1, 2 |-->| stages 3, 4 |-->| stages 5, 6 |-->| flash |
        |   OTA 1     |   |   OTA 2     |   |   OTA 3     |   | 2 bit |
        +-------------+   +-------------+   +-------------+   +-------+
              | t1 t2 x2        | t1 t2 x2        | t1 t2 x2      | 3
              +-----------------+--------+--------+---------------+
                                         | DEC[14:0]
                                  +--------------+
                    PHI1 (clk) -->|  correction  |--> CODE[7:0], VALID
                           CAL -->|  calibration |--> CALSEL, OFFSET[5:0]
                                  +--------------+       (to stage 1)
```

Each stage pair holds a core (OTA, switched-capacitor CMFB and both stages'
capacitor arrays; core12 for stages 1 and 2, core34 for the others) and the
bootstrapped switches, comparators and stage logic of its two stages
(stage_pair). The correction logic (rtl/correction.sv) aligns the decisions
and adds them with overlap. Beside it, the offset calibration
(rtl/calibration.sv) searches a 6-bit analog offset trim of stage 1 by
successive approximation while CALSEL switches stage 1's input to VCM.
Both sit in rtl/lulpipe_logic.sv, which runs inside the transistor
transient through ngspice's d_cosim.

The signal path is drawn. Each block has one Magic Tcl script in layout/
that places the kit's generated devices and draws its own wires, and the
scripts share a few drawing procedures in layout/draw.tcl. `make layout`
writes each cell into build/layout/. Every bench that holds a drawn block
simulates its capacitance-only extraction. The bias generator, the clock
generator and the stage logic are still schematics with junction areas
and estimated wire loads.

The table below lists the drawn cells with the matching each one needs and
its row on the block alone. Every cell has no DRC error in the kit's
KLayout deck nor in Magic's full rules and matches its schematic in LVS
(signoff run of signoff/lulpipe_core.toml in the CI run of commit a33781d,
2026-12-23). Wiring is the extraction's capacitance (CELL.wiring_fF).

| Cell | Script | Matching | Area (um2) | Wiring (fF) | Row on the block alone | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| core12 | core12.tcl | stage 1 and 2 arrays in common centroid in a ring of 32 dummies, ABBA pairs, interleaved sink and load units, trim plates mirrored at the ends of the summing tracks | 28 606 | 1708 | cap_ratio.stage1_ratio_error_pct, 0.1% max | 0.012 | 0.011 | 0.014 |
| core34 | core34.tcl | as core12, 16 active units in a ring of dummies | 24 089 | 1334 | cap_ratio34.stage3_ratio_error_pct, 0.1% max | 0.027 | 0.024 | 0.032 |
| mdac_switches | mdac_switches.tcl | sides mirrored, Cs and Cf switches alike; stage 1 takes two slices | 2 962 | 212 | charge_injection.stage1_input_mv, 0.4 mV max | 0.082 | 0.066 | 0.101 |
| bootstrap | bootstrap.tcl | boost capacitor's bottom plate on the driven node | 740 | 61 | bootstrap.vgs_end_v at 1.25 V, 1.37 V min | 1.473 | 1.424 | 1.509 |
| | | | | | bootstrap.ron_ohm, 2100 ohm max | 761 | 869 | 737 |
| comparator | comparator.tcl | input and reference fingers interdigitated on one axis, latch mirrored | 431 | 54 | comparator.error_plus_quarter_mv and error_minus_quarter_mv, 12 mV | 1.07, 1.07 | -7.32, 8.69 | 2.44, 0.29 |
| comparator_flash | comparator.tcl | as comparator | 498 | 58 | comparator.error_plus_half_mv, error_zero_mv, error_minus_half_mv, 12 mV | 4.39, 1.46, -0.88 | -6.74, 0.88, 9.08 | 8.50, 1.86, -4.39 |

The comparator rows are nominal thresholds without mismatch. The locked
threshold rows, with 30 mismatch samples, run on the same extracted cells
in signoff/lulpipe.toml. cap_ratio also prints the capacitance on each
summing node besides its own Cs and Cf, wiring and the gate of the idle
input pair: 56.2 to 58.6 fF for stage 1, of which 10.2 fF are the offset
trim's plate, and 67.5 to 84.9 fF for stage 2
(cap_ratio.stage1_sum_extra_ff, stage2_sum_extra_ff), 43.4 to 46.1 fF for
stage 3 and 69.3 to 75.3 fF for stage 4 (cap_ratio34).

![drawn blocks](doc/drawn_blocks.png)

From the left: core12, core34, mdac_switches, bootstrap, comparator and
comparator_flash at one scale (make layout, then `$PYTHON_EXE
layout/plot_layout.py`).

The SNDR and linearity records come from a SystemVerilog real-number model
(model/lulpipe_model.sv). At each corner the model bench
(benches/model.py) first runs block decks on transistors through
model/characterise.py: stages 1 and 2 on the extracted core12 with a
1.84 MHz sine (stage gains, DAC levels and offsets, stage 1 tracking delay
and odd-order error), stages 3 and 4 on core34 with stepped inputs, the
comparator thresholds, and two .noise runs for a noise estimate. The model
then drives rtl/correction.sv itself, and analysis/ (the project's own FFT,
SNDR, SFDR, ENOB and DNL/INL code) measures its codes. The converter bench
(benches/converter.py) runs the transistor deck and, beside it, the same
characterisation without the sine and the noise, and compares the model
with the transistors on the ramp.

## Interface

The analog cell lulpipe has the ports below. The correction logic is a
separate digital block.

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.71 to 1.89 V |
| VINP, VINN | input | differential input around VCM, 1 V peak-to-peak differential |
| VREFP, VREFN, VCM | input | 1.25 V, 0.75 V, 1.00 V, each decoupled by 10 pF inside the IP |
| IBIAS | input | 10 uA reference current into the pin |
| PHI1, PHI2 | input | 10 MHz non-overlapping clocks, at least 2 ns apart |
| DEC[14:0] | output | t1 and t2 of stages 1 to 6 (DEC[2k-2], DEC[2k-1] for stage k), then the flash thermometer DEC[14:12] |
| CALSEL | input | while high, stage 1 and its comparators sample VCM on both sides and the input switches stay open |
| OFFSET[5:0] | input | stage 1 offset trim, two's complement, -32 to 31; 0 is the untrimmed converter, positive codes raise the code |

The digital side (rtl/lulpipe_logic.sv) takes clk (PHI1), rst_n, CAL and
DEC[14:0] and gives CODE[7:0], VALID, CALSEL and OFFSET[5:0]. A rise of
CAL starts a calibration: CALSEL goes high, OFFSET is found bit by bit on
whether the code reaches 128, six clock cycles a bit, each bit decided on
the first sample taken after its trial. CALSEL then falls, and VALID rises
five edges later, 44 cycles after CAL, with the code of the first sample
taken after CALSEL fell.
A reset clears OFFSET to 0. doc/datasheet.rst, section 11, gives the
sequence and the trim.

Sample n is taken at the fall of PHI2. Odd-stage and flash decisions are
re-latched inside the IP (master latch in PHI1, slave in PHI2), so every DEC
bit is stable around each rise of PHI1, where the correction logic samples
it. Even-stage decisions leave their decision latch through one inverter:
they are made at a fall of PHI1 and held until the next, so they are
stable at every rise of PHI1 without a re-latch. The table below counts the rises of PHI1 after the sampling instant,
starting from 0 for the rise that ends the gap.

| Bits | Decided at | Captured at PHI1 rise |
| --- | --- | --- |
| DEC[1:0], stage 1 | fall of PHI2 (sampling instant) | 1 |
| DEC[3:2], stage 2 | fall of PHI1 that follows | 1 |
| DEC[5:4], stage 3 | next fall of PHI2 | 2 |
| DEC[7:6], stage 4 | next fall of PHI1 | 2 |
| DEC[9:8], stage 5 | next fall of PHI2 | 3 |
| DEC[11:10], stage 6 | next fall of PHI1 | 3 |
| DEC[14:12], flash | next fall of PHI2 | 4 |

The correction logic registers CODE of sample n at rise 4, so the latency is
four clock periods. It computes

    CODE = clip(126 + F + sum over k = 1..6 of (t1_k + t2_k - 1) * 2^(7-k), 0, 255)

where F is the number of flash bits set. The centre of code n lies at
(n - 127.5) LSB with LSB = 1 V / 256.

## Results

The figures below come from one run of `.ci/run` in a fresh clone held to
two cores (signoff run of signoff/lulpipe.toml and
signoff/lulpipe_core.toml, commit a33781d, 2026-12-23), which ended with
SIGNOFF PASS on both configurations. Every locked row is met at OFFSET 0
with CALSEL low. The
corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff,
1.89 V, 125 C). Every drawn block (core12, core34, the bootstrap, the MDAC
switch slice and both comparators) is simulated as its capacitance-only
extraction in every bench that holds it. The bias generator, the clock
generator and the stage logic stay schematics with junction areas and
estimated wire loads, so signoff reports the rows of benches that hold
them as met "on the schematic". Each figure is named BENCH.FIGURE as the
bench prints it, and the model's figures come from the real-number model
parameterised from block runs at the same corner.

| Row | Limit | Source | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| converter.ramp_error_codes, 64-sample ramp | 0 at tt, 1 elsewhere | extracted | 0 | 0 | 0 |
| converter.order_error_codes, 12 scrambled codes | 0 at tt, 1 elsewhere | extracted | 0 | 0 | 0 |
| converter.overrange_error_codes, +-0.6 V to 255 and 0 | 0 | extracted | 0 | 0 | 0 |
| converter.recovery_error_codes, code after each over-range | 0 at tt, 1 elsewhere | extracted | 0 | 0 | 0 |
| converter.power_mw | 3.5 mW at tt | extracted | 1.387 | 1.275 | 1.563 |
| converter.model_error_codes, model against transistors on the ramp | 1 code | model and extracted | 0 | 0 | 0 |
| startup.settle_cycles, all three OTAs | 20 cycles | extracted | 6 | 7 | 7 |
| residue.stage1_error_pct | 0.25% FS | extracted | 0.081 | 0.055 | 0.123 |
| residue.stage1_settle_ns, to 0.25 mV | 40 ns (project) | extracted | 34.0 | 35.4 | 39.2 |
| residue.cm_drift_folded_mv | 20 mV | extracted | 5.9 | 16.4 | 10.3 |
| residue.cm_drift_telescopic_mv | 20 mV | extracted | 2.8 | 7.7 | 5.0 |
| model.tracking_error_rms_mv, 1.84 MHz sine, 16 samples | 1.57 mV (project) | extracted | 0.36 | 0.26 | 0.64 |
| ota_ac.gain_folded_db | 64 dB min | extracted | 70.5 | 71.5 | 67.6 |
| ota_ac.gain_telescopic_db | 64 dB min | extracted | 72.0 | 74.0 | 67.5 |
| ota_ac.pm_folded_deg | 60 deg min | extracted | 84.0 | 87.7 | 83.7 |
| ota_ac.pm_telescopic_deg | 60 deg min | extracted | 87.7 | 92.0 | 87.2 |
| ota_ac.cm_pm_folded_deg | 45 deg min | extracted | 75.2 | 75.4 | 76.0 |
| ota_ac.cm_pm_telescopic_deg | 45 deg min | extracted | 78.5 | 78.7 | 78.9 |
| ota_ac.gain_folded_core34_db | 64 dB min (project) | extracted | 69.6 | 70.7 | 66.4 |
| ota_ac.gain_telescopic_core34_db | 64 dB min (project) | extracted | 71.8 | 73.7 | 67.4 |
| ota_ac.pm_folded_core34_deg | 60 deg min (project) | extracted | 85.8 | 89.7 | 85.6 |
| ota_ac.pm_telescopic_core34_deg | 60 deg min (project) | extracted | 88.4 | 92.9 | 88.0 |
| ota_ac.cm_pm_folded_core34_deg | 45 deg min (project) | extracted | 77.7 | 77.0 | 78.2 |
| ota_ac.cm_pm_telescopic_core34_deg | 45 deg min (project) | extracted | 81.5 | 80.3 | 81.6 |
| model.sndr_db, 1.838 MHz at -0.5 dBFS, 4096 points | 46 dB min (48 dB stretch) | model | 49.35 | 49.38 | 49.16 |
| model.sfdr_db | 58 dB stretch | model | 68.1 | 67.4 | 65.4 |
| model.enob_bits | | model | 7.91 | 7.91 | 7.87 |
| model.dnl_lsb, sine histogram | | model | 0.08 | 0.12 | 0.14 |
| model.inl_lsb, sine histogram | | model | 0.14 | 0.11 | 0.24 |
| model.stage2_offset_mv, at stage 2's output | | extracted | 0.05 | 0.05 | 0.04 |
| model.model_offset_codes, static transfer | | model | 0.028 | 0.032 | 0.036 |
| model.model_gain_error_pct, static transfer | | model | -0.054 | -0.051 | -0.114 |
| model.noise_estimate_uv, input-referred (.noise estimate) | | extracted | 220 | 188 | 267 |
| offset_trim.trim_step_mv, largest step, CALSEL high | 0.977 mV (project) | extracted | 0.854 | 0.900 | 0.814 |
| offset_trim.trim_step_min_mv | | extracted | 0.853 | 0.884 | 0.814 |
| offset_trim.trim_range_pos_mv, OFFSET 31 less 0 | 23.44 mV min (project) | extracted | 26.4 | 27.6 | 25.2 |
| offset_trim.trim_range_neg_mv, OFFSET 0 less -32 | 23.44 mV min (project) | extracted | 27.3 | 28.5 | 26.0 |
| offset_trim.cal_offset_mv, offset with CALSEL high, OFFSET 0 | | extracted | 0.09 | 0.07 | 0.11 |
| model.trim_step_mv, from the characterisation | | extracted | 0.854 | 0.893 | 0.816 |

The calibration bench runs the whole converter on transistors at tt on
mismatch samples 1 and 2, raises CAL after eight cycles and then converts
five probes 1/8 LSB apart around mid-scale and four code centres
(calibration.*, CI run of commit 9b8a58e held to two cores, 2026-12-22,
SIGNOFF PASS on both configurations, with the worst figure of every
other row equal to the run above). CAL to VALID took 44 cycles on both
(calibration.cal_cycles), and the first code flagged valid, with the
input at the centre of code 200 through the calibration, read 200 on both
(calibration.cal_first_code_error_codes 0). Sample 1 found OFFSET -5 and
sample 2 OFFSET -9. The probes bound the offset left by 0.125 LSB on
sample 1 and by 0.25 LSB on sample 2 (row: 0.25 LSB at most; the bound
reads in steps of 1/8 LSB), and codes 0, 127, 128 and 255 came out exact
on both.

The ota_ac bench also steps each of the four loops by 20 mV in its
transient. None of them overshoots at any corner
(ota_ac.step_overshoot_*_pct), which a two-pole loop does only with at
least 75 degrees of margin (ota_ac.step_pm_min_*_deg), in line with the
AC margins above.

The correction logic has no corner of its own. Its self-checking bench
(logic.failures) and its Icarus reset test (logic.unknown_outputs) read 0
and 0, and the stock OpenROAD flow on sky130_fd_sc_hd routes it with no
violation (flow.route_violations 0). The flow runs on the digital side
with the calibration (rtl/lulpipe_logic.sv). With a 5% derate its worst
setup and hold slack are 18.5 ns and 0.60 ns at the slow library and
19.4 ns and 0.15 ns at the fast one. The worst hold path is a flip-flop to flip-flop
stage of the alignment register, and the datasheet says why it holds.

The residue bench holds a nine-level staircase, six samples of full
scale alternating in sign, and four over-range samples of +-0.6 V each
followed by in-range samples. The residue error and drift rows read every
in-range sample; the settling row reads the staircase, and the worst
in-range sample's settling is printed as residue.stage1_settle_all_ns
(43.7 ns at ff_hot, 41.4 ns at ss_cold and 39.9 ns at tt, listed in
signoff/pending against the 40 ns line). The drift rows read the output
common mode from 6 ns after the start of each hold to its end, the
window's values at both ends included. The first nanoseconds hold the
charge, about 100 mV of common mode, that the output bootstraps and the
MDAC switches take from the outputs, which the common-mode loop removes
with about 1.5 ns at ff_hot (read from the residue bench's waveform of
the extracted core, working tree of commit a33781d). The excursion from VCM over the whole hold,
that kick included, is printed by the residue bench as
residue.cm_excursion_folded_mv and residue.cm_excursion_telescopic_mv
(106 to 143 mV) and has no row. The worst folded drift, 16.4 mV at
ss_cold, comes after a full-scale swing, while the starved fold node
recovers. The
tracking row follows from the 48 dB stretch SNDR. Its derivation is given
beside the row in signoff/lulpipe.toml.

The seven planted faults are caught: a stage 1 Cs unit wired to the other
side's plate fails LVS, a 20 um stub on one latch output of the stage
comparator fails the comparator's own threshold row while LVS still
matches, a vbpc bias device drawn one and a half times too wide fails
core34_gain_folded (63.1 dB at ff_hot), a vbnc bias device drawn ten times
too wide fails the model's SNDR row (30.3 dB), one alignment register too
few fails the logic bench, the search's decision sense inverted fails the
logic bench (66 failures), and the offset trim's most significant select
tied off fails trim_range_negative (13.0 to 14.3 mV).

The comparator thresholds are untrimmed, as mean plus and minus three sigma
over 30 fixed-seed mismatch samples, in mV of differential input, against a
limit of 60 mV either way (comparator.error_*_mv, same run). The
comparators are the extracted cells, loaded by their logic slices as
schematics.

| Threshold | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| +Vref/4 | -16.3 to 15.9 | -23.7 to 10.7 | -21.4 to 25.9 |
| -Vref/4 | -17.6 to 24.9 | -10.6 to 28.1 | -24.6 to 28.2 |
| +Vref/2 | -26.6 to 36.3 | -40.4 to 29.6 | -33.2 to 53.4 |
| 0 | -22.6 to 24.4 | -20.4 to 21.7 | -27.7 to 29.8 |
| -Vref/2 | -34.1 to 27.0 | -22.2 to 33.5 | -47.9 to 28.0 |

The slowest decision at 1 mV of overdrive over those samples
(comparator.decision_ns) is 1.54 ns at tt, 3.79 ns at ss_cold and 1.09 ns
at ff_hot, against the 5 ns of the budget. The drawn flash comparator
keeps 6.6 mV to the limit at +Vref/2 and ff_hot, where the schematic
with its wire-load estimate kept 22 mV. Its tails and outputs carry 6.8
and 3.4 fF of wiring. With those halved on the same samples the figure
moved only from 53.4 to 49.8 mV, so the rest of the spread comes from the
devices (doc/notes.rst).

Outside CI, `make crossings` ran the short benches at four more corners
and the whole converter at ff, 1.71 V, 125 C, and `make mismatch` ran the
converter over ten seeds at tt. doc/sweeps.rst records both with every
miss. The crossings record predates the drawn signal path (commit 9496578
and earlier) and was not run again on it. The mismatch record of commit
12d7e0c calibrates every seed on transistors first: each seed calibrated
in 43 cycles from untrimmed offsets of -3.07 to +1.97 codes (bracketed by
the search), every ramp, scrambled and over-range code came out exact on
all ten seeds, and nine seeds met every exact-code row at tt. Seed 7 read
the code after the +0.6 V over-range one low, and stays listed in
signoff/pending. The model bench over the same seeds gave SNDR 49.04 to
49.33 dB, DNL at most 0.18 LSB and INL at most 0.25 LSB, with no missing
code.

doc/datasheet.rst gives the converter as a datasheet, with the spectrum,
DNL and INL at the worst corner, the OTA's loop gain, the stage 1 residue
transfer, the drawn blocks and the noise estimate.

`signoff run --release` was tried on both configurations in a fresh clone
of commit 284d826, and both ended with SIGNOFF PASS. It was not repeated
since. The project's own rows (the mismatch seed 7, the stage 1 DAC trim
not built yet, and the run time on eight cores) stay listed in
signoff/pending, and no release has been cut.

### Run time

Each configuration runs at most four jobs at once (Makefile,
SIGNOFF_JOBS), because a converter corner holds about 3.3 GB with the
characterisation decks beside it. With six or eight at once two CI runs
side by side ran out of the machine's 24 GB.

The CI run above (commit 1922e96) was held to two cores by `taskset -c
0,1` while `make mismatch`'s converter runs held the other six. It ended
with SIGNOFF PASS on both configurations after 4809 s (80.2 minutes) of
wall time and 156.5 minutes of CPU time (155.6 user, 0.9 system, from the
shell's `times` at the end of .ci/run): signoff/lulpipe.toml took 3873 s
for its rows and 924 s for its five faults. Against the run of 258e902
(76.6 minutes and 151 CPU minutes held to two cores), the offset
calibration added the offset_trim bench and its fault at three corners,
the calibration bench on two mismatch samples, and about 300 transistors
(the trim cell's 268, the input selection's 24 and its bootstrap's 9) in
every bench that holds stage 1.

A second run, in a fresh clone of commit 9014169 (which drops one figure
from the calibrated mismatch run and changes comments after 1922e96), on
all eight cores with nothing else on the machine, ended with SIGNOFF PASS
on both configurations after 2588 s (43.1 minutes) of wall time and 150.7
minutes of CPU time (149.8 user, 0.9 system): signoff/lulpipe.toml took
2064 s for its rows and 512 s for its faults. Every figure it printed is
the same as in the two-core run. The four-job cap of each configuration
leaves cores idle there, and the converter bench alone took 18 CPU
minutes at tt (one run of the working tree before commit 1922e96, beside
other runs).

The CI run of commit 9b8a58e (the first valid code after calibration),
in a fresh clone with an empty HOME, held to two cores by `taskset -c 0,1`
with nothing else on the other six, ended with SIGNOFF PASS on both
configurations after 4579 s (76.3 minutes) of wall time and 144.5 minutes
of CPU time (142.8 user, 1.7 system): signoff/lulpipe.toml took 3618 s
for its rows and 946 s for its five faults.

The CI run of commit a33781d (the 4.8/0.5 OTA loads and the residue
bench's full-scale and over-range cases), in a fresh clone with an empty
HOME, held to two cores by `taskset -c 0,1`, ended with SIGNOFF PASS on
both configurations after 5262 s (87.7 minutes) of wall time and 169.9
minutes of CPU time (168.2 user, 1.8 system): signoff/lulpipe.toml took
4208 s for its rows and 1043 s for its five faults. In its first 16
minutes residue runs at the crossings and of the earlier design used the
other six cores. It took 11.4 minutes and 25 CPU minutes more than the
run of 9b8a58e, of which the longer residue bench accounts for about 2.3
CPU minutes; CPU time on this machine varies by more than half from run
to run. It ended 2.3 minutes inside the 90-minute aim for two cores.

Earlier readings, for comparison: commit 258e902 took 28.9 minutes and
110 CPU minutes held to six cores, commit b9f67d5 41.7 minutes and 172
CPU minutes and commit 9c01abf 25.5 minutes and 101 CPU minutes on all
eight cores alone. CPU time on this machine varies by more than half from
run to run, so the aim of about 30 minutes on eight cores is not shown to
hold, and ci_time_8_cores stays in signoff/pending.

The table below gives the CPU time of each bench at tt, one process a
bench, before the signal path was drawn (commit f31b449, core12 drawn)
and after (commit 258e902). Both sets ran with other simulations on the
machine, so they are indicative, and the converter before drawing ran
without its cosim image, which leaves the transistor deck's time
unchanged.

| Bench at tt | Before drawing (s) | Drawn (s) |
| --- | --- | --- |
| converter, with its characterisation | 1234 | 1365 |
| model | 322 | 351 |
| startup | 216 | 300 |
| comparator, 30 samples | 213 | 302 |
| ota_ac | 61 | 144 |
| residue | 75 | 98 |
| charge_injection, bootstrap, cap_ratio, cap_ratio34, comparator (lulpipe_core) | | 61, 9, 6, 5, 9 |

The benches of the offset calibration took, at tt, one process a bench
and beside other runs (working tree of commit 1922e96): offset_trim
147 s, the calibration bench 577 s a mismatch sample, and the model bench
263 s, against 331 s while its stages 3 and 4 deck still held a trim cell
with nothing on its plates.

The residue bench's full-scale and over-range cases take its transient
from 1.82 us (9 samples read) to 3.52 us (26 samples), and its run at tt
from 98 s to 143 s (commit a33781d, one core of its own), about 2.3 more
CPU minutes over the three corners of CI.

The first valid code after calibration is checked by one more
calibration, with the input held at the centre of code 40, in each of the
logic bench's seven Icarus runs, and by one measure in the calibration
deck's existing transient. Neither adds a simulation to CI.

Extraction adds devices (a multi-finger or m-multiplied device becomes
one device a finger) and parsing time to every deck. ota_ac also grew
because its differential and common-mode injections now run apart, twice
the AC runs.

## Commands

The project needs ngspice (with XSPICE and its Icarus shim ivlng), Icarus
Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 (standard library only
for the benches and analysis/), the SKY130 kit under `$PDK_ROOT` and
`signoff`, the sign-off command of this workplace, which judges every
figure against the locked limits. Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in signoff/pending.

| Command | What it does |
| --- | --- |
| `make layout` | draws every drawn cell from its script in layout/ into build/layout/CELL.gds |
| `make sim` | whole converter at typical, prints the 64 ramp codes with their ideal values |
| `make flow` | the digital side (correction and calibration) through the stock OpenROAD flow (flow/run.sh), prints its violations and slack |
| `make test` | what CI runs: builds the RTL and the layout, runs the directed test of the correction logic, the known-answer test of the tracking fit and the tests of analysis/ (each prints its passed and failed cases), then `signoff run` on both configurations in signoff/ side by side |
| `make crossings` | short benches at ss_hot, ff_hot_low, ss_rc_low and ff_rc_high (sweeps/crossings.toml), the 38-sample tracking bench, the decoupling bench, and the converter at ff_hot_low |
| `make mismatch` | the converter at tt over ten fixed seeds with every device's mismatch on, each calibrated on transistors before its ramp, then the model bench over the same seeds (sweeps/mismatch.toml) |
| `make plots` | the datasheet's plots from a finished `make test` (doc/plot_datasheet.py, matplotlib from PyPI in a venv under build/) |

`.ci/run` installs what is missing and calls `make test`. The picture of
the drawn blocks is made by `$PYTHON_EXE layout/plot_layout.py` after
`make layout`.
