# ==============================================================================
# modelrecords.py    Long model records: linearity, noise and gain
# ==============================================================================

import argparse
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone

import numpy as np

from gomin import im3, model, modelbench, twoport
from gomin.model import ModelError
from gomin.noisefigure import noise_figure_db
from gomin.wrdata import PostError, read_wrdata

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FIGURE_CORNER = "tt"
SINGLE_LEVELS_DBM = tuple(float(level) for level in range(-40, 1, 5))
PAIR_LEVELS_DBM = tuple(float(level) for level in range(-45, -14, 5))
SWEEP_POINTS_HZ = tuple(np.arange(2.0e9, 3.01e9, 0.1e9))
SOURCE_OHM = 50.0
WEAK_LEVEL = re.compile(r"^(\.param\s+weak_dbm=)\S+", re.MULTILINE)
FIGURES = ("im3_gain_db", "comp_db", "iip3_dbm", "im3_slope")
TRANSISTOR_FIGURES = ("transistor_iip3_dbm", "iip3_error_db")


# ==============================================================================
# Model runs at one corner
# ==============================================================================

def corner_folder(runs, corner, bench="model"):
    folder = os.path.join(runs, "spec", bench, corner)
    for name in ("gomin_fit.spice", "gomin.osdi", "model_sweep.json", "zparams.txt",
                 "noise.txt", "command.log"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise ModelError(f"{folder}: no {name}; run the model bench at {corner} first")
    return folder


def printed(folder, names):
    path = os.path.join(folder, "command.log")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, text = line.partition(" = ")
            if equals and name.strip() in names:
                try:
                    values[name.strip()] = float(text)
                except ValueError:
                    raise ModelError(f"{path}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no value printed for {', '.join(missing)}")
    return values


def model_runs(runs, corner):
    """The model's one-tone gains and two-tone figures at one corner."""
    folder = corner_folder(runs, corner)
    bench = modelbench.Corner(folder, os.path.join(folder, "header.spice"), "", 0.0, corner)
    single = []
    for level in SINGLE_LEVELS_DBM:
        record = modelbench.tone_run(bench, f"record_tone_{level:+.0f}dbm", level)
        single.append(modelbench.linearity_one_tone(record, f"model tone at {level:g} dBm")[1])
    weak = modelbench.tone_run(bench, "record_weak", modelbench.WEAK_DBM)
    strong = modelbench.tone_run(bench, "record_strong", modelbench.STRONG_DBM)
    pairs = []
    for level in PAIR_LEVELS_DBM:
        pairs.append(modelbench.tone_run(bench, f"record_pair_{level:+.0f}dbm", level, level))
    intercepts = [modelbench.linearity(weak, strong, pair)["iip3_dbm"] for pair in pairs]
    slopes = [modelbench.linearity(weak, strong, high, low)["im3_slope"]
              for low, high in zip(pairs[:-1], pairs[1:])]
    return {"corner": corner, "single_gain_db": single, "pair_iip3_dbm": intercepts,
            "pair_slopes": slopes, "printed": printed(folder, FIGURES)}


# ==============================================================================
# Transistors under one tone
# ==============================================================================

def one_tone_deck(text, level):
    """The im3 bench cut to its first run, one tone at the level given."""
    text, count = WEAK_LEVEL.subn(lambda match: f"{match.group(1)}{level:g}", text)
    if count != 1:
        raise ModelError(f"im3 bench: expected one '.param weak_dbm=', found {count}")
    first, last = text.find("* one strong tone"), text.find(".endc")
    if first < 0 or last < first:
        raise ModelError("im3 bench: no '* one strong tone' section before .endc")
    return text[:first] + text[last:]


def transistor_tone(runs, level):
    source = corner_folder(runs, FIGURE_CORNER)
    folder = os.path.join(runs, "transistor_tones", f"{level:+.0f}dbm")
    corner = modelbench.Corner(folder, os.path.join(source, "header.spice"),
                               os.path.join(source, "cells.spice"), 0.0, FIGURE_CORNER)
    modelbench.prepare(corner)
    text = modelbench.transistor_deck(corner, "benches/im3.sp")
    modelbench.run(corner, "tone", one_tone_deck(text, level))
    path = os.path.join(folder, "tone40.txt")
    return modelbench.linearity_one_tone(modelbench.read_record(path), path)[1]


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


def write_linearity(path, results, transistor_gains, transistor_printed, started):
    schedule = modelbench.im3_schedule()
    summary = []
    for result in results:
        figures = result["printed"]
        summary.append((result["corner"], "model", f"{figures['im3_gain_db']:.2f}",
                        f"{figures['comp_db']:.2f}", f"{figures['iip3_dbm']:.1f}",
                        f"{figures['im3_slope']:.2f}"))
    # the transistors' gain and compression come from their own one-tone runs
    weak = transistor_gains[SINGLE_LEVELS_DBM.index(-40.0)]
    strong = transistor_gains[SINGLE_LEVELS_DBM.index(-20.0)]
    summary.insert(1, (FIGURE_CORNER, "transistors", f"{weak:.2f}", f"{weak - strong:.2f}",
                       f"{transistor_printed['transistor_iip3_dbm']:.1f}", "-"))

    typical = results[0]
    gain_rows = [(f"{level:.0f}", f"{own:.2f}", f"{transistor:.2f}", f"{own - transistor:+.2f}")
                 for level, own, transistor in zip(SINGLE_LEVELS_DBM, typical["single_gain_db"],
                                                   transistor_gains)]
    compression = []
    for gains in (typical["single_gain_db"], transistor_gains):
        try:
            compression.append(f"{model.compression_point(SINGLE_LEVELS_DBM, gains):.1f} dBm")
        except ModelError:
            compression.append(f"above {SINGLE_LEVELS_DBM[-1]:.0f} dBm")

    pair_rows = []
    for index, (level, iip3) in enumerate(zip(PAIR_LEVELS_DBM, typical["pair_iip3_dbm"])):
        slope = typical["pair_slopes"][index - 1] if index else None
        pair_rows.append((f"{level:.0f}", f"{iip3:.1f}", "-" if slope is None else f"{slope:.2f}"))

    text = (
        "# GOMIN model linearity\n\n"
        f"Run of `make model-records`, started {started} UTC. Each corner's model was "
        "fitted by the model bench (`signoff sim signoff/gomin.toml model`) in "
        "build/model_records, and the runs below use that fit. The model carries the "
        "follower's channel and sink curves and the stage current against its drain "
        "from DC sweeps of the buffer and stage block benches, and the cubic term of "
        "M1 from the stage bench. Every run is the case of the im3 bench: tones at "
        "2.44 and 2.45 GHz, gear with reltol=1e-4 and a step of at most 4 ps. A "
        f"one-tone run keeps the last {im3.TONE_WINDOW * 1e9:.0f} ns of "
        f"{schedule[0][0] * 1e9:.0f} ns, a two-tone run the last "
        f"{im3.WINDOW * 1e9:.0f} ns of {schedule[-1][0] * 1e9:.0f} ns.\n\n"
        "## 1. Summary\n\n"
        "The table below gives the gain of one tone at -40 dBm, the gain lost at "
        "-20 dBm, the intercept of two tones at -35 dBm each and the rise of the "
        "worse product from -40 to -35 dBm. The transistors' gain and compression "
        "come from their one-tone runs of section 2, and their intercept from the "
        f"im3 bench's two-tone run in the model bench at {FIGURE_CORNER} on the same "
        f"netlist, which differs from the model's by "
        f"{transistor_printed['iip3_error_db']:.2f} dB.\n\n"
        + _table(("Corner", "Circuit", "Gain (dB)", "Compression at -20 dBm (dB)",
                  "IIP3 (dBm)", "Product slope (dB/dB)"), summary)
        + "\n\n## 2. Gain against level\n\n"
        f"One tone at 2.44 GHz at {FIGURE_CORNER} gives the gains below. The transistor "
        "column is the first run of the im3 bench at each level.\n\n"
        + _table(("Level (dBm)", "Model (dB)", "Transistors (dB)", "Model less transistors (dB)"),
                 gain_rows)
        + f"\n\nThe input 1 dB compression point, interpolated in this table, is "
        f"{compression[0]} for the model and {compression[1]} for the transistors.\n\n"
        "![Gain against input level](../doc/figures/gain_vs_level.png)\n\n"
        "## 3. Model intercept against level\n\n"
        f"Two equal tones at {FIGURE_CORNER} give the model's intercept below, each "
        "from its own level, and the rise of the worse product from the level "
        "below.\n\n"
        + _table(("Level per tone (dBm)", "IIP3 (dBm)", "Product slope (dB/dB)"), pair_rows)
        + "\n")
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


def write_figure(path, result, transistor_gains, started):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(SINGLE_LEVELS_DBM, transistor_gains, "s-", label="transistors, im3 bench")
    axes.plot(SINGLE_LEVELS_DBM, result["single_gain_db"], "o--", label="model")
    axes.set_xlabel("Available input power, one tone at 2.44 GHz (dBm)")
    axes.set_ylabel("Gain into 200 fF (dB)")
    axes.set_title(f"GOMIN at {result['corner']} (make model-records, {started} UTC)",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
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
    parser.add_argument("--started", help="start of the model bench runs, UTC")
    args = parser.parse_args(argv)
    started = args.started or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")

    # each worker runs one ngspice at a time, on one thread
    try:
        for corner in CORNERS:
            corner_folder(args.runs, corner)
        transistor_printed = printed(corner_folder(args.runs, FIGURE_CORNER, "model_im3"),
                                     TRANSISTOR_FIGURES)
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            tones = pool.map(transistor_tone, [args.runs] * len(SINGLE_LEVELS_DBM),
                             SINGLE_LEVELS_DBM)
            results = pool.map(model_runs, [args.runs] * len(CORNERS), CORNERS)
            transistor_gains, results = list(tones), list(results)
        write_linearity(args.linearity, results, transistor_gains, transistor_printed, started)
        write_sweep(args.sweep, args.runs, started)
        write_figure(args.figure, results[0], transistor_gains, started)
    except ModelError as error:
        print(f"gomin.modelrecords: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
