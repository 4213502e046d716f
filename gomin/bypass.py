# ==============================================================================
# bypass.py    Bypass table, record and curves from make bypass
# ==============================================================================

import argparse
import datetime
import sys
from pathlib import Path

import numpy as np

from gomin import figures
from gomin.datasheet import CORNERS, TableError, limit_text, number, read_rows, read_values
from gomin.wrdata import PostError, read_wrdata

# each bypass row and the folder of make bypass that holds its run
ROWS = (("byp_gain", "sp"), ("byp_s11", "sp"), ("byp_k", "sp"), ("byp_nf", "noise"),
        ("byp_comp", "tone"), ("byp_iip3", "im3"), ("byp_power", "power"),
        ("pd_byp", "pd"), ("byp_switch", "byp_switch"))
AMPLIFIER_RUN   = "amplifier"
BYPASS_RUN      = "sp"

SWEEP_COLUMNS   = ["frequency", "s11_wide", "gain_wide"]
SWEEP_AGREEMENT = 0.01
STARTED_FORMAT  = "%Y-%m-%d %H:%M"
MODE_COLOURS    = {"amplifier": "black", "bypass": "tab:blue"}


# ==============================================================================
# Row values
# ==============================================================================

def parse_place(path, name, where):
    """Corner and settings of a values.csv place, 'tt bypass=1.0 pair_dbm=-20'."""
    fields = where.split()
    if not fields or fields[0] not in CORNERS:
        raise TableError(f"{path}: row {name} has an unknown place '{where}'")
    settings = {}
    for field in fields[1:]:
        key, _, text = field.partition("=")
        try:
            settings[key] = float(text)
        except ValueError:
            raise TableError(f"{path}: row {name} has an unreadable setting "
                             f"'{field}' in '{where}'") from None
    return fields[0], settings


def row_values(runs, row, folder):
    """The row's value at each of its corners, and the settings of its run."""
    name = row["name"]
    path = Path(runs) / folder / "spec" / "values.csv"
    found = read_values(path).get(name)
    if not found:
        raise TableError(f"{path}: no value of row {name}")

    by_corner, settings = {}, None
    for where, value, _ in found:
        corner, place_settings = parse_place(path, name, where)
        for key, wanted in row.get("at", {}).items():
            if place_settings.get(key) != float(wanted):
                raise TableError(f"{path}: row {name} at '{where}' was not run "
                                 f"with {key}={wanted:g}")
        if corner in by_corner:
            raise TableError(f"{path}: row {name} has two values at {corner}")
        by_corner[corner] = value
        if settings is None:
            settings = place_settings

    for corner in row.get("corners", CORNERS):
        if corner not in by_corner:
            raise TableError(f"{path}: row {name} has no value at {corner}")
    shown = {corner: by_corner[corner] for corner in row.get("corners", CORNERS)}
    bench = row["figure"].split(".")[0]
    run = " ".join([bench] + [f"{key}={value:g}" for key, value in settings.items()])
    return shown, run


def table_rows(config, runs):
    rows = {row["name"]: row for row in read_rows([config])}
    lines = []
    for name, folder in ROWS:
        if name not in rows:
            raise TableError(f"{config}: no row {name}")
        values, run = row_values(runs, rows[name], folder)
        lines.append({"name": name, "about": rows[name].get("about", name),
                      "limit": limit_text(rows[name]), "values": values, "run": run,
                      "row": rows[name]})
    return lines


# ==============================================================================
# Sweeps at tt
# ==============================================================================

def folder_bypass(name):
    # signoff names a run after its corner and each parameter set on it
    fields = name.split("_")
    for key, value in zip(fields, fields[1:]):
        if key == "bypass":
            return float(value)
    return 0.0


def sweep_folder(runs, folder, bypass):
    """The sp run at tt with byp high or low, of the two that may lie there."""
    bench = Path(runs) / folder / "spec" / "sp"
    wanted = 1.0 if bypass else 0.0
    found = sorted(entry for entry in bench.iterdir()
                   if (entry.name == "tt" or entry.name.startswith("tt_"))
                   and folder_bypass(entry.name) == wanted) if bench.is_dir() else []
    if len(found) != 1:
        mode = "high" if bypass else "low"
        raise TableError(f"{bench}: expected one sp run at tt with byp {mode}, "
                         f"found {len(found)}")
    return found[0]


