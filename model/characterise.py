# ==========================================================================
# characterise.py: model parameters from transistor runs at one corner
# ==========================================================================
"""Block runs at the sign-off corner, and the model parameters fitted to them.

Decks are written into their own folders under the run folder and include
$SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the leaf
cells, core12 as extracted). They run side by side, one ngspice thread each.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VREF = 0.5
PERIOD = 100e-9
SAMPLE_LAG = 0.1e-9     # 50% of the PHI2 source fall after the period end
WARM = 4
FIN = 1.84e6
SINE_SAMPLES = 16
BOLTZMANN = 1.380649e-23

# Stepped levels for the static decks: every decision region of both stages
# of a pair, each well away from a threshold.
LEVELS = [-0.47, -0.33, -0.21, -0.06, 0.04, 0.09, 0.19, 0.31, 0.44, -0.02]

# Two more samples of stages 1 and 2 at the ends of the offset trim, for the
# trim step. Each code is set early in the sampling phase of its sample.
TRIM_CODES = [-32, 31]
TRIM_SET = 60e-9


class CharacterisationError(Exception):
    pass


# ==========================================================================
# decks
# ==========================================================================
def leaf_cells(netlist):
    with open(netlist) as handle:
        return set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))


def compose(body_lines, source_dir, title, leaves, root=ROOT):
    """Deck text: header and netlist first, own includes made absolute."""
    lines = [title, ".include " + os.environ["SIGNOFF_HEADER"],
             ".include " + os.environ["SIGNOFF_NETLIST"]]
    for line in body_lines:
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match:
            path = os.path.normpath(os.path.join(source_dir, match.group(1)))
            if os.path.splitext(os.path.basename(path))[0] in leaves:
                continue
            line = ".include " + path
        lines.append(line.replace("$ROOT", root))
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A bench deck without its title line."""
    with open(path) as handle:
        return handle.read().splitlines()[1:]


def front_end_variant(run_dir, core):
    """front_end.inc with the given core; core34 runs at its own scale."""
    source = os.path.join(ROOT, "benches", "front_end.inc")
    if core == "core12":
        return source
    with open(source) as handle:
        text = handle.read()
    text = text.replace(" core12\n", " %s\n" % core)
    # core34 has no trim plates, so the trim cell goes as well
    text, plates = re.subn(r" bfn1 trim1p trim1n sp2 ", " bfn1 sp2 ", text)
    text, trims = re.subn(r"^xtrim .*\n", "", text, flags=re.M)
    if plates != 1 or trims != 1:
        raise CharacterisationError("front_end.inc: trim plates or trim cell not found once")
    text = text.replace("scale_odd=2", "scale_odd=1")
    path = os.path.join(run_dir, "front_end_%s.inc" % core)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def trim_front_end(run_dir):
    """front_end.inc with the offset trim code on six more ports."""
    source = os.path.join(ROOT, "benches", "front_end.inc")
    with open(source) as handle:
        text = handle.read()
    bits = " ".join("off%d" % bit for bit in range(6))
    text, tied = re.subn(r"^(xtrim\s+\S+\s+\S+)(\s+vss){6}\s", r"\1 %s " % bits, text, flags=re.M)
    text, ports = re.subn(r"^(\+ out1p out1n dec0 dec1 dec2 dec3)$", r"\1 %s" % bits, text, flags=re.M)
    if tied != 1 or ports != 1:
        raise CharacterisationError("front_end.inc: trim code ties or port line not found once")
    path = os.path.join(run_dir, "front_end_trim.inc")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def trim_sources(first):
    """OFFSET sources: TRIM_CODES from sample `first` on, 0 before."""
    lines = []
    for bit in range(6):
        points = ["0 0"]
        level = 0
        for index, code in enumerate(TRIM_CODES):
            edge = (WARM + first + index) * PERIOD + TRIM_SET
            new = ((code & 63) >> bit) & 1
            points += ["%g %s" % (edge, "{vdd}" if level else "0"),
                       "%g %s" % (edge + 0.2e-9, "{vdd}" if new else "0")]
            level = new
        lines.append("voff%d off%d 0 pwl(%s)" % (bit, bit, " ".join(points)))
    return lines


