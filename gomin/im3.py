# ==============================================================================
# im3.py    Two-tone IIP3 and one-tone compression from tran records
# ==============================================================================

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from gomin.wrdata import PostError, failure_message, read_wrdata

SOURCE_OHM = 50.0
TONES = (2.44e9, 2.45e9)
PRODUCTS = (2.43e9, 2.46e9)
WINDOW = 100e-9
TONE_WINDOW = 25e-9
GRID_STEP = 1e-12
COARSEST_STEP_PERIODS = 1 / 8
COLUMNS = ["time", "v(src)", "v(rfout)"]


# ==============================================================================
# Tone amplitudes over the window
# ==============================================================================

def window_samples(time, signals, window=WINDOW, grid_step=GRID_STEP):
    """Signals on a uniform grid over the last window of the record."""
    step = np.diff(time)
    if (step < 0).any():
        row = np.flatnonzero(step < 0)[0] + 3
        raise PostError(f"time decreases at data line {row}")

    # A step below the nine digits of wrdata repeats a time; the later row is kept.
    keep = np.append(step > 0, True)
    time = time[keep]
    signals = [signal[keep] for signal in signals]

    end = time[-1]
    start = end - window
    if time[0] > start + 1e-15:
        raise PostError(f"record spans {(end - time[0]) * 1e9:.1f} ns, shorter "
                        f"than the {window * 1e9:.0f} ns window")
    inside = time >= start - 1e-15
    coarsest = np.diff(time[inside]).max()
    if coarsest * max(PRODUCTS) > COARSEST_STEP_PERIODS:
        raise PostError(f"time step of {coarsest * 1e12:.1f} ps inside the window "
                        f"is too coarse for the tones")

    count = int(round(window / grid_step))
    grid = start + window * np.arange(count) / count
    return grid, [CubicSpline(time, signal)(grid) for signal in signals]


def phasor(grid, samples, frequency):
    """Complex amplitude at one frequency over a window of whole periods."""
    return 2 * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)) / grid.size


def amplitude(grid, samples, frequency):
    """Amplitude at one frequency over a window of whole periods (one DFT bin)."""
    return abs(phasor(grid, samples, frequency))


def available_dbm(emf_amplitude, source_ohm=SOURCE_OHM):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * source_ohm) / 1e-3)


def tone_record(time, source, output, frequencies):
    """Available power of each tone in dBm, and the output amplitude at each frequency."""
    grid, (source, output) = window_samples(time, [source, output])
    levels = {f: available_dbm(amplitude(grid, source, f)) for f in TONES}
    outputs = {f: amplitude(grid, output, f) for f in frequencies}
    return levels, outputs


def single_tone_record(time, source, output, frequency=TONES[0], window=TONE_WINDOW):
    """Available power and output amplitude of one tone over a short window."""
    grid, (source, output) = window_samples(time, [source, output], window)
    tone = phasor(grid, source, frequency)
    if abs(tone) <= 0:
        raise PostError("source holds no tone")

    # whatever the source holds beside its one tone
    residue = source - source.mean() - np.real(tone * np.exp(2j * np.pi * frequency * grid))
    if np.sqrt(np.mean(residue ** 2)) > 0.01 * abs(tone):
        raise PostError("source holds more than one tone")
    return available_dbm(abs(tone)), abs(phasor(grid, output, frequency))


def gain_db(output_amplitude, level_dbm, source_ohm=SOURCE_OHM):
    """Gain from the incident wave, half the EMF, to the output amplitude."""
    incident = math.sqrt(2 * source_ohm * 1e-3 * 10 ** (level_dbm / 10))
    if output_amplitude <= 0:
        raise PostError("output tone amplitude is zero")
    return 20 * math.log10(output_amplitude / incident)


# ==============================================================================
# Figures
# ==============================================================================

def one_tone(record):
    level, output = single_tone_record(*record)
    return level, gain_db(output, level)


