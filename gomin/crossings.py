# ==============================================================================
# crossings.py    Block benches at the corner crossings, and their record
# ==============================================================================

import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "benches/crossings.toml"
JOBS   = 4


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    settings: tuple = ()


@dataclass(frozen=True)
class Bench:
    name: str
    bench: str
    settings: tuple = ()
    at: tuple = ()


@dataclass
class Run:
    bench: Bench
    crossing: Crossing
    figures: dict = field(default_factory=dict)
    failure: str = ""


CROSSINGS = [
    Crossing("ss_cold",     "ss_cold"),
    Crossing("ff_hot_1v08", "ff_hot", ("vdd=1.08",)),
    Crossing("ss_cold_bcs", "ss_cold_bcs"),
    Crossing("ff_hot_wcs",  "ff_hot_wcs"),
]

BENCHES = [
    Bench("lna_block",      "lna_block"),
    Bench("bias_block",     "bias_block"),
    Bench("wake_block",     "wake_block"),
    Bench("buf_block",      "buf_block"),
    Bench("wake_iref_late", "wake", ("iref_delay=20e-9",)),
    Bench("wake_vdd_ramp",  "wake", ("vdd_ramp=1e-6",)),
    Bench("byp_gain",       "sp",   at=("bypass=1",)),
    Bench("byp_switch",     "byp_switch"),
]

# whole-circuit transients of minutes, started first
LONG_BENCHES = ("wake", "byp_switch")

FIGURE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S+)")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|"
                           r"simulation\(s\) aborted|simulation interrupted",
                           re.IGNORECASE)
POST_ERROR = re.compile(r"^Traceback|\berror\b", re.IGNORECASE)
CONSOLE_FIGURES = re.compile(r"^\w+=\S+")


# ==============================================================================
# Configuration
# ==============================================================================

def load_config(path, root):
    """Corners and rows of a configuration and everything it includes."""
    corners, rows, posts = {}, [], {}
    pending = [Path(path)]
    while pending:
        name = pending.pop()
        with open(root / name, "rb") as stream:
            table = tomllib.load(stream)
        include = table.get("include", [])
        pending += [Path(item) for item in ([include] if isinstance(include, str) else include)]
        corners.update((corner["name"], corner) for corner in table.get("corner", []))
        rows += table.get("spec", [])
        posts.update((bench["name"], "post" in bench) for bench in table.get("bench", []))
    return corners, rows, posts


def every_corner_rows(rows):
    # Rows tied to named corners or to mismatch samples do not hold at a crossing.
    return [row for row in rows if "corners" not in row and "samples" not in row]


def row_applies(row, bench):
    """A row is judged on the run made with exactly its own conditions (its at table)."""
    if row["figure"].split(".", 1)[0] != bench.bench:
        return False
    wanted = {name: float(value) for name, value in row.get("at", {}).items()}
    given = {name: float(value) for name, value in
             (setting.split("=", 1) for setting in bench.at)}
    return wanted == given


def conditions(corner, settings):
    values = dict(setting.split("=", 1) for setting in settings)
    vdd = float(values.get("vdd", corner["vdd"]))
    passives = corner.get("res", "typ")
    return f"{corner['process']}, {vdd:g} V, {corner['temp']:g} C, {passives} passives"


# ==============================================================================
# Simulation
# ==============================================================================

def run_name(bench, crossing):
    return f"{bench.name}-{crossing.name}"


def command(config, bench, crossing, folder):
    line = ["signoff", "sim", config, bench.bench, "--corner", crossing.corner,
            "--samples", "0", "-j", "1", "--out", str(folder)]
    for setting in crossing.settings + bench.settings + bench.at:
        line += ["--at", setting]
    return line


def simulate(config, out, benches, jobs=JOBS):
    out.mkdir(parents=True, exist_ok=True)

    def one(pair):
        bench, crossing = pair
        name = run_name(bench, crossing)
        shutil.rmtree(out / name, ignore_errors=True)
        with open(out / f"{name}.log", "w") as console:
            try:
                subprocess.run(command(config, bench, crossing, out / name),
                               stdout=console, stderr=subprocess.STDOUT, check=False)
            except OSError as error:
                console.write(f"signoff sim did not start: {error}\n")

    # The whole circuit's transients take minutes, the block runs seconds.
    pairs = [(bench, crossing) for crossing in CROSSINGS for bench in benches]
    pairs.sort(key=lambda pair: pair[0].bench not in LONG_BENCHES)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, pairs))


