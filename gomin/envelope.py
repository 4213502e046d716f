# ==============================================================================
# envelope.py    Wake and bypass-switch envelopes, settled gain
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from gomin.wrdata import PostError, failure_message, positive, read_wrdata

PERIOD_POINTS = 32
WINDOW_PERIODS = 4
COARSEST_STEP_PERIODS = 1 / 8
LAST_INTERVAL_MINIMUM = 1e-6
WAKE_LIMIT_DB = 1.0


# ==============================================================================
# Edges and intervals of en
# ==============================================================================

def crossing_time(time, signal, index, threshold):
    before, after = index - 1, index
    fraction = (threshold - signal[before]) / (signal[after] - signal[before])
    return time[before] + fraction * (time[after] - time[before])


def enabled_intervals(time, enable):
    threshold = 0.5 * enable.max()
    high = enable >= threshold
    change = np.flatnonzero(high[1:] != high[:-1]) + 1
    rises = [crossing_time(time, enable, i, threshold) for i in change if high[i]]
    falls = [crossing_time(time, enable, i, threshold) for i in change if not high[i]]

    intervals = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        intervals.append((rise, later[0] if later else time[-1]))
    return intervals


# ==============================================================================
# I/Q demodulation at the carrier
# ==============================================================================

def demodulate(time, signal, carrier):
    step = 1 / (carrier * PERIOD_POINTS)
    width = PERIOD_POINTS * WINDOW_PERIODS
    count = int((time[-1] - time[0]) / step) + 1
    if count < width:
        raise PostError("record is shorter than the averaging window")

    # The phase runs from the exact grid index, so every window holds whole periods.
    index = np.arange(count)
    grid = time[0] + step * index
    samples = CubicSpline(time, signal)(grid)
    phase = 2 * np.pi * (index % PERIOD_POINTS) / PERIOD_POINTS

    kernel = np.full(width, 1 / width)
    in_phase = np.convolve(samples * np.cos(phase), kernel, mode="valid")
    quadrature = np.convolve(samples * np.sin(phase), kernel, mode="valid")
    centre = grid[:len(in_phase)] + 0.5 * (width - 1) * step
    return centre, 2 * np.hypot(in_phase, quadrature), 0.5 * width * step


# ==============================================================================
# Wake figures
# ==============================================================================

def error_db(envelope, settled):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(envelope / settled)


def distinct_times(time, *signals):
    # A step below the nine digits of wrdata repeats a time, and the later row is kept.
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep], *(signal[keep] for signal in signals))


def checked_record(time, carrier, *signals):
    step = np.diff(time)
    if (step < 0).any():
        row = np.flatnonzero(step < 0)[0] + 3
        raise PostError(f"time decreases at data line {row}")

    time, *signals = distinct_times(time, *signals)
    step = np.diff(time)
    if not step.size:
        raise PostError("record holds a single time")
    coarsest = int(np.argmax(step))
    if step[coarsest] * carrier > COARSEST_STEP_PERIODS:
        raise PostError(f"time step of {step[coarsest] * 1e12:.1f} ps at "
                        f"{time[coarsest] * 1e9:.1f} ns is too coarse to "
                        f"demodulate the carrier")
    return (time, *signals)


def wake_figures(time, output, enable, carrier, incident, settle, tail, warn):
    time, output, enable = checked_record(time, carrier, output, enable)

    intervals = enabled_intervals(time, enable)
    if not intervals:
        raise PostError("en has no rising edge")
    centre, envelope, half = demodulate(time, output, carrier)

    # settled envelope from the last interval
    last_rise, last_fall = intervals[-1]
    if last_fall - last_rise < LAST_INTERVAL_MINIMUM:
        raise PostError(f"last enabled interval lasts "
                        f"{(last_fall - last_rise) * 1e9:.1f} ns, "
                        f"shorter than 1 us")
    end = last_fall - half
    if end - tail < last_rise + half:
        raise PostError("tail is longer than the last enabled interval")
    window = (centre >= end - tail) & (centre <= end)
    if not window.any():
        raise PostError("no envelope samples in the settling tail")
    settled = envelope[window].mean()
    if settled <= 0:
        raise PostError("settled envelope is zero")

    # worst error and wake time over intervals
    worst_db, wake = None, 0.0
    for number, (rise, fall) in enumerate(intervals, start=1):
        inside = (centre >= rise + half) & (centre <= fall - half)
        if inside.any():
            above = np.flatnonzero(np.abs(error_db(envelope[inside], settled))
                                   > WAKE_LIMIT_DB)
            if above.size:
                wake = max(wake, centre[inside][above[-1]] - rise)

        checked = (centre >= rise + settle) & (centre <= fall - half)
        if fall - rise < settle + 2 * half or not checked.any():
            warn(f"interval {number} at {rise * 1e9:.1f} ns lasts "
                 f"{(fall - rise) * 1e9:.1f} ns, shorter than settle plus "
                 f"window, skipped for wake_err_db")
            continue
        if (envelope[checked] <= 0).any():
            raise PostError(f"envelope is zero in interval {number} after "
                            f"settle")
        interval_db = np.abs(error_db(envelope[checked], settled)).max()
        worst_db = interval_db if worst_db is None else max(worst_db, interval_db)

    if worst_db is None:
        raise PostError("no interval is long enough for wake_err_db")
    return {
        "wake_err_db": worst_db,
        "tran_gain_db": 20 * math.log10(settled / incident),
        "wake_ns": wake * 1e9,
        "interval_count": len(intervals),
    }


