=====================
Crossings and mismatch
=====================

These runs are kept outside CI because of their length. Their
configurations are sweeps/crossings.toml and sweeps/mismatch.toml, which
include the sign-off configuration, so every bench, cell and limit is the
one that CI uses. Each record below names the command, the commit and the
date of its run, and lists every miss. The crossings record and the two
older mismatch records predate the 20% rise of the OTA currents
(doc/notes.rst, stage 1 settling at 125 C) and the stage logic split; of
the crossings only the residue bench has been run again since (1.1 and
1.2).

1. Corner crossings
===================

The specification's ranges allow four corners beyond tt, ss_cold and
ff_hot. `make crossings` runs each block's shortest bench at each of them,
the comparator with 10 mismatch samples, the reference decoupling bench at
all seven corners, and the whole converter once at ff_hot_low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.71 V
     - 125 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ss_rc_low
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - 125 C
     - high

The short benches ran on commit 044c6b8 with the extracted core12, on
2026-12-21, as ``signoff sim sweeps/crossings.toml ota_ac residue tracking
startup --samples 0`` and ``signoff sim sweeps/crossings.toml comparator
--samples 10`` at the four corners, and the converter as ``signoff sim
sweeps/crossings.toml converter --corner ff_hot_low``. The table below
gives the figures against the rows of CI. Every row held at every
crossing except stage1_settle, which missed at the three hot corners; the
residue bench after the rise of the OTA currents (1.1) meets it there.

.. list-table::
   :header-rows: 1

   * - Figure (row limit)
     - ss_hot
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - OTA 1 gain, folded / telescopic (64 dB min)
     - 68.5 / 69.7
     - 66.6 / 67.4
     - 72.0 / 74.5
     - 67.7 / 68.5
   * - OTA 2 gain, folded / telescopic (64 dB min)
     - 67.9 / 69.0
     - 65.7 / 67.2
     - 71.4 / 73.7
     - 66.6 / 67.9
   * - OTA 1 phase margin, folded / telescopic (60 deg min)
     - 83.6 / 87.5
     - 82.4 / 87.2
     - 85.3 / 91.6
     - 83.4 / 87.6
   * - OTA 2 phase margin, folded / telescopic (60 deg min)
     - 86.6 / 88.5
     - 85.8 / 87.8
     - 89.8 / 92.5
     - 86.4 / 88.3
   * - OTA 1 CM phase margin, folded / telescopic (45 deg min)
     - 79.4 / 83.3
     - 78.9 / 83.5
     - 75.2 / 80.7
     - 78.8 / 83.3
   * - OTA 2 CM phase margin, folded / telescopic (45 deg min)
     - 79.9 / 83.5
     - 78.4 / 82.8
     - 74.8 / 79.5
     - 79.0 / 83.2
   * - Stage 1 residue error (0.25 % FS max)
     - 0.101
     - 0.107
     - 0.054
     - 0.101
   * - Stage 1 settling to 0.25 mV (40 ns max)
     - 43.2, missed
     - 41.0, missed
     - 31.7
     - 42.3, missed
   * - CM drift, folded / telescopic (20 mV max)
     - 10.9 / 10.1
     - 11.0 / 11.2
     - 11.4 / 8.3
     - 9.4 / 9.5
   * - CM excursion over the whole hold, folded / telescopic (mV, no row)
     - 74.8 / 88.7
     - 72.4 / 87.0
     - 79.1 / 70.1
     - 74.5 / 85.2
   * - Tracking error, rms (1.57 mV max)
     - 0.69
     - 0.76
     - 0.25
     - 0.65
   * - Tracking fit: delay (ps) / level (%)
     - -301 / -0.172
     - -152 / -0.191
     - -47 / -0.065
     - -185 / -0.163
   * - Start-up (20 cycles max)
     - 9
     - 8
     - 7
     - 8
   * - Comparator, worst mean +- 3 sigma of 10 samples (60 mV max)
     - 46.2 (+Vref/2)
     - 56.2 (+Vref/2)
     - 30.0 (-Vref/2)
     - 50.1 (+Vref/2)
   * - VREFN decoupling at 0.75 V (10 pF min)
     - 10.29
     - 10.43
     - 10.44
     - 10.43

The comparator's +Vref/2 flash threshold at ff_hot_low comes within 4 mV
of its limit on this 10-sample estimate, where the 30-sample CI run at
ff_hot gave 37.6 mV. The decoupling bench also ran at tt, ss_cold and
ff_hot (10.45, 10.44 and 10.43 pF at 0.75 V).

The whole converter at ff_hot_low gave every ramp code, every scrambled
code and both over-range samples and their followers exactly, and
1.12 mW.

1.1 Residue at the crossings after the rise of the OTA currents
---------------------------------------------------------------

