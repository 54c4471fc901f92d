#!/usr/bin/env python3
# ==========================================================================
# analysis_test.py: known-answer tests of the analysis package
# ==========================================================================

import cmath
import math
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = ROOT / "build" / "analysis_test"
sys.path.insert(0, str(ROOT))

N, BIN = 4096, 753
passed = failed = 0


def check(name, ok, detail=""):
    global passed, failed
    if ok:
        passed += 1
        print(f"pass  {name}")
    else:
        failed += 1
        print(f"FAIL  {name} {detail}")


def close(name, got, want, tolerance):
    check(f"{name} {want:.4f}", got is not None and abs(got - want) <= tolerance,
          f"(got {got})")


def raises(call):
    try:
        call()
    except analysis.AnalysisError:
        return True
    return False


def cli(*args):
    result = subprocess.run([sys.executable, "-m", "analysis", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def write_codes(name, codes):
    path = RUN / name
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def quantise(vin):
    return min(max(math.floor(vin * 256) + 128, 0), 255)


def sine(amplitude, cycles, phase=0.0):
    return [amplitude * math.sin(2 * math.pi * cycles * n / N + phase) for n in range(N)]


def swap_bits(code, low, high):
    if (code >> low & 1) != (code >> high & 1):
        code ^= (1 << low) | (1 << high)
    return code


# Ramp of 16 samples per code from -130 to +130 LSB. Every step is a
# binary fraction of 1 LSB, so the quantiser is exact and every inner code
# is hit exactly 16 times, codes 0 and 255 each 48 times.
RAMP = [quantise((k + 0.5) / 4096 - 130 / 256) for k in range(260 * 16)]


# --------------------------------------------------------------------- FFT
def fft_cases():
    values = [random.Random(k).uniform(-1, 1) for k in range(16)]
    direct = [sum(v * cmath.exp(-2j * math.pi * k * n / 16) for n, v in enumerate(values))
              for k in range(16)]
    error = max(abs(a - b) for a, b in zip(analysis.fft(values), direct))
    check("fft of 16 points matches the direct DFT", error < 1e-12, f"(error {error:g})")
    check("fft of 12 points is refused", raises(lambda: analysis.fft([0.0] * 12)))


# ---------------------------------------------------------------- spectrum
def sine_cases():
    # Gaussian noise scaled to exactly the power that sets 43 dB. Its share
    # in the signal bin is 1/2047 of it, so the true SNDR is 43 dB to 0.01 dB.
    amplitude, target = 127.0, 43.0
    sigma = amplitude / math.sqrt(2) / 10 ** (target / 20)
    generator = random.Random(1234)
    noise = [generator.gauss(0, 1) for _ in range(N)]
    offset = sum(noise) / N
    scale = sigma / math.sqrt(sum((x - offset) ** 2 for x in noise) / N)
    samples = [127.5 + s + (x - offset) * scale for s, x in zip(sine(amplitude, BIN), noise)]

    found = analysis.spectrum(samples)
    check(f"noisy sine: signal bin found at {BIN}", found["signal_bin"] == BIN,
          f"(got {found['signal_bin']})")
    close("noisy sine: sndr_db", found["sndr_db"], target, 0.05)
    close("noisy sine: enob_bits", found["enob_bits"], (target - 1.76) / 6.02, 0.01)
    given = analysis.spectrum(samples, signal_bin=BIN, points=N)
    close("noisy sine, bin given: sndr_db", given["sndr_db"], target, 0.05)
    wrong = analysis.spectrum(samples, signal_bin=BIN - 1)
    check("noisy sine, wrong bin given: sndr_db below 0", wrong["sndr_db"] < 0,
          f"(got {wrong['sndr_db']:.2f})")

    # third harmonic only, folded from 2259 to 1837
    spur = 10 ** (-57.3 / 20)
    samples = [s + h for s, h in zip(sine(1.0, BIN), sine(spur, 3 * BIN, 0.3))]
    result = analysis.spectrum(samples)
    close("single spur: sfdr_db", result["sfdr_db"], 57.3, 0.05)
    close("single spur: sndr_db", result["sndr_db"], 57.3, 0.05)
    close("single spur: enob_bits", result["enob_bits"], (57.3 - 1.76) / 6.02, 0.001)
    check("single spur: spur bin 1837", result["spur_bin"] == 1837, f"(got {result['spur_bin']})")
    want = {2: 1506, 3: 1837, 4: 1084, 5: 331}
    check("single spur: harmonic bins 1506 1837 1084 331", result["harmonic_bins"] == want,
          f"(got {result['harmonic_bins']})")

    # A tone at Nyquist carries its whole power in one real bin.
    samples = [s + spur * (-1) ** n for n, s in enumerate(sine(1.0, BIN))]
    result = analysis.spectrum(samples)
    close("Nyquist spur: sfdr_db", result["sfdr_db"], 57.3 - 10 * math.log10(2), 0.05)
    check("Nyquist spur: spur bin 2048", result["spur_bin"] == N // 2, f"(got {result['spur_bin']})")

    # refused records
    tone = sine(1.0, BIN)
    check("spectrum: 4095 samples refused", raises(lambda: analysis.spectrum(tone[:-1])))
    check("spectrum: 8 samples refused", raises(lambda: analysis.spectrum(tone[:8])))
    check("spectrum: length other than points refused",
          raises(lambda: analysis.spectrum(tone, points=2048)))
    check("spectrum: bin 0 refused", raises(lambda: analysis.spectrum(tone, signal_bin=0)))
    check("spectrum: bin 2048 refused", raises(lambda: analysis.spectrum(tone, signal_bin=N // 2)))
    check("spectrum: constant record refused", raises(lambda: analysis.spectrum([128] * N)))
    check("spectrum: NaN sample refused",
          raises(lambda: analysis.spectrum(tone[:-1] + [float("nan")])))


def spectrum_cli_cases():
    codes = [quantise(v) for v in sine(0.49, BIN)]
    path = write_codes("sine_codes.txt", codes)
    want = analysis.spectrum(codes)
    for args in ((), ("--bin", BIN), ("--points", N)):
        result, figures = cli("spectrum", path, *args)
        label = " ".join(["cli spectrum", *map(str, args)])
        check(f"{label}: exits 0", result.returncode == 0, f"(exit {result.returncode})")
        check(f"{label}: prints the API figures",
              all(figures.get(name) == round(want[name], 3)
                  for name in ("sndr_db", "sfdr_db", "enob_bits"))
              and figures.get("signal_bin") == BIN, f"(printed {figures})")
    result, figures = cli("spectrum", path, "--bin", N // 2)
    check("cli spectrum --bin 2048: fails", result.returncode != 0 and not figures)


# --------------------------------------------------------------- linearity
def linearity_cases():
    result = analysis.linearity(RAMP)
    check("ideal ramp: DNL and INL exactly 0",
          result["dnl_lsb"] == 0 and result["inl_lsb"] == 0
          and not any(result["dnl"]) and not any(result["inl"]),
          f"(dnl {result['dnl_lsb']}, inl {result['inl_lsb']})")
    check("ideal ramp: no missing codes", result["missing_codes"] == 0)

    # MSB weight 2 LSB too large: codes 128 and 129 are missing and the top
    # clips. Inner hits 252 x 16 over 254 codes, so every other code reads
    # DNL = 127/126 - 1 = 1/126. INL climbs to 127/126 at code 127, drops by
    # 1 at each missing code and climbs back to 0 at code 254.
    wide = [min(code + 2, 255) if code >= 128 else code for code in RAMP]
    result = analysis.linearity(wide)
    check("MSB +2 LSB: 2 missing codes", result["missing_codes"] == 2,
          f"(got {result['missing_codes']})")
    close("MSB +2 LSB: dnl_lsb", result["dnl_lsb"], 1.0, 1e-9)
    check("MSB +2 LSB: worst DNL at code 128", result["dnl_code"] == 128,
          f"(got {result['dnl_code']})")
    close("MSB +2 LSB: DNL of code 130", result["dnl"][129], 1 / 126, 1e-9)
    close("MSB +2 LSB: inl_lsb", result["inl_lsb"], 127 / 126, 1e-9)
    check("MSB +2 LSB: worst INL at code 127", result["inl_code"] == 127,
          f"(got {result['inl_code']})")
    close("MSB +2 LSB: INL of code 129", result["inl"][128], -125 / 126, 1e-9)
    close("MSB +2 LSB: INL of code 254", result["inl"][253], 0.0, 1e-9)

    # Exchanged bits only permute the codes, so the histogram cannot see
    # them. The sample-by-sample comparison must.
    for low, high, error in ((0, 1, 1), (6, 7, 64)):
        swapped = [swap_bits(code, low, high) for code in RAMP]
        result = analysis.linearity(swapped)
        check(f"bits {low} and {high} exchanged: histogram DNL stays 0", result["dnl_lsb"] == 0)
        for first, second, order in ((swapped, RAMP, ""), (RAMP, swapped, ", reversed")):
            got = analysis.largest_error(first, second)
            check(f"bits {low} and {high} exchanged: largest error {error}{order}",
                  got == error, f"(got {got})")

    check("largest_error: unequal lengths refused",
          raises(lambda: analysis.largest_error(RAMP, RAMP[:-1])))
    check("largest_error: empty streams refused", raises(lambda: analysis.largest_error([], [])))
    check("linearity: ramp short of both ends refused",
          raises(lambda: analysis.linearity([c for c in RAMP if 0 < c < 255])))
    check("linearity: one sample per code refused",
          raises(lambda: analysis.linearity(list(range(256)))))


def linearity_cli_cases():
    wide = [min(code + 2, 255) if code >= 128 else code for code in RAMP]
    path = write_codes("msb_wide_codes.txt", wide)
    table = RUN / "msb_wide_table.csv"
    table.unlink(missing_ok=True)
    result, figures = cli("linearity", path, "--table", table)
    check("cli linearity: exits 0", result.returncode == 0, f"(exit {result.returncode})")
    check("cli linearity: dnl_lsb 1, inl_lsb 1.0079, 2 missing",
          figures.get("dnl_lsb") == 1.0 and figures.get("inl_lsb") == 1.0079
          and figures.get("missing_codes") == 2, f"(printed {figures})")
    rows = table.read_text().splitlines() if table.exists() else []
    check("cli linearity: table of 254 codes", len(rows) == 255 and rows[0] == "code,dnl,inl",
          f"({len(rows)} lines)")
    check("cli linearity: table row of code 128", "128,-1.000000,0.007937" in rows)

    result, figures = cli("linearity", path, "--table", RUN / "absent" / "table.csv")
    check("cli linearity: unwritable table fails", result.returncode != 0 and not figures)

    ideal = write_codes("ramp_codes.txt", RAMP)
    swapped = write_codes("swapped_codes.txt", [swap_bits(code, 0, 1) for code in RAMP])
    result, figures = cli("compare", swapped, ideal)
    check("cli compare: largest error 1", result.returncode == 0
          and figures.get("largest_error_codes") == 1, f"(printed {figures})")
    result, figures = cli("compare", path, write_codes("short_ramp.txt", RAMP[:-1]))
    check("cli compare: unequal lengths fail", result.returncode != 0 and not figures)


# ------------------------------------------------------- sine linearity
# Cycles and record length are coprime, so the phases fall on an even grid
# and every cumulative count is within 1 of its exact value. One count
# moves a transition by at most pi A / N = 0.0063 LSB (0.0015 LSB at the
# ends), so an ideal converter reads |DNL| < 0.013 and |INL| < 0.008 LSB.
SINE_POINTS, SINE_CYCLES = 1 << 16, 4093
AMPLITUDE = 0.51 * 256
TOLERANCE = 0.015
VOLTS = [0.51 * math.sin(2 * math.pi * SINE_CYCLES * n / SINE_POINTS)
         for n in range(SINE_POINTS)]
SINE_CODES = [quantise(v) for v in VOLTS]


def moved_quantise(vin, transition, shift):
    code = quantise(vin)
    if code == transition and vin * 256 + 128 < transition + shift:
        code -= 1
    return code


def sine_linearity_cases():
    result = analysis.sine_linearity(SINE_CODES)
    check(f"ideal sine: |DNL| and |INL| below {TOLERANCE}",
          result["dnl_lsb"] < TOLERANCE and result["inl_lsb"] < TOLERANCE,
          f"(dnl {result['dnl_lsb']:.4f}, inl {result['inl_lsb']:.4f})")
    check("ideal sine: same keys as the ramp method plus amplitude and offset",
          set(result) == set(analysis.linearity(RAMP)) | {"amplitude_lsb", "offset_lsb"})

    # The phase grid leaves a few thousandths of an LSB. Exactly zero would
    # mean the counts never reached the result.
    check("ideal sine: DNL not exactly 0", result["dnl_lsb"] > 0.001,
          f"(got {result['dnl_lsb']})")
    check("ideal sine: no missing codes", result["missing_codes"] == 0)
    close("ideal sine: amplitude_lsb", result["amplitude_lsb"], AMPLITUDE, 0.01)
    close("ideal sine: offset_lsb", result["offset_lsb"], 0.0, 0.01)

    shifted = analysis.sine_linearity([quantise(v + 2.5 / 256) for v in VOLTS])
    close("sine 2.5 LSB high: offset_lsb", shifted["offset_lsb"], 2.5, 0.01)
    close("sine 2.5 LSB high: amplitude_lsb", shifted["amplitude_lsb"], AMPLITUDE, 0.01)
    check(f"sine 2.5 LSB high: |DNL| and |INL| below {TOLERANCE}",
          shifted["dnl_lsb"] < TOLERANCE and shifted["inl_lsb"] < TOLERANCE,
          f"(dnl {shifted['dnl_lsb']:.4f}, inl {shifted['inl_lsb']:.4f})")

    # Transition 100 raised by 1/2 LSB: code 99 is 1.5 LSB wide, code 100
    # is 0.5 LSB, and the upper transition of code 99 sits 0.5 LSB high.
    moved = analysis.sine_linearity([moved_quantise(v, 100, 0.5) for v in VOLTS])
    close("transition 100 +0.5 LSB: DNL of code 99", moved["dnl"][98], 0.5, TOLERANCE)
    close("transition 100 +0.5 LSB: DNL of code 100", moved["dnl"][99], -0.5, TOLERANCE)
    close("transition 100 +0.5 LSB: INL of code 99", moved["inl"][98], 0.5, TOLERANCE)
    close("transition 100 +0.5 LSB: INL of code 100", moved["inl"][99], 0.0, TOLERANCE)
    check("transition 100 +0.5 LSB: worst DNL and INL at code 99",
          moved["dnl_code"] == 99 and moved["inl_code"] == 99,
          f"(dnl {moved['dnl_code']}, inl {moved['inl_code']})")

    # Bits 6 and 7 exchange codes 64..127 with 128..191. The sine density
    # is even about mid-scale, so both blocks hold the same hits and
    # transitions 64, 128 and 192 stay put. Inside, the hits of v in
    # [0, 64) are read as [-64, 0), which gives T(64 + j) =
    # A sin(asin(j / A) - asin(64 / A)) against the ideal j - 64. The INL
    # is -2.159 LSB at code 96 and +2.159 at code 158 by symmetry. The DNL
    # runs from -0.127 at code 64 to +0.144 at code 127.
    swapped = analysis.sine_linearity([swap_bits(code, 6, 7) for code in SINE_CODES])
    close("bits 6 and 7 exchanged: inl_lsb", swapped["inl_lsb"], 2.159, TOLERANCE)
    close("bits 6 and 7 exchanged: INL of code 96", swapped["inl"][95], -2.159, TOLERANCE)
    close("bits 6 and 7 exchanged: INL of code 158", swapped["inl"][157], 2.159, TOLERANCE)
    close("bits 6 and 7 exchanged: DNL of code 64", swapped["dnl"][63], -0.127, TOLERANCE)
    close("bits 6 and 7 exchanged: DNL of code 127", swapped["dnl"][126], 0.144, TOLERANCE)

    # Bits 0 and 1 exchange codes 4q + 1 and 4q + 2, so only the difference
    # of two neighbouring code densities shows. It is largest at the ends,
    # where code 1 holds the hits of [-126, -125) LSB. Placed from
    # T(1) = -127 these end at A sin(asin(-127 / A) + asin(-125 / A) -
    # asin(-126 / A)), so code 1 reads DNL -0.1087 and code 2 +0.1087, with
    # the mirror image at codes 253 and 254. Near mid-scale the density is
    # flat and the exchange cannot be seen.
    swapped = analysis.sine_linearity([swap_bits(code, 0, 1) for code in SINE_CODES])
    for code, want in ((1, -0.1087), (2, 0.1087), (253, 0.1087), (254, -0.1087)):
        close(f"bits 0 and 1 exchanged: DNL of code {code}", swapped["dnl"][code - 1], want, 0.005)
    close("bits 0 and 1 exchanged: INL of code 1", swapped["inl"][0], -0.1087, 0.005)
    close("bits 0 and 1 exchanged: INL of code 253", swapped["inl"][252], 0.1087, 0.005)
    centre = max(abs(swapped["dnl"][code - 1]) for code in range(120, 137))
    check(f"bits 0 and 1 exchanged: |DNL| of codes 120..136 below {TOLERANCE}",
          centre < TOLERANCE, f"(got {centre:.4f})")

    # refused records
    check("sine_linearity: sine short of both ends refused",
          raises(lambda: analysis.sine_linearity([quantise(v * 0.49 / 0.51) for v in VOLTS])))
    check("sine_linearity: sine reaching code 0 only refused",
          raises(lambda: analysis.sine_linearity([quantise(v - 5 / 256) for v in VOLTS])))

    # Codes 1..254 take 85 % of the hits, so 2048 samples give 6.9 per
    # code and 4096 give 13.7, against the minimum of 8.
    check("sine_linearity: 2048 samples refused",
          raises(lambda: analysis.sine_linearity(SINE_CODES[:2048])))
    check("sine_linearity: 4096 samples accepted",
          not raises(lambda: analysis.sine_linearity(SINE_CODES[:4096])))


def sine_linearity_cli_cases():
    path = write_codes("sine_moved_codes.txt", [moved_quantise(v, 100, 0.5) for v in VOLTS])
    table = RUN / "sine_moved_table.csv"
    table.unlink(missing_ok=True)
    want = analysis.sine_linearity(analysis.read_codes(path))
    result, figures = cli("linearity", path, "--sine", "--table", table)
    check("cli linearity --sine: exits 0", result.returncode == 0, f"(exit {result.returncode})")
    check("cli linearity --sine: prints the API figures",
          all(figures.get(name) == round(want[name], 4)
              for name in ("dnl_lsb", "inl_lsb", "amplitude_lsb", "offset_lsb"))
          and figures.get("dnl_code") == 99 and figures.get("missing_codes") == 0,
          f"(printed {figures})")
    rows = table.read_text().splitlines() if table.exists() else []
    row = next((line for line in rows if line.startswith("99,")), "")
    check("cli linearity --sine: table of 254 codes", len(rows) == 255 and rows[0] == "code,dnl,inl",
          f"({len(rows)} lines)")
    check("cli linearity --sine: table row of code 99 near 0.5, 0.5",
          row and all(abs(float(field) - 0.5) < TOLERANCE for field in row.split(",")[1:]),
          f"(row {row!r})")

    result, figures = cli("linearity", write_codes("sine_short_codes.txt", SINE_CODES[:2048]),
                          "--sine")
    errors = result.stderr.splitlines()
    check("cli linearity --sine: 2048 samples fail with one line",
          result.returncode == 1 and not result.stdout and len(errors) == 1,
          f"(exit {result.returncode}, stderr {errors})")


# ---------------------------------------------------------------- worst-of
def ramp_fit_cases():
    # the converter bench's ramp: code centres 2, 6, ..., 254
    ideals = [2 + 4 * index for index in range(64)]

    def converted(offset, gain_error):
        return [max(0, min(255, math.floor(127.5 + (1 + gain_error) * (i - 127.5) + offset + 0.5)))
                for i in ideals]

    result = analysis.ramp_fit(ideals, ideals)
    close("ramp fit, ideal: offset", result["offset_codes"], 0.0, 1e-12)
    close("ramp fit, ideal: gain error", result["gain_error_pct"], 0.0, 1e-12)

    # An offset of about 3 codes clips the top sample, which the fit leaves out.
    codes = converted(2.97, 0.0)
    result = analysis.ramp_fit(codes, ideals)
    check("ramp fit, offset 2.97: top sample left out", result["used"] == 63, f"({result['used']})")
    close("ramp fit, offset 2.97: offset", result["offset_codes"], 3.0, 1e-9)
    close("ramp fit, offset 2.97: residual", result["residual_codes"], 0.0, 1e-9)

    # a gain error of 0.5% moves the end samples by 0.63 codes
    result = analysis.ramp_fit(converted(0.3, 0.005), ideals)
    close("ramp fit, gain error 0.5%", result["gain_error_pct"], 0.5, 0.08)
    # rounding alone leaves up to half a code, and the fitted line is not the true one
    check("ramp fit, gain error 0.5%: residual under 0.6 code",
          result["residual_codes"] < 0.6, f"({result['residual_codes']})")

    # one code moved by two shows in the residual
    codes = list(ideals)
    codes[20] += 2
    result = analysis.ramp_fit(codes, ideals)
    close("ramp fit, one code off by 2: residual", result["residual_codes"], 2.0, 0.1)

    # static transfer with offset and gain error, 1/16 LSB steps
    levels = [(index - 2048) / 16 for index in range(4096)]
    for offset, gain_error in ((0.0, 0.0), (2.97, 0.0), (-1.3, 0.002)):
        codes = [max(0, min(255, math.floor(128 + (1 + gain_error) * level + offset)))
                 for level in levels]
        result = analysis.transition_fit(levels, codes)
        close(f"transition fit {offset:+.2f}, {gain_error:.3f}: offset", result["offset_codes"],
              offset, 0.07)
        close(f"transition fit {offset:+.2f}, {gain_error:.3f}: gain error",
              result["gain_error_pct"], gain_error * 100, 0.01)
    check("transition fit: falling levels refused",
          raises(lambda: analysis.transition_fit(levels[::-1], codes)))

    check("ramp fit: unequal lengths refused", raises(lambda: analysis.ramp_fit(ideals, ideals[:-1])))
    check("ramp fit: all clipped refused", raises(lambda: analysis.ramp_fit([0] * 64, ideals)))


def worst_cases():
    values = [-0.9, 0.5, 0.7, -0.2]
    check("worst: negative first element", analysis.worst(values) == (0, -0.9),
          f"(got {analysis.worst(values)})")
    values.reverse()
    check("worst: negative last element", analysis.worst(values) == (3, -0.9),
          f"(got {analysis.worst(values)})")
    values = [0.4, -0.6, 0.65]
    check("worst: positive last over a negative", analysis.worst(values) == (2, 0.65),
          f"(got {analysis.worst(values)})")
    check("worst: empty list refused", raises(lambda: analysis.worst([])))
    check("worst: NaN refused", raises(lambda: analysis.worst([0.1, float("nan")])))


# --------------------------------------------------------------- bad input
def bad_input_cases():
    missing = RUN / "missing_codes.txt"
    missing.unlink(missing_ok=True)
    empty = RUN / "empty_codes.txt"
    empty.write_text("")
    short = write_codes("short_codes.txt", RAMP[::400])
    files = {
        "missing file": missing,
        "empty file": empty,
        "comments only": CASES / "comment_only_codes.txt",
        "garbled line": CASES / "garbled_codes.txt",
        "code out of range": CASES / "out_of_range_codes.txt",
    }
    for label, path in files.items():
        check(f"{label}: read_codes raises", raises(lambda: analysis.read_codes(path)))
    files["too few samples"] = short
    for label, path in files.items():
        for command in ("spectrum", "linearity"):
            result, figures = cli(command, path)
            errors = result.stderr.splitlines()
            check(f"{label}: cli {command} fails with one line", result.returncode != 0
                  and not result.stdout and len(errors) == 1,
                  f"(exit {result.returncode}, stdout {result.stdout!r}, stderr {errors})")


RUN.mkdir(parents=True, exist_ok=True)
try:
    import analysis
except Exception as error:
    check("import analysis", False, f"({type(error).__name__}: {error})")
else:
    for group in (fft_cases, sine_cases, spectrum_cli_cases, linearity_cases,
                  linearity_cli_cases, sine_linearity_cases, sine_linearity_cli_cases,
                  ramp_fit_cases, worst_cases, bad_input_cases):
        # A group that stops on an exception counts as one failure.
        try:
            group()
        except Exception as error:
            check(f"{group.__name__} ran to the end", False, f"({type(error).__name__}: {error})")

print(f"analysis: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
