# ==============================================================================
# figures.py    Datasheet curves from the sp, noise and wake runs
# ==============================================================================

import argparse
import datetime
import re
import sys
from pathlib import Path

import numpy as np

from gomin import envelope, noisefigure, twoport
from gomin.wrdata import PostError, read_wrdata

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
WAKE_CORNER = "ss_cold"

SOURCE_OHM    = 50.0
LOAD_FARAD    = 200e-15
CARRIER       = 2.44e9
INCIDENT_VOLT = 3.162e-3
BAND          = (2.40e9, 2.48e9)
SPAN          = (2.0e9, 3.0e9)

S11_LIMIT_DB   = -8.0
GAIN_LIMIT_DB  = 12.0
NF_LIMIT_DB    = 4.0
SETTLE         = 250e-9
TAIL           = 100e-9
GAIN_AGREEMENT = 0.05
NF_AGREEMENT   = 1e-3

FIGURE_INCHES = (6, 4)
FIGURE_DPI    = 100
WAKE_SPAN_NS  = 400
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}


# ==============================================================================
# Run folders
# ==============================================================================

def run_folder(runs, bench, corner):
    folder = Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise PostError(f"{folder}: no run folder")
    return folder


def run_time(folder):
    log = folder / "run.log"
    try:
        stamp = log.stat().st_mtime
    except OSError as error:
        raise PostError(f"{log}: cannot be read ({error.strerror})") from None
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)


def run_label(bench, corners, folders):
    times = sorted(run_time(folder) for folder in folders)
    first, last = times[0].strftime("%Y-%m-%d %H:%M"), times[-1].strftime("%Y-%m-%d %H:%M")
    if first == last:
        when = first
    elif first[:10] == last[:10]:
        when = f"{first} to {last[11:]}"
    else:
        when = f"{first} to {last}"
    return f"{bench} bench at {', '.join(corners)}, runs ended {when} UTC"


