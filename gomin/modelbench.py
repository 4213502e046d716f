# ==============================================================================
# modelbench.py    Model fit, compile and comparison at one corner
# ==============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from gomin import im3, model, noise
from gomin.model import ModelError
from gomin.noisefigure import noise_figure_db
from gomin.wrdata import PostError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO_INCLUDE = re.compile(r"^\.include\s+\S*spice/gomin\.spice\s*$", re.MULTILINE)
WEAK_DBM = -40.0
STRONG_DBM = -20.0
PAIR_DBM = -35.0
SECOND_PAIR_DBM = -40.0
TRANSISTOR_CORNER = "tt"
RECORDS = {"weak": "tone40.txt", "strong": "tone20.txt", "pair": "twotone.txt"}
NOT_IN_MODEL = ("gf", "go")
BYPASS_PARAMETER = re.compile(r"^\.param\s+bypass\s*=\s*0\s*$", re.MULTILINE)
BAND = (2.40e9, 2.48e9)
TRAN = re.compile(r"^tran\s+\S+\s+(\S+)\s+(\S+)", re.MULTILINE)


# ==============================================================================
# Running decks
# ==============================================================================

class Corner:
    def __init__(self, folder, header, netlist, temperature_c, name=""):
        self.folder = os.path.abspath(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.temperature_c = temperature_c
        self.name = name

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"not set: {', '.join(missing)}")
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise ModelError(f"SIGNOFF_TEMP '{os.environ['SIGNOFF_TEMP']}' is not a "
                             f"number") from None
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], temperature, os.environ["SIGNOFF_CORNER"])


def prepare(corner, osdi=None):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ModelError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    spiceinit = os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        with open(spiceinit) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{spiceinit}: cannot be read ({error.strerror})") from None
    if osdi:
        text += f"\nosdi '{osdi}'\n"
    os.makedirs(corner.folder, exist_ok=True)
    with open(os.path.join(corner.folder, ".spiceinit"), "w") as handle:
        handle.write(text)


def compile_model(corner, source=os.path.join(ROOT, "model", "gomin.va")):
    target = os.path.join(corner.folder, "gomin.osdi")
    log = os.path.join(corner.folder, "openvaf.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["openvaf", source, "-o", target],
                                    stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ModelError(f"openvaf: cannot be started ({error.strerror})") from None
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"{log}: openvaf exited with status {result.returncode}")
    return target


def transistor_deck(corner, bench):
    """A bench deck with the macro's include replaced by this corner's netlists."""
    path = os.path.join(ROOT, bench)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    includes = (f".include {corner.header}\n"
                f".include {corner.netlist}\n"
                f".include {os.path.join(ROOT, 'spice', 'gomin_coil.spice')}\n"
                f".include {os.path.join(ROOT, 'spice', 'gomin_macro.spice')}")
    text, count = MACRO_INCLUDE.subn(lambda match: includes, text)
    if count != 1:
        raise ModelError(f"{path}: expected one include of spice/gomin.spice, found {count}")

    # an extracted core names the stack node flat
    try:
        with open(corner.netlist) as handle:
            extracted = re.search(r"\bxlna_stack\b", handle.read()) is not None
    except OSError as error:
        raise ModelError(f"{corner.netlist}: cannot be read ({error.strerror})") from None
    if extracted:
        text = text.replace("xcore.xlna.stack", "xcore.xlna_stack")
    return text


def corner_parameters(corner):
    """The header's .param lines, which must follow a deck's own defaults to win."""
    try:
        with open(corner.header) as handle:
            lines = [line.strip() for line in handle if line.lstrip().lower().startswith(".param")]
    except OSError as error:
        raise ModelError(f"{corner.header}: cannot be read ({error.strerror})") from None
    if not any(re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE) for line in lines):
        raise ModelError(f"{corner.header}: no .param vdd")
    return lines


def with_corner_parameters(corner, text):
    ends = list(re.finditer(r"^\.end\s*$", text, re.MULTILINE | re.IGNORECASE))
    if not ends:
        raise ModelError("deck has no .end line")
    last = ends[-1].start()
    return text[:last] + "\n".join(corner_parameters(corner)) + "\n" + text[last:]


