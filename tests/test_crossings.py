# ==============================================================================
# test_crossings.py    Crossing record on stored logs
# ==============================================================================

import math
import shutil
from pathlib import Path

import pytest

from gomin import crossings
from gomin.crossings import BENCHES, CROSSINGS, Run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WAKE_BLOCK = next(bench for bench in BENCHES if bench.name == "wake_block")
WAKE_LATE = next(bench for bench in BENCHES if bench.name == "wake_iref_late")
BYP_GAIN = next(bench for bench in BENCHES if bench.name == "byp_gain")
BYP_SWITCH = next(bench for bench in BENCHES if bench.name == "byp_switch")
SS_COLD = CROSSINGS[0]
FF_HOT_1V08 = next(crossing for crossing in CROSSINGS if crossing.name == "ff_hot_1v08")
SWITCH_ERR_DB = 0.0177528
GATE_SETTLE = {"name": "gate_settle", "figure": "wake_block.gate_residue_mv",
               "min": -2, "max": 2, "unit": "mV"}


# ==============================================================================
# Run folders as signoff sim leaves them
# ==============================================================================

def run_folder(tmp_path, bench, log=None, post=None, console=None):
    folder = tmp_path / "run"
    place = folder / "spec" / bench.bench / "ss_cold"
    place.mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, place / "run.log")
    if post:
        shutil.copy(CASES / post, place / "post.log")
    console_path = tmp_path / "run.log"
    if console:
        shutil.copy(CASES / console, console_path)
    return folder, console_path


def read(tmp_path, bench=WAKE_BLOCK, has_post=False, **logs):
    folder, console = run_folder(tmp_path, bench, **logs)
    return crossings.read_run(Run(bench, SS_COLD), folder, console, has_post)


# ==============================================================================
# Reading runs
# ==============================================================================

def test_block_log_figures(tmp_path):
    run = read(tmp_path, log="crossings_wake_block.log")
    assert run.failure == ""
    assert run.figures["gate_residue_mv"] == pytest.approx(-0.7378)
    assert run.figures["vfilt_residue_mv"] == pytest.approx(-0.4456)
    assert run.figures["fc_ns"] == pytest.approx(115.7041)
    assert "vdd" not in run.figures


def test_wake_figures_from_post(tmp_path):
    run = read(tmp_path, bench=WAKE_LATE, has_post=True,
               log="crossings_garbled.log", post="crossings_envelope.log")
    assert run.failure == ""
    assert run.figures == {"wake_err_db": 0.0561, "tran_gain_db": 19.64,
                           "wake_ns": 121.3, "interval_count": 4}


def test_ngspice_error_fails(tmp_path):
    run = read(tmp_path, log="crossings_error.log")
    assert run.failure.startswith("ngspice error: Error: measure  t_five")


def test_garbled_log_fails(tmp_path):
    run = read(tmp_path, log="crossings_garbled.log")
    assert run.failure == "printed no figures"
    assert run.figures == {}


def test_missing_log_fails(tmp_path):
    run = read(tmp_path)
    assert run.failure.startswith("no ngspice log")


def test_missing_post_fails(tmp_path):
    run = read(tmp_path, bench=WAKE_LATE, has_post=True, log="crossings_wake_block.log")
    assert run.failure.startswith("no post log")


def test_post_traceback_fails(tmp_path):
    run = read(tmp_path, bench=WAKE_LATE, has_post=True,
               log="crossings_wake_block.log", post="crossings_post_traceback.log")
    assert run.failure == "post script error: ModuleNotFoundError: No module named 'skrf'"


def test_refused_configuration_fails(tmp_path):
    console = tmp_path / "console.log"
    shutil.copy(CASES / "crossings_refused.log", console)
    run = crossings.read_run(Run(WAKE_BLOCK, SS_COLD), tmp_path / "absent", console, False)
    assert run.failure.startswith("SIGNOFF ERROR: the deck of bench buf_block")