def intercept(record):
    """IIP3 in dBm from the lower and upper products, and the worse of the two."""
    levels, outputs = tone_record(*record, TONES + PRODUCTS)
    lower, upper = levels[TONES[0]], levels[TONES[1]]
    if abs(lower - upper) > 0.1:
        raise PostError(f"two-tone record holds unequal tones of {lower:.2f} and "
                        f"{upper:.2f} dBm")
    level = 0.5 * (lower + upper)
    for frequency in PRODUCTS:
        if outputs[frequency] <= 0:
            raise PostError(f"no third-order product at {frequency / 1e9:g} GHz")

    # IIP3 = Pin + (Pout,tone - Pout,product) / 2, each side against its nearer tone
    below = level + 10 * math.log10(outputs[TONES[0]] / outputs[PRODUCTS[0]])
    above = level + 10 * math.log10(outputs[TONES[1]] / outputs[PRODUCTS[1]])
    return level, below, above, min(below, above)


def product_slope(first, second):
    """Rise of the worse product in dB per dB of tone level between two records."""
    results = []
    for record in (first, second):
        levels, outputs = tone_record(*record, PRODUCTS)
        level = 0.5 * (levels[TONES[0]] + levels[TONES[1]])
        results.append((level, 20 * math.log10(max(outputs[f] for f in PRODUCTS))))
    (level_a, product_a), (level_b, product_b) = results
    if abs(level_b - level_a) < 1:
        raise PostError(f"two-tone levels {level_a:.2f} and {level_b:.2f} dBm are "
                        f"too close for a slope")
    return (product_b - product_a) / (level_b - level_a)


def compression_figures(weak, strong):
    weak_dbm, small_gain = one_tone(weak)
    strong_dbm, strong_gain = one_tone(strong)
    if strong_dbm < weak_dbm + 10:
        raise PostError(f"strong tone of {strong_dbm:.1f} dBm is not 10 dB above the "
                        f"weak tone of {weak_dbm:.1f} dBm (records swapped?)")
    return {
        "comp_db": small_gain - strong_gain,
        "small_gain_db": small_gain,
        "strong_gain_db": strong_gain,
        "weak_dbm": weak_dbm,
        "strong_dbm": strong_dbm,
    }


def linearity_figures(weak, strong, pair):
    compression = compression_figures(weak, strong)
    pair_dbm, below, above, iip3 = intercept(pair)
    return {
        "iip3_dbm": iip3,
        "iip3_lower_dbm": below,
        "iip3_upper_dbm": above,
        **compression,
        "pair_dbm": pair_dbm,
    }


# ==============================================================================
# Command line
# ==============================================================================

def read_record(name):
    data = read_wrdata(name, COLUMNS)
    return data["time"], data["v(src)"], data["v(rfout)"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.im3",
                                     description="Linearity figures of the im3 bench")
    parser.add_argument("--weak", default="tone40.txt")
    parser.add_argument("--strong", default="tone20.txt")
    parser.add_argument("--pair", default="twotone.txt")
    parser.add_argument("--second-pair", help="two-tone record at another level, "
                        "for the rise of the products")
    parser.add_argument("--one-tone", action="store_true",
                        help="read the weak and strong records alone, for compression")
    args = parser.parse_args(argv)
    if args.one_tone and args.second_pair:
        parser.error("--second-pair needs the two-tone records, not --one-tone")

    # each record is read and checked on its own, so a message names its file
    records = {}
    names = (args.weak, args.strong) if args.one_tone else (
        args.weak, args.strong, args.pair, args.second_pair)
    for name in filter(None, names):
        try:
            records[name] = read_record(name)
            (one_tone if name in (args.weak, args.strong) else intercept)(records[name])
        except PostError as error:
            print(failure_message("gomin.im3", name, error), file=sys.stderr)
            return 1
    try:
        if args.one_tone:
            figures = compression_figures(records[args.weak], records[args.strong])
        else:
            figures = linearity_figures(records[args.weak], records[args.strong],
                                        records[args.pair])
        if args.second_pair:
            figures["im3_slope"] = product_slope(records[args.pair],
                                                 records[args.second_pair])
    except PostError as error:
        print(f"gomin.im3: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
