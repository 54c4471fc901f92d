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
it. The table below counts the rises of PHI1 after the sampling instant,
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

The figures below come from one run of `.ci/run` in a fresh clone
(signoff run of signoff/lulpipe.toml, commit 3b3bf54, 2026-12-20) at tt
(1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.89 V, 125 C).
Every figure is from the schematic with junction areas and estimated wire
loads. Rows that the specification states for the extracted core still run
on the schematic, because core12 is not drawn yet. Each figure is named
BENCH.FIGURE as the bench prints it.

| Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| converter.ramp_error_codes, 64-sample ramp | 0 at tt, 1 elsewhere | 0 | 0 | 0 |
| converter.order_error_codes, 12 scrambled codes | 0 at tt, 1 elsewhere | 0 | 0 | 0 |
| converter.power_mw | 3.5 mW at tt | 1.108 | | |
| startup.settle_cycles | 20 cycles | 6 | 6 | 6 |
| residue.stage1_error_pct | 0.25% FS | 0.055 | 0.059 | 0.096 |
| residue.cm_drift_folded_mv | 20 mV | 4.9 | 12.9 | 6.8 |
| residue.cm_drift_telescopic_mv | 20 mV | 2.3 | 7.2 | 5.5 |
| ota_ac.gain_folded_db | 64 dB min | 70.1 | 71.4 | 66.9 |
| ota_ac.gain_telescopic_db | 64 dB min | 71.8 | 73.3 | 68.1 |
| ota_ac.pm_folded_deg | 60 deg min | 84.7 | 85.4 | 82.9 |
| ota_ac.pm_telescopic_deg | 60 deg min | 88.6 | 89.5 | 86.6 |
| ota_ac.cm_pm_folded_deg | 45 deg min | 73.0 | 76.4 | 74.3 |
| ota_ac.cm_pm_telescopic_deg | 45 deg min | 77.8 | 81.6 | 79.0 |

The comparator thresholds are untrimmed, as mean plus and minus three sigma
over 30 fixed-seed mismatch samples, in mV of differential input, against a
limit of 60 mV either way (comparator.error_*_mv, same run).

| Threshold | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| +Vref/4 | -17.3 to 15.5 | -22.2 to 11.2 | -17.8 to 20.1 |
| -Vref/4 | -18.4 to 18.6 | -13.7 to 23.6 | -26.8 to 22.5 |
| +Vref/2 | -18.6 to 25.2 | -27.4 to 19.0 | -18.9 to 37.6 |
| 0 | -17.4 to 19.4 | -16.7 to 19.0 | -24.5 to 28.1 |
| -Vref/2 | -24.4 to 19.4 | -17.9 to 27.6 | -38.8 to 23.6 |

The slowest decision at 1 mV of overdrive over those samples
(comparator.decision_ns) is 1.22 ns at tt, 2.79 ns at ss_cold and 0.89 ns
at ff_hot, against the 5 ns of the budget.

Not built yet, and listed in signoff/pending: the real-number model (so the
SNDR rows and the model's agreement with the transistors), the logic bench
and reset test, the OpenROAD flow, the drawn and extracted core with its
configuration of kind analog, the tracking bench of the stage 1 input, the
mismatch run of the whole converter, the planted faults and the datasheet.

### Run time

The same CI run took 1281 s of wall time on 8 cores. With up to eight runs
sharing the machine, each run's wall time was 1195 to 1280 s for the
converter at each corner, 13 to 21 s for a comparator sample, 99 to 103 s
for residue, 147 to 159 s for startup and 79 to 104 s for ota_ac. The wall
times of all 102 runs add up to 102 minutes, an upper bound on their CPU
time. A comparator sample run alone took about 11 s of CPU.

## Commands

The project needs ngspice (with XSPICE and its Icarus shim ivlng), Icarus
Verilog, the SKY130 kit under `$PDK_ROOT` and `signoff`, the sign-off command
of this workplace, which judges every figure against the locked limits.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

| Command | What it does |
| --- | --- |
| `make sim` | whole converter at typical, prints the 64 ramp codes with their ideal values |
| `make test` | what CI runs: builds the RTL, runs the directed test of the correction logic, then `signoff run` on every configuration in signoff/ |
| `make crossings` | the short benches at ss 1.71 V 125 C and ff 1.71 V 125 C |

`.ci/run` installs what is missing and calls `make test`.
