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

RESULTS_TABLE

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
