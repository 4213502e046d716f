# ==============================================================================
# icsweep.py    Input device sizing from an ngspice IC sweep
# ==============================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from gomin import noise, sweep

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

FREQUENCY         = 2.44e9
DRAIN_CURRENT     = 3.0e-3
REFERENCE_CURRENT = 100e-6
MIRROR_RATIO      = round(DRAIN_CURRENT / REFERENCE_CURRENT)
SOURCE_RESISTANCE = 50.0
DRAIN_VOLTAGE     = 0.6
LENGTH_UM         = 0.13
WIDTHS_UM         = (2.0, 4.0, 8.0, 16.0)
TEMPERATURE_C     = 27.0
LOW_FREQUENCY     = 10e6
GATE_VOLTAGES     = tuple(round(0.20 + 0.02 * step, 3) for step in range(51))
IC_RANGE          = (0.07, 70.0)

TOTAL_CAPACITANCE = 0.9e-12
BLOCK_CAPACITANCE = 3.0e-12
COIL_Q            = 15.0
BIAS_RESISTANCE   = 15e3
LATER_STAGES      = 0.10

CMIM_AREA         = 1.5e-15       # F/um^2, cap_typ
CMIM_PERIMETER    = 40e-18        # F/um
CMIM_GRID_UM      = 0.005

BOLTZMANN         = 1.380649e-23
CHARGE            = 1.602176634e-19
KELVIN            = TEMPERATURE_C + 273.15
THERMAL_VOLTAGE   = BOLTZMANN * KELVIN / CHARGE
FOUR_KT           = 4.0 * BOLTZMANN * KELVIN

DEVICE_NOISE      = "onoise_n.x1.nsg13_lv_nmos"


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _banner(name, description):
    rule = "* " + "=" * 78
    return f"{rule}\n* {name:<16}{description}\n{rule}\n"


def _models():
    return (".lib cornerMOSlv.lib mos_tt\n"
            ".lib cornerRES.lib res_typ\n"
            ".lib cornerCAP.lib cap_typ\n"
            f".temp {TEMPERATURE_C:g}\n")


def _units(count, width_um, nodes):
    return "".join(f"X{index:<3} {nodes} sg13_lv_nmos w={width_um:g}u "
                   f"l={LENGTH_UM:g}u ng=1 rfmode=1\n"
                   for index in range(1, count + 1))


def _operating_point(gate_voltage):
    return ("\n.control\n"
            "set num_threads=1\n"
            "set sqrnoise\n"
            "op\n"
            "let idrain = -i(vd)\n"
            f"echo \"OP {gate_voltage:.6f} $&idrain\"\n")


def unit_deck(width_um):
    name = f"unit_w{width_um:g}.cir"
    voltages = " ".join(f"{value:.3f}" for value in GATE_VOLTAGES)
    return name, (
        f"GOMIN IC sweep, one-finger sg13_lv_nmos unit, W {width_um:g} um\n"
        + _banner(name, "One-finger rfmode=1 unit over gate voltage")
        + _models()
        + "\n* bias, drain held under the cascode\n"
        f"Vg   g  0  dc 0.5 ac 1\n"
        f"Vd   d  0  dc {DRAIN_VOLTAGE:g} ac 0\n"
        + _units(1, width_um, "d g 0 0")
        + "\n* short-circuit currents as voltages for .noise\n"
        "Hd   sense_d  0  Vd  1\n"
        "Hg   sense_g  0  Vg  1\n"
        "\n.control\n"
        "set num_threads=1\n"
        "set sqrnoise\n"
        f"foreach vgs {voltages}\n"
        "  alter vg dc = $vgs\n"
        "\n"
        "  op\n"
        "  let idrain = -i(vd)\n"
        "  echo \"OP $vgs $&idrain\"\n"
        "\n"
        f"  ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}\n"
        "  let gmv = real(-i(vd))\n"
        "  let cggv = imag(-i(vg)) / (2 * pi * frequency)\n"
        "  echo \"LF $vgs $&gmv $&cggv\"\n"
        "\n"
        f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
        "  let rzv = real(1 / (-i(vg)))\n"
        "  let y21v = abs(-i(vd))\n"
        "  echo \"HF $vgs $&rzv $&y21v\"\n"
        "\n"
        f"  noise v(sense_d) vg lin 1 {FREQUENCY:g} {FREQUENCY:g} 1\n"
        "  let stot = onoise_spectrum\n"
        f"  let srg = {DEVICE_NOISE}_rgate\n"
        f"  let sig = {DEVICE_NOISE}_igig\n"
        f"  let sch = {DEVICE_NOISE}_idid\n"
        "  echo \"ND $vgs $&stot $&srg $&sig $&sch\"\n"
        "\n"
        f"  noise v(sense_g) vg lin 1 {FREQUENCY:g} {FREQUENCY:g} 1\n"
        "  let gtot = onoise_spectrum\n"
        f"  let gig = {DEVICE_NOISE}_igig\n"
        "  echo \"NG $vgs $&gtot $&gig\"\n"
        "\n"
        "  destroy all\n"
        "end\n"
        ".endc\n"
        ".end\n")