# ==============================================================================
# Reading a run
# ==============================================================================

def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return figures


def first_match(pattern, text):
    return next((line.strip() for line in text.splitlines() if pattern.search(line)), "")


def console_failure(text, bench):
    """signoff's own words on a run that it voided, or on a configuration it refused."""
    for line in text.splitlines():
        if line.startswith("SIGNOFF ERROR"):
            return line
        if line.startswith(f"{bench} ") and ": " in line:
            tail = line.split(": ", 1)[1]
            if not CONSOLE_FIGURES.match(tail):
                return tail
    return ""


def read_run(run, folder, console, has_post):
    text = console.read_text() if console.is_file() else ""
    refused = console_failure(text, run.bench.bench)

    places = sorted(path for path in (folder / "spec" / run.bench.bench).glob("*")
                    if path.is_dir())
    if len(places) != 1:
        lines = text.strip().splitlines()
        if refused:
            run.failure = refused
        elif places:
            run.failure = f"{len(places)} run folders under {folder}"
        else:
            run.failure = f"no run folder under {folder}"
            if lines:
                run.failure += f" (signoff sim printed: {lines[-1]})"
        return run
    place = places[0]

    log = place / "run.log"
    if not log.is_file():
        run.failure = f"no ngspice log ({log})"
        return run
    log_text = log.read_text(errors="replace")
    error = first_match(NGSPICE_ERROR, log_text)
    if error:
        run.failure = f"ngspice error: {error}"
        return run

    post_text = ""
    if has_post:
        post = place / "post.log"
        if not post.is_file():
            run.failure = f"no post log ({post})"
            return run
        post_text = post.read_text(errors="replace")
        if first_match(POST_ERROR, post_text):
            run.failure = f"post script error: {post_text.strip().splitlines()[-1]}"
            return run

    run.figures = printed_figures(log_text) | printed_figures(post_text)
    if not run.figures:
        run.failure = "printed no figures"
    elif has_post and not printed_figures(post_text):
        run.failure = "the post script printed no figures"
    elif refused:
        run.failure = refused
    return run


# ==============================================================================
# Judging and the record
# ==============================================================================

def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def judge(run, row):
    """Verdict of one row on one run: (text, holds)."""
    if run.failure:
        return "run failed", False
    name = row["figure"].split(".", 1)[1]
    if name not in run.figures:
        return "not printed", False
    value = run.figures[name]
    holds = (math.isfinite(value)
             and value >= row.get("min", -math.inf)
             and value <= row.get("max", math.inf))
    return f"{value:.4g} {'holds' if holds else 'misses'}", holds


def tree_state(root):
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True,
                                text=True, check=False)
        return result.stdout.strip() if result.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changes = git("status", "--porcelain", "--untracked-files=no")
    return commit, bool(changes)


def table(header, lines):
    def row(cells):
        return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"

    text = [row(header), "|" + "|".join("---" for _ in header) + "|"]
    text += [row(line) for line in lines]
    return "\n".join(text)


