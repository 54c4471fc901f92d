# ==========================================================================
# converter.py: whole converter on transistors, and the model beside it
# ==========================================================================
"""Runs benches/converter.sp at the corner that sign-off sets and, in the
same run, characterises the model's stage gains, offsets and thresholds at
that corner. The model then converts the same 64-sample ramp, and the
largest code difference is printed as model_error_codes. The ramp moves
4 LSB a period, so the model's tracking delay and noise are left out here.
The model's static transfer, 1/16 LSB a step, gives the offset with its
fraction and the gain error. With --calibrate the transistors calibrate
their offset before the ramp (make mismatch). Under mismatch the block
decks of the characterisation draw their own mismatch, not the converter
deck's, so the model then stands for another sample of the same design."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import analysis                      # noqa: E402
import characterise                  # noqa: E402
import simulate                      # noqa: E402

LSB = 1.0 / 256
RAMP = 64
STATIC_STEPS = 16                     # model transfer, 1/16 LSB apart
CALIBRATION_CYCLES = 40


def main(calibrate):
    run_dir = os.environ["SIGNOFF_DIR"]
    benches = os.path.join(ROOT, "benches")
    leaves = characterise.leaf_cells(os.environ["SIGNOFF_NETLIST"])

    # transistors, with the characterisation beside them
    # ngspice folds the case of the cosim path, so the deck names the
    # project's root relative to its own folder, which holds no capitals.
    folder = os.path.join(run_dir, "transistors")
    body = characterise.deck_body(os.path.join(benches, "converter.sp"))
    if calibrate:
        body = [".param ncal = %d" % CALIBRATION_CYCLES if line.startswith(".param ncal ")
                else line for line in body]
    deck = characterise.compose(body, benches, "lulpipe converter: 64-sample ramp on transistors",
                                leaves, root=os.path.relpath(ROOT, folder))
    job = characterise.start(run_dir, "transistors", deck)
    try:
        report = characterise.characterise(os.path.join(run_dir, "char"), full=False)
    finally:
        text = characterise.finish(job)

    transistor = {}
    for line in text.splitlines():
        match = re.match(r"^sample (\d+) code (\S+) ideal (\S+)$", line)
        if match:
            transistor[int(match.group(1))] = int(float(match.group(2)))
        if re.match(r"^\w+ = \S+$", line) or re.match(r"^(sample|scrambled|overrange|after) ", line):
            print(line)
    if sorted(transistor) != list(range(RAMP)):
        raise characterise.CharacterisationError("the transistor run gave %d of %d ramp codes"
                                                 % (len(transistor), RAMP))
    ideals = [2 + 4 * index for index in range(RAMP)]
    fit = analysis.ramp_fit([transistor[index] for index in range(RAMP)], ideals)
    print("ramp_fit_offset_codes = %.3f" % fit["offset_codes"])
    print("ramp_fit_gain_error_pct = %.4f" % fit["gain_error_pct"])
    print("ramp_fit_residual_codes = %.3f" % fit["residual_codes"])
    print("ramp_fit_samples = %d" % fit["used"])

    # the model on the same ramp
    image = simulate.build(run_dir)
    ramp = [((2 + 4 * index - 127.5) * LSB, 4 * LSB / simulate.PERIOD) for index in range(RAMP)]
    model = simulate.run(image, os.path.join(run_dir, "char", "params.txt"), ramp,
                         run_dir, "ramp")
    for index in range(RAMP):
        print("model %d code %d transistors %d" % (index, model[index], transistor[index]))
    for key, value in report.items():
        print("model_%s = %.6g" % (key, value))
    print("model_error_codes = %d"
          % analysis.largest_error(model, [transistor[index] for index in range(RAMP)]))

    # the model's static transfer, for the offset with its fraction; the
    # levels lie between the ideal transitions
    levels = [(index + 0.5) / STATIC_STEPS - 128 for index in range(256 * STATIC_STEPS)]
    static = simulate.run(image, os.path.join(run_dir, "char", "params.txt"),
                          [(level * LSB, 0.0) for level in levels], run_dir, "static")
    fit = analysis.transition_fit(levels, static)
    print("model_offset_codes = %.3f" % fit["offset_codes"])
    print("model_gain_error_pct = %.4f" % fit["gain_error_pct"])


if __name__ == "__main__":
    try:
        main(calibrate="--calibrate" in sys.argv[1:])
    except (characterise.CharacterisationError, simulate.ModelError,
            analysis.AnalysisError) as problem:
        print("converter bench: %s" % problem, file=sys.stderr)
        sys.exit(1)