def test_console_void_fails(tmp_path):
    folder, console = run_folder(tmp_path, WAKE_BLOCK, log="crossings_wake_block.log")
    console.write_text("wake_block ss_cold: the run exceeded its 30 minutes\n")
    run = crossings.read_run(Run(WAKE_BLOCK, SS_COLD), folder, console, False)
    assert run.failure == "the run exceeded its 30 minutes"


def test_console_figures_pass(tmp_path):
    folder, console = run_folder(tmp_path, WAKE_BLOCK, log="crossings_wake_block.log")
    console.write_text("wake_block ss_cold: fc_s=1.157e-07, fc_ns=115.7 and 15 more\n")
    run = crossings.read_run(Run(WAKE_BLOCK, SS_COLD), folder, console, False)
    assert run.failure == ""


# ==============================================================================
# Configuration and judging
# ==============================================================================

def test_config_through_include():
    corners, rows, posts = crossings.load_config("tests/cases/crossings_config.toml", ROOT)
    assert set(corners) == {"ss_cold", "ff_hot", "ss_cold_bcs"}
    assert {row["name"] for row in rows} == {"gate_settle", "wake", "function_tt",
                                             "gain_mismatch"}
    assert posts == {"wake_block": False, "wake": True}
    assert [row["name"] for row in crossings.every_corner_rows(rows)] == ["gate_settle",
                                                                         "wake"]


@pytest.mark.parametrize("value, verdict, holds", [
    (-0.7378, "-0.7378 holds", True),
    (2.0, "2 holds", True),
    (-2.5, "-2.5 misses", False),
    (math.nan, "nan misses", False),
])
def test_judge(value, verdict, holds):
    run = Run(WAKE_BLOCK, SS_COLD, figures={"gate_residue_mv": value})
    assert crossings.judge(run, GATE_SETTLE) == (verdict, holds)


def test_judge_failed_and_unprinted():
    assert crossings.judge(Run(WAKE_BLOCK, SS_COLD, failure="printed no figures"),
                           GATE_SETTLE) == ("run failed", False)
    assert crossings.judge(Run(WAKE_BLOCK, SS_COLD, figures={"fc_ns": 115.7}),
                           GATE_SETTLE) == ("not printed", False)


# ==============================================================================
# Record
# ==============================================================================

def test_record_keeps_failed_runs(tmp_path):
    corners, rows, posts = crossings.load_config("benches/crossings.toml", ROOT)
    runs = [Run(bench, crossing, figures={"gate_residue_mv": -0.74, "vfilt_residue_mv": 0.5,
                                          "wake_err_db": 0.2, "tran_gain_db": 18.4})
            for crossing in CROSSINGS for bench in BENCHES]
    runs[0].figures, runs[0].failure = {}, "no ngspice log (run.log)"
    text, failures = crossings.record(runs, corners, crossings.every_corner_rows(rows),
                                      "abc1234", True, "2026-12-24 10:00",
                                      "benches/crossings.toml")
    assert failures[0] == (f"{runs[0].bench.name} at {runs[0].crossing.name}: "
                           "the run failed (no ngspice log (run.log))")
    assert "failed: no ngspice log (run.log)" in text
    assert "commit abc1234 (with uncommitted changes in tracked files)" in text
    assert "| gate_settle | wake_block | `wake_block.gate_residue_mv` | -2 to 2 mV |" in text


def test_main_records_missing_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    record = tmp_path / "crossings.md"
    status = crossings.main(["--no-run", "--out", str(tmp_path / "runs"),
                             "--record", str(record)])
    assert status == 1
    text = record.read_text()
    assert text.count("failed: no run folder under") == len(BENCHES) * len(CROSSINGS)


# ==============================================================================
# Bypass runs
# ==============================================================================

def config_rows():
    _, rows, _ = crossings.load_config("benches/crossings.toml", ROOT)
    return {row["name"]: row for row in rows}