The residue bench alone ran again at the four crossings on commit 9496578
on 2026-12-21, after the 20% rise of the OTA currents and the stage logic
split, as ``signoff sim sweeps/crossings.toml residue --corner
ss_hot,ff_hot_low,ss_rc_low,ff_rc_high --samples 0``. Every residue row
now holds at every crossing; the settling row at ss_hot holds with only
0.1 ns to spare. The other benches of the table above were not run again.

.. list-table::
   :header-rows: 1

   * - Figure (row limit)
     - ss_hot
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - Stage 1 residue error (0.25 % FS max)
     - 0.113
     - 0.121
     - 0.060
     - 0.098
   * - Stage 1 settling to 0.25 mV (40 ns max)
     - 39.9
     - 36.7
     - 29.0
     - 37.9
   * - CM drift, folded / telescopic (20 mV max)
     - 9.7 / 9.3
     - 10.0 / 10.3
     - 9.3 / 6.8
     - 8.6 / 9.1

1.2 Residue at the crossings with full-scale and over-range swings
------------------------------------------------------------------

The residue bench with full-scale alternation and over-range samples
(README, Results), whose drift windows take their values at both ends,
ran at the four crossings on 2026-12-23 as ``signoff sim
sweeps/crossings.toml residue --corner C --samples 0`` for each crossing
C: on commit a33781d, with the 4.8/0.5 OTA loads, and on the design before
it (commit 705c5c2 with this bench). The figures of the new design are
given first. The drift rows now hold at every crossing, where the old
design missed the folded row at three. The settling row, which reads the
staircase, misses at ss_hot, ff_hot_low and ff_rc_high with both designs;
the old design read 42.7, 40.0 and 41.1 ns there, so the loads do not
cause it, and it has not been traced since record 1.1. The settling of
every in-range sample (residue.stage1_settle_all_ns, no row) misses the
40 ns line at the same three crossings, as it does at ff_hot and ss_cold
in CI (signoff/pending).
The other benches of the table in 1 were not run again.

.. list-table::
   :header-rows: 1

   * - Figure (row limit)
     - ss_hot
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - Stage 1 residue error (0.25 % FS max)
     - 0.143
     - 0.152
     - 0.067
     - 0.117
   * - Stage 1 settling to 0.25 mV, staircase (40 ns max)
     - 42.7, missed
     - 40.1, missed
     - 31.8
     - 41.1, missed
   * - Stage 1 settling to 0.25 mV, every in-range sample (no row)
     - 47.0
     - 44.7
     - 37.4
     - 45.7
   * - CM drift, folded / telescopic (20 mV max)
     - 9.7 / 5.6
     - 7.2 / 5.4
     - 16.4 / 6.9
     - 9.3 / 4.6
   * - CM drift of the old design, folded / telescopic
     - 21.5 / 17.1
     - 20.2 / 19.2
     - 16.1 / 12.5
     - 25.1 / 16.5
   * - CM excursion over the whole hold, folded / telescopic (mV, no row)
     - 108.9 / 124.8
     - 108.3 / 125.7
     - 112.6 / 137.0
     - 108.5 / 118.1

2. Converter under mismatch
===========================

`make mismatch` runs the converter at tt over ten fixed seeds with every
device's mismatch on. Since the offset calibration it runs the bench
calibrated of sweeps/mismatch.toml (benches/converter.py --calibrate),
which raises CAL after eight cycles, gives the search 40 cycles and then
runs the converter bench's ramp, scrambled codes and over-range samples,
and it runs the model bench over the same ten seeds. The older records
(2.2 to 2.4) ran the converter bench without calibration; their offset is
the mean of code minus ideal code over the 64 ramp samples, and their
error after offset removal subtracts that offset rounded to a whole code,
which counts the clipped ends of the ramp as errors (design review G1).

2.1 Calibrated, drawn signal path
---------------------------------

This run was made on commit 12d7e0c on 2026-12-21, as ``signoff sim
sweeps/mismatch.toml calibrated --corner tt --samples 10 -j 4`` held to
six cores by ``taskset -c 2-7`` beside a CI run on the other two (68.5
minutes, 243 CPU minutes), and the model bench over the same seeds as
``signoff sim sweeps/mismatch.toml model --corner tt --samples 10 -j 2``
(30 minutes on two cores). `make mismatch` runs both in turn.