def array_deck(width_um, count, gate_voltage):
    name = f"array_w{width_um:g}_k{count}.cir"
    return name, (
        f"GOMIN IC sweep, array of {count} one-finger units, W {width_um:g} um\n"
        + _banner(name, "Separate one-finger instances at the chosen bias")
        + _models()
        + "\n* bias\n"
        f"Vg   g  0  dc {gate_voltage:.6f} ac 1\n"
        f"Vd   d  0  dc {DRAIN_VOLTAGE:g} ac 0\n"
        "Vs   s  0  dc 0 ac 0\n"
        "Vb   b  0  dc 0 ac 0\n"
        "Hd   sense_d  0  Vd  1\n"
        "\n* array\n"
        + _units(count, width_um, "d g s b")
        + _operating_point(gate_voltage)
        + f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}\n"
        "let gmv = real(-i(vd))\n"
        "let cggv = imag(-i(vg)) / (2 * pi * frequency)\n"
        f"echo \"LF {gate_voltage:.6f} $&gmv $&cggv\"\n"
        "let cgsv = imag(i(vs)) / (2 * pi * frequency)\n"
        "let cgdv = imag(i(vd)) / (2 * pi * frequency)\n"
        "let cgbv = imag(i(vb)) / (2 * pi * frequency)\n"
        f"echo \"CS {gate_voltage:.6f} $&cgsv $&cgdv $&cgbv\"\n"
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
        "let rzv = real(1 / (-i(vg)))\n"
        "let y21v = abs(-i(vd))\n"
        f"echo \"HF {gate_voltage:.6f} $&rzv $&y21v\"\n"
        f"noise v(sense_d) vg lin 1 {FREQUENCY:g} {FREQUENCY:g} 1\n"
        "let stot = onoise_spectrum\n"
        f"echo \"NA {gate_voltage:.6f} $&stot\"\n"
        ".endc\n"
        ".end\n")


def stage_deck(width_um, count, gate_voltage, network):
    name = f"stage_w{width_um:g}_k{count}.cir"
    return name, (
        f"GOMIN IC sweep, matched input stage of {count} one-finger units\n"
        + _banner(name, "Input loop check at the chosen bias")
        + _models()
        + "\n* source\n"
        "Vs    vs    0     dc 0 ac 1\n"
        f"Rsrc  vs    rfin  {SOURCE_RESISTANCE:g}\n"
        "\n* input loop, Q-15 coils\n"
        f"Lg    rfin  lg1   {network.lg:.6e}\n"
        f"RLg   lg1   gin   {network.r_lg:.6e}\n"
        f"XCb   gin   gate  cap_cmim w={network.cb_side:.3f}u l={network.cb_side:.3f}u\n"
        f"XCex  gate  src   cap_cmim w={network.cex_side:.3f}u l={network.cex_side:.3f}u\n"
        f"Ls    src   ls1   {network.ls:.6e}\n"
        f"RLs   ls1   0     {network.r_ls:.6e}\n"
        "\n* gate bias; an ideal 15 kohm stands in for the rppd feed\n"
        f"Vb    bias  0     dc {gate_voltage:.6f}\n"
        f"Rb    bias  gate  {BIAS_RESISTANCE:g}\n"
        "\n* drain held at AC ground, as under the cascode\n"
        f"Vd    d     0     dc {DRAIN_VOLTAGE:g}\n"
        "Hd    sense_d  0  Vd  1\n"
        + _units(count, width_um, "d gate src 0")
        + _operating_point(gate_voltage)
        + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
        "let zin = v(rfin) / ((v(vs) - v(rfin)) / "
        f"{SOURCE_RESISTANCE:g})\n"
        "let zre = real(zin)\n"
        "let zim = imag(zin)\n"
        f"echo \"ZI {gate_voltage:.6f} $&zre $&zim\"\n"
        f"noise v(sense_d) vs lin 1 {FREQUENCY:g} {FREQUENCY:g} 1\n"
        "let stot = onoise_spectrum\n"
        "let ssrc = onoise_rsrc\n"
        f"echo \"NS {gate_voltage:.6f} $&stot $&ssrc\"\n"
        ".endc\n"
        ".end\n")


# ------------------------------------------------------------------------------
# Running and parsing
# ------------------------------------------------------------------------------