# ==============================================================================
# Bypass switching figures
# ==============================================================================

@dataclass
class Stretch:
    start: float
    end: float
    mode: str
    cause: str
    previous: "Stretch" = None


def logic_edges(time, signal, threshold, name):
    high = signal >= threshold
    change = np.flatnonzero(high[1:] != high[:-1]) + 1
    return [(crossing_time(time, signal, i, threshold), name, bool(high[i]))
            for i in change]


def mode_of(enable_high, select_high):
    if not enable_high:
        return "sleep"
    return "bypass" if select_high else "amplifier"


def mode_stretches(time, enable, select, threshold):
    """Stretches of one mode between edges of en and byp, each with the edge that began it."""
    enable_high, select_high = enable[0] >= threshold, select[0] >= threshold
    stretches = [Stretch(time[0], time[-1], mode_of(enable_high, select_high), "start")]
    edges = sorted(logic_edges(time, enable, threshold, "en")
                   + logic_edges(time, select, threshold, "byp"))
    for moment, name, rising in edges:
        if name == "en":
            enable_high = rising
        else:
            select_high = rising
        stretches[-1].end = moment
        stretches.append(Stretch(moment, time[-1], mode_of(enable_high, select_high),
                                 f"{name} {'rise' if rising else 'fall'}",
                                 stretches[-1]))
    return stretches


def settled_envelope(centre, envelope, start, end, what):
    window = (centre >= start) & (centre <= end)
    if not window.any():
        raise PostError(f"no envelope samples in the settled window of {what}")
    settled = envelope[window].mean()
    if settled <= 0:
        raise PostError(f"settled envelope of {what} is zero")
    return settled


def bypass_reference(time, output, enable, select, carrier, lead):
    """Settled bypass envelope from a record held in bypass from its operating point."""
    time, output, enable, select = checked_record(time, carrier, output, enable, select)
    threshold = 0.5 * enable.max()
    if threshold <= 0 or (enable < threshold).any() or (select < threshold).any():
        raise PostError("bypass record does not hold en and byp high throughout")
    centre, envelope, half = demodulate(time, output, carrier)
    return settled_envelope(centre, envelope, time[0] + lead, time[-1] - half,
                            "the bypass record")