def pair_deck(run_dir, core, mode):
    """Stage pair on a core: sine for stage 1 tracking, steps otherwise.
    core12 takes TRIM_CODES on two more samples."""
    front = trim_front_end(run_dir) if core == "core12" else front_end_variant(run_dir, core)
    if mode == "sine":
        count = SINE_SAMPLES
        source_p = "sin({vcm_level} 0.25 %g)" % FIN
        source_n = "sin({vcm_level} -0.25 %g)" % FIN
    else:
        count = len(LEVELS)
        points_p, points_n = ["0 {vcm_level + %g}" % (LEVELS[0] / 2)], \
                             ["0 {vcm_level - %g}" % (LEVELS[0] / 2)]
        for index in range(1, count):
            edge = (WARM + index) * PERIOD + 10e-9
            points_p += ["%g {vcm_level + %g}" % (edge, LEVELS[index - 1] / 2),
                         "%g {vcm_level + %g}" % (edge + 0.5e-9, LEVELS[index] / 2)]
            points_n += ["%g {vcm_level - %g}" % (edge, LEVELS[index - 1] / 2),
                         "%g {vcm_level - %g}" % (edge + 0.5e-9, LEVELS[index] / 2)]
        source_p = "pwl(" + " ".join(points_p) + ")"
        source_n = "pwl(" + " ".join(points_n) + ")"
    trims = []
    offsets = ""
    if core == "core12":
        trims = trim_sources(count)
        offsets = " " + " ".join("off%d" % bit for bit in range(6))
        count += len(TRIM_CODES)
    stop = (WARM + count + 1) * PERIOD
    lines = [
        ".include " + os.path.join(ROOT, "cells", "core34.spice"),
        ".include " + os.path.join(ROOT, "cells", "stage_pair.spice"),
        ".include " + front,
        ".include " + os.path.join(ROOT, "benches", "lulpipe_bench.inc"),
        "vinp inp_src 0 " + source_p,
        "vinn inn_src 0 " + source_n,
        "rinp inp_src vinp 50",
        "rinn inn_src vinn 50",
        "xadc vdd 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2 out1p out1n d0 d1 d2 d3%s front_end"
        % offsets,
    ] + trims + [
        "cdec0 d0 0 5f", "cdec1 d1 0 5f", "cdec2 d2 0 5f", "cdec3 d3 0 5f",
        # At the default tolerance the held error of a sample moves by up to
        # 0.4 mV at ss_cold, as much as the tracking figures themselves. At
        # that tolerance a 5 ns step bound moved the tracking figure by 0.2%
        # at ss_cold against 1 ns; the steps at the default tolerance keep
        # 1 ns, which halves their fit residual (doc/notes.rst, run time).
        ".option klu" + (" reltol=1e-4" if mode == "sine" else ""),
        ".tran %s %g" % ("5n" if mode == "sine" else "1n", stop),
        ".control",
        "set num_threads=1",
        "save vinp vinn vrefp vrefn out1p out1n xadc.xpair1.t1 xadc.xpair1.t2"
        " xadc.xpair1.t3 xadc.xpair1.t4",
        "run",
        "let vin_diff = v(vinp) - v(vinn)",
        "let out_diff = v(out1p) - v(out1n)",
        "let ref_diff = v(vrefp) - v(vrefn)",
        "let k = 0",
        "while k lt %d" % count,
        "  let tp = (%d + k + 1) * %g" % (WARM, PERIOD),
        "  let ts = tp - 1e-9",
        "  let te1 = tp + 49.5e-9",
        "  let te2 = tp + 99.5e-9",
        "  let vs = 1e30",
        "  let r1 = 1e30",
        "  let a1 = 1e30",
        "  let b1 = 1e30",
        "  let f1 = 1e30",
        "  let r2 = 1e30",
        "  let a2 = 1e30",
        "  let b2 = 1e30",
        "  let f2 = 1e30",
        "  meas tran vs find vin_diff at=$&ts",
        "  meas tran r1 find out_diff at=$&te1",
        "  meas tran a1 find v(xadc.xpair1.t1) at=$&te1",
        "  meas tran b1 find v(xadc.xpair1.t2) at=$&te1",
        "  meas tran f1 find ref_diff at=$&te1",
        "  meas tran r2 find out_diff at=$&te2",
        "  meas tran a2 find v(xadc.xpair1.t3) at=$&te2",
        "  meas tran b2 find v(xadc.xpair1.t4) at=$&te2",
        "  meas tran f2 find ref_diff at=$&te2",
        "  echo \"row $&k $&vs $&r1 $&a1 $&b1 $&f1 $&r2 $&a2 $&b2 $&f2\"",
        "  let k = k + 1",
        "end",
        "quit 0",
        ".endc",
        ".end",
    ]
    return lines