@pytest.mark.parametrize("row, runs", [
    ("byp_gain", ["byp_gain"]),
    ("byp_s11", ["byp_gain"]),
    ("gain", []),
    ("byp_comp", []),
    ("byp_switch", ["byp_switch"]),
    ("wake", ["wake_iref_late", "wake_vdd_ramp"]),
])
def test_rows_judged_on_runs_with_their_conditions(row, runs):
    row = config_rows()[row]
    assert [bench.name for bench in BENCHES if crossings.row_applies(row, bench)] == runs


def test_conditions_compare_as_numbers():
    row = {"figure": "sp.gain_db", "at": {"bypass": 1}}
    assert crossings.row_applies(row, crossings.Bench("a", "sp", at=("bypass=1.0",)))
    assert not crossings.row_applies(row, crossings.Bench("b", "sp", at=("bypass=0",)))
    assert not crossings.row_applies(row, crossings.Bench("c", "sp"))


def test_bypass_command_keeps_the_crossing_settings(tmp_path):
    line = crossings.command("benches/crossings.toml", BYP_GAIN, FF_HOT_1V08, tmp_path)
    assert line[:5] == ["signoff", "sim", "benches/crossings.toml", "sp", "--corner"]
    assert line[-4:] == ["--at", "vdd=1.08", "--at", "bypass=1"]


def test_long_runs_start_first(tmp_path, monkeypatch):
    started = []

    def fake_run(line, **options):
        started.append(line[3])

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    crossings.simulate("benches/crossings.toml", tmp_path, BENCHES, jobs=1)
    long_count = sum(bench.bench in crossings.LONG_BENCHES for bench in BENCHES) * len(CROSSINGS)
    assert len(started) == len(BENCHES) * len(CROSSINGS)
    assert set(started[:long_count]) == {"wake", "byp_switch"}
    assert "byp_switch" not in started[long_count:]


def test_switch_figures_from_post(tmp_path):
    run = read(tmp_path, bench=BYP_SWITCH, has_post=True,
               log="crossings_garbled.log", post="crossings_byp_switch.log")
    assert run.failure == ""
    assert run.figures["switch_err_db"] == pytest.approx(SWITCH_ERR_DB)
    assert len(run.figures) == 9


def test_switch_post_on_short_record_fails(tmp_path):
    run = read(tmp_path, bench=BYP_SWITCH, has_post=True,
               log="crossings_garbled.log", post="crossings_byp_switch_short.log")
    assert run.failure == "printed no figures"
    assert run.figures == {}


def test_only_bypass_runs_recorded(tmp_path):
    corners, rows, _ = crossings.load_config("benches/crossings.toml", ROOT)
    benches = [BYP_GAIN, BYP_SWITCH]
    runs = [Run(bench, crossing, figures={"gain_db": -3.9, "s11_db": -12.0, "k_min": 1.5,
                                          "switch_err_db": 0.1})
            for crossing in CROSSINGS for bench in benches]
    runs[-1].figures["switch_err_db"] = 1.3
    text, failures = crossings.record(runs, corners, crossings.every_corner_rows(rows),
                                      "abc1234", False, "2026-12-25 10:00",
                                      "benches/crossings.toml", benches)
    judged = [line.split("|")[1].strip() for line in text.splitlines()
              if line.startswith("| ") and (" holds" in line or " misses" in line)]
    assert sorted(judged) == ["byp_gain", "byp_k", "byp_s11", "byp_switch"]
    assert "This record holds only the runs `byp_gain`, `byp_switch`" in text
    assert failures == [f"byp_switch at {CROSSINGS[-1].name}: byp_switch reads 1.3 "
                        "against at most 1 dB"]


def test_main_only_records_chosen_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    record = tmp_path / "crossings.md"
    status = crossings.main(["--no-run", "--only", "byp_gain", "--out", str(tmp_path / "runs"),
                             "--record", str(record)])
    assert status == 1
    text = record.read_text()
    assert text.count("failed: no run folder under") == len(CROSSINGS)
    assert "### 4.1 byp_gain" in text and "### 4.2" not in text