def prepare_folder(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    spiceinit = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise SweepError(f"{spiceinit}: file not found")
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(spiceinit, os.path.join(folder, ".spiceinit"))


def run_deck(folder, name, text, simulator="ngspice"):
    deck = os.path.join(folder, name)
    log = os.path.splitext(deck)[0] + ".log"
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        try:
            result = subprocess.run([simulator, "-b", name], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SweepError(f"{simulator}: cannot be started ({error.strerror})") from None
    if result.returncode != 0:
        raise SweepError(f"{log}: ngspice exited with status {result.returncode}")
    return log


TAG_FIELDS = {"OP": 1, "LF": 2, "HF": 2, "ND": 4, "NG": 2, "NA": 1, "ZI": 2, "NS": 2, "CS": 3}


def parse_log(path, tags):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: cannot be read ({error.strerror})") from None

    records = {tag: {} for tag in tags}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0] not in tags:
            continue
        tag = fields[0]
        expected = TAG_FIELDS[tag] + 1
        if len(fields) != expected + 1:
            raise SweepError(f"{path}: line {number}, column {len(fields) + 1}: "
                             f"{tag} needs {expected} values, found {len(fields) - 1}")
        values = []
        for column, text in enumerate(fields[1:], start=2):
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SweepError(f"{path}: line {number}, column {column}: "
                                 f"'{text}' is not a finite number")
            values.append(value)
        records[tag][values[0]] = values[1:]

    voltages = sorted(records[tags[0]])
    if not voltages:
        raise SweepError(f"{path}: line -, column 1: no {tags[0]} lines found")
    for tag in tags[1:]:
        missing = [value for value in voltages if value not in records[tag]]
        if missing or len(records[tag]) != len(voltages):
            raise SweepError(f"{path}: line -, column 1: {tag} lines do not match the "
                             f"{tags[0]} lines (first gap at vgs {missing[0] if missing else '?'})")

    return {tag: np.array([records[tag][value] for value in voltages]) for tag in tags}, \
        np.array(voltages)


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

def fit_specific_current(drain_current, gm):
    # slope factor from weak inversion
    ratio = gm * THERMAL_VOLTAGE / drain_current
    slope_factor = 1.0 / float(np.max(ratio))

    # EKV gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC))
    normalized = np.clip(slope_factor * ratio, 1e-9, 1.0 - 1e-9)
    estimate = ((2.0 / normalized - 1.0) ** 2 - 1.0) / 4.0
    window = (estimate > 0.1) & (estimate < 10.0)
    if np.count_nonzero(window) < 3:
        raise SweepError("fewer than three points lie in moderate inversion, "
                         "so the specific current cannot be fitted")

    def misfit(log_specific):
        ic = drain_current[window] / math.exp(log_specific)
        model = 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * ic))
        return float(np.sum(np.log(normalized[window] / model) ** 2))

    start = float(np.median(np.log(drain_current[window] / estimate[window])))
    best = minimize_scalar(misfit, bracket=(start - 0.5, start + 0.5))
    return slope_factor, math.exp(best.x)


@dataclass
class UnitSweep:
    width_um: float
    vgs: np.ndarray
    ic: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    cgs: np.ndarray
    rg: np.ndarray
    gamma: np.ndarray
    rg_noise: np.ndarray
    gate_noise: np.ndarray
    slope_factor: float
    specific_current: float
    log: str

    def columns(self):
        return {"ic": self.ic, "id": self.id, "gm": self.gm, "cgs": self.cgs,
                "rg": self.rg, "gamma": self.gamma, "vgs": self.vgs,
                "width": np.full(self.ic.shape, self.width_um * 1e-6),
                "gate_noise": self.gate_noise}


def measure_unit(width_um, log):
    data, vgs = parse_log(log, ("OP", "LF", "HF", "ND", "NG"))
    drain_current = data["OP"][:, 0]
    gm = data["LF"][:, 0]
    cgg = data["LF"][:, 1]
    rg = data["HF"][:, 0]
    y21 = data["HF"][:, 1]
    total, gate_resistance, _, _ = data["ND"].T
    gate_noise = data["NG"][:, 1]

    # keep points with a usable gm
    usable = (drain_current > 0.0) & (gm > 0.0)
    slope_factor, specific_current = fit_specific_current(drain_current[usable], gm[usable])
    ic = drain_current / specific_current
    keep = usable & (ic >= IC_RANGE[0]) & (ic <= IC_RANGE[1])
    if np.count_nonzero(keep) < 5:
        raise SweepError(f"{log}: fewer than five points fall within IC "
                         f"{IC_RANGE[0]} to {IC_RANGE[1]}")

    # gamma without the gate network
    # Subtract the rgate term of ngspice's per-source listing rather than
    # 4kT Re(Z11) |Y21|^2, because Re(Z11) also holds the real part that the
    # channel adds at 2.44 GHz and would take out too much.
    gamma = (total - gate_resistance) / (FOUR_KT * gm)
    rg_noise = gate_resistance / (FOUR_KT * y21 ** 2)

    return UnitSweep(width_um=width_um, vgs=vgs[keep], ic=ic[keep],
                     id=drain_current[keep], gm=gm[keep], cgs=cgg[keep], rg=rg[keep],
                     gamma=gamma[keep],
                     rg_noise=rg_noise[keep], gate_noise=gate_noise[keep],
                     slope_factor=slope_factor, specific_current=specific_current,
                     log=log)