def carrier_gain(runs, folder, name, bypass):
    """The gain row's value at tt, as signoff took it from the bench."""
    path = Path(runs) / folder / "spec" / "values.csv"
    wanted = 1.0 if bypass else 0.0
    found = []
    for where, value, _ in read_values(path).get(name, []):
        corner, settings = parse_place(path, name, where)
        if corner == "tt" and settings.get("bypass", 0.0) == wanted:
            found.append(value)
    if len(found) != 1:
        raise TableError(f"{path}: expected one value of row {name} at tt, "
                         f"found {len(found)}")
    return found[0]


def sweep_run(folder, bench_gain):
    path = folder / "sweep.txt"
    data = read_wrdata(path, SWEEP_COLUMNS)
    frequency = data["frequency"]
    if not (np.diff(frequency) > 0).all():
        raise PostError(f"{path}: frequency does not rise from line to line")
    figures.covers_span(path, frequency)

    s11, gain = data["s11_wide"], data["gain_wide"]
    at_carrier = figures.value_at(frequency, gain, figures.CARRIER)
    if abs(at_carrier - bench_gain) > SWEEP_AGREEMENT:
        raise PostError(f"{path}: gain at 2.44 GHz reads {at_carrier:.4f} dB, "
                        f"the bench's gain_db {bench_gain:.4f} dB")

    inside = (frequency >= figures.SPAN[0]) & (frequency <= figures.SPAN[1])
    return {"frequency": frequency, "s11_db": s11, "gain_db": gain,
            "gain_at_carrier": at_carrier,
            "s11_at_carrier": figures.value_at(frequency, s11, figures.CARRIER),
            "s11_band_peak": figures.band_peak(frequency, s11),
            "null_hz": float(frequency[inside][np.argmin(s11[inside])])}


def mode_sweeps(runs):
    return {"amplifier": sweep_run(sweep_folder(runs, AMPLIFIER_RUN, bypass=False),
                                   carrier_gain(runs, AMPLIFIER_RUN, "gain", bypass=False)),
            "bypass": sweep_run(sweep_folder(runs, BYPASS_RUN, bypass=True),
                                carrier_gain(runs, BYPASS_RUN, "byp_gain", bypass=True))}


# ==============================================================================
# Table, record and figure
# ==============================================================================

def start_text(started):
    return f"{started:%Y-%m-%d} at {started:%H:%M} UTC"


def render(lines, run):
    out = [".. Generated by gomin/bypass.py from the runs of",
           f".. {run}. Do not edit by hand.", "",
           f".. list-table:: Bypass rows, {run}", "   :header-rows: 1",
           "   :widths: 11 27 13 7 7 7 7 7 14", "",
           "   * - Row", "     - Figure", "     - Limit"]
    out += [f"     - {corner}" for corner in CORNERS] + ["     - Run"]
    for line in lines:
        out += [f"   * - {line['name']}", f"     - {line['about']}",
                f"     - {line['limit']}"]
        out += [f"     - {number(line['values'][corner])}" if corner in line["values"]
                else "     -" for corner in CORNERS]
        out.append(f"     - {line['run']}")
    return "\n".join(out) + "\n"