def record(runs, corners, rows, commit, changed, started, config, benches=BENCHES):
    crossing_names = [crossing.name for crossing in CROSSINGS]
    state = "with uncommitted changes in tracked files" if changed else "with a clean tree"
    text = ["# GOMIN corner crossings", "",
            "## 1. Runs", "",
            f"`make crossings` ran the benches below on commit {commit} ({state}), "
            f"starting at {started} UTC. Each run is one `signoff sim {config}` at one "
            "crossing, with no mismatch samples. The four block benches run as they are. "
            "The whole circuit's wake bench runs twice, once with iref rising 20 ns after "
            "each rise of en (`wake_iref_late`, `--at iref_delay=20e-9`) and once with vdd "
            "ramping from 0 V over 1 us from the first rise of en (`wake_vdd_ramp`, "
            "`--at vdd_ramp=1e-6`). The sp bench runs in bypass (`byp_gain`, "
            "`--at bypass=1`), and the byp_switch bench runs as it is."
            + ("" if benches == BENCHES else
               " This record holds only the runs "
               + ", ".join(f"`{bench.name}`" for bench in benches)
               + ", chosen with `--only`."), "",
            "The crossings are listed in the table below.", "",
            table(["Crossing", "Corner", "Conditions", "signoff sim"],
                  [[crossing.name, crossing.corner,
                    conditions(corners[crossing.corner], crossing.settings),
                    " ".join(f"`--at {setting}`" for setting in crossing.settings)
                    or "corner as listed"]
                   for crossing in CROSSINGS]), ""]

    judged = []
    failures = [f"{run.bench.name} at {run.crossing.name}: the run failed ({run.failure})"
                for run in runs if run.failure]
    for row in rows:
        for bench in benches:
            if not row_applies(row, bench):
                continue
            cells = []
            for crossing in CROSSINGS:
                run = next(run for run in runs
                           if run.bench == bench and run.crossing == crossing)
                verdict, holds = judge(run, row)
                cells.append(verdict)
                if not holds and not run.failure:
                    failures.append(f"{bench.name} at {crossing.name}: {row['name']} "
                                    f"reads {verdict.rsplit(' ', 1)[0]} against "
                                    f"{limit_text(row)}")
            judged.append([row["name"], bench.name, f"`{row['figure']}`",
                           limit_text(row)] + cells)

    text += ["## 2. Rows", "",
             "Every row of the configuration that holds at every corner and reads a "
             "figure of these benches is judged in the table below, on the run made "
             "with the row's own conditions (bypass rows on `byp_gain`). Rows tied to "
             "named corners or to mismatch samples are not judged at a crossing.", "",
             table(["Row", "Run", "Figure", "Limit"] + crossing_names, judged), ""]

    text += ["## 3. Failures", ""]
    if failures:
        text += ["The runs and rows below failed.", ""]
        text += [f"- {failure}" for failure in failures]
    else:
        text += ["Every run printed its figures, and every judged row holds."]
    text += [""]

    text += ["## 4. Figures", "",
             "Each table below gives the figures that one bench printed at each crossing."]
    for number, bench in enumerate(benches, start=1):
        own = [next(run for run in runs if run.bench == bench and run.crossing == crossing)
               for crossing in CROSSINGS]
        names = list(dict.fromkeys(name for run in own for name in run.figures))
        lines = [["run"] + [f"failed: {run.failure}" if run.failure else "ok" for run in own]]
        lines += [[name] + [f"{run.figures[name]:.5g}" if name in run.figures else ""
                            for run in own]
                  for name in names]
        text += ["", f"### 4.{number} {bench.name}", "",
                 table(["Figure"] + crossing_names, lines)]
    return "\n".join(text) + "\n", failures


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.crossings",
                                     description="Benches at the corner crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--record", default="runs/crossings.md")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--no-run", action="store_true",
                        help="write the record from the runs already in --out")
    parser.add_argument("--only", action="append", metavar="RUN",
                        choices=[bench.name for bench in BENCHES],
                        help="run and record these runs alone (repeat for more)")
    arguments = parser.parse_args(argv)
    benches = [bench for bench in BENCHES
               if not arguments.only or bench.name in arguments.only]

    root = Path.cwd()
    out = Path(arguments.out)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    commit, changed = tree_state(root)
    try:
        corners, rows, posts = load_config(arguments.config, root)
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"gomin.crossings: {arguments.config}: {error}", file=sys.stderr)
        return 1
    missing = [crossing.corner for crossing in CROSSINGS if crossing.corner not in corners]
    if missing:
        print(f"gomin.crossings: {arguments.config}: no corner {', '.join(missing)}",
              file=sys.stderr)
        return 1

    if not arguments.no_run:
        simulate(arguments.config, out, benches, max(1, min(arguments.jobs, JOBS)))

    runs = [read_run(Run(bench, crossing), out / run_name(bench, crossing),
                     out / f"{run_name(bench, crossing)}.log", posts.get(bench.bench, False))
            for crossing in CROSSINGS for bench in benches]
    text, failures = record(runs, corners, every_corner_rows(rows), commit, changed,
                            started, arguments.config, benches)
    Path(arguments.record).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.record).write_text(text)

    for failure in failures:
        print(f"gomin.crossings: {failure}", file=sys.stderr)
    print(f"crossing_runs = {len(runs)}")
    print(f"crossing_failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