def noise_deck(run_dir):
    """ota_ac's circuit and hold operating point, then .noise of stage 1."""
    source = os.path.join(ROOT, "benches", "ota_ac.sp")
    body = deck_body(source)
    marker = [index for index, line in enumerate(body) if "each hold in turn" in line]
    if len(marker) != 1:
        raise CharacterisationError("ota_ac.sp: hold section marker not found once")
    lines = body[:marker[0]]
    lines += [
        "foreach source vp1e vp1l vp2eb vp2lb vst",
        "  alter $source dc = vddv",
        "end",
        "foreach source vp1eb vp1lb vp2e vp2l vstb",
        "  alter $source dc = 0",
        "end",
        "foreach core $cores",
        "  foreach node $ties",
        "    alter v.xtie_{$node}_{$core}.voff dc = level1_{$node}_{$core}",
        "  end",
        "end",
        "op",
        "let offset_mv = (v(outp_12) - v(outn_12)) * 1e3",
        "echo \"hold_offset_mv = $&offset_mv\"",
        "alter vin ac = 1",
        "* ota_ac saves only what its measures read, which leaves .noise nothing",
        "delete all",
        "noise v(outp_12, outn_12) vin dec 20 1k 3g",
        "let total = onoise_total",
        "echo \"ota_noise_out_v = $&total\"",
        "quit 0",
        ".endc",
        ".end",
    ]
    return lines


def sampling_noise_deck():
    """Stage 1 sampling network in track, .noise of its sampled charge."""
    lines = [
        "vvdd vdd 0 {vdd}",
        "vcm vcm_src 0 dc 1.0 ac 1",
        "rinp vcm_src vinp 50",
        "rinn vcm_src vinn 50",
        "vgate gs 0 {1.0 + vdd}",
        "vcmi vcmi_src 0 0.25",
        "rcmi vcmi_src vcmi 20",
        "vrefp vrefp 0 1.25",
        "vrefn vrefn 0 0.75",
        "voutp outp 0 1.0",
        "voutn outn 0 1.0",
        "* track: input and top-plate switches on, feedback and references off",
        "xsw1 vinp vinn outp outn sp sn b1p b2p bfp b1n b2n bfn vcmi vrefp vrefn"
        " gs gs 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 mdac_switches m=2",
        "xcapa sp sn b1p b2p bfp b1n b2n bfn mdac_caps",
        "xcapb sp sn b1p b2p bfp b1n b2n bfn mdac_caps",
        "* sampled charge over the whole array, as a voltage",
        "echarge charge 0 value={(v(b1p) + v(b2p) + 2 * v(bfp) - v(b1n) - v(b2n) - 2 * v(bfn)) / 4"
        " - v(sp) + v(sn)}",
        ".control",
        "set num_threads=1",
        "noise v(charge) vcm dec 20 1k 100g",
        "let total = onoise_total",
        "echo \"sampling_noise_v = $&total\"",
        "quit 0",
        ".endc",
        ".end",
    ]
    return lines


