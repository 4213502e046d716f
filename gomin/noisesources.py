# ==============================================================================
# noisesources.py    Noise factor shares of the macro's blocks
# ==============================================================================

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gomin.noisefigure import (BOLTZMANN, FREQUENCY_TOLERANCE, REFERENCE_KELVIN,
                               noise_factor)
from gomin.wrdata import PostError, read_wrdata

LISTING         = "noise_sources.txt"
SWEEP           = "noise.txt"
DECK            = "run.sp"
CORE_SCHEMATIC  = "spice/gomin_core.spice"
FREQUENCY       = 2.44e9
SOURCE_OHM      = 50.0
SUM_TOLERANCE   = 1e-3
RSS_TOLERANCE   = 1e-6
SWEEP_AGREEMENT = 1e-6

GROUPS = [
    ("ls",     "Source coil Ls"),
    ("lg",     "Input coil Lg"),
    ("ld",     "Load coil Ld"),
    ("m1",     "Input device M1, every finger"),
    ("m2",     "Cascode M2"),
    ("rp",     "Tank resistor Rp"),
    ("bias",   "Bias network (gomin_bias)"),
    ("wake",   "Wake block"),
    ("buffer", "Output buffer"),
    ("bypass", "Bypass block (gomin_byp)"),
    ("other",  "Other"),
]
GROUP_NAMES = dict(GROUPS)

DUT             = "xdut"
CORE            = "xcore"
CORE_CELL       = "gomin_core"
SOURCE_RESISTOR = "rsrc"
MACRO_BLOCKS    = {"xls": "ls", "xlg": "lg", "xld": "ld", "xwake": "wake", "xbuf": "buffer",
                   "xbyp": "bypass"}
STAGE_DEVICES   = {"xm1": "m1", "xm2": "m2", "xrp": "rp"}

ELEMENT_KINDS   = {"r": "resistor", "c": "capacitor", "l": "inductor",
                   "v": "voltage source", "i": "current source"}

LISTING_LINE = re.compile(r"^(\S.*?) = (\S+)$")
INDEX        = re.compile(r"\[\d+\]$")


# ==============================================================================
# Per-source listing
# ==============================================================================

@dataclass
class Listing:
    path: Path
    frequency: float
    inoise: float
    onoise: float
    sources: dict


