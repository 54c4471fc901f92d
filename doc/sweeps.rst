=====================
Crossings and mismatch
=====================

These runs are kept outside CI because of their length. Their
configurations are sweeps/crossings.toml and sweeps/mismatch.toml, which
include the sign-off configuration, so every bench, cell and limit is the
one that CI uses. Each record below names the command, the commit and the
date of its run, and lists every miss.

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

CROSSINGS_TABLE

2. Converter under mismatch
===========================

`make mismatch` runs the converter bench at tt over ten fixed seeds with
every device's mismatch on. The run below was made on commit eabaea5 on
2026-12-20, before core12 had its layout key, so core12 is its schematic
without wire loads here. Its command was
``signoff sim sweeps/mismatch.toml converter --corner tt --samples 10``.
The offset is the mean of code minus ideal code over the 64 ramp samples,
and the error after offset removal subtracts that offset rounded to a
whole code.

The table below lists every seed.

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

No seed moves any code by more than one, and every over-range sample
clips correctly. Eight of the ten seeds miss the exact-code rows that hold
at tt without mismatch (seeds 1 and 4 to 10), which is the case R7 of the
design review predicted: the shared OTA is never idle, so its offset is
not cancelled, and the offset spreads over -1 to +1 codes (sigma 0.70
codes over the ten seeds). After removing the offset, three seeds (5, 8
and 9) still have one code wrong on the ramp, so mismatch also moves
individual transitions by up to a code. A start-up offset calibration is
the candidate remedy; the specification has no row for the converter
under mismatch.