def record(lines, sweeps, started):
    amplifier, bypass = sweeps["amplifier"], sweeps["bypass"]
    step = amplifier["gain_at_carrier"] - bypass["gain_at_carrier"]
    out = ["# GOMIN bypass gain step on the transistors", "",
           "`make bypass` ran the sp, noise and tone benches at every corner, power at "
           "tt, pd at ff_hot and im3 at tt with two tones of -20 dBm, all with byp "
           "high, the byp_switch bench at every corner, which switches byp itself, and "
           f"the sp bench at tt with byp low, in the runs started {started}. The core is its "
           "extraction, and the wake, buffer and bypass blocks are schematics.", "",
           "| Row | Limit | " + " | ".join(CORNERS) + " | Run |",
           "|---" * (len(CORNERS) + 3) + "|"]
    for line in lines:
        cells = [number(line["values"][corner]) if corner in line["values"] else ""
                 for corner in CORNERS]
        out.append(f"| {line['name']} | {line['limit']} | " + " | ".join(cells)
                   + f" | {line['run']} |")
    frequency = bypass["frequency"]
    step_mhz = (frequency[-1] - frequency[0]) / (len(frequency) - 1) / 1e6
    out += ["", f"The wide sweep of the sp bench at tt ({frequency[0] / 1e9:.1f} to "
            f"{frequency[-1] / 1e9:.1f} GHz, {step_mhz:.3g} MHz steps) gives the two "
            "modes side by side.", "",
            "| Figure at tt | byp low | byp high |", "|---|---|---|",
            f"| Gain at 2.44 GHz (dB) | {amplifier['gain_at_carrier']:.2f} | "
            f"{bypass['gain_at_carrier']:.2f} |",
            f"| S11 at 2.44 GHz (dB) | {amplifier['s11_at_carrier']:.2f} | "
            f"{bypass['s11_at_carrier']:.2f} |",
            f"| Highest S11, 2.40 to 2.48 GHz (dB) | {amplifier['s11_band_peak']:.2f} | "
            f"{bypass['s11_band_peak']:.2f} |",
            f"| Frequency of S11's null (GHz) | {amplifier['null_hz'] / 1e9:.3f} | "
            f"{bypass['null_hz'] / 1e9:.3f} |",
            "", f"The gain step at 2.44 GHz is {step:.2f} dB."]
    return "\n".join(out) + "\n"


def plot_sweeps(sweeps, lines, label, path):
    plt = figures.pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=figures.FIGURE_INCHES)
    for mode, run in sweeps.items():
        shown = figures.in_span(run["frequency"])
        frequency = run["frequency"][shown] / 1e9
        name = "byp low, amplifier" if mode == "amplifier" else "byp high, bypass"
        top.plot(frequency, run["s11_db"][shown], color=MODE_COLOURS[mode],
                 linewidth=1, label=name)
        bottom.plot(frequency, run["gain_db"][shown], color=MODE_COLOURS[mode], linewidth=1)

    limits = {line["name"]: line["row"] for line in lines}
    top.axhline(limits["byp_s11"]["max"], color="tab:red", linestyle="--", linewidth=0.8)
    bottom.axhline(figures.GAIN_LIMIT_DB, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.axhspan(limits["byp_gain"]["min"], limits["byp_gain"]["max"],
                   color="tab:blue", alpha=0.12, linewidth=0)
    for axis in (top, bottom):
        figures.mark_band(axis)
    top.set_title("Input match and gain in both modes at tt, 50 ohm source, 200 fF load",
                  fontsize=9)
    top.set_ylabel("S11 (dB)")
    bottom.set_ylabel("Gain (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    top.legend(fontsize=7, loc="lower left")
    figures.finish(plt, figure, label, path)


# ==============================================================================
# Command line
# ==============================================================================

def started_time(text):
    try:
        return datetime.datetime.strptime(text.strip(), STARTED_FORMAT)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a time as "
                                         f"YYYY-MM-DD HH:MM") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.bypass",
                                     description="Bypass table, record and curves")
    parser.add_argument("--runs", required=True, help="folder of make bypass's runs")
    parser.add_argument("--config", required=True, help="sign-off configuration")
    parser.add_argument("--started", required=True, type=started_time,
                        help="UTC start of the runs, YYYY-MM-DD HH:MM")
    parser.add_argument("--table", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--figure", required=True)
    args = parser.parse_args(argv)
    started = start_text(args.started)
    run = f"make bypass, started {started}"

    try:
        lines = table_rows(args.config, args.runs)
        sweeps = mode_sweeps(args.runs)
    except (TableError, PostError) as error:
        print(f"gomin.bypass: {error}", file=sys.stderr)
        return 1

    with open(args.table, "w") as handle:
        handle.write(render(lines, run))
    with open(args.record, "w") as handle:
        handle.write(record(lines, sweeps, started))
    plot_sweeps(sweeps, lines, f"sp bench at tt, byp low and high, {run}",
                Path(args.figure))

    for line in lines:
        for corner, value in line["values"].items():
            print(f"{line['name']}_{corner} = {value:.6g}")
    for mode, sweep in sweeps.items():
        print(f"gain_db_{mode} = {sweep['gain_at_carrier']:.4f}")
        print(f"s11_band_db_{mode} = {sweep['s11_band_peak']:.3f}")
        print(f"s11_null_ghz_{mode} = {sweep['null_hz'] / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
