# ==============================================================================
# modelrecords.py    Long model records: linearity, noise and gain
# ==============================================================================

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone

import numpy as np

from gomin import model, modelbench, twoport
from gomin.model import ModelError
from gomin.noisefigure import noise_figure_db
from gomin.wrdata import PostError, read_wrdata

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
SINGLE_LEVELS_DBM = tuple(np.arange(-40.0, 5.1, 2.5))
TWO_TONE_LEVELS_DBM = tuple(np.arange(-45.0, -4.9, 5.0))
SWEEP_POINTS_HZ = tuple(np.arange(2.0e9, 3.01e9, 0.1e9))
SOURCE_OHM = 50.0


# ==============================================================================
# Model runs at one corner
# ==============================================================================

def corner_folder(runs, corner):
    folder = os.path.join(runs, "spec", "model", corner)
    for name in ("gomin_fit.spice", "gomin.osdi", "model_sweep.json", "zparams.txt",
                 "noise.txt"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise ModelError(f"{folder}: no {name}; run the model bench at {corner} first")
    return folder


def linearity(runs, corner):
    folder = corner_folder(runs, corner)
    bench = modelbench.Corner(folder, "", "", 0.0)

    single = []
    for level in SINGLE_LEVELS_DBM:
        time, signal = modelbench.tone_run(bench, f"single_{level:+.1f}dbm", level)
        amplitude = model.tone_amplitude(time, signal, modelbench.TONES[0])
        single.append(20 * np.log10(amplitude / (model.emf_amplitude(level) / 2)))

    fundamental, product = [], []
    for level in TWO_TONE_LEVELS_DBM:
        time, signal = modelbench.tone_run(bench, f"pair_{level:+.1f}dbm", level, level)
        fundamental.append(min(model.tone_amplitude(time, signal, f)
                               for f in modelbench.TONES))
        product.append(max(model.tone_amplitude(time, signal, f)
                           for f in modelbench.PRODUCTS))
    return {"corner": corner, "single_gain_db": single,
            "fundamental": fundamental, "product": product}


# ==============================================================================
# Transistor curves from the bench's own runs
# ==============================================================================

def transistor_sweep(folder):
    try:
        data = read_wrdata(os.path.join(folder, "zparams.txt"), twoport.COLUMNS)
        spectrum = read_wrdata(os.path.join(folder, "noise.txt"),
                               ["frequency", "inoise_spectrum"])
    except PostError as error:
        raise ModelError(str(error)) from None

    # the bench's Z matrix holds its 50 ohm source and 200 fF load
    frequency = data["frequency"]
    impedance = twoport.impedance_matrix(data)
    gain_db = 20 * np.log10(abs(impedance[:, 1, 0]) * 2 / SOURCE_OHM)
    inner = 1 / (1 / impedance[:, 0, 0] - 1 / SOURCE_OHM)
    s11_db = 20 * np.log10(abs((inner - SOURCE_OHM) / (inner + SOURCE_OHM)))

    rows = []
    for point in SWEEP_POINTS_HZ:
        try:
            nf = noise_figure_db(spectrum["frequency"], spectrum["inoise_spectrum"],
                                 SOURCE_OHM, point)
        except PostError as error:
            raise ModelError(str(error)) from None
        rows.append((np.interp(point, frequency, gain_db),
                     np.interp(point, frequency, s11_db), nf))
    return rows


def model_sweep(folder):
    with open(os.path.join(folder, "model_sweep.json")) as handle:
        sweep = json.load(handle)
    frequency = np.array(sweep["frequency"])
    return [tuple(np.interp(point, frequency, np.array(sweep[key]))
                  for key in ("gain_db", "s11_db", "nf_db"))
            for point in SWEEP_POINTS_HZ]


# ==============================================================================
# Records
# ==============================================================================

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def linearity_summary(result):
    levels = np.array(SINGLE_LEVELS_DBM)
    gains = np.array(result["single_gain_db"])
    try:
        p1db = f"{model.compression_point(levels, gains):.1f}"
    except ModelError as error:
        p1db = f"none ({error})"
    slopes = np.diff(20 * np.log10(result["product"])) / np.diff(TWO_TONE_LEVELS_DBM)
    try:
        iip3, level, _ = model.intercept(TWO_TONE_LEVELS_DBM, result["fundamental"],
                                         result["product"])
        iip3_text = f"{iip3:.1f} (at {level:.0f} dBm)"
    except ModelError as error:
        iip3_text = f"none ({error})"
    return p1db, iip3_text, slopes


def write_linearity(path, results, started):
    sections = []
    summary_rows = []
    for result in results:
        p1db, iip3_text, slopes = linearity_summary(result)
        swing = max(result["single_gain_db"]) - min(result["single_gain_db"])
        summary_rows.append((result["corner"], p1db, iip3_text, f"{swing:.2f}"))

        rows = []
        for level, fundamental, product in zip(TWO_TONE_LEVELS_DBM, result["fundamental"],
                                               result["product"]):
            ratio = 20 * np.log10(fundamental / product)
            rows.append((f"{level:.0f}", f"{ratio:.1f}", f"{level + ratio / 2:.1f}"))
        slope_rows = [(f"{low:.0f} to {high:.0f}", f"{slope:.2f}") for low, high, slope
                      in zip(TWO_TONE_LEVELS_DBM[:-1], TWO_TONE_LEVELS_DBM[1:], slopes)]
        gain_rows = [(f"{level:.1f}", f"{gain:.2f}") for level, gain
                     in zip(SINGLE_LEVELS_DBM, result["single_gain_db"])]
        sections.append(
            f"### {result['corner']}\n\n"
            "Two tones at 2.44 and 2.441 GHz, each at the level given. The ratio is "
            "the lower tone over the higher third-order product at the output.\n\n"
            + _table(("Level (dBm)", "Tone over product (dB)", "IIP3 (dBm)"), rows)
            + "\n\nThe slope of the third-order products between levels is given "
            "below.\n\n"
            + _table(("Levels (dBm)", "Slope (dB/dB)"), slope_rows)
            + "\n\nOne tone at 2.44 GHz gives the gain below.\n\n"
            + _table(("Level (dBm)", "Gain (dB)"), gain_rows) + "\n")

    text = (
        "# GOMIN model linearity\n\n"
        f"Run of `make model-records`, started {started} UTC. Each corner's model "
        "was fitted by the model bench (`signoff sim signoff/gomin.toml model`) in "
        "build/model_records, and these transient runs use that fit. The model holds "
        "one nonlinearity, the cubic term of the stage's transconductance, so its "
        "compression and intercept are those of the input stage alone. The cascode, "
        "tank swing and follower are linear in it.\n\n"
        "## 1. Summary\n\n"
        "The table below gives the 1 dB compression point and the intercept at each "
        "corner. The intercept is taken at the highest level whose products still "
        "rise 3 dB/dB (within 0.3). The last column is the spread of the one-tone gain "
        "over the levels run.\n\n"
        + _table(("Corner", "Input P1dB (dBm)", "IIP3 (dBm)", "Gain spread (dB)"),
                 summary_rows)
        + "\n\nWhere g3 is positive (the stage sits in moderate inversion), the cubic "
        "term expands the gain rather than compressing it, so the model shows no "
        "1 dB compression point over the levels run. That is a limit of a cubic "
        "model, not a measured property of the circuit.\n\n"
        "## 2. Corners\n\n" + "\n".join(sections))
    with open(path, "w") as handle:
        handle.write(text)


def write_sweep(path, runs, started):
    sections = []
    for corner in CORNERS:
        folder = corner_folder(runs, corner)
        rows = []
        for point, own, transistor in zip(SWEEP_POINTS_HZ, model_sweep(folder),
                                          transistor_sweep(folder)):
            rows.append((f"{point / 1e9:.1f}",
                         f"{own[0]:.2f}", f"{transistor[0]:.2f}",
                         f"{own[1]:.1f}", f"{transistor[1]:.1f}",
                         f"{own[2]:.2f}", f"{transistor[2]:.2f}"))
        sections.append(f"### {corner}\n\n" + _table(
            ("f (GHz)", "Gain model (dB)", "Gain transistors (dB)", "S11 model (dB)",
             "S11 transistors (dB)", "NF model (dB)", "NF transistors (dB)"), rows) + "\n")
    text = (
        "# GOMIN model noise and gain, 2.0 to 3.0 GHz\n\n"
        f"Run of `make model-records`, started {started} UTC. The model columns come "
        "from the model bench's own .ac and .noise runs of the fitted model "
        "(model_sweep.json), the transistor columns from the same run folder's sp "
        "and noise decks on the extracted core (zparams.txt, noise.txt). The model is "
        "fitted at 2.44 GHz only, so the agreement away from it shows how far its "
        "lumped elements carry.\n\n" + "\n".join(sections))
    with open(path, "w") as handle:
        handle.write(text)


def write_figure(path, result, started):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    levels = np.array(SINGLE_LEVELS_DBM)
    upper.plot(levels, result["single_gain_db"], "o-")
    upper.set_ylabel("Gain, one tone (dB)")
    upper.set_title(f"GOMIN model at {result['corner']}, 2.44 GHz "
                    f"(make model-records, {started} UTC)", fontsize=9)
    upper.grid(True, alpha=0.3)

    # output levels as input level plus voltage gain, for both tones' lines
    pair = np.array(TWO_TONE_LEVELS_DBM)
    reference = np.array([model.emf_amplitude(level) / 2 for level in pair])
    tone_db = pair + 20 * np.log10(np.array(result["fundamental"]) / reference)
    product_db = pair + 20 * np.log10(np.array(result["product"]) / reference)
    lower.plot(pair, tone_db, "s-", label="each tone")
    lower.plot(pair, product_db, "^-", label="third-order product")
    lower.set_xlabel("Input level per tone (dBm)")
    lower.set_ylabel("Input level plus gain (dB)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.modelrecords",
                                     description="Long records of the GOMIN model")
    parser.add_argument("--runs", required=True)
    parser.add_argument("--linearity", required=True)
    parser.add_argument("--sweep", required=True)
    parser.add_argument("--figure", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")

    try:
        for corner in CORNERS:
            corner_folder(args.runs, corner)
        with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(CORNERS)))) as pool:
            results = list(pool.map(linearity, [args.runs] * len(CORNERS), CORNERS))
        write_linearity(args.linearity, results, started)
        write_sweep(args.sweep, args.runs, started)
        write_figure(args.figure, results[0], started)
    except ModelError as error:
        print(f"gomin.modelrecords: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