Each seed calibrated in 43 cycles, and no search saturated. The search
itself brackets the offset that a seed had before calibration: with the
trim code c found and one step s (0.218 to 0.219 LSB here, from each
run's characterisation), the untrimmed offset lay in [-(c + 1) s, -c s)
and the offset left lies in [-s, 0), that is between -0.22 and 0 codes,
for every seed. The table below lists every seed.

.. list-table::
   :header-rows: 1

   * - Seed
     - OFFSET found
     - Offset before (codes)
     - Ramp error (codes)
     - Scrambled codes error (codes)
     - Over-range error (codes)
     - Error after over-range (codes)
     - Power (mW)
   * - 1
     - -5
     - 0.87 to 1.09
     - 0
     - 0
     - 0
     - 0
     - 1.326
   * - 2
     - -9
     - 1.75 to 1.97
     - 0
     - 0
     - 0
     - 0
     - 1.346
   * - 3
     - -4
     - 0.66 to 0.88
     - 0
     - 0
     - 0
     - 0
     - 1.375
   * - 4
     - -8
     - 1.53 to 1.75
     - 0
     - 0
     - 0
     - 0
     - 1.329
   * - 5
     - -4
     - 0.66 to 0.88
     - 0
     - 0
     - 0
     - 0
     - 1.363
   * - 6
     - 0
     - -0.22 to 0.00
     - 0
     - 0
     - 0
     - 0
     - 1.407
   * - 7
     - -4
     - 0.66 to 0.88
     - 0
     - 0
     - 0
     - 1
     - 1.389
   * - 8
     - -2
     - 0.22 to 0.44
     - 0
     - 0
     - 0
     - 0
     - 1.420
   * - 9
     - 1
     - -0.44 to -0.22
     - 0
     - 0
     - 0
     - 0
     - 1.363
   * - 10
     - 13
     - -3.07 to -2.85
     - 0
     - 0
     - 0
     - 0
     - 1.375

Every ramp, scrambled and over-range code came out exact on all ten seeds,
and nine of the ten meet every exact-code row of tt. Seed 7 read code 36
for the centre of code 37 that follows the +0.6 V over-range sample, one
code off. Its offset left lies in [-0.22, 0) codes like the others', so
that sample carries at least 0.28 LSB of error from the over-range
before it; without mismatch the converter reads it exactly at every
corner (converter.recovery_error_codes 0). The offset left always lies
below zero, by up to one step, which uses up to 0.22 of the half code
that a centre has. Seed 7 stays listed in signoff/pending. Before calibration the offsets spread over -3.07 to
+1.97 codes (seed 10 the widest, -2.85 to -3.07), against -1 to +3.0
codes in the older record (2.2), whose seeds drew a netlist without the
trim cell. The ramp fit over the unclipped samples (calibrated.ramp_fit_*)
reads 0.000 codes of offset, 0.0000% of gain error and 0 codes of
residual on every seed: at code centres a calibrated converter with all
codes exact leaves nothing to fit, so the fit bounds the transistors'
gain error only to about 0.4% (half a code over the ramp), and the offset
left is known to the search's step, not to the 1/16 LSB of a transition
fit. The calibration bench of CI resolves it to 1/8 LSB with probes on
seeds 1 and 2 (README, Results): within 0.125 and 0.25 LSB.

The run also printed, and judged in a row that has since been dropped
from sweeps/mismatch.toml, the model's offset at the trim code that each
seed found. The model's block decks draw their own mismatch, not the
converter deck's, so that figure belongs to another sample of the design
(doc/notes.rst); it read 0.04 to 2.85 codes.

The model bench over the same ten seeds gives the table below. Its
offsets and gain errors are the model's static transfer at OFFSET 0 (1/16
LSB a step), for a mismatch sample of each block deck rather than of the
converter deck.

.. list-table::
   :header-rows: 1

   * - Seed
     - SNDR (dB)
     - SFDR (dB)
     - DNL (LSB)
     - INL (LSB)
     - Offset, untrimmed (codes)
     - Gain error (%)
   * - 1
     - 49.08
     - 69.5
     - 0.18
     - 0.19
     - 1.33
     - -0.062
   * - 2
     - 49.04
     - 66.8
     - 0.17
     - 0.25
     - 1.50
     - -0.058
   * - 3
     - 49.30
     - 69.9
     - 0.09
     - 0.16
     - 2.17
     - -0.052
   * - 4
     - 49.09
     - 67.5
     - 0.12
     - 0.19
     - 0.71
     - -0.050
   * - 5
     - 49.33
     - 67.6
     - 0.14
     - 0.14
     - 0.02
     - -0.059
   * - 6
     - 49.11
     - 69.2
     - 0.13
     - 0.20
     - -0.39
     - -0.061
   * - 7
     - 49.32
     - 68.1
     - 0.17
     - 0.17
     - -0.01
     - -0.042
   * - 8
     - 49.15
     - 70.3
     - 0.09
     - 0.14
     - 0.39
     - -0.091
   * - 9
     - 49.21
     - 67.3
     - 0.12
     - 0.20
     - -0.77
     - -0.059
   * - 10
     - 49.24
     - 69.5
     - 0.17
     - 0.21
     - -2.86
     - -0.062

