# ==========================================================================
# model.py: model bench, SNDR, SFDR and linearity at one corner
# ==========================================================================
"""Characterises the model at the corner that sign-off sets, then runs it on
a coherent sine for the spectrum and on a long sine for the code histogram.
Every figure printed here comes from the model, and the noise in it is the
.noise estimate of the characterisation."""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import analysis                      # noqa: E402
import characterise                  # noqa: E402
import simulate                      # noqa: E402

# --------------------------------------------------------------- records
RATE = 10e6
POINTS = 4096
SIGNAL_BIN = 753                     # 1.838 MHz, 753 cycles in 4096 points
LEVEL_DBFS = -0.5
HISTOGRAM_POINTS = 32768
HISTOGRAM_CYCLES = 2053              # prime, so every phase is visited
HISTOGRAM_AMPLITUDE = 0.51           # overdrives both end codes


def sine(points, cycles, amplitude):
    omega = 2 * math.pi * cycles / points * RATE
    return [(amplitude * math.sin(omega * n / RATE),
             amplitude * omega * math.cos(omega * n / RATE)) for n in range(points)]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "model_bench"))
    report = characterise.characterise(os.path.join(run_dir, "char"), full=True)
    params = os.path.join(run_dir, "char", "params.txt")
    image = simulate.build(run_dir)

    # spectrum
    amplitude = 0.5 * 10 ** (LEVEL_DBFS / 20)
    codes = simulate.run(image, params, sine(POINTS, SIGNAL_BIN, amplitude), run_dir, "sine")
    spectrum = analysis.spectrum(codes, signal_bin=SIGNAL_BIN, points=POINTS)

    for key, value in report.items():
        print("%s = %.6g" % (key, value))
    # static transfer, for offset and gain error
    levels = [(index + 0.5) / 16 - 128 for index in range(256 * 16)]
    static = simulate.run(image, params, [(level / 256, 0.0) for level in levels],
                          run_dir, "static")
    fit = analysis.transition_fit(levels, static)
    print("model_offset_codes = %.3f" % fit["offset_codes"])
    print("model_gain_error_pct = %.4f" % fit["gain_error_pct"])
    print("sndr_db = %.3f" % spectrum["sndr_db"])
    print("sfdr_db = %.3f" % spectrum["sfdr_db"])
    print("enob_bits = %.3f" % spectrum["enob_bits"])
    print("spur_bin = %d" % spectrum["spur_bin"])

    # linearity
    # A converter too far off to reach both end codes has no histogram
    # figures. The spectrum above still stands, so the reason is printed and
    # the run goes on.
    codes = simulate.run(image, params,
                         sine(HISTOGRAM_POINTS, HISTOGRAM_CYCLES, HISTOGRAM_AMPLITUDE),
                         run_dir, "histogram")
    try:
        linearity = analysis.sine_linearity(codes)
    except analysis.AnalysisError as problem:
        print("linearity not measured: %s" % problem)
        return
    print("dnl_lsb = %.3f" % linearity["dnl_lsb"])
    print("inl_lsb = %.3f" % linearity["inl_lsb"])
    print("missing_codes = %d" % linearity["missing_codes"])


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacterisationError, simulate.ModelError,
            analysis.AnalysisError) as problem:
        print("model bench: %s" % problem, file=sys.stderr)
        sys.exit(1)
