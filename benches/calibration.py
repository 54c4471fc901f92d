# ==========================================================================
# calibration.py: runs the calibration deck on transistors
# ==========================================================================
"""Runs benches/calibration.sp at the corner and sample that sign-off sets
and prints its figures. A script rather than a plain deck, because ngspice
folds the case of the d_cosim path, so the deck must name the project's
root relative to its own folder."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise                  # noqa: E402

FIGURES = ["samples_read", "cal_offset_code", "cal_cycles", "cal_first_code_error_codes",
           "cal_offset_left_max_lsb", "cal_centre_error_codes"]


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    benches = os.path.join(ROOT, "benches")
    leaves = characterise.leaf_cells(os.environ["SIGNOFF_NETLIST"])
    folder = os.path.join(run_dir, "transistors")
    deck = characterise.compose(characterise.deck_body(os.path.join(benches, "calibration.sp")),
                                benches, "lulpipe calibration on transistors", leaves,
                                root=os.path.relpath(ROOT, folder))
    text = characterise.finish(characterise.start(run_dir, "transistors", deck))
    for line in text.splitlines():
        if re.match(r"^(probe|centre) \d+ ", line):
            print(line)
    values = characterise.figures(text, FIGURES, "calibration")
    if values["samples_read"] != 9:
        raise characterise.CharacterisationError("%d of 9 samples were valid"
                                                 % values["samples_read"])
    for name in FIGURES:
        print("%s = %g" % (name, values[name]))


if __name__ == "__main__":
    try:
        main()
    except characterise.CharacterisationError as problem:
        print("calibration bench: %s" % problem, file=sys.stderr)
        sys.exit(1)