def run(corner, name, text):
    text = with_corner_parameters(corner, text)
    deck = os.path.join(corner.folder, name + ".sp")
    log = os.path.join(corner.folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", os.path.basename(deck)],
                                    cwd=corner.folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ModelError(f"ngspice: cannot be started ({error.strerror})") from None
    with open(log) as handle:
        failed = [line for line in handle if re.match(r"^\s*Error", line)]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {result.returncode}"
        raise ModelError(f"{log}: {reason}")
    return log


def model_deck(name):
    path = os.path.join(ROOT, "benches", "model", name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None


def read_table(path, columns):
    try:
        return read_wrdata(path, columns)
    except PostError as error:
        raise ModelError(str(error)) from None


def fit_curve(path, columns, fitter, bias):
    """One DC sweep of a block bench fitted to its curve; errors name the file."""
    table = read_table(path, columns)
    try:
        return fitter(table[columns[0]], table[columns[1]], bias)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# ==============================================================================
# Fit
# ==============================================================================

def fit(corner):
    macro = model.read_macro(os.path.join(ROOT, "spice", "gomin_macro.spice"))

    stage_log = run(corner, "stage", transistor_deck(corner, "benches/blocks/stage.sp"))
    stage = model.fit_stage(model.read_printed(stage_log, model.STAGE_NAMES),
                            corner.temperature_c)
    off = model.fit_off_stage(model.read_printed(stage_log, model.OFF_STAGE_NAMES))

    # the bypass block alone, closed and open
    run(corner, "bypass", transistor_deck(corner, "benches/blocks/byp.sp"))
    bypass = model.fit_bypass(
        read_table(os.path.join(corner.folder, "byp_on.txt"), model.BYPASS_COLUMNS),
        read_table(os.path.join(corner.folder, "byp_off.txt"), model.BYPASS_COLUMNS))
    bias = model.read_printed(stage_log, ["gate_dc"])["gate_dc"]
    sweep = read_table(os.path.join(corner.folder, "stage_dc.txt"),
                       ["v(gate)", "drain_current"])
    gm_dc, g3 = model.fit_cubic(sweep["v(gate)"], sweep["drain_current"], bias)

    # stage current against the drain, about the drain level of the macro
    levels = model.read_printed(stage_log, ["drain_dc_ma", "drain_dc"])
    supply, reference = levels["drain_dc_ma"] * 1e-3, levels["drain_dc"]
    cascode = fit_curve(os.path.join(corner.folder, "stage_drain.txt"),
                        ["v(drn)", "stage_current"], model.fit_cascode, reference)
    drain_bias = reference - supply * model.FREQUENCY * 2 * math.pi * macro["ld"] / stage.coil_q

    buffer_log = run(corner, "buffer", transistor_deck(corner, "benches/blocks/buf.sp"))
    buffer = model.fit_buffer(model.read_printed(buffer_log, model.BUFFER_NAMES))
    levels = model.read_printed(buffer_log, ["out_v", "follower_bias"])
    level = levels["out_v"]
    follower = fit_curve(os.path.join(corner.folder, "buf_follower.txt"),
                         ["follower_vgs", "follower_current"], model.fit_follower,
                         levels["follower_bias"])
    sink = fit_curve(os.path.join(corner.folder, "buf_sink.txt"), ["v(out)", "sink_current"],
                     model.fit_sink, level)

    curves = model.large_signal(follower, sink, cascode, buffer, drain_bias)
    values = model.parameters(stage, gm_dc, g3, buffer, macro, curves)
    values.update(model.bypass_parameters(bypass, off))
    misfits = {"misfit": stage.misfit, "follower_misfit": follower.misfit,
               "sink_misfit": sink.misfit, "cascode_misfit": cascode.misfit,
               "bypass_misfit": bypass.misfit, "off_asymmetry": off.asymmetry}
    card = {key: value for key, value in values.items() if key not in NOT_IN_MODEL}
    with open(os.path.join(corner.folder, "gomin_fit.spice"), "w") as handle:
        handle.write(f"* generated by gomin.modelbench from the block runs in this folder\n"
                     f".temp {corner.temperature_c:g}\n")
        handle.write(model.model_card("gomin_fit", dict(card, byp=0)))
        handle.write(model.model_card("gomin_fit_byp", dict(card, byp=1)))
    with open(os.path.join(corner.folder, "parameters.json"), "w") as handle:
        json.dump(dict(values, gm_dc=gm_dc, **misfits), handle, indent=1)
    values.update(misfits)
    return values, gm_dc


# ==============================================================================
# Model runs
# ==============================================================================

def model_small_signal(corner):
    run(corner, "model_ac", model_deck("ac.sp"))
    ac = read_table(os.path.join(corner.folder, "model_ac.txt"),
                    ["frequency", "gain_re", "gain_im", "reflection_re", "reflection_im"])
    spectrum = read_table(os.path.join(corner.folder, "model_noise.txt"),
                          ["frequency", "inoise_spectrum"])
    frequency = ac["frequency"]
    gain_db = 20 * np.log10(abs(ac["gain_re"] + 1j * ac["gain_im"]) / 0.5)
    s11_db = 20 * np.log10(abs(ac["reflection_re"] + 1j * ac["reflection_im"]))
    nf_db = np.array([noise_figure_db(spectrum["frequency"], spectrum["inoise_spectrum"],
                                      model.SOURCE_OHM, point)
                      for point in frequency])
    return frequency, gain_db, s11_db, nf_db


def model_bypass(corner):
    """Model gain at 2.44 GHz and highest S11 over 2.40 to 2.48 GHz, in bypass."""
    run(corner, "model_byp", model_deck("byp.sp"))
    ac = read_table(os.path.join(corner.folder, "model_byp.txt"),
                    ["frequency", "gain_re", "gain_im", "reflection_re", "reflection_im"])
    frequency = ac["frequency"]
    gain_db = 20 * np.log10(abs(ac["gain_re"] + 1j * ac["gain_im"]) / 0.5)
    s11_db = 20 * np.log10(abs(ac["reflection_re"] + 1j * ac["reflection_im"]))
    band = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    if not np.any(band):
        raise ModelError("model bypass run has no point from 2.40 to 2.48 GHz")
    return at(frequency, gain_db), float(np.max(s11_db[band]))


def at(frequency, values, target=model.FREQUENCY):
    nearest = int(np.argmin(abs(frequency - target)))
    if abs(frequency[nearest] - target) > 1e-6 * target:
        raise ModelError(f"no point at {target:.6g} Hz")
    return float(values[nearest])


def im3_schedule(bench="benches/im3.sp"):
    """Stop and start times of each tran of the transistors' im3 bench."""
    path = os.path.join(ROOT, bench)
    try:
        with open(path) as handle:
            runs = TRAN.findall(handle.read())
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    if len(runs) != len(RECORDS):
        raise ModelError(f"{path}: expected {len(RECORDS)} tran lines, found {len(runs)}")
    return [(model.spice_number(stop), model.spice_number(start)) for stop, start in runs]


def tone_run(corner, name, first_dbm, second_dbm=None):
    """Model record of one tone, or of two equal tones, as the im3 bench writes it."""
    emf_first = model.emf_amplitude(first_dbm)
    emf_second = 0.0 if second_dbm is None else model.emf_amplitude(second_dbm)
    stop, start = im3_schedule()[0 if second_dbm is None else -1]
    with open(os.path.join(corner.folder, "tone.spice"), "w") as handle:
        handle.write(f".param emf1={emf_first:.8e} emf2={emf_second:.8e}\n"
                     f".param stop={stop:.6e} start={start:.6e}\n")
    run(corner, name, model_deck("im3.sp"))
    output = os.path.join(corner.folder, name + ".txt")
    os.replace(os.path.join(corner.folder, "tone.txt"), output)
    return read_record(output)


def read_record(path):
    try:
        return im3.read_record(path)
    except PostError as error:
        raise ModelError(str(error)) from None


def linearity_one_tone(record, name):
    """Level and gain of one tone record; name goes in the message."""
    try:
        return im3.one_tone(record)
    except PostError as error:
        raise ModelError(f"{name}: {error}") from None


def linearity(weak, strong, pair, second_pair=None):
    try:
        figures = im3.linearity_figures(weak, strong, pair)
        if second_pair is not None:
            figures["im3_slope"] = im3.product_slope(second_pair, pair)
    except PostError as error:
        raise ModelError(str(error)) from None
    return figures


def model_linearity(corner):
    records = [tone_run(corner, "model_tone40", WEAK_DBM),
               tone_run(corner, "model_tone20", STRONG_DBM),
               tone_run(corner, "model_twotone", PAIR_DBM, PAIR_DBM),
               tone_run(corner, "model_twotone40", SECOND_PAIR_DBM, SECOND_PAIR_DBM)]
    return linearity(*records)


def pair_deck(text):
    """The im3 bench cut to its two-tone run, the only one that the intercept needs."""
    first, last = text.find("* one weak tone"), text.find("* two equal tones")
    if first < 0 or last < first:
        raise ModelError("im3 bench: no '* one weak tone' section before '* two equal tones'")
    return text[:first] + text[last:]


def transistor_linearity(corner):
    """IIP3 of the transistors from the im3 bench's two-tone run."""
    run(corner, "transistor_im3", pair_deck(transistor_deck(corner, "benches/im3.sp")))
    path = os.path.join(corner.folder, RECORDS["pair"])
    try:
        return im3.intercept(read_record(path))[3]
    except PostError as error:
        raise ModelError(f"{path}: {error}") from None


def bypass_deck(text):
    """The sp bench in bypass, cut to its gain and match, without the Z matrix."""
    text, count = BYPASS_PARAMETER.subn(".param bypass=1", text)
    if count != 1:
        raise ModelError(f"sp bench: expected one '.param bypass=0', found {count}")
    first = text.find("* Z matrix with")
    last = text.find(".endc", first)
    if first < 0 or last < 0:
        raise ModelError("sp bench: no '* Z matrix with' section before '.endc'")
    return text[:first] + text[last:]


def transistor_bypass(corner):
    """Gain at 2.44 GHz and highest S11 over 2.40 to 2.48 GHz of the transistors in bypass."""
    log = run(corner, "transistor_byp_sp",
              bypass_deck(transistor_deck(corner, "benches/sp.sp")))
    gain_db = model.read_printed(log, ["gain_db"])["gain_db"]
    # a max measure prints where it found the value after the value itself
    with open(log) as handle:
        found = re.search(r"^\s*s11_db\s*=\s*(\S+)", handle.read(), re.MULTILINE)
    try:
        s11_db = float(found.group(1))
    except (AttributeError, ValueError):
        raise ModelError(f"{log}: no value printed for s11_db") from None
    return gain_db, s11_db


def transistor_figures(corner):
    sp_log = run(corner, "transistor_sp", transistor_deck(corner, "benches/sp.sp"))
    gain_db = model.read_printed(sp_log, ["gain_db"])["gain_db"]
    run(corner, "transistor_noise", transistor_deck(corner, "benches/noise.sp"))
    spectrum = read_table(os.path.join(corner.folder, "noise.txt"),
                          ["frequency", "inoise_spectrum"])
    try:
        nf_db = noise_figure_db(spectrum["frequency"], spectrum["inoise_spectrum"],
                                model.SOURCE_OHM, model.FREQUENCY)
    except PostError as error:
        raise ModelError(str(error)) from None
    return gain_db, nf_db


# ==============================================================================
# Command
# ==============================================================================

def measure(corner, transistor_iip3=False):
    prepare(corner)
    values, gm_dc = fit(corner)
    osdi = compile_model(corner)
    prepare(corner, osdi)

    frequency, gain_db, s11_db, nf_db = model_small_signal(corner)
    transistor_gain_db, transistor_nf_db = transistor_figures(corner)
    byp_gain_db, byp_s11_db = model_bypass(corner)
    transistor_byp_gain_db, transistor_byp_s11_db = transistor_bypass(corner)
    own = model_linearity(corner)
    parameters = noise.two_port(values["gm"], values["cgs"] + values["cex"], values["rg"],
                                values["gamma"], model.FREQUENCY)

    figures = {
        "gain_db": at(frequency, gain_db),
        "transistor_gain_db": transistor_gain_db,
        "nf_db": at(frequency, nf_db),
        "transistor_nf_db": transistor_nf_db,
        "s11_db": at(frequency, s11_db),
        "iip3_dbm": own["iip3_dbm"],
        "im3_slope": own["im3_slope"],
        "comp_db": own["comp_db"],
        "im3_gain_db": own["small_gain_db"],
        "byp_gain_db": byp_gain_db,
        "transistor_byp_gain_db": transistor_byp_gain_db,
        "byp_gain_error_db": abs(byp_gain_db - transistor_byp_gain_db),
        "byp_s11_db": byp_s11_db,
        "transistor_byp_s11_db": transistor_byp_s11_db,
        "stage_misfit_pct": values["misfit"] * 100,
        "gm_ms": values["gm"] * 1e3,
        "gm_dc_ms": gm_dc * 1e3,
        "gmb_ms": values["gmb"] * 1e3,
        "g3_ma_per_v3": values["g3"] * 1e3,
        "gamma": values["gamma"],
        "rg_ohm": values["rg"],
        "cgs_ff": values["cgs"] * 1e15,
        "cgd_ff": values["cgd"] * 1e15,
        "cex_ff": values["cex"] * 1e15,
        "cg_ff": values["cg"] * 1e15,
        "gp_us": values["gp"] * 1e6,
        "csb_ff": values["csb"] * 1e15,
        "cb_ff": values["cb"] * 1e15,
        "gst_ms": values["gst"] * 1e3,
        "cst_ff": values["cst"] * 1e15,
        "gds_ms": values["gds"] * 1e3,
        "gcasc_ms": values["gcasc"] * 1e3,
        "gds2_ms": values["gds2"] * 1e3,
        "cds2_ff": values["cds2"] * 1e15,
        "rt_ohm": 1 / values["gt"],
        "ctank_ff": values["ctk"] * 1e15,
        "gf_ms": values["gf"] * 1e3,
        "go_ms": values["go"] * 1e3,
        "co_ff": values["co"] * 1e15,
        "follower_vgs_v": values["vgsf"],
        "follower_body": values["kbf"],
        "sink_level_v": values["vos"],
        "drain_level_v": values["vdc"],
        "follower_misfit_pct": values["follower_misfit"] * 100,
        "sink_misfit_pct": values["sink_misfit"] * 100,
        "cascode_misfit_pct": values["cascode_misfit"] * 100,
        "byp_path_ohm": values["rbp"],
        "byp_path_pf": values["cbp"] * 1e12,
        "byp_drn_shunt_ohm": 1 / values["gbd"],
        "byp_off_gin_ff": values["cbgo"] * 1e15,
        "byp_off_drn_ff": values["cbdo"] * 1e15,
        "byp_misfit_pct": values["bypass_misfit"] * 100,
        "off_gate_ff": values["oc_gate"] * 1e15,
        "off_gate_us": values["og_gate"] * 1e6,
        "off_gate_src_ff": values["oc_gs"] * 1e15,
        "off_drn_ff": values["oc_drn"] * 1e15,
        "off_asymmetry_pct": values["off_asymmetry"] * 100,
        "core_rv_ohm": parameters.rv,
        "core_fmin_db": 10 * math.log10(parameters.fmin),
    }
    figures["gain_error_db"] = abs(figures["gain_db"] - transistor_gain_db)

    # The transistors' im3 deck takes minutes, so it runs at one corner, and
    # only in the bench that asks for it, so a fault's rerun of the model's
    # own gain does without it.
    if transistor_iip3 and corner.name == TRANSISTOR_CORNER:
        figures["transistor_iip3_dbm"] = transistor_linearity(corner)
        figures["iip3_error_db"] = abs(own["iip3_dbm"] - figures["transistor_iip3_dbm"])
    with open(os.path.join(corner.folder, "model_sweep.json"), "w") as handle:
        json.dump({"frequency": frequency.tolist(), "gain_db": gain_db.tolist(),
                   "s11_db": s11_db.tolist(), "nf_db": nf_db.tolist()}, handle)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.modelbench",
                                     description="Fit, compile and compare the GOMIN model")
    parser.add_argument("--transistor-iip3", action="store_true",
                        help="also run the transistors' two tones and print iip3_error_db")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        figures = measure(corner, args.transistor_iip3)
    except ModelError as error:
        print(f"gomin.modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