def at_current(unit, per_finger_current, values):
    log_id = np.log(unit.id)
    target = math.log(per_finger_current)
    if not log_id[0] <= target <= log_id[-1]:
        raise SweepError(f"{per_finger_current:.3e} A per finger is outside the "
                         f"W {unit.width_um:g} um table")
    return float(np.interp(target, log_id, values))


# ------------------------------------------------------------------------------
# Input network
# ------------------------------------------------------------------------------

def cmim_side(capacitance):
    area = CMIM_AREA
    edge = 4.0 * CMIM_PERIMETER
    side = (-edge + math.sqrt(edge ** 2 + 4.0 * area * capacitance)) / (2.0 * area)
    side = round(side / CMIM_GRID_UM) * CMIM_GRID_UM
    return side, area * side ** 2 + edge * side


@dataclass
class Network:
    ct: float
    cex: float
    cex_side: float
    cb: float
    cb_side: float
    cloop: float
    loop_inductance: float
    lg: float
    ls: float
    r_lg: float
    r_ls: float
    omega_t: float
    z_left: complex


def size_network(gm, cgs, rg):
    omega = 2.0 * math.pi * FREQUENCY
    if cgs >= TOTAL_CAPACITANCE:
        raise SweepError(f"Cgs of {cgs * 1e15:.0f} fF already exceeds the "
                         f"{TOTAL_CAPACITANCE * 1e15:.0f} fF target for Ct")

    # capacitors
    cex_side, cex = cmim_side(TOTAL_CAPACITANCE - cgs)
    cb_side, cb = cmim_side(BLOCK_CAPACITANCE)
    ct = cgs + cex

    # loop resonance and real part
    # Lg + Ls is fixed by the loop, and Re(Zin) = gm Ls / Ct + R_G + w (Lg + Ls) / Q
    # is then linear in Ls, so both equations are solved in closed form.
    cloop = ct * cb / (ct + cb)
    loop_inductance = 1.0 / (omega ** 2 * cloop)
    coil_loss = omega * loop_inductance / COIL_Q
    ls = (SOURCE_RESISTANCE - rg - coil_loss) * ct / gm
    if ls <= 0.0:
        raise SweepError(f"R_G {rg:.2f} ohm and coil loss {coil_loss:.2f} ohm leave "
                         "no real part for Ls to supply")
    lg = loop_inductance - ls
    r_lg = omega * lg / COIL_Q
    r_ls = omega * ls / COIL_Q
    z_left = complex(SOURCE_RESISTANCE + r_lg, omega * lg - 1.0 / (omega * cb))

    return Network(ct=ct, cex=cex, cex_side=cex_side, cb=cb, cb_side=cb_side,
                   cloop=cloop, loop_inductance=loop_inductance, lg=lg, ls=ls,
                   r_lg=r_lg, r_ls=r_ls, omega_t=gm / ct, z_left=z_left)


def contributions(network, gm, rg, gamma, fingers, gate_noise_unit):
    omega = 2.0 * math.pi * FREQUENCY
    rs = SOURCE_RESISTANCE
    left = abs(network.z_left) ** 2
    return [
        ("Lg loss at Q 15", network.r_lg / rs),
        ("R_G", rg / rs),
        ("Ls loss at Q 15", network.r_ls / rs),
        ("Channel noise", gamma * gm * rs * (omega / network.omega_t) ** 2),
        ("Induced gate noise (estimate)", fingers * gate_noise_unit * left / (FOUR_KT * rs)),
        ("Rb at 15 kohm", left / (rs * BIAS_RESISTANCE)),
        ("Later stages (allocation)", LATER_STAGES),
    ]


# ------------------------------------------------------------------------------
# Record and figure
# ------------------------------------------------------------------------------