def bypass_figures(time, output, enable, select, bypass_settled, carrier, incident,
                   settle, lead, warn):
    time, output, enable, select = checked_record(time, carrier, output, enable, select)
    threshold = 0.5 * enable.max()
    if threshold <= 0:
        raise PostError("en is never high")
    stretches = mode_stretches(time, enable, select, threshold)
    first = stretches[0]
    if first.mode != "amplifier":
        raise PostError(f"record starts in {first.mode}, not in the amplifier "
                        f"with en high and byp low")
    centre, envelope, half = demodulate(time, output, carrier)

    # amplifier reference before the first edge
    settled = {
        "amplifier": settled_envelope(centre, envelope, first.start + lead,
                                      first.end - half,
                                      f"the amplifier before {first.end * 1e9:.1f} ns"),
        "bypass": bypass_settled,
    }
    amplifier_db = 20 * math.log10(settled["amplifier"] / incident)

    # each change of byp with en high, and the gain after a step and a sleep
    worst = {"bypass": None, "amplifier": None}
    steps, sleeps = [], []
    for stretch in stretches[1:]:
        if stretch.mode == "sleep":
            continue
        checked = (centre >= stretch.start + settle) & (centre <= stretch.end - half)
        if not checked.any():
            if stretch.cause.startswith("byp"):
                warn(f"byp {stretch.mode} stretch at {stretch.start * 1e9:.1f} ns lasts "
                     f"{(stretch.end - stretch.start) * 1e9:.1f} ns, shorter than "
                     f"settle plus window, not judged")
            continue
        if (envelope[checked] <= 0).any():
            raise PostError(f"envelope is zero after settle in the {stretch.mode} "
                            f"stretch at {stretch.start * 1e9:.1f} ns")

        if stretch.cause.startswith("byp"):
            stretch_db = np.abs(error_db(envelope[checked], settled[stretch.mode])).max()
            before = worst[stretch.mode]
            worst[stretch.mode] = stretch_db if before is None else max(before, stretch_db)
        if stretch.mode != "amplifier":
            continue
        gain = 20 * math.log10(envelope[checked].mean() / incident)
        previous = stretch.previous
        if (stretch.cause == "byp fall" and previous.mode == "bypass"
                and previous.end - previous.start < settle):
            steps.append(gain)
        if stretch.cause == "en rise":
            sleeps.append(gain)

    for mode, name in (("bypass", "amplifier to bypass"), ("amplifier", "bypass to amplifier")):
        if worst[mode] is None:
            raise PostError(f"no change from {name} lasts past settle")
    if not steps:
        raise PostError("no settled amplifier after a byp step shorter than settle")
    if not sleeps:
        raise PostError("no settled amplifier after en rises")
    step = max(steps, key=lambda gain: abs(gain - amplifier_db))
    sleep = max(sleeps, key=lambda gain: abs(gain - amplifier_db))

    return {
        "switch_err_db": max(worst.values()),
        "to_bypass_err_db": worst["bypass"],
        "to_amp_err_db": worst["amplifier"],
        "amp_gain_db": amplifier_db,
        "byp_gain_db": 20 * math.log10(settled["bypass"] / incident),
        "step_gain_db": step,
        "step_err_db": step - amplifier_db,
        "sleep_gain_db": sleep,
        "sleep_err_db": sleep - amplifier_db,
    }


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.envelope",
                                     description="Wake bench envelope figures")
    parser.add_argument("file")
    parser.add_argument("--carrier", type=positive, required=True)
    parser.add_argument("--incident", type=positive, required=True)
    parser.add_argument("--settle", type=positive, default=250e-9)
    parser.add_argument("--tail", type=positive, default=100e-9)
    parser.add_argument("--bypass", metavar="SETTLED",
                        help="judge byp changes in FILE against this record, held "
                             "in bypass from its operating point")
    parser.add_argument("--lead", type=positive, default=10e-9,
                        help="start of each operating-point record left out of its "
                             "settled envelope")
    args = parser.parse_args(argv)

    def warn(message):
        print(f"gomin.envelope: {message}", file=sys.stderr)

    if args.bypass:
        return bypass_main(args, warn)
    try:
        data = read_wrdata(args.file, ["time", "v(rfout)", "v(en)"])
        figures = wake_figures(data["time"], data["v(rfout)"], data["v(en)"],
                               args.carrier, args.incident, args.settle,
                               args.tail, warn)
    except PostError as error:
        print(failure_message("gomin.envelope", args.file, error), file=sys.stderr)
        return 1

    print(f"wake_err_db = {figures['wake_err_db']:.6g}")
    print(f"tran_gain_db = {figures['tran_gain_db']:.6g}")
    print(f"wake_ns = {figures['wake_ns']:.6g}")
    print(f"interval_count = {figures['interval_count']}")
    return 0


def bypass_main(args, warn):
    columns = ["time", "v(rfout)", "v(en)", "v(byp)"]
    name = args.bypass
    try:
        data = read_wrdata(name, columns)
        reference = bypass_reference(*(data[column] for column in columns),
                                     args.carrier, args.lead)
        name = args.file
        data = read_wrdata(name, columns)
        figures = bypass_figures(*(data[column] for column in columns), reference,
                                 args.carrier, args.incident, args.settle, args.lead, warn)
    except PostError as error:
        print(failure_message("gomin.envelope", name, error), file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
