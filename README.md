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
                                  +--------------+
```

Each stage pair holds a core (OTA, switched-capacitor CMFB and both stages'
capacitor arrays; core12 for stages 1 and 2, core34 for the others) and the
bootstrapped switches, comparators and stage logic of its two stages
(stage_pair). The correction logic (rtl/correction.sv) aligns the decisions
and adds them with overlap. It runs inside the transistor transient through
ngspice's d_cosim.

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
(signoff run of signoff/lulpipe_core.toml in the CI run of commit 24e3c38,
2026-12-21). Wiring is the extraction's capacitance (CELL.wiring_fF).

| Cell | Script | Matching | Area (um2) | Wiring (fF) | Row on the block alone | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| core12 | core12.tcl | stage 1 and 2 arrays in common centroid in a ring of 32 dummies, ABBA pairs, interleaved sink and load units | 28 606 | 1718 | cap_ratio.stage1_ratio_error_pct, 0.1% max | 0.012 | 0.010 | 0.013 |
| core34 | core34.tcl | as core12, 16 active units in a ring of dummies | 24 089 | 1342 | cap_ratio34.stage3_ratio_error_pct, 0.1% max | 0.027 | 0.024 | 0.032 |
| mdac_switches | mdac_switches.tcl | sides mirrored, Cs and Cf switches alike; stage 1 takes two slices | 2 962 | 212 | charge_injection.stage1_input_mv, 0.4 mV max | 0.084 | 0.068 | 0.103 |
| bootstrap | bootstrap.tcl | boost capacitor's bottom plate on the driven node | 740 | 61 | bootstrap.vgs_end_v at 1.25 V, 1.37 V min | 1.473 | 1.424 | 1.509 |
| | | | | | bootstrap.ron_ohm, 2100 ohm max | 761 | 869 | 737 |
| comparator | comparator.tcl | input and reference fingers interdigitated on one axis, latch mirrored | 431 | 54 | comparator.error_plus_quarter_mv and error_minus_quarter_mv, 12 mV | 1.07, 1.07 | -7.32, 8.69 | 2.44, 0.29 |
| comparator_flash | comparator.tcl | as comparator | 498 | 58 | comparator.error_plus_half_mv, error_zero_mv, error_minus_half_mv, 12 mV | 4.39, 1.46, -0.88 | -6.74, 0.88, 9.08 | 8.50, 1.86, -4.39 |

The comparator rows are nominal thresholds without mismatch. The locked
threshold rows, with 30 mismatch samples, run on the same extracted cells
in signoff/lulpipe.toml. cap_ratio also prints the capacitance on each
summing node besides its own Cs and Cf, wiring and the gate of the idle
input pair: 46.3 to 47.7 fF for stage 1 and 67.5 to 84.9 fF for stage 2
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

The figures below come from one run of `.ci/run` in a fresh clone (signoff
run of signoff/lulpipe.toml and signoff/lulpipe_core.toml, commit 9496578,
2026-12-21), which ended with SIGNOFF PASS on both configurations. The
corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff,
1.89 V, 125 C). Every bench that holds core12 (converter, startup, residue,
ota_ac and the model's characterisation) simulates its capacitance-only
extraction, with every other block as a schematic with junction areas and
estimated wire loads. signoff reports those rows as met "on the schematic",
because the surrounding blocks are not drawn. Each figure is named
BENCH.FIGURE as the bench prints it, and the model's figures come from the
real-number model parameterised from block runs at the same corner.

| Row | Limit | Source | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| converter.ramp_error_codes, 64-sample ramp | 0 at tt, 1 elsewhere | core12 extracted | 0 | 0 | 0 |
| converter.order_error_codes, 12 scrambled codes | 0 at tt, 1 elsewhere | core12 extracted | 0 | 0 | 0 |
| converter.overrange_error_codes, +-0.6 V to 255 and 0 | 0 | core12 extracted | 0 | 0 | 0 |
| converter.recovery_error_codes, code after each over-range | 0 at tt, 1 elsewhere | core12 extracted | 0 | 0 | 0 |
| converter.power_mw | 3.5 mW at tt | core12 extracted | 1.336 | | |
| converter.model_error_codes, model against transistors on the ramp | 1 code | model and core12 extracted | 0 | 0 | 0 |
| startup.settle_cycles, all three OTAs | 20 cycles | core12 extracted | 7 | 8 | 9 |
| residue.stage1_error_pct | 0.25% FS | extracted | 0.075 | 0.104 | 0.101 |
| residue.stage1_settle_ns, to 0.25 mV | 40 ns (project) | extracted | 30.4 | 32.7 | 36.0 |
| residue.cm_drift_folded_mv | 20 mV | extracted | 7.4 | 8.1 | 8.8 |
| residue.cm_drift_telescopic_mv | 20 mV | extracted | 5.1 | 6.8 | 10.7 |
| model.tracking_error_rms_mv, 1.84 MHz sine, 16 samples | 1.57 mV (project) | extracted | 0.36 | 0.26 | 0.65 |
| ota_ac.gain_folded_db | 64 dB min | extracted | 69.5 | 70.7 | 66.6 |
| ota_ac.gain_telescopic_db | 64 dB min | extracted | 70.7 | 72.8 | 66.2 |
| ota_ac.pm_folded_deg | 60 deg min | extracted | 83.0 | 86.8 | 82.6 |
| ota_ac.pm_telescopic_deg | 60 deg min | extracted | 87.7 | 92.3 | 87.2 |
| ota_ac.cm_pm_folded_deg | 45 deg min | extracted | 78.6 | 76.9 | 79.6 |
| ota_ac.cm_pm_telescopic_deg | 45 deg min | extracted | 83.1 | 81.5 | 83.7 |
| ota_ac.gain_folded_core34_db | 64 dB min (project) | schematic | 68.3 | 69.6 | 65.0 |
| ota_ac.gain_telescopic_core34_db | 64 dB min (project) | schematic | 69.6 | 71.4 | 65.5 |
| ota_ac.pm_folded_core34_deg | 60 deg min (project) | schematic | 86.3 | 91.4 | 85.9 |
| ota_ac.pm_telescopic_core34_deg | 60 deg min (project) | schematic | 88.4 | 93.8 | 87.8 |
| ota_ac.cm_pm_folded_core34_deg | 45 deg min (project) | schematic | 78.6 | 77.2 | 79.2 |
| ota_ac.cm_pm_telescopic_core34_deg | 45 deg min (project) | schematic | 82.6 | 80.8 | 83.1 |
| model.sndr_db, 1.838 MHz at -0.5 dBFS, 4096 points | 46 dB min (48 dB stretch) | model | 49.33 | 49.38 | 49.16 |
| model.sfdr_db | 58 dB stretch | model | 69.7 | 68.8 | 65.4 |
| model.enob_bits | | model | 7.90 | 7.91 | 7.87 |
| model.dnl_lsb, sine histogram | | model | 0.08 | 0.08 | 0.18 |
| model.inl_lsb, sine histogram | | model | 0.16 | 0.12 | 0.24 |
| model.noise_estimate_uv, input-referred (.noise estimate) | | extracted | 225 | 192 | 273 |
| cap_ratio.stage1_ratio_error_pct, Cs/Cf - 1 | 0.1% (project) | extracted | 0.012 | 0.010 | 0.013 |

The correction logic has no corner of its own. Its self-checking bench
(logic.failures) and its Icarus reset test (logic.unknown_outputs) read 0
and 0, and the stock OpenROAD flow on sky130_fd_sc_hd routes it with no
violation (flow.route_violations 0). With a 5% derate its worst setup and
hold slack are 18.9 ns and 0.62 ns at the slow library and 19.5 ns and
0.15 ns at the fast one.

The drift rows read the output common mode from 6 ns after the start of
each hold to its end. The first nanoseconds hold the charge that the
output bootstraps and the MDAC switches take from the outputs, which the
common-mode loop removes within a few of its 2.5 ns time constants. The
excursion from VCM over the whole hold, that kick included, is printed by
the residue bench as residue.cm_excursion_folded_mv and
residue.cm_excursion_telescopic_mv and has no row. The tracking row follows
from the 48 dB stretch SNDR. Its derivation is given beside the row in
signoff/lulpipe.toml.

The drawn core (signoff/lulpipe_core.toml, kind analog) has no DRC error
in the kit's KLayout deck nor in Magic's full rules, matches its schematic
in LVS, covers 28 606 um2 (157.4 um by 181.7 um) and carries 1722 fF of
extracted wiring. Its stage 1 array extracts to 223.05 fF of Cs and
223.07 fF of Cf a side. The four planted faults are caught: a stage 1 Cs
unit wired to the other side's plate fails LVS, a vbpc bias device drawn
one and a half times too wide fails ota_gain_folded, a vbnc bias device
drawn ten times too wide fails the model's SNDR row, and one alignment
register too few fails the logic bench.

The comparator thresholds are untrimmed, as mean plus and minus three sigma
over 30 fixed-seed mismatch samples, in mV of differential input, against a
limit of 60 mV either way (comparator.error_*_mv, schematic, same run).

| Threshold | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| +Vref/4 | -17.3 to 15.5 | -22.2 to 11.2 | -17.8 to 20.1 |
| -Vref/4 | -18.4 to 18.6 | -13.7 to 23.6 | -26.8 to 22.5 |
| +Vref/2 | -18.6 to 25.2 | -27.4 to 19.0 | -18.9 to 37.6 |
| 0 | -17.5 to 19.4 | -16.7 to 18.9 | -24.7 to 28.0 |
| -Vref/2 | -23.9 to 19.2 | -17.8 to 27.6 | -38.0 to 23.4 |

The slowest decision at 1 mV of overdrive over those samples
(comparator.decision_ns) is 1.22 ns at tt, 2.79 ns at ss_cold and 0.89 ns
at ff_hot, against the 5 ns of the budget.

Outside CI, `make crossings` ran the short benches at four more corners
and the whole converter at ff, 1.71 V, 125 C, and `make mismatch` ran the
converter over ten seeds. doc/sweeps.rst records both with every miss.
The crossings record predates the 20% rise of the OTA currents
(doc/notes.rst) and the stage logic split; of it only the residue bench
was run again on commit 9496578, and every residue row holds at the four
crossings, stage 1 settling at ss_hot with 0.1 ns to spare. The mismatch record (commit 9496578) stands in signoff/pending:
five of the ten seeds move ramp codes, seed 3 by two and seed 5 by three
codes, because the OTA offset is not cancelled.

doc/datasheet.rst gives the converter as a datasheet, with the spectrum,
DNL and INL at the worst corner, the OTA's loop gain, the stage 1 residue
transfer, the drawn core and the noise estimate.

`signoff run --release` was tried on both configurations in a fresh clone
of commit 284d826, and both ended with SIGNOFF PASS: every locked row is
met, the four planted faults are caught, and no item that signoff judges
stands in signoff/pending. It was not repeated on commit 9496578, whose
two CI runs above ended with SIGNOFF PASS on both configurations. The
project's own rows (mismatch_offset, see above, and ci_time_8_cores, see
Run time) stay listed there, and no release has been cut.

### Run time

The CI run above (commit 9496578, 8 cores, both configurations side by
side) took 2082 s of wall time and 176.3 minutes of CPU time (174.5 user,
1.9 system, from the shell's `times` at the end of .ci/run). Under that
load the converter bench took 21.6 to 24.9 minutes a corner (its
characterisation runs beside the transistor deck), start-up 6.2 to 7.0,
the model bench 5.9 to 6.5, the comparator about 7 a corner for 30
samples (0.2 to 0.7 minutes a sample), residue 2.0 to 3.3, ota_ac 1.8 to
2.3 and the flow 5.2. The planted faults took 566 s after the rows, most
of it the model fault, which reruns the model bench at every corner.

A second run of `.ci/run` in a fresh clone of the same commit, held to two
cores by `taskset -c 0,1` with no other simulation on the machine, ended with
SIGNOFF PASS on both configurations after 5631 s (94 minutes) of wall
time and 184.4 minutes of CPU time: the rows took 4640 s and the faults
975 s. A machine of 2 cores therefore ends CI 26 minutes inside its 120,
and inside the plan's line of 100 minutes.

A third run, in a fresh clone of commit 084245c (which changes only
documents, plots, signoff/pending and the mismatch recipe of the Makefile
after 9496578), ended with SIGNOFF PASS on both configurations and the
same row figures after 1904 s on 8 cores and 174.5 minutes of CPU time.

Against the plan's budget of 190 CPU minutes, about 30 minutes on 8 cores
and under 100 on 2, the CPU time and the 2-core time are met and the
8-core time is 32 to 35 minutes. One converter corner (22 to 25 minutes
under load) followed by the model fault sets the 8-core time; splitting
the converter deck across cores would shorten it only by adding warm-up
cycles, and so CPU time, to the 2-core run, which is the harder bound. It
stands in signoff/pending as ci_time_8_cores. The savings that brought CI
here from 45 minutes and 238 CPU minutes (commit 284d826) are in
doc/notes.rst: the stage logic split and the 5 ns step bound.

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
| `make layout` | draws core12 from layout/core12.tcl into build/layout/core12.gds |
| `make sim` | whole converter at typical, prints the 64 ramp codes with their ideal values |
| `make flow` | the correction logic through the stock OpenROAD flow (flow/run.sh), prints its violations and slack |
| `make test` | what CI runs: builds the RTL and the layout, runs the directed test of the correction logic, the known-answer test of the tracking fit and the tests of analysis/ (each prints its passed and failed cases), then `signoff run` on both configurations in signoff/ side by side |
| `make crossings` | short benches at ss_hot, ff_hot_low, ss_rc_low and ff_rc_high (sweeps/crossings.toml), the 38-sample tracking bench, the decoupling bench, and the converter at ff_hot_low |
| `make mismatch` | the converter at tt over ten fixed seeds with every device's mismatch on (sweeps/mismatch.toml) |
| `make plots` | the datasheet's plots from a finished `make test` (doc/plot_datasheet.py, matplotlib from PyPI in a venv under build/) |

`.ci/run` installs what is missing and calls `make test`. The picture of
the layout is made by `$PYTHON_EXE layout/plot_layout.py` after `make
layout`.