# ==========================================================================
# runs
# ==========================================================================
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def start(run_dir, name, text):
    folder = os.path.join(run_dir, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = open(os.path.join(folder, "deck.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return name, folder, process, log


def finish(job):
    name, folder, process, log = job
    status = process.wait()
    log.close()
    with open(os.path.join(folder, "deck.log")) as handle:
        text = handle.read()
    if status != 0 or re.search(r"^\s*Error[: ]", text, re.M | re.I):
        raise CharacterisationError("%s: ngspice failed (exit %d), see %s/deck.log"
                                    % (name, status, folder))
    return text


def figures(text, names, deck):
    values = {}
    for name in names:
        found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), text, re.M)
        if len(found) != 1:
            raise CharacterisationError("%s: %s printed %d times" % (deck, name, len(found)))
        values[name] = float(found[0])
    return values


def rows(text, count, deck):
    table = {}
    for line in text.splitlines():
        if line.startswith("row "):
            fields = line.split()
            values = [float(field) for field in fields[2:]]
            if len(values) != 9 or any(abs(value) > 1e29 for value in values):
                raise CharacterisationError("%s: a measure failed in '%s'" % (deck, line))
            table[int(fields[1])] = values
    if sorted(table) != list(range(count)):
        raise CharacterisationError("%s: %d of %d samples read" % (deck, len(table), count))
    return [table[index] for index in range(count)]


# ==========================================================================
# fits
# ==========================================================================
def solve(matrix, vector):
    """Least squares by the normal equations, Gauss-Jordan with pivoting."""
    size = len(matrix[0])
    normal = [[sum(row[i] * row[j] for row in matrix) for j in range(size)]
              + [sum(row[i] * value for row, value in zip(matrix, vector))]
              for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(normal[r][column]))
        if abs(normal[pivot][column]) < 1e-30:
            raise CharacterisationError("fit is degenerate over the samples")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        for other in range(size):
            if other != column:
                factor = normal[other][column] / normal[column][column]
                normal[other] = [a - factor * b for a, b in zip(normal[other], normal[column])]
    return [normal[i][size] / normal[i][i] for i in range(size)]


def decision(high_t1, high_t2, vdd):
    return int(high_t1 > vdd / 2) + int(high_t2 > vdd / 2) - 1


def fit_stage(inputs, decisions, residues, cubic=False, codes=None):
    """residue = gain * v (+ c3 * v^3) - dac * D + offset (+ gain * trim_step * OFFSET)"""
    matrix = [[v] + ([v ** 3] if cubic else []) + [-d, 1.0]
              for v, d in zip(inputs, decisions)]
    if codes is not None:
        matrix = [row + [code] for row, code in zip(matrix, codes)]
    terms = solve(matrix, residues)
    left = [r - sum(t * m for t, m in zip(terms, row))
            for row, r in zip(matrix, residues)]
    rms = math.sqrt(sum(value * value for value in left) / len(left))
    return terms, rms


def sine_at(time):
    return 0.5 * math.sin(2 * math.pi * FIN * time)


def fit_tracking(samples, vdd, codes):
    """Stage 1 from the sine: one delay, then gain, cubic, dac, offset and trim."""
    decisions = [decision(row[2], row[3], vdd) for row in samples]
    residues = [row[1] for row in samples]
    instants = [(WARM + index + 1) * PERIOD - SAMPLE_LAG for index in range(len(samples))]

    def error(delay):
        inputs = [sine_at(t + delay) for t in instants]
        return fit_stage(inputs, decisions, residues, cubic=True, codes=codes)

    # golden section on the delay, +-2 ns
    low, high = -2e-9, 2e-9
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = error(a)[1], error(b)[1]
    for _ in range(60):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = error(a)[1]
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = error(b)[1]
    delay = (low + high) / 2
    terms, rms = error(delay)
    return delay, terms, rms


def held_error(samples, delay, vdd):
    """Whole held error of stage 1 against 2 vin - D vref at the fitted delay."""
    errors = []
    for index, row in enumerate(samples):
        instant = (WARM + index + 1) * PERIOD - SAMPLE_LAG + delay
        ideal = 2 * sine_at(instant) - decision(row[2], row[3], vdd) * row[4]
        errors.append(row[1] - ideal)
    return errors


# ==========================================================================
# characterisation
# ==========================================================================
def characterise(run_dir, full=True):
    """Writes run_dir/params.txt; returns the figures worth printing."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    leaves = leaf_cells(os.environ["SIGNOFF_NETLIST"])
    benches = os.path.join(ROOT, "benches")
    os.makedirs(run_dir, exist_ok=True)

    jobs = []
    stage12_mode = "sine" if full else "steps"
    jobs.append(start(run_dir, "stage12", compose(
        pair_deck(run_dir, "core12", stage12_mode), benches,
        "stages 1 and 2 on core12, %s input" % stage12_mode, leaves)))
    jobs.append(start(run_dir, "stage34", compose(
        pair_deck(run_dir, "core34", "steps"), benches,
        "stages 3 and 4 on core34, stepped input", leaves)))
    jobs.append(start(run_dir, "comparator", compose(
        deck_body(os.path.join(benches, "comparator.sp")), benches,
        "comparator thresholds", leaves)))
    if full:
        jobs.append(start(run_dir, "ota_noise", compose(
            noise_deck(run_dir), benches, "stage 1 OTA noise in hold", leaves)))
        jobs.append(start(run_dir, "sampling_noise", compose(
            sampling_noise_deck(), benches, "stage 1 sampling network noise", leaves)))

    texts = {}
    failures = []
    for job in jobs:
        try:
            texts[job[0]] = finish(job)
        except CharacterisationError as problem:
            failures.append(str(problem))
    if failures:
        raise CharacterisationError("; ".join(failures))

    params = {}
    report = {}

    # stages 1 and 2
    count = SINE_SAMPLES if full else len(LEVELS)
    pair = rows(texts["stage12"], count + len(TRIM_CODES), "stage12")
    codes = [0] * count + TRIM_CODES
    if full:
        delay, terms, rms = fit_tracking(pair, vdd, codes)
        gain, cubic_term, dac, offset, trim = terms
        params.update(delay_s=delay, cubic=cubic_term / gain)
        held = held_error(pair[:count], delay, vdd)
        report.update(delay_ps=delay * 1e12, cubic_per_v2=cubic_term / gain,
                      tracking_error_rms_mv=math.sqrt(sum(e * e for e in held) / len(held)) * 1e3,
                      tracking_error_worst_mv=max(abs(e) for e in held) * 1e3)
    else:
        terms, rms = fit_stage([row[0] for row in pair],
                               [decision(row[2], row[3], vdd) for row in pair],
                               [row[1] for row in pair], codes=codes)
        gain, dac, offset, trim = terms
        params.update(delay_s=0.0, cubic=0.0)
    params.update(gain_1=gain, dac_1=dac, offset_1=offset, trim_step=trim / gain)
    report.update(stage1_gain=gain, stage1_dac_v=dac, stage1_offset_mv=offset * 1e3,
                  stage1_fit_residual_mv=rms * 1e3, trim_step_mv=trim / gain * 1e3)

    terms, rms = fit_stage([row[1] for row in pair],
                           [decision(row[6], row[7], vdd) for row in pair],
                           [row[5] for row in pair])
    params.update(gain_2=terms[0], dac_2=terms[1], offset_2=terms[2])
    report.update(stage2_gain=terms[0], stage2_dac_v=terms[1], stage2_offset_mv=terms[2] * 1e3,
                  stage2_fit_residual_mv=rms * 1e3)

    # stages 3 and 4, which stand for 5 and 6 as well (the same core34)
    pair = rows(texts["stage34"], len(LEVELS), "stage34")
    terms, rms = fit_stage([row[0] for row in pair],
                           [decision(row[2], row[3], vdd) for row in pair],
                           [row[1] for row in pair])
    for stage in (3, 5):
        params.update({"gain_%d" % stage: terms[0], "dac_%d" % stage: terms[1],
                       "offset_%d" % stage: terms[2]})
    report.update(stage3_gain=terms[0], stage3_dac_v=terms[1], stage3_offset_mv=terms[2] * 1e3,
                  stage3_fit_residual_mv=rms * 1e3)
    terms, rms = fit_stage([row[1] for row in pair],
                           [decision(row[6], row[7], vdd) for row in pair],
                           [row[5] for row in pair])
    for stage in (4, 6):
        params.update({"gain_%d" % stage: terms[0], "dac_%d" % stage: terms[1],
                       "offset_%d" % stage: terms[2]})
    report.update(stage4_gain=terms[0], stage4_dac_v=terms[1], stage4_offset_mv=terms[2] * 1e3,
                  stage4_fit_residual_mv=rms * 1e3)

    # thresholds
    errors = figures(texts["comparator"], ["error_minus_quarter_mv", "error_plus_quarter_mv",
                                           "error_minus_half_mv", "error_zero_mv",
                                           "error_plus_half_mv"], "comparator")
    for stage in range(1, 7):
        params["thresh_lo_%d" % stage] = -VREF / 4 + errors["error_minus_quarter_mv"] * 1e-3
        params["thresh_hi_%d" % stage] = VREF / 4 + errors["error_plus_quarter_mv"] * 1e-3
    params["flash_0"] = -VREF / 2 + errors["error_minus_half_mv"] * 1e-3
    params["flash_1"] = errors["error_zero_mv"] * 1e-3
    params["flash_2"] = VREF / 2 + errors["error_plus_half_mv"] * 1e-3

    # noise estimate, referred to the input
    if full:
        sampled = figures(texts["sampling_noise"], ["sampling_noise_v"], "sampling_noise")
        held = figures(texts["ota_noise"], ["ota_noise_out_v", "hold_offset_mv"], "ota_noise")
        ota_in = held["ota_noise_out_v"] / params["gain_1"]
        noise = math.sqrt(sampled["sampling_noise_v"] ** 2 + ota_in ** 2)
        params["noise_rms"] = noise
        report.update(noise_estimate_uv=noise * 1e6,
                      noise_sampling_uv=sampled["sampling_noise_v"] * 1e6,
                      noise_ota_uv=ota_in * 1e6,
                      noise_kt_c_check_uv=math.sqrt(BOLTZMANN * (temp + 273.15) / 424e-15 * 2) * 1e6)
    else:
        params["noise_rms"] = 0.0
    params["seed"] = 1

    order = []
    for stage in range(1, 7):
        order += ["gain_%d" % stage, "dac_%d" % stage, "offset_%d" % stage,
                  "thresh_lo_%d" % stage, "thresh_hi_%d" % stage]
    order += ["flash_0", "flash_1", "flash_2", "delay_s", "cubic", "noise_rms", "seed",
              "trim_step"]
    with open(os.path.join(run_dir, "params.txt"), "w") as handle:
        for name in order:
            handle.write("%s %.9g\n" % (name, params[name]))
    return report


if __name__ == "__main__":
    try:
        result = characterise(sys.argv[1], full=(len(sys.argv) < 3 or sys.argv[2] != "static"))
    except CharacterisationError as problem:
        print("characterise: " + str(problem), file=sys.stderr)
        sys.exit(1)
    for key, value in result.items():
        print("%s = %.6g" % (key, value))
