# ==========================================================================
# simulate.py: builds and runs the model with the correction logic
# ==========================================================================
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/lulpipe_model.sv", "model/model_tb.sv", "rtl/correction.sv"]
PERIOD = 100e-9


class ModelError(Exception):
    pass


def build(run_dir):
    os.makedirs(run_dir, exist_ok=True)
    image = os.path.join(run_dir, "model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image]
                            + [os.path.join(ROOT, source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed: " + (result.stderr or result.stdout).strip())
    return image


def run(image, params, samples, run_dir, name):
    """samples: list of (vin, slope); returns one code per sample."""
    stimulus = os.path.join(run_dir, name + ".stimulus")
    codes_path = os.path.join(run_dir, name + ".codes")
    with open(stimulus, "w") as handle:
        for vin, slope in samples:
            handle.write("%.12g %.12g\n" % (vin, slope))
    if os.path.exists(codes_path):
        os.remove(codes_path)
    result = subprocess.run(["vvp", "-n", image, "+params=" + params,
                             "+stimulus=" + stimulus, "+codes=" + codes_path],
                            capture_output=True, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError("model run %s failed: %s" % (name, (result.stdout + result.stderr).strip()))

    codes = {}
    with open(codes_path) as handle:
        for line in handle:
            index, code = line.split()
            codes[int(index)] = int(code)
    if sorted(codes) != list(range(len(samples))):
        raise ModelError("model run %s: %d codes for %d samples" % (name, len(codes), len(samples)))
    return [codes[index] for index in range(len(samples))]
