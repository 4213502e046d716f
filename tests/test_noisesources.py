# ==============================================================================
# test_noisesources.py    Noise shares by block on a synthetic listing
# ==============================================================================

import math
import shutil
from pathlib import Path

import pytest

from gomin import noisesources

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "noise_run"
CORE = CASES / "noise_core.spice"

# Shares of F - 1 written into the listing, F - 1 = 1 in all
SHARES = {"ls": 0.05, "lg": 0.10, "ld": 0.05, "m1": 0.30, "m2": 0.10, "rp": 0.10,
          "bias": 0.10, "wake": 0.05, "buffer": 0.10, "other": 0.05}


def copy_run(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(RUN, folder)
    core = tmp_path / CORE.name
    shutil.copy(CORE, core)
    return folder, core


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {path}"
    path.write_text(text.replace(old, new))


def run(capsys, folder, core, *extra):
    code = noisesources.main([str(folder), "--core-schematic", str(core), *map(str, extra)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed_shares(text):
    shares = {}
    for line in text.splitlines():
        words = line.split()
        if words[1] == "total":
            shares["total"] = float(words[2])
            shares["nf_db"] = float(words[-1])
        else:
            shares[words[1]] = float(words[2])
    return shares


# ==============================================================================
# Known answer
# ==============================================================================

def test_shares_known_by_hand(tmp_path, capsys):
    folder, core = copy_run(tmp_path)
    record = tmp_path / "noise_contributions.md"
    code, out, err = run(capsys, folder, core, "--record", record,
                         "--started", "2026-01-01 00:00")
    assert code == 0, err
    shares = printed_shares(out)
    for group, share in SHARES.items():
        assert shares[group] == pytest.approx(share, rel=1e-5), group
    assert shares["total"] == pytest.approx(1.0, rel=1e-6)
    assert shares["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)

    text = record.read_text()
    assert "| Input device M1, every finger | 2 | 0.3000 | 30.00 |" in text
    assert "| NF (dB) |  | 3.0103 |" in text
    assert "`ren` (Ren of the bench)" in text
    assert "`r.xdut.xcore.x6.r1` (Xlna.XCex)" in text
    assert "No instance of these kinds has an entry:" in text


def test_a_device_without_entry_is_counted(tmp_path, capsys):
    folder, core = copy_run(tmp_path)
    edit(folder / "cells.spice", "Cw0 casc drn",
         "X7 vss vss vss vss sg13_lv_nmos w=8u l=0.13u\nCw0 casc drn")
    record = tmp_path / "record.md"
    code, _, err = run(capsys, folder, core, "--record", record, "--started", "x")
    assert code == 0, err
    assert "Only some instances have one: 5 of 6 sg13_lv_nmos." in record.read_text()


# ==============================================================================
# Groups
# ==============================================================================

def test_source_in_no_group_fails(tmp_path, capsys):
    folder, core = copy_run(tmp_path)
    edit(folder / "run.sp", ".ends gomin\n", "Rx gin vss 1meg\n.ends gomin\n")
    edit(folder / "noise_sources.txt", "onoise_ren = ",
         "onoise_r.xdut.rx = 0.0000000000e+00\nonoise_ren = ")
    code, out, err = run(capsys, folder, core)
    assert code != 0 and not out
    assert str(folder / "noise_sources.txt") in err
    assert "r.xdut.rx falls in no group" in err


def test_bypass_block_source_lands_in_its_group():
    group, label = noisesources.group_of("listing", "n.xdut.xbyp.x0.nsg13_lv_nmos",
                                         ("xdut", "xbyp", "x0"), None, {})
    assert (group, label) == ("bypass", "")
    group, _ = noisesources.group_of("listing", "n.xdut.xbuf.x0.nsg13_lv_nmos",
                                     ("xdut", "xbuf", "x0"), None, {})
    assert group == "buffer"


def test_source_in_two_groups_fails(tmp_path, capsys):
    # A casc decoupling capacitor in both blocks: the drawn one matches either.
    folder, core = copy_run(tmp_path)
    edit(core, "XRp drn vdd", "XCc casc vss cap_cmim w=10e-6 l=10e-6 m=1\nXRp drn vdd")
    edit(core, "XRb vfilt gate", "XCx casc vss cap_cmim w=10e-6 l=10e-6 m=1\nXRb vfilt gate")
    edit(folder / "cells.spice", "Cw0 casc drn", "X7 casc vss cap_cmim l=10u w=10u\nCw0 casc drn")
    edit(folder / "noise_sources.txt", "onoise_ren = ",
         "onoise_r.xdut.xcore.x7.r1 = 0.0000000000e+00\nonoise_ren = ")
    code, out, err = run(capsys, folder, core)
    assert code != 0 and not out
    assert str(folder / "noise_sources.txt") in err
    assert "source r.xdut.xcore.x7.r1: gomin_core device x7" in err
    assert "falls in Bias network (gomin_bias) and Other" in err


def test_source_outside_the_netlist_fails(tmp_path, capsys):
    folder, core = copy_run(tmp_path)
    edit(folder / "noise_sources.txt", "onoise_ren = ",
         "onoise_r.xdut.xnew.r1 = 0.0000000000e+00\nonoise_ren = ")
    code, _, err = run(capsys, folder, core)
    assert code != 0
    assert "source r.xdut.xnew.r1 is no device of" in err


def test_schematic_device_missing_from_the_drawn_core_fails(tmp_path, capsys):
    folder, core = copy_run(tmp_path)
    edit(folder / "cells.spice", "X4 vfilt gate vss rppd l=64u w=1u\n", "")
    code, _, err = run(capsys, folder, core)
    assert code != 0
    assert "schematic device Xbias.XRb matches no device" in err


def test_noisy_source_resistor_fails(tmp_path, capsys):
    folder, core = copy_run(tmp_path)
    edit(folder / "noise_sources.txt", "onoise_ren = ",
         "onoise_rsrc = 0.0000000000e+00\nonoise_ren = ")
    code, _, err = run(capsys, folder, core)
    assert code != 0
    assert "source rsrc" in err and "noisy=0" in err


# ==============================================================================
# Bad input
# ==============================================================================

LISTING_FAULTS = [
    (None, "cannot be read"),
    ("", "empty file"),
    ("garble", "line 3 is not 'name = value'"),
    ("letter", "'8.94x6111772e-10' is not a number"),
    ("no_onoise", "vector onoise_spectrum listed 0 times"),
    ("twice", "source onoise_ren listed twice"),
    ("part", "its parts add up to"),
    ("sum", "the sources add up to F - 1"),
    ("frequency", "not 2.44e+09 Hz"),
]


def spoil_listing(text, how):
    lines = text.splitlines(keepends=True)
    if how == "garble":
        lines[2] = lines[2].replace(" = ", " ")
    elif how == "letter":
        lines[1] = lines[1].replace("8.9486111772e-10", "8.94x6111772e-10")
    elif how == "no_onoise":
        lines = [line for line in lines if not line.startswith("onoise_spectrum")]
    elif how == "twice":
        lines.append(next(line for line in lines if line.startswith("onoise_ren =")))
    elif how == "part":
        index = next(number for number, line in enumerate(lines)
                     if line.startswith("onoise_ren_thermal"))
        lines[index] = "onoise_ren_thermal = 1.0000000000e-09\n"
    elif how == "sum":
        lines[-1] = lines[-1].replace("8.9486111772e-09", "9.0380972890e-09")
    elif how == "frequency":
        lines[0] = "frequency = 2.0000000000e+09\n"
    return "".join(lines)


@pytest.mark.parametrize("how, complaint", LISTING_FAULTS)
def test_bad_listing_fails(tmp_path, capsys, how, complaint):
    folder, core = copy_run(tmp_path)
    listing = folder / "noise_sources.txt"
    if how is None:
        listing.unlink()
    elif how == "":
        listing.write_text("")
    else:
        listing.write_text(spoil_listing(listing.read_text(), how))
    code, out, err = run(capsys, folder, core)
    assert code != 0 and not out
    assert str(listing) in err
    assert complaint in err


def test_missing_extracted_core_fails(tmp_path, capsys):
    folder, core = copy_run(tmp_path)
    (folder / "cells.spice").unlink()
    code, _, err = run(capsys, folder, core)
    assert code != 0
    assert f"{folder / 'cells.spice'}: cannot be read" in err


def test_missing_sweep_fails(tmp_path, capsys):
    folder, core = copy_run(tmp_path)
    (folder / "noise.txt").unlink()
    code, _, err = run(capsys, folder, core)
    assert code != 0
    assert "noise.txt: cannot be read" in err