def ngspice_version(simulator="ngspice"):
    result = subprocess.run([simulator, "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(" :")[0]
    return "unknown"


def to_db(value):
    return 10.0 * math.log10(value)


def write_figure(path, units, results, chosen, design_ic, design_factor):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    for unit in units:
        result = results[unit.width_um]
        style = "-" if unit is chosen else "--"
        axis.semilogx(unit.ic, 10.0 * np.log10(result.noise_factors), style,
                      linewidth=1.4 if unit is chosen else 0.9,
                      label=f"W {unit.width_um:g} um")
    axis.plot([design_ic], [to_db(design_factor)], "o", color="black",
              label=f"chosen, IC {design_ic:.2f}")
    axis.set_xlabel("Inversion coefficient IC")
    axis.set_ylabel("F of bare stage, eq. 32 (dB)")
    axis.set_title("3 mA, Rs 50 ohm, 2.44 GHz, tt 27 C", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(header, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).ljust(width)
                                       for cell, width in zip(row, widths)) + " |")
    return "\n".join(lines)


def write_record(path, summary):
    s = summary
    n = s["network"]
    omega = 2.0 * math.pi * FREQUENCY

    width_rows = []
    for unit, result in s["widths"]:
        row = result.index
        width_rows.append([
            f"{unit.width_um:g}", f"{unit.slope_factor:.3f}",
            f"{unit.specific_current * 1e6:.2f}",
            f"{unit.ic.min():.2f} to {unit.ic.max():.1f}",
            f"{result.ic:.2f}", f"{result.fingers:.1f}",
            f"{unit.rg[row]:.1f}", f"{unit.rg[row] * unit.id[row] / DRAIN_CURRENT:.2f}",
            f"{unit.cgs[row] / unit.width_um * 1e15:.3f}",
            f"{result.noise_factor:.4f}", f"{to_db(result.noise_factor):.3f}"])

    device_rows = [
        ["Finger width", f"{s['width']:g} um"],
        ["Fingers K, separate one-finger instances", f"{s['fingers']}"],
        ["Inversion coefficient IC", f"{s['ic']:.2f}"],
        ["VGS", f"{s['vgs']:.4f} V"],
        ["Drain current, table / array", f"{s['current'] * 1e3:.3f} mA / {s['array_current'] * 1e3:.3f} mA"],
        ["gm, table / array", f"{s['gm'] * 1e3:.2f} mS / {s['array_gm'] * 1e3:.2f} mS"],
        ["Cgs taken as Cgg, table / array", f"{s['cgs'] * 1e15:.1f} fF / {s['array_cgs'] * 1e15:.1f} fF"],
        ["Cgg split to source / drain / bulk, array", " / ".join(f"{value * 1e15:.1f}" for value in s["capacitance_split"]) + " fF"],
        ["gamma, table / array", f"{s['gamma']:.3f} / {s['array_gamma']:.3f}"],
        ["R_G of the tool, rg / K", f"{s['rg']:.3f} ohm"],
        ["R_G measured, Re(Z11) of the array", f"{s['array_rg']:.3f} ohm"],
        ["Thermal gate resistance of the rgate source, over K", f"{s['rg_noise']:.3f} ohm"],
        ["omega_T / omega_0 of the device alone", f"{s['gm'] / s['cgs'] / omega:.2f}"],
        ["F of the bare stage, eq. 32", f"{s['bare_factor']:.4f} ({to_db(s['bare_factor']):.3f} dB)"],
    ]

    network_rows = [
        ["Cex, cap_cmim from gate to source", f"{n.cex * 1e15:.1f} fF", f"w = l = {n.cex_side:.3f} um"],
        ["Ct = Cgs + Cex", f"{n.ct * 1e15:.1f} fF", f"omega_T / omega_0 = {n.omega_t / omega:.2f}"],
        ["Cb, cap_cmim DC block", f"{n.cb * 1e15:.1f} fF", f"w = l = {n.cb_side:.3f} um"],
        ["Cloop = Ct Cb / (Ct + Cb)", f"{n.cloop * 1e15:.1f} fF", ""],
        ["Lg + Ls", f"{n.loop_inductance * 1e9:.3f} nH", ""],
        ["Lg", f"{n.lg * 1e9:.3f} nH", f"R_Lg = {n.r_lg:.2f} ohm"],
        ["Ls", f"{n.ls * 1e9:.3f} nH", f"R_Ls = {n.r_ls:.2f} ohm"],
        ["gm Ls / Ct", f"{s['gm'] * n.ls / n.ct:.2f} ohm", ""],
    ]

    budget_rows = [[name, f"{value:.3f}"] for name, value in s["contributions"]]
    excess = sum(value for _, value in s["contributions"])
    budget_rows.append(["F = 1 + sum", f"{1 + excess:.3f} ({to_db(1 + excess):.2f} dB)"])

    z = s["impedance"]
    split = s["capacitance_split"]
    stage_only = 1.0 + excess - LATER_STAGES
    check_rows = [
        ["Drain current", f"{s['stage_current'] * 1e3:.3f} mA"],
        ["Zin at 2.44 GHz", f"{z.real:.2f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f} ohm"],
        ["S11 at 2.44 GHz", f"{s['s11_db']:.2f} dB"],
        ["F of the stage, .noise", f"{s['stage_factor']:.4f} ({to_db(s['stage_factor']):.3f} dB)"],
        ["F of the same terms, section 6 without later stages", f"{stage_only:.4f} ({to_db(stage_only):.3f} dB)"],
    ]

    width_header = ["W (um)", "n", "Ispec (uA)", "IC range", "IC", "K",
                    "rg (ohm)", "R_G (ohm)", "Cgg/W (fF/um)", "F", "F (dB)"]
    text = f"""# GOMIN input device IC sweep

## 1. Design point

The input device M1 of gomin_lna is {s['fingers']} separate one-finger sg13_lv_nmos instances with rfmode=1, L {LENGTH_UM:g} um and W {s['width']:g} um. At the stage current of {DRAIN_CURRENT * 1e3:g} mA it sits at IC {s['ic']:.2f} with VGS {s['vgs']:.3f} V. This record is written by `make ic-sweep` (`python -m gomin.icsweep`). Its figures come from {s['version']} runs of schematic devices at the tt corner (mos_tt, res_typ, cap_typ) and {TEMPERATURE_C:g} C with VDS {DRAIN_VOLTAGE:g} V, and from the noise tool. No other corner, no layout and no extraction was run.

The device table of the chosen width is `build/icsweep/device_table.csv`. Each width tried has its own `device_table_wN.csv` beside it.

## 2. Method

Each width is run as one unit instance over VGS from {GATE_VOLTAGES[0]:.2f} to {GATE_VOLTAGES[-1]:.2f} V in {len(GATE_VOLTAGES)} steps, and the rows between IC {IC_RANGE[0]:g} and {IC_RANGE[1]:g} are kept. gm is Re(Y21) and the gate capacitance is Cgg = Im(Y11)/omega, both at {LOW_FREQUENCY / 1e6:g} MHz with the drain at AC ground. Cgg also holds Cgd and Cgb and is used for Cgs. The per-instance gate resistance rg is Re(Z11) = Re(1/Y11) at 2.44 GHz, which includes the 40 ohm rgo of the rfmode=1 model.

gamma comes from a .noise run of the drain current into an AC short at 2.44 GHz. The rgate source of the ngspice noise listing, which holds the thermal noise of rgo and of the distributed gate, is subtracted before dividing by 4kT gm. The share of the model's induced gate noise that reaches the drain stays in gamma. The array run checks this with the other form, gamma = (S_id - 4kT R_G |Y21|^2) / (4kT gm), using the measured Re(Z11).

IC is ID / Ispec. The specific current is fitted to the gm/ID curve with the EKV relation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)). n is taken from the highest gm UT / ID in weak inversion, and the fit uses the points whose own estimate lies between IC 0.1 and 10.

Each row is scaled to K = {DRAIN_CURRENT * 1e3:g} mA / ID instances (gm and Cgs times K, rg over K), and the bare stage F is taken from eq. 32 of "Low-power radio design for the IoT, Exercise 6" (C. Enz) with Rs = {SOURCE_RESISTANCE:g} ohm at 2.44 GHz. The minimum is placed by a parabola in log IC through the lowest row and its two neighbours. The design then rounds K to the nearest multiple of the mirror ratio {MIRROR_RATIO}, so that the replica at the {REFERENCE_CURRENT * 1e6:g} uA reference is made of whole units, and moves IC so that K units carry {DRAIN_CURRENT * 1e3:g} mA.

## 3. Finger widths

The table below gives the minimum of F for each finger width tried, with rg, R_G and Cgg per micron of the lowest row.

{_table(width_header, width_rows)}

The {s['width']:g} um finger gives the least F and is kept. Narrow fingers carry more Cgg per micron and a larger rg, because part of the gate resistance of this model falls with W. Wide fingers need fewer instances, so the fixed 40 ohm is divided by a smaller K.

## 4. Device at the chosen point

The table below gives the chosen device. The table values are interpolated from the unit sweep at the integer K. The array values come from one run of {s['fingers']} one-finger instances in parallel at the same VGS.

{_table(["Quantity", "Value"], device_rows)}

Re(Z11) of the array equals rg / K within {abs(s['array_rg'] / s['rg'] - 1) * 100:.1f}%, so the instances share no gate resistance. Re(Z11) is higher than the thermal resistance of the rgate source, because it also holds the real part that the channel adds at 2.44 GHz. Eq. 32 with Re(Z11) is therefore slightly pessimistic.

## 5. Input network

The loop is sized with Ct = Cgs + Cex near {TOTAL_CAPACITANCE * 1e12:g} pF and Cb near {BLOCK_CAPACITANCE * 1e12:g} pF. It resonates with Lg + Ls = 1 / (omega^2 Cloop), and Ls sets Re(Zin) = gm Ls / Ct + R_G + R_Lg + R_Ls = {SOURCE_RESISTANCE:g} ohm, where each coil has R = 2 pi f L / 15. Both conditions are linear in Lg and Ls and are solved directly. The capacitor sides are rounded to a {CMIM_GRID_UM * 1e3:g} nm grid at 1.5 fF/um^2 plus 40 aF/um of perimeter, and Ct uses the rounded Cex. The table below gives the result.

{_table(["Element", "Value", "Note"], network_rows)}

## 6. Noise contributions

The table below lists the contributions in linear noise factor at the chosen point. The coil losses and R_G enter as R / Rs. Channel noise is gamma gm Rs (omega_0 / omega_T)^2 with omega_T = gm / Ct. Rb and the induced gate noise are current sources at the gate, referred to the source through the impedance Rs + R_Lg + j(omega Lg - 1/(omega Cb)) seen from the gate. The induced gate noise is the igig source of the unit's gate short-circuit noise times K, with its correlation to the drain noise ignored. The later-stage figure is an allocation and was not simulated. Every term takes the source and the devices at one temperature, as eq. 32 does.

{_table(["Contribution", "Linear F"], budget_rows)}

The model's igig corresponds to delta = {s['gate_delta']:.3f} on the whole Cgs in the long-channel form 4kT delta omega^2 Cgs^2 / (5 gm). With the long-channel delta of 4/3 and no correlation the induced gate term would be {s['long_channel_gate']:.3f}, so this term is the least certain one of the list.

The bare stage F of section 4 is higher than this sum. It has no input match, so its channel term is gamma / (gm Rs), while the matched loop lifts the gate voltage and leaves gamma gm Rs (omega_0 / omega_T)^2.

## 7. Check run of the matched stage

One ngspice run checks the sizing. It holds the {s['fingers']}-instance array with Cex and Cb as cap_cmim, the Q-15 coils as L plus series R, Rb as an ideal {BIAS_RESISTANCE / 1e3:g} kohm resistor to the bias, and the drain at AC ground through an ideal source in place of the cascode. F is the drain short-circuit noise over the share of the 50 ohm source resistor, at {TEMPERATURE_C:g} C for all parts. The table below gives the result.

{_table(["Quantity", "Value"], check_rows)}

The simulated F is within {abs(s['stage_factor'] / stage_only - 1) * 100:.1f}% of the sum of section 6. Zin misses {SOURCE_RESISTANCE:g} ohm because the closed-form sizing treats the whole Cgg as gate-to-source capacitance, while {(split[1] + split[2]) / sum(split) * 100:.0f}% of it (section 4) returns to the drain and the bulk without passing Ls. Lg and Ls must therefore be trimmed in the stage's own bench, where the cascode also lifts the drain off AC ground. The drain current is {(1 - s['stage_current'] / s['array_current']) * 100:.1f}% below that of the array because the series R of the Ls model also drops {s['stage_current'] * n.r_ls * 1e3:.1f} mV at DC.
"""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(out, record, figure, simulator="ngspice", jobs=2):
    prepare_folder(out)

    # unit sweeps, two at a time
    decks = [unit_deck(width) for width in WIDTHS_UM]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = list(pool.map(lambda deck: run_deck(out, *deck, simulator=simulator), decks))
    units = [measure_unit(width, log) for width, log in zip(WIDTHS_UM, logs)]

    # device tables and minima
    results = {}
    for unit in units:
        path = os.path.join(out, f"device_table_w{unit.width_um:g}.csv")
        sweep.write_table(path, unit.columns())
        table = sweep.read_table(path)
        results[unit.width_um] = sweep.best_ic(table, DRAIN_CURRENT, SOURCE_RESISTANCE,
                                               FREQUENCY)
    chosen = min(units, key=lambda unit: results[unit.width_um].noise_factor)
    shutil.copyfile(os.path.join(out, f"device_table_w{chosen.width_um:g}.csv"),
                    os.path.join(out, "device_table.csv"))
    best = results[chosen.width_um]

    # whole replica units at the reference current
    fingers = max(1, round(best.fingers / MIRROR_RATIO)) * MIRROR_RATIO
    per_finger = DRAIN_CURRENT / fingers
    point = {name: at_current(chosen, per_finger, getattr(chosen, name))
             for name in ("vgs", "ic", "gm", "cgs", "rg", "gamma", "rg_noise", "gate_noise")}
    gm = point["gm"] * fingers
    cgs = point["cgs"] * fingers
    rg = point["rg"] / fingers
    bare_factor = noise.effective_noise_factor(gm, cgs, rg, point["gamma"],
                                               SOURCE_RESISTANCE, FREQUENCY)

    # input network and budget
    network = size_network(gm, cgs, rg)
    terms = contributions(network, gm, rg, point["gamma"], fingers, point["gate_noise"])
    total = 1.0 + sum(value for _, value in terms)
    omega = 2.0 * math.pi * FREQUENCY
    gate_delta = point["gate_noise"] * fingers * 5.0 * gm / (FOUR_KT * (omega * cgs) ** 2)
    long_channel_gate = (4.0 / 3.0 * (omega * cgs) ** 2 / (5.0 * gm)
                         * abs(network.z_left) ** 2 / SOURCE_RESISTANCE)

    # array and matched stage runs, two at a time
    checks = [array_deck(chosen.width_um, fingers, point["vgs"]),
              stage_deck(chosen.width_um, fingers, point["vgs"], network)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        array_log, stage_log = pool.map(
            lambda deck: run_deck(out, *deck, simulator=simulator), checks)

    data, _ = parse_log(array_log, ("OP", "LF", "HF", "NA", "CS"))
    capacitance_split = tuple(float(value) for value in data["CS"][0])
    array_current = float(data["OP"][0, 0])
    array_gm = float(data["LF"][0, 0])
    array_cgs = float(data["LF"][0, 1])
    array_rg = float(data["HF"][0, 0])
    array_y21 = float(data["HF"][0, 1])
    array_gamma = float((data["NA"][0, 0] - FOUR_KT * array_rg * array_y21 ** 2)
                        / (FOUR_KT * array_gm))

    data, _ = parse_log(stage_log, ("OP", "ZI", "NS"))
    stage_current = float(data["OP"][0, 0])
    impedance = complex(data["ZI"][0, 0], data["ZI"][0, 1])
    reflection = (impedance - SOURCE_RESISTANCE) / (impedance + SOURCE_RESISTANCE)
    stage_factor = float(data["NS"][0, 0] / data["NS"][0, 1])

    summary = {
        "version": ngspice_version(simulator),
        "widths": [(unit, results[unit.width_um]) for unit in units],
        "width": chosen.width_um, "fingers": fingers, "ic": point["ic"],
        "vgs": point["vgs"], "current": per_finger * fingers,
        "gm": gm, "cgs": cgs, "rg": rg, "gamma": point["gamma"],
        "rg_noise": point["rg_noise"] / fingers,
        "array_current": array_current, "array_gm": array_gm, "array_cgs": array_cgs,
        "array_rg": array_rg, "array_gamma": array_gamma,
        "capacitance_split": capacitance_split,
        "bare_factor": bare_factor, "network": network, "contributions": terms,
        "gate_delta": gate_delta, "long_channel_gate": long_channel_gate,
        "stage_current": stage_current, "impedance": impedance,
        "s11_db": 20.0 * math.log10(abs(reflection)), "stage_factor": stage_factor,
    }
    write_record(record, summary)
    write_figure(figure, units, results, chosen, point["ic"], bare_factor)

    print(f"width_um = {chosen.width_um:g}")
    print(f"fingers = {fingers}")
    print(f"ic = {point['ic']:.3f}")
    print(f"vgs = {point['vgs']:.4f}")
    print(f"gm_ms = {gm * 1e3:.3f}")
    print(f"cgs_ff = {cgs * 1e15:.2f}")
    print(f"rg_ohm = {rg:.3f}")
    print(f"rg_measured_ohm = {array_rg:.3f}")
    print(f"gamma = {point['gamma']:.3f}")
    print(f"f_bare = {bare_factor:.4f}")
    print(f"cex_ff = {network.cex * 1e15:.1f}")
    print(f"lg_nh = {network.lg * 1e9:.3f}")
    print(f"ls_nh = {network.ls * 1e9:.3f}")
    print(f"f_budget = {total:.4f}")
    print(f"nf_budget_db = {to_db(total):.3f}")
    print(f"zin_ohm = {impedance.real:.2f} {impedance.imag:+.2f}j")
    print(f"s11_db = {summary['s11_db']:.2f}")
    print(f"f_stage_simulated = {stage_factor:.4f}")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gomin.icsweep")
    parser.add_argument("--out", default="build/icsweep")
    parser.add_argument("--record", default="runs/ic_sweep.md")
    parser.add_argument("--figure", default="doc/figures/f_vs_ic.png")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        run(arguments.out, arguments.record, arguments.figure,
            simulator=arguments.ngspice, jobs=max(1, min(arguments.jobs, 2)))
    except (SweepError, sweep.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
