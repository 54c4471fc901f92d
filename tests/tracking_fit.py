#!/usr/bin/env python3
# ==========================================================================
# tracking_fit.py: known-answer test of the tracking bench's fit
# ==========================================================================
# Runs benches/tracking.sp with stage 1 replaced by a stand-in whose held
# error, delay and decisions are known, and checks every printed figure.

import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NWARM, NSAMP = 8, 38
FIN, AMP = 1.84e6, 0.5


def expected(dly, c0, c1, c3):
    w = 2 * math.pi * FIN
    vin, slope, error = [], [], []
    for k in range(NSAMP):
        t = (NWARM + k + 1) * 100e-9 - 0.1e-9 + dly
        v = AMP * math.sin(w * t)
        vin.append(v)
        slope.append(AMP * w * math.cos(w * t))
        error.append(c0 + c1 * v + c3 * v ** 3)

    def mean(values):
        return sum(values) / len(values)

    # least squares on centred sums, error = a0 + a1 vin + a2 slope
    mv, ms, me = mean(vin), mean(slope), mean(error)
    xc = [v - mv for v in vin]
    yc = [s - ms for s in slope]
    ec = [e - me for e in error]
    sxx = mean([x * x for x in xc])
    syy = mean([y * y for y in yc])
    sxy = mean([x * y for x, y in zip(xc, yc)])
    sxe = mean([x * e for x, e in zip(xc, ec)])
    sye = mean([y * e for y, e in zip(yc, ec)])
    det = sxx * syy - sxy * sxy
    a1 = (syy * sxe - sxy * sye) / det
    a2 = (sxx * sye - sxy * sxe) / det
    a0 = me - a1 * mv - a2 * ms
    left = [e - a0 - a1 * v - a2 * s for e, v, s in zip(error, vin, slope)]
    return {
        "error_rms_mv": math.sqrt(mean([e * e for e in error])) * 1e3,
        "error_worst_mv": max(abs(e) for e in error) * 1e3,
        "delay_ps": dly * 1e12,
        "fit_offset_mv": a0 * 1e3,
        "fit_level_pct": a1 * 100,
        "fit_residual_mv": math.sqrt(mean([r * r for r in left])) * 1e3,
    }


def run(params, drop_decisions=False):
    with tempfile.TemporaryDirectory() as tmp:
        benches = Path(tmp) / "benches"
        cells = Path(tmp) / "cells"
        benches.mkdir()
        cells.mkdir()
        (cells / "stage_pair.spice").write_text("* not used by the stand-in\n")
        shutil.copy(ROOT / "benches" / "lulpipe_bench.inc", benches)
        stub = (ROOT / "tests" / "cases" / "tracking_stub.inc").read_text()
        if drop_decisions:
            stub = stub.replace("xpair1 vdd pairstub\n", "")
        (benches / "front_end.inc").write_text(stub)
        deck = (ROOT / "benches" / "tracking.sp").read_text().splitlines()
        header = [".param vdd = 1.8"] + [f".param {k} = {v}" for k, v in params.items()]
        (benches / "tracking.sp").write_text("\n".join(deck[:1] + header + deck[1:]) + "\n")
        result = subprocess.run(["ngspice", "-b", "tracking.sp"], cwd=benches,
                                capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result.returncode, figures


TOLERANCE = {
    "error_rms_mv": 0.005,
    "error_worst_mv": 0.005,
    "delay_ps": 1.0,
    "fit_offset_mv": 0.005,
    "fit_level_pct": 0.002,
    "fit_residual_mv": 0.005,
}

passed = failed = 0


def check(name, ok, detail=""):
    global passed, failed
    if ok:
        passed += 1
        print(f"pass  {name}")
    else:
        failed += 1
        print(f"FAIL  {name} {detail}")


# two stand-ins with opposite signs of every term
for label, dly, c0, c1, c3 in (("early, positive offset", 350e-12, 0.4e-3, -0.002, 0.004),
                               ("late, negative offset", 120e-12, -0.3e-3, 0.003, -0.002)):
    code, figures = run({"dly": f"{dly * 1e12:g}p", "c0": f"{c0 * 1e3:g}m",
                         "c1": c1, "c3": c3})
    check(f"{label}: deck exits 0", code == 0, f"(exit {code})")
    want = expected(dly, c0, c1, c3)
    for name, value in want.items():
        got = figures.get(name)
        ok = got is not None and abs(got - value) <= TOLERANCE[name]
        check(f"{label}: {name} {value:.4f}", ok, f"(printed {got})")

# a stand-in with no decision lines must fail before any figure
code, figures = run({"dly": "350p", "c0": "0.4m", "c1": -0.002, "c3": 0.004},
                    drop_decisions=True)
check("missing decisions: deck fails", code != 0, f"(exit {code})")
check("missing decisions: no figure printed", not any(k in figures for k in TOLERANCE),
      f"(printed {sorted(k for k in figures if k in TOLERANCE)})")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