No code is missing on any seed, and SNDR stays within 49.04 to 49.33 dB
against 49.34 dB without mismatch. The gain error spreads over -0.042 to
-0.091% and the untrimmed offset over -2.86 to +2.17 codes.


2.2 Extracted core12, after the logic split
-------------------------------------------

This run was made on commit 9496578 on 2026-12-21 (`make mismatch`, ten
seeds run together), with core12 from its extraction, after the 20% rise
of the OTA currents and the stage logic split. Three of the ten
transistor decks (seeds 1, 5 and 7) were killed when the machine ran out
of its 24 GB; each was run again by hand in its own run folder, with the
same deck and the same header, and so the same seed. The make target now
runs four samples at a time and prints NO FIGURES for a sample whose run
failed. The table below lists every seed.

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset (codes)
     - Ramp error (codes)
     - Ramp error after offset (codes)
     - Scrambled codes error (codes)
     - Over-range error (codes)
     - Error after over-range (codes)
     - Power (mW)
   * - 1
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.273
   * - 2
     - 0.22
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1.292
   * - 3
     - 1.23
     - 2
     - 1
     - 2
     - 0
     - 2
     - 1.321
   * - 4
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.277
   * - 5
     - 2.97
     - 3
     - 2
     - 3
     - 0
     - 3
     - 1.315
   * - 6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.355
   * - 7
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.337
   * - 8
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.371
   * - 9
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.312
   * - 10
     - -1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.326

Every over-range sample clips correctly. Five of the ten seeds miss the
exact-code rows that hold at tt without mismatch; seed 3 moves codes by
two and seed 5 by three, beyond the one code that the corner rows allow.
The offset spreads over -1 to +3.0 codes: the shared OTA is never idle, so
its offset is not cancelled (design review R7). After removing the offset,
seeds 2 and 3 keep one code wrong and seed 5 two. Power spreads over 1.273
to 1.371 mW against 1.336 mW without mismatch. The specification has no
row for the converter under mismatch; these misses are listed in
signoff/pending, and a start-up offset calibration is the candidate
remedy.

2.3 Extracted core12, before the rise of the OTA currents
---------------------------------------------------------

This run was made on commit b6c5a4b on 2026-12-21, with core12 from its
extraction. The table below lists every seed.

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset (codes)
     - Ramp error (codes)
     - Ramp error after offset (codes)
     - Scrambled codes error (codes)
     - Over-range error (codes)
     - Error after over-range (codes)
     - Power (mW)
   * - 1
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.066
   * - 2
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.079
   * - 3
     - 1.09
     - 2
     - 1
     - 2
     - 0
     - 2
     - 1.107
   * - 4
     - 0.02
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1.069
   * - 5
     - 1.98
     - 2
     - 1
     - 2
     - 0
     - 2
     - 1.101
   * - 6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.136
   * - 7
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.119
   * - 8
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.149
   * - 9
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.099
   * - 10
     - -0.81
     - 1
     - 1
     - 1
     - 0
     - 1
     - 1.111

Every over-range sample clips correctly. Six of the ten seeds miss the
exact-code rows that hold at tt without mismatch, and two of them (seeds
3 and 5) move codes by two, beyond the one code that the corner rows
allow. The offset spreads over -0.8 to +2.0 codes, which is the case R7
of the design review predicted: the shared OTA is never idle, so its
offset is not cancelled. After removing the offset, four seeds (3, 4, 5
and 10) still have one code wrong on the ramp, so mismatch also moves
individual transitions by up to a code. A start-up offset calibration is
the candidate remedy. The specification has no row for the converter
under mismatch; signoff/pending listed these misses until the run of
2.2 took their place.

2.4 Schematic core12
--------------------

An earlier run on commit eabaea5 on 2026-12-20, before core12 had its
layout key, held core12 as its schematic without wire loads. Its seeds
draw different devices, because the extraction splits each device into
its fingers, so the two runs are not seed-for-seed comparable. The table
below lists every seed of that run.

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset (codes)
     - Ramp error (codes)
     - Ramp error after offset (codes)
     - Scrambled codes error (codes)
     - Over-range error (codes)
     - Error after over-range (codes)
     - Power (mW)
   * - 1
     - -1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.060
   * - 2
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.073
   * - 3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1.100
   * - 4
     - -1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.061
   * - 5
     - -0.97
     - 1
     - 1
     - 1
     - 0
     - 1
     - 1.095
   * - 6
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.129
   * - 7
     - -1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.114
   * - 8
     - 0.09
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1.144
   * - 9
     - -0.08
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1.094
   * - 10
     - -1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1.102

No seed of that run moves any code by more than one, and every over-range
sample clips correctly. Eight of the ten seeds miss the exact-code rows
(seeds 1 and 4 to 10), the offset spreads over -1 to +1 codes, and after
removing it three seeds (5, 8 and 9) still have one code wrong on the
ramp.