def printed_value(path, name):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"{path}: cannot be read ({error.strerror})") from None
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise PostError(f"{path}: {name} printed {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise PostError(f"{path}: {name} = '{values[0]}' is not a number") from None


def value_at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise PostError(f"{target:.6g} Hz lies outside the sweep "
                        f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    return float(np.interp(target, frequency, values))


def covers_span(path, frequency):
    # Grid points come back from wrdata with nine digits, so the ends match to 1 ppm.
    low, high = SPAN
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise PostError(f"{path}: sweep runs {frequency[0]:.6g} to "
                        f"{frequency[-1]:.6g} Hz, short of {low / 1e9:g} to {high / 1e9:g} GHz")


# ==============================================================================
# Gain and input reflection
# ==============================================================================

def load_reflection(frequency, load_farad):
    load_ohm = 1 / (2j * np.pi * frequency * load_farad)
    return (load_ohm - twoport.REFERENCE_OHM) / (load_ohm + twoport.REFERENCE_OHM)


def input_reflection(s, reflection):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return s11 + s12 * s21 * reflection / (1 - s22 * reflection)


def voltage_gain(frequency, admittance, source_ohm, load_farad):
    """Buffer output over the incident wave, half the source EMF."""
    loaded = admittance.copy()
    loaded[:, 0, 0] += 1 / source_ohm
    loaded[:, 1, 1] += 2j * np.pi * frequency * load_farad

    # 1 V EMF behind the source resistor, as a Norton current into port 1
    drive = np.zeros((len(frequency), 2, 1), dtype=complex)
    drive[:, 0, 0] = 1 / source_ohm
    output = np.linalg.solve(loaded, drive)[:, 1, 0]
    return np.abs(output) / 0.5


def sp_curves(data, source_ohm=SOURCE_OHM, load_farad=LOAD_FARAD):
    frequency = data["frequency"]
    admittance = twoport.macro_admittance(frequency, twoport.impedance_matrix(data),
                                          source_ohm, load_farad)
    s = twoport.scattering(admittance)

    # S11 is read with the 200 fF load on port 2, as the bench and the s11 row
    # read it. The bare S11 at 50 ohm is up to 0.6 dB off in band, more near the notch.
    reflection = input_reflection(s, load_reflection(frequency, load_farad))
    gain = voltage_gain(frequency, admittance, source_ohm, load_farad)
    with np.errstate(divide="ignore"):
        curves = {"frequency": frequency,
                  "s11_db": 20 * np.log10(np.abs(reflection)),
                  "gain_db": 20 * np.log10(gain)}
    for name in ("s11_db", "gain_db"):
        bad = ~np.isfinite(curves[name])
        if bad.any():
            raise PostError(f"{name} is not finite at {frequency[bad][0]:.6g} Hz")
    return curves


def band_peak(frequency, values):
    inside = (frequency > BAND[0]) & (frequency < BAND[1])
    edges = [value_at(frequency, values, edge) for edge in BAND]
    return max(edges + list(values[inside]))


def sp_run(folder):
    path = folder / "zparams.txt"
    data = read_wrdata(path, twoport.COLUMNS)
    covers_span(path, data["frequency"])
    curves = sp_curves(data)
    frequency = curves["frequency"]
    bench_gain = printed_value(folder / "run.log", "gain_db")
    gain = value_at(frequency, curves["gain_db"], CARRIER)
    if abs(gain - bench_gain) > GAIN_AGREEMENT:
        raise PostError(f"{path}: gain at 2.44 GHz reads {gain:.4f} dB from Z, "
                        f"the bench printed {bench_gain:.4f} dB")
    return curves | {
        "gain_at_carrier": gain,
        "gain_offset": gain - bench_gain,
        "s11_at_carrier": value_at(frequency, curves["s11_db"], CARRIER),
        "s11_band_peak": band_peak(frequency, curves["s11_db"]),
        "bench_s11": printed_value(folder / "run.log", "s11_db"),
    }


# ==============================================================================
# Noise figure
# ==============================================================================

def noise_run(folder):
    path = folder / "noise.txt"
    data = read_wrdata(path, ["frequency", "inoise_spectrum"])
    frequency, inoise = data["frequency"], data["inoise_spectrum"]
    covers_span(path, frequency)
    if (inoise < 0).any():
        raise PostError(f"{path}: inoise_spectrum is negative at "
                        f"{frequency[inoise < 0][0]:.6g} Hz")

    nf_db = 10 * np.log10(noisefigure.noise_factor(inoise, SOURCE_OHM))
    at_carrier = noisefigure.noise_figure_db(frequency, inoise, SOURCE_OHM, CARRIER)
    printed = printed_value(folder / "post.log", "nf_db")
    if abs(at_carrier - printed) > NF_AGREEMENT:
        raise PostError(f"{path}: NF at 2.44 GHz reads {at_carrier:.4f} dB, "
                        f"the post script printed {printed:.4f} dB")
    return {"frequency": frequency, "nf_db": nf_db, "nf_at_carrier": at_carrier}


# ==============================================================================
# Wake envelope
# ==============================================================================

def wake_run(folder, warn):
    path = folder / "wake.txt"
    data = read_wrdata(path, ["time", "v(rfout)", "v(en)"])
    measured = envelope.wake_figures(data["time"], data["v(rfout)"], data["v(en)"],
                                     CARRIER, INCIDENT_VOLT, SETTLE, TAIL, warn)

    time, output, enable = envelope.distinct_times(data["time"], data["v(rfout)"],
                                                   data["v(en)"])
    centre, amplitude, half = envelope.demodulate(time, output, CARRIER)
    settled = INCIDENT_VOLT * 10 ** (measured["tran_gain_db"] / 20)

    # each interval against its own rise, with the sleep before it
    intervals, previous_fall = [], None
    for rise, fall in envelope.enabled_intervals(time, enable):
        inside = (centre >= rise + half) & (centre <= fall - half)
        with np.errstate(divide="ignore"):
            gain_db = 20 * np.log10(amplitude[inside] / INCIDENT_VOLT)
        outside = np.flatnonzero(np.abs(envelope.error_db(amplitude[inside], settled))
                                 > envelope.WAKE_LIMIT_DB)
        entry = centre[inside][outside[-1]] - rise if outside.size else 0.0
        intervals.append({"rise": rise,
                          "sleep": None if previous_fall is None else rise - previous_fall,
                          "time": centre[inside] - rise, "gain_db": gain_db,
                          "entry": entry})
        previous_fall = fall
    return measured | {"intervals": intervals}


# ==============================================================================
# Plots
# ==============================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, label, path):
    figure.text(0.01, 0.01, label, fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)


def mark_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="tab:green", alpha=0.12, linewidth=0)
    axis.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    axis.grid(True, linewidth=0.3)


def in_span(frequency):
    # One point past each end, so a log grid still reaches the axis limits
    first = max(np.searchsorted(frequency, SPAN[0] * (1 + 1e-6), side="right") - 1, 0)
    last = np.searchsorted(frequency, SPAN[1] * (1 - 1e-6), side="left") + 1
    return slice(first, last)


def plot_sp(runs, label, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
    for corner, run in runs.items():
        shown = in_span(run["frequency"])
        frequency = run["frequency"][shown] / 1e9
        top.plot(frequency, run["s11_db"][shown], color=COLOURS[corner],
                 linewidth=1, label=corner)
        bottom.plot(frequency, run["gain_db"][shown], color=COLOURS[corner], linewidth=1)

    top.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.axhline(GAIN_LIMIT_DB, color="tab:red", linestyle="--", linewidth=0.8)
    for axis in (top, bottom):
        mark_band(axis)
    top.set_title("Input match and gain, 50 ohm source, 200 fF load", fontsize=9)
    top.set_ylabel("S11 (dB)")
    bottom.set_ylabel("Gain (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_ylim(min(GAIN_LIMIT_DB - 2, bottom.get_ylim()[0]), None)
    top.legend(fontsize=7, ncol=5, loc="lower left")
    finish(plt, figure, label, path)


def plot_nf(runs, label, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    for corner, run in runs.items():
        shown = in_span(run["frequency"])
        axis.plot(run["frequency"][shown] / 1e9, run["nf_db"][shown],
                  color=COLOURS[corner], linewidth=1, label=corner)
    axis.axhline(NF_LIMIT_DB, color="tab:red", linestyle="--", linewidth=0.8)
    mark_band(axis)
    axis.set_ylim(0, NF_LIMIT_DB + 1)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure, 50 ohm source at 290 K", fontsize=9)
    axis.legend(fontsize=7, ncol=5, loc="lower left")
    finish(plt, figure, label, path)


def plot_wake(run, label, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    settled = run["tran_gain_db"]
    for interval in run["intervals"]:
        sleep = ("first enable" if interval["sleep"] is None
                 else f"after {interval['sleep'] * 1e9:.0f} ns asleep")
        axis.plot(interval["time"] * 1e9, interval["gain_db"], linewidth=1,
                  label=f"rise at {interval['rise'] * 1e9:.0f} ns, {sleep}")

    axis.axhline(settled, color="black", linewidth=0.8, label=f"settled, {settled:.2f} dB")
    axis.axhspan(settled - envelope.WAKE_LIMIT_DB, settled + envelope.WAKE_LIMIT_DB,
                 color="tab:green", alpha=0.15, linewidth=0, label="settled +/- 1 dB")
    axis.axvline(SETTLE * 1e9, color="tab:red", linestyle="--", linewidth=0.8)
    axis.text(SETTLE * 1e9 + 4, settled - 19, "250 ns", color="tab:red", fontsize=7)
    axis.set_xlim(0, WAKE_SPAN_NS)
    axis.set_ylim(settled - 20, settled + 4)
    axis.set_xlabel("Time from enable (ns)")
    axis.set_ylabel("Envelope gain (dB)")
    axis.set_title(f"Wake envelope at {WAKE_CORNER}, -40 dBm at 2.44 GHz", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    finish(plt, figure, label, path)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.figures",
                                     description="Datasheet curves from signoff sim runs")
    parser.add_argument("--runs", default="build/figures")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args(argv)
    out = Path(args.out)

    def warn(message):
        print(f"gomin.figures: {message}", file=sys.stderr)

    try:
        sp_folders = {corner: run_folder(args.runs, "sp", corner) for corner in CORNERS}
        noise_folders = {corner: run_folder(args.runs, "noise", corner) for corner in CORNERS}
        wake_folder = run_folder(args.runs, "wake", WAKE_CORNER)
        sp = {corner: sp_run(folder) for corner, folder in sp_folders.items()}
        noise = {corner: noise_run(folder) for corner, folder in noise_folders.items()}
        wake = wake_run(wake_folder, warn)
        labels = {"s11_gain.png": run_label("sp", CORNERS, sp_folders.values()),
                  "nf.png": run_label("noise", CORNERS, noise_folders.values()),
                  f"wake_{WAKE_CORNER}.png": run_label("wake", [WAKE_CORNER], [wake_folder])}
    except PostError as error:
        print(f"gomin.figures: {error}", file=sys.stderr)
        return 1

    plot_sp(sp, labels["s11_gain.png"], out / "s11_gain.png")
    plot_nf(noise, labels["nf.png"], out / "nf.png")
    plot_wake(wake, labels[f"wake_{WAKE_CORNER}.png"], out / f"wake_{WAKE_CORNER}.png")

    for name, label in labels.items():
        print(f"{name}: {label}")
    for corner in CORNERS:
        run = sp[corner]
        print(f"gain_db_{corner} = {run['gain_at_carrier']:.4f}")
        print(f"gain_offset_db_{corner} = {run['gain_offset']:.4f}")
        print(f"s11_2g44_db_{corner} = {run['s11_at_carrier']:.3f}")
        print(f"s11_band_db_{corner} = {run['s11_band_peak']:.3f}")
        print(f"s11_bench_db_{corner} = {run['bench_s11']:.3f}")
    for corner in CORNERS:
        print(f"nf_db_{corner} = {noise[corner]['nf_at_carrier']:.4f}")
    print(f"wake_gain_db = {wake['tran_gain_db']:.4f}")
    print(f"wake_ns = {wake['wake_ns']:.2f}")
    for number, interval in enumerate(wake["intervals"], start=1):
        print(f"wake_entry_ns_{number} = {interval['entry'] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
