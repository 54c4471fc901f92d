# ==========================================================================
# plot_datasheet.py: generates the datasheet's plots from sign-off runs
# ==========================================================================
# Usage: plot_datasheet.py MODEL_RUN OTA_AC_RUN
#   MODEL_RUN   run folder of the model bench (sine.codes, histogram.codes,
#               char/stage12/deck.log)
#   OTA_AC_RUN  run folder of the ota_ac bench (loop_*_12.txt)
# Writes doc/spectrum.png, doc/linearity.png, doc/loop_gain.png and
# doc/residue_transfer.png. Each figure's caption in doc/datasheet.rst names
# the run it was made from.

import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt          # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import analysis                          # noqa: E402
import characterise                      # noqa: E402

DOC = os.path.join(ROOT, "doc")
RATE = 10e6
SIGNAL_BIN = 753
SIZE = (6.4, 3.6)


def codes_of(path):
    with open(path) as handle:
        return [int(line.split()[1]) for line in handle]


# ------------------------------------------------------------- spectrum
def spectrum(run):
    codes = codes_of(os.path.join(run, "sine.codes"))
    mean = sum(codes) / len(codes)
    bins = analysis.fft([code - mean for code in codes])
    half = len(codes) // 2
    power = [abs(value) ** 2 for value in bins[:half + 1]]
    carrier = power[SIGNAL_BIN]
    figures = analysis.spectrum(codes, signal_bin=SIGNAL_BIN)
    frequency = [index * RATE / len(codes) / 1e6 for index in range(half + 1)]
    level = [10 * math.log10(max(value, 1e-30) / carrier) for value in power]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], level[1:], linewidth=0.6, color="#1f4e99")
    axes.set_xlim(0, RATE / 2e6)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title("model, 1.838 MHz at -0.5 dBFS, 4096 points: SNDR %.1f dB, SFDR %.1f dB"
                   % (figures["sndr_db"], figures["sfdr_db"]), fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "spectrum.png"), dpi=110)


# ------------------------------------------------------------ linearity
def linearity(run):
    result = analysis.sine_linearity(codes_of(os.path.join(run, "histogram.codes")))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.step(result["codes"], result["dnl"], where="mid", linewidth=0.7, color="#1f4e99")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title("model, sine histogram of 32768 samples: DNL %.2f LSB, INL %.2f LSB"
                    % (result["dnl_lsb"], result["inl_lsb"]), fontsize=9)
    lower.plot(result["codes"], result["inl"], linewidth=0.8, color="#a03020")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
        axes.set_xlim(0, 255)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "linearity.png"), dpi=110)


# ------------------------------------------------------------ loop gain
def loop_gain(run):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for hold, colour in (("folded", "#1f4e99"), ("telescopic", "#a03020")):
        path = os.path.join(run, "loop_%s_12.txt" % hold)
        with open(path) as handle:
            rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
        frequency = [row[0] for row in rows]
        upper.semilogx(frequency, [row[1] for row in rows], color=colour,
                       label="%s (stage %d)" % (hold, 1 if hold == "folded" else 2))
        lower.semilogx(frequency, [row[3] for row in rows], color=colour)
    upper.axhline(0, color="black", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("core12 extracted, differential loop gain in each hold", fontsize=9)
    upper.legend(fontsize=8)
    lower.set_ylabel("180 + phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "loop_gain.png"), dpi=110)


# ------------------------------------------------------ residue transfer
def residue_transfer(run):
    with open(os.path.join(run, "char", "stage12", "deck.log")) as handle:
        text = handle.read()
    rows = characterise.rows(text, characterise.SINE_SAMPLES, "stage12")
    with open(os.path.join(run, "char", "params.txt")) as handle:
        params = dict((line.split()[0], float(line.split()[1])) for line in handle)
    vdd = 1.8
    inputs, residues, errors = [], [], []
    for index, row in enumerate(rows):
        instant = ((characterise.WARM + index + 1) * characterise.PERIOD
                   - characterise.SAMPLE_LAG + params["delay_s"])
        vin = characterise.sine_at(instant)
        decision = characterise.decision(row[2], row[3], vdd)
        inputs.append(vin)
        residues.append(row[1])
        errors.append((row[1] - (2 * vin - decision * 0.5)) * 1e3)
    ideal_in = [-0.5 + index * 0.001 for index in range(1001)]
    ideal_out = [2 * v - ((v > -0.125) + (v > 0.125) - 1) * 0.5 for v in ideal_in]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.plot(ideal_in, ideal_out, color="#888888", linewidth=0.8, label="ideal")
    upper.plot(inputs, residues, "o", color="#1f4e99", markersize=4, label="held residue")
    upper.set_ylabel("residue (V)")
    upper.set_title("stage 1 on core12 extracted, 1.84 MHz sine, 16 samples", fontsize=9)
    upper.legend(fontsize=8)
    lower.plot(inputs, errors, "o", color="#a03020", markersize=4)
    lower.set_ylabel("held error (mV)")
    lower.set_xlabel("differential input at the fitted instant (V)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "residue_transfer.png"), dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py MODEL_RUN OTA_AC_RUN")
    model_run, ota_run = sys.argv[1], sys.argv[2]
    spectrum(model_run)
    linearity(model_run)
    loop_gain(ota_run)
    residue_transfer(model_run)