def read_listing(path):
    """Device totals of an ngspice `print all` of a one-point noise plot."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise PostError(f"{path}: cannot be read ({reason})") from None
    if not text.strip():
        raise PostError(f"{path}: empty file")

    vectors = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = LISTING_LINE.match(line.strip())
        if not match:
            raise PostError(f"{path}: line {number} is not 'name = value': '{line}'")
        name, field_text = match.groups()
        try:
            value = float(field_text)
        except ValueError:
            raise PostError(f"{path}: line {number} ({name}): "
                            f"'{field_text}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise PostError(f"{path}: line {number} ({name}): "
                            f"{field_text} is not a finite density >= 0")
        vectors.append((name, value))

    scalars = {}
    for wanted in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        found = [value for name, value in vectors if name == wanted]
        if len(found) != 1:
            raise PostError(f"{path}: vector {wanted} listed {len(found)} times, not once")
        scalars[wanted] = found[0]
    for wanted in ("inoise_spectrum", "onoise_spectrum"):
        if scalars[wanted] <= 0:
            raise PostError(f"{path}: {wanted} is zero")

    sources = device_totals(path, [(name, value) for name, value in vectors
                                   if name.startswith("onoise_") and name != "onoise_spectrum"])
    if not sources:
        raise PostError(f"{path}: no onoise_ vector of a noise source")
    return Listing(path, scalars["frequency"], scalars["inoise_spectrum"],
                   scalars["onoise_spectrum"], sources)


def device_totals(path, vectors):
    # ngspice lists each device's total and then its parts under the total's
    # name and a suffix, and OSDI parts can repeat a name (PSP's flicker), so
    # only totals are kept. Each total must be the root sum of its parts.
    names = {name for name, _ in vectors}
    totals = {}
    parts = defaultdict(float)
    for name, value in vectors:
        owner = None
        for place in (index for index, letter in enumerate(name) if letter == "_"):
            if name[:place] in names:
                owner = name[:place]
        if owner is None:
            if name in totals:
                raise PostError(f"{path}: source {name} listed twice")
            totals[name] = value
        else:
            parts[owner] += value ** 2

    for name, squared in parts.items():
        if name not in totals:
            raise PostError(f"{path}: parts of {name} but no total")
        if abs(totals[name] ** 2 - squared) > RSS_TOLERANCE * max(totals[name] ** 2, squared):
            raise PostError(f"{path}: source {name} is {totals[name]:.6g} V/sqrt(Hz), "
                            f"its parts add up to {math.sqrt(squared):.6g}")
    return {name[len("onoise_"):]: value for name, value in totals.items()}


# ==============================================================================
# Netlists
# ==============================================================================

@dataclass
class Device:
    name: str
    spelled: str
    nets: tuple
    model: str = None
    noiseless: bool = False


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)


def netlist_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise PostError(f"{path}: cannot be read ({reason})") from None

    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PostError(f"{path}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((path, line))

    expanded = []
    for origin, line in lines:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            expanded += netlist_lines(origin.parent / target, seen)
        else:
            expanded.append((origin, line))
    return expanded


def parse_device(origin, line):
    spelled = line.split()[0]
    words = line.lower().split()
    name = words[0]
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    noiseless = re.search(r"\bnoisy\s*=\s*0\b", line.lower()) is not None
    if name[0] in "xmnqdj":
        if len(positional) < 2:
            raise PostError(f"{origin}: device {words[0]} has no nets and model")
        return Device(name, spelled, tuple(positional[:-1]), positional[-1], noiseless)
    if len(positional) < 2:
        raise PostError(f"{origin}: element {words[0]} has fewer than two nets")
    return Device(name, spelled, tuple(positional[:2]), None, noiseless)


def read_netlist(path):
    """Subcircuits and top-level devices of a deck, its .include files followed."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for origin, line in netlist_lines(path):
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif lowered.startswith(".subckt"):
            words = [word for word in lowered.split()[1:] if "=" not in word]
            if current is not None or not words:
                raise PostError(f"{origin}: unreadable or nested '{line}'")
            current = Subcircuit(words[0], tuple(words[1:]))
        elif lowered.startswith(".ends"):
            if current is None:
                raise PostError(f"{origin}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif lowered.startswith("."):
            continue
        else:
            (top if current is None else current.devices).append(parse_device(origin, line))
    if current is not None:
        raise PostError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits, top


def leaf_devices(subcircuits, devices, path=()):
    """Every leaf device of the hierarchy by its instance path."""
    leaves = {}
    for device in devices:
        if device.model in subcircuits:
            leaves.update(leaf_devices(subcircuits, subcircuits[device.model].devices,
                                       path + (device.name,)))
        else:
            leaves[path + (device.name,)] = device
    return leaves


# ==============================================================================
# Drawn core against its schematic
# ==============================================================================

def signature(device, nets=None):
    nets = device.nets if nets is None else nets
    if device.model and device.model.endswith("mos") and len(nets) == 4:
        drain, gate, source, bulk = nets
        return (device.model, gate, frozenset((drain, source)), bulk)
    return (device.model or device.name[0], frozenset(nets[:2]), tuple(nets[2:]))


def schematic_group(cell, instance):
    if cell == "gomin_bias":
        return "bias"
    if cell == "gomin_lna":
        return STAGE_DEVICES.get(INDEX.sub("", instance), "other")
    raise PostError(f"no group for the devices of {cell} in {CORE_CELL}")


def core_schematic(path):
    """Schematic devices of gomin_core by signature, as nets of the drawn core."""
    subcircuits, _ = read_netlist(path)
    if CORE_CELL not in subcircuits:
        raise PostError(f"{path}: no subcircuit {CORE_CELL}")
    devices = defaultdict(list)
    for block in subcircuits[CORE_CELL].devices:
        cell = subcircuits.get(block.model)
        if cell is None:
            raise PostError(f"{path}: {CORE_CELL} instance {block.name} "
                            f"of {block.model} is not defined")
        if len(cell.ports) != len(block.nets):
            raise PostError(f"{path}: {block.name} has {len(block.nets)} nets, "
                            f"{cell.name} has {len(cell.ports)} ports")
        outside = dict(zip(cell.ports, block.nets))
        for device in cell.devices:
            # Extraction names an inner net after its instance, xlna_stack for stack.
            nets = tuple(outside.get(net, f"{block.name}_{net}") for net in device.nets)
            devices[signature(device, nets)].append(
                (schematic_group(cell.name, device.name), f"{block.spelled}.{device.spelled}"))
    return devices


def match_core(deck_path, extracted, schematic):
    """Group of every drawn-core device, with its schematic name where it has one."""
    matched = {}
    for device in extracted.devices:
        twins = schematic.get(signature(device), [])
        groups = sorted({group for group, _ in twins})
        # Twins in two groups fail once a noise source lands on the device.
        if len(groups) > 1:
            both = " and ".join(GROUP_NAMES[group] for group in groups)
            names = ", ".join(name for _, name in twins)
            matched[device.name] = (None, f"{CORE_CELL} device {device.name} of {deck_path} "
                                          f"falls in {both} ({names})")
        elif groups:
            names = sorted({INDEX.sub("", name) for _, name in twins})
            matched[device.name] = (groups[0], "/".join(names))
        else:
            kind = device.model or ELEMENT_KINDS.get(device.name[0], "element")
            matched[device.name] = ("other", f"extracted {kind} with no schematic twin")

    drawn = {signature(device) for device in extracted.devices}
    for key, twins in schematic.items():
        if key not in drawn:
            raise PostError(f"{deck_path}: schematic device {twins[0][1]} matches "
                            f"no device of the drawn {CORE_CELL}")
    return matched


# ==============================================================================
# Sources by group
# ==============================================================================

@dataclass
class Source:
    name: str
    density: float
    key: tuple
    group: str
    label: str


def locate(name, leaves):
    parts = name.split(".")
    path = tuple(parts[1:-1]) if len(parts) > 1 else ()
    for key in (path, path + (parts[-1],)):
        if key and key in leaves:
            return key
    return None


def group_of(listing_path, name, key, device, core):
    if key[0] == SOURCE_RESISTOR:
        raise PostError(f"{listing_path}: source {name}: the 50 ohm source resistor "
                        f"is noisy, the bench must keep noisy=0 on Rsrc")
    if len(key) == 1:
        return "other", f"{device.spelled} of the bench"
    if key[0] == DUT and key[1] in MACRO_BLOCKS:
        return MACRO_BLOCKS[key[1]], ""
    if key[0] == DUT and key[1] == CORE and len(key) == 3:
        group, label = core[key[2]]
        if group is None:
            raise PostError(f"{listing_path}: source {name}: {label}")
        return group, label
    raise PostError(f"{listing_path}: source {name} falls in no group")


@dataclass
class Run:
    corner: str
    folder: Path
    listing: Listing
    sources: list
    entries: dict

    def transfer(self):
        return self.listing.onoise / self.listing.inoise

    def share(self, density):
        return (density / self.transfer()) ** 2 / (
            4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM)

    def excess(self):
        return noise_factor(self.listing.inoise, SOURCE_OHM) - 1

    def groups(self):
        shares = dict.fromkeys(GROUP_NAMES, 0.0)
        for source in self.sources:
            shares[source.group] += self.share(source.density)
        return shares


def check_sweep(folder, listing):
    # The listing and the bench's sweep come from one deck, so they agree at 2.44 GHz.
    sweep = read_wrdata((folder / SWEEP).resolve(), ["frequency", "inoise_spectrum"])
    nearest = int(np.argmin(abs(sweep["frequency"] - listing.frequency)))
    if abs(sweep["frequency"][nearest] - listing.frequency) > FREQUENCY_TOLERANCE * FREQUENCY:
        raise PostError(f"{folder / SWEEP}: no point near {listing.frequency:.6g} Hz")
    swept = sweep["inoise_spectrum"][nearest]
    if abs(swept - listing.inoise) > SWEEP_AGREEMENT * listing.inoise:
        raise PostError(f"{listing.path}: inoise_spectrum {listing.inoise:.10g} differs "
                        f"from {swept:.10g} in {folder / SWEEP}")


def read_run(folder, schematic_path):
    folder = Path(folder)
    listing = read_listing(folder / LISTING)
    if abs(listing.frequency - FREQUENCY) > FREQUENCY_TOLERANCE * FREQUENCY:
        raise PostError(f"{listing.path}: frequency {listing.frequency:.6g} Hz, "
                        f"not {FREQUENCY:.6g} Hz")
    check_sweep(folder, listing)

    deck_path = folder / DECK
    subcircuits, top = read_netlist(deck_path)
    if CORE_CELL not in subcircuits:
        raise PostError(f"{deck_path}: no subcircuit {CORE_CELL}")
    core = match_core(deck_path, subcircuits[CORE_CELL], core_schematic(schematic_path))
    leaves = leaf_devices(subcircuits, top)

    sources = []
    for name, density in listing.sources.items():
        key = locate(name, leaves)
        if key is None:
            raise PostError(f"{listing.path}: source {name} is no device of {deck_path}")
        group, label = group_of(listing.path, name, key, leaves[key], core)
        sources.append(Source(name, density, key, group, label))

    run = Run(folder.name, folder, listing, sources, entry_counts(leaves, sources))
    total = sum(run.groups().values())
    if abs(total - run.excess()) > SUM_TOLERANCE * run.excess():
        raise PostError(f"{listing.path}: the sources add up to F - 1 = {total:.6g}, "
                        f"inoise_spectrum gives {run.excess():.6g}")
    return run


def entry_counts(leaves, sources):
    """Leaf instances of each kind, and how many of them have a listing entry."""
    listed = {source.key for source in sources}
    counts = defaultdict(lambda: [0, 0])
    for key, device in leaves.items():
        if device.noiseless:
            kind = "resistor with noisy=0"
        else:
            kind = device.model or ELEMENT_KINDS.get(device.name[0], device.name[0])
        counts[kind][0] += 1
        counts[kind][1] += key in listed
    return dict(counts)


# ==============================================================================
# Record
# ==============================================================================

def percent(part, whole):
    return 100 * part / whole


def entries_sentence(runs):
    counts = runs[0].entries
    if any(run.entries != counts for run in runs[1:]):
        raise PostError("the runs' netlists differ in their devices")
    full = [f"{family} ({instances})" for family, (instances, found) in sorted(counts.items())
            if found == instances]
    partial = [f"{found} of {instances} {family}"
               for family, (instances, found) in sorted(counts.items())
               if 0 < found < instances]
    none = [f"{family} ({instances})" for family, (instances, found) in sorted(counts.items())
            if found == 0]
    text = f"Every leaf instance of these kinds has an entry: {', '.join(full)}."
    if partial:
        text += f" Only some instances have one: {', '.join(partial)}."
    if none:
        text += f" No instance of these kinds has an entry: {', '.join(none)}."
    return text


def other_lines(runs):
    worst = defaultdict(float)
    labels = {}
    for run in runs:
        for source in run.sources:
            if source.group == "other":
                worst[source.name] = max(worst[source.name],
                                         percent(run.share(source.density), run.excess()))
                labels[source.name] = source.label
    return [f"- `{name}` ({labels[name]}), "
            + (f"at most {worst[name]:.3f} %" if worst[name] >= 0.001 else "below 0.001 %")
            for name in sorted(worst)]


def record(runs, started, schematic_path):
    corners = [run.corner for run in runs]
    lines = [
        "# GOMIN noise contributions at 2.44 GHz",
        "",
        "## 1. Runs",
        "",
        f"`make noise-contributions` ran the noise bench (benches/noise.sp) at "
        f"{' and '.join(corners)}, starting at {started} UTC, each run as one "
        f"`signoff sim signoff/gomin.toml noise` with no mismatch samples. The netlist is "
        f"the bench's own: the drawn core {CORE_CELL} and the drawn wake, buffer and "
        f"bypass blocks as extracted by Magic (cells.spice of each run), and the top level "
        f"with the Q-15 coils from spice/gomin_macro.spice and spice/gomin_coil.spice. "
        f"After its "
        f"2.0 to 3.0 GHz sweep the bench runs a second .noise at 2.44 GHz alone and prints "
        f"ngspice's per-source listing into {LISTING}, in the run folders "
        f"{' and '.join(str(run.folder) for run in runs)}. The drawn core's devices are "
        f"grouped by their nets and models against the schematic in {schematic_path}.",
        "",
        "## 2. Shares of F - 1",
        "",
        "Each source's output noise density is referred to the input through "
        "|onoise_spectrum / inoise_spectrum| and divided by 4 k T0 Rs, with T0 290 K and "
        "Rs 50 ohm, so the shares add up to F - 1. The source resistor is noiseless in "
        "the bench, and its own noise at 290 K is the 1 of F. The shares are given in the "
        "table below, with the number of listing entries in each group, and with F and NF "
        "from inoise_spectrum as the nf row reads them.",
        "",
        "| Group | Entries | " + " | ".join(f"{corner} F - 1 | {corner} %"
                                            for corner in corners) + " |",
        "|---|---|" + "---|---|" * len(runs),
    ]
    group_shares = [run.groups() for run in runs]
    for key, title in GROUPS:
        entries = {sum(source.group == key for source in run.sources) for run in runs}
        cells = [f"{shares[key]:.4f} | {percent(shares[key], run.excess()):.2f}"
                 for run, shares in zip(runs, group_shares)]
        lines.append(f"| {title} | {'/'.join(str(count) for count in sorted(entries))} | "
                     + " | ".join(cells) + " |")
    lines.append("| Total | " + "/".join(str(count) for count in
                                          sorted({len(run.sources) for run in runs}))
                 + " | " + " | ".join(f"{run.excess():.4f} | 100.00" for run in runs) + " |")
    lines.append("| F |  | " + " | ".join(f"{run.excess() + 1:.4f} |  " for run in runs) + " |")
    lines.append("| NF (dB) |  | " + " | ".join(
        f"{10 * math.log10(run.excess() + 1):.4f} |  " for run in runs) + " |")
    lines += [
        "",
        "The Other row holds these sources, each given with its largest share of F - 1:",
        "",
        *other_lines(runs),
        "",
        "## 3. What the listing holds",
        "",
        entries_sentence(runs) + " Each cap_cmim entry is its series R1, and the extracted "
        "wiring capacitors, the cparasitic routes and the coils' L1 are noiseless in .noise. "
        "The ideal sources Vdd, Iref and Ven have no noise, so the noise of the reference "
        "current and of the supply is left out. .noise works at the settled operating point "
        "with en high, so nothing of the duty cycling enters these shares.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.noisesources",
                                     description="Noise factor shares of the macro's blocks")
    parser.add_argument("folders", nargs="+", help="noise bench run folders, one a corner")
    parser.add_argument("--core-schematic", default=CORE_SCHEMATIC)
    parser.add_argument("--record", help="markdown record to write")
    parser.add_argument("--started", default="", help="UTC start time of the runs")
    arguments = parser.parse_args(argv)
    if arguments.record and not arguments.started:
        parser.error("--record needs --started")

    try:
        runs = [read_run(folder, arguments.core_schematic) for folder in arguments.folders]
        text = record(runs, arguments.started, arguments.core_schematic)
    except PostError as error:
        print(f"gomin.noisesources: {error}", file=sys.stderr)
        return 1

    for run in runs:
        for key, share in run.groups().items():
            print(f"{run.corner} {key:<7} {share:10.6f} "
                  f"{percent(share, run.excess()):7.3f} %")
        print(f"{run.corner} total   {run.excess():10.6f} "
              f"nf_db = {10 * math.log10(run.excess() + 1):.6g}")
    if arguments.record:
        Path(arguments.record).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.record).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
