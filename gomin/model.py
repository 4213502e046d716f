# ==============================================================================
# model.py    Parameter fit of the GOMIN Verilog-A model
# ==============================================================================

import math
import re
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
FREQUENCY = 2.44e9
LOAD_FARAD = 200e-15
SOURCE_OHM = 50.0
CELSIUS_OFFSET = 273.15
CUBIC_DEGREE = 5
COIL_NAMES = {"XLg": "lg", "XLs": "ls", "XLd": "ld"}
ROUTE_NODES = {"rfin": "c_rfin", "gin": "c_gin", "src": "c_src", "drn": "c_drn"}

STAGE_NAMES = ["gate_dc", "drain_dc_ma", "cex_copy_ff",
               "gate_gate_re", "gate_gate_im", "gate_gin_re", "gate_gin_im",
               "gate_src_re", "gate_src_im", "gate_drn_re", "gate_drn_im",
               "drain_noise",
               "gin_gin_re", "gin_gin_im", "gin_gate_re", "gin_gate_im",
               "gate_stack_re", "gate_stack_im",
               "src_gate_re", "src_gate_im", "src_src_re", "src_src_im",
               "src_drn_re", "src_drn_im", "src_stack_re", "src_stack_im",
               "stack_gate_re", "stack_gate_im", "stack_src_re", "stack_src_im",
               "stack_drn_re", "stack_drn_im", "stack_stack_re", "stack_stack_im",
               "drn_drn_re", "drn_drn_im", "drn_gate_re", "drn_gate_im",
               "drn_src_re", "drn_src_im", "drn_stack_re", "drn_stack_im",
               "coil_re", "coil_im"]
BUFFER_NAMES = ["gain_re", "gain_im", "out_noise",
                "out_admittance_re", "out_admittance_im"]

# Stage off, as in bypass: each of gate, source and drain driven in turn
OFF_PORTS = ("gate", "src", "drn")
OFF_STAGE_NAMES = ["gin_gate_re", "gin_gate_im"] + [
    f"off_{driven}_{port}_{part}" for driven in OFF_PORTS for port in OFF_PORTS
    for part in ("re", "im")]
OFF_BRANCHES = {("gate",): "gate", ("src",): "src", ("drn",): "drn",
                ("gate", "src"): "gs", ("gate", "drn"): "gd", ("src", "drn"): "sd"}
OFF_ASYMMETRY = 0.05

# Bypass block two-port between gin and drn, as byp.sp writes it
BYPASS_COLUMNS = ["frequency", "y11_re", "y11_im", "y21_re", "y21_im",
                  "y12_re", "y12_im", "y22_re", "y22_im"]
BYPASS_MISFIT = 0.05
# the model's own decks run from 2.0 to 3.0 GHz; below 2 GHz the open
# switches' gate feeds leave the pi 6% out
BYPASS_BAND = (2.0e9, 3.0e9)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(Exception):
    pass


# ==============================================================================
# Reading runs
# ==============================================================================

def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None


def read_printed(path, names):
    """Values printed by ngspice as 'name = number'; each name must appear."""
    values = {}
    lines = read_lines(path)
    for number, line in enumerate(lines, start=1):
        match = re.match(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: line {number}: '{match.group(2)}' is not a "
                             f"number for {match.group(1)}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: line {number}: {match.group(1)} is {value}")
        values[match.group(1)] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no value printed for {', '.join(missing)}")
    return values


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_macro(path):
    """Coil values and route capacitors of the macro's own netlist."""
    found = {}
    for line in read_lines(path):
        fields = line.split()
        if len(fields) < 5 or line.startswith("*"):
            continue
        name, first, second, subcircuit, value = fields[:5]
        if subcircuit == "gomin_coil" and name in COIL_NAMES:
            key, prefix = COIL_NAMES[name], "l="
        elif subcircuit == "cparasitic" and second == "vss" and first in ROUTE_NODES:
            key, prefix = ROUTE_NODES[first], "c="
        else:
            continue
        if not value.lower().startswith(prefix) or key in found:
            raise ModelError(f"{path}: cannot read '{line.strip()}'")
        found[key] = spice_number(value[len(prefix):])

    wanted = list(COIL_NAMES.values()) + list(ROUTE_NODES.values())
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)} in the macro")
    return found


# ==============================================================================
# Fits
# ==============================================================================

# Small-signal circuit of the stage with gin at AC ground.
# Nodes: outer gate, inner gate, source, stack, drain.
GATE, INNER, SOURCE, STACK, DRAIN = range(5)
STAGE_ELEMENTS = ("cex", "cg", "gp", "rg", "cgs", "cgd", "csb",
                  "gm", "gmb", "gst", "cst", "gds", "gcasc", "gds2", "cds2", "gt", "ctk")
FITTED_ELEMENTS = STAGE_ELEMENTS[1:]
STAGE_GUESS = {"cex": 0.25e-12, "cg": 0.1e-12, "gp": 1e-4, "rg": 5.0,
               "cgs": 0.6e-12, "cgd": 0.15e-12, "csb": 0.2e-12, "gm": 0.04, "gmb": 8e-3,
               "gst": 5e-3, "cst": 0.15e-12, "gds": 2e-3, "gcasc": 0.035,
               "gds2": 1e-3, "cds2": 20e-15, "gt": 1.8e-3, "ctk": 0.8e-12}
STAGE_MISFIT = 0.05
STAGE_EVALUATIONS = 4000


@dataclass(frozen=True)
class Stage:
    cb: float
    c_gin: float
    cex: float
    cg: float
    gp: float
    rg: float
    cgs: float
    cgd: float
    csb: float
    gm: float
    gmb: float
    gst: float
    cst: float
    gds: float
    gcasc: float
    gds2: float
    cds2: float
    gt: float
    ctk: float
    gamma: float
    coil_q: float
    misfit: float


def _complex(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def stage_matrix(elements, omega):
    e = elements
    matrix = np.zeros((5, 5), dtype=complex)

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    branch(GATE, SOURCE, 1j * omega * e["cex"])
    branch(GATE, None, e["gp"] + 1j * omega * e["cg"])
    branch(GATE, INNER, 1 / e["rg"])
    branch(INNER, SOURCE, 1j * omega * e["cgs"])
    branch(INNER, STACK, 1j * omega * e["cgd"])
    branch(SOURCE, None, 1j * omega * e["csb"])
    branch(STACK, None, e["gst"] + 1j * omega * e["cst"])
    branch(STACK, SOURCE, e["gds"])
    branch(DRAIN, STACK, e["gds2"] + 1j * omega * e["cds2"])
    branch(DRAIN, None, e["gt"] + 1j * omega * e["ctk"])

    # cascode current gcasc (0 - stack), drain into stack
    matrix[STACK, STACK] += e["gcasc"]
    matrix[DRAIN, STACK] -= e["gcasc"]

    # channel current gm (inner - source) - gmb source, stack into source
    for node, sign in ((STACK, 1), (SOURCE, -1)):
        matrix[node, INNER] += sign * e["gm"]
        matrix[node, SOURCE] -= sign * (e["gm"] + e["gmb"])
    return matrix


def stage_response(elements, omega, held, injected):
    """Node voltages and the currents into the held nodes.

    held maps a node to its voltage, injected a node to a current into it.
    """
    matrix = stage_matrix(elements, omega)
    system = matrix.copy()
    right = np.zeros(5, dtype=complex)
    for node, current in injected.items():
        right[node] += current
    for node, voltage in held.items():
        system[node, :] = 0
        system[node, node] = 1
        right[node] = voltage
    voltages = np.linalg.solve(system, right)
    return voltages, matrix @ voltages


STAGE_RUNS = (("gate", {GATE: 1.0, SOURCE: 0.0, DRAIN: 0.0}, {}),
              ("src", {GATE: 0.0, SOURCE: 1.0, DRAIN: 0.0}, {}),
              ("stack", {GATE: 0.0, SOURCE: 0.0, DRAIN: 0.0}, {STACK: 1.0}),
              ("drn", {GATE: 0.0, SOURCE: 0.0, DRAIN: 1.0}, {}))
OBSERVED = {"gate": "gate", "source": "src", "drain": "drn", "stack": "stack"}


def _stage_runs(values, series):
    """Measured runs as (held, injected, observations)."""
    runs = []
    for run, held, injected in STAGE_RUNS:
        observed = {key: _complex(values, f"{run}_{suffix}")
                    for key, suffix in OBSERVED.items()}
        if run == "gate":
            observed["gate"] -= series
        runs.append((held, injected, observed))
    return runs


def _predict(elements, omega, held, injected):
    voltages, currents = stage_response(elements, omega, held, injected)
    return {"gate": currents[GATE], "source": currents[SOURCE],
            "drain": currents[DRAIN], "stack": voltages[STACK]}


def fit_stage(values, temperature_c, frequency=FREQUENCY):
    """Stage circuit fitted to the gate, source and stack runs at one frequency."""
    omega = 2 * math.pi * frequency

    # Cb is the series element between gin and gate
    series = -_complex(values, "gin_gate")
    cb = series.imag / omega
    c_gin = (_complex(values, "gin_gin") - series).imag / omega
    if cb <= 0:
        raise ModelError(f"gin to gate admittance {series:.4g} S is not a capacitor")

    # Each observation is weighed against the largest of its kind in its run.
    runs = _stage_runs(values, series)
    scales = []
    for _, _, observed in runs:
        current = max(abs(observed["gate"]), abs(observed["source"]), abs(observed["drain"]))
        scales.append({"gate": current, "source": current, "drain": current,
                       "stack": abs(observed["stack"])})

    # Cex is a MIM of known size across the gates, taken from its copy,
    # because a fit cannot tell it from Cgs behind R_G at one frequency.
    cex = values["cex_copy_ff"] * 1e-15
    if cex <= 0:
        raise ModelError(f"Cex copy reads {values['cex_copy_ff']:.4g} fF")
    guess = np.array([STAGE_GUESS[name] for name in FITTED_ELEMENTS])

    def unpack(logs):
        return dict(zip(FITTED_ELEMENTS, guess * np.exp(logs)), cex=cex)

    def residual(logs):
        elements = unpack(logs)
        errors = []
        for (held, injected, observed), scale in zip(runs, scales):
            predicted = _predict(elements, omega, held, injected)
            errors += [(predicted[key] - observed[key]) / scale[key] for key in observed]
        errors = np.array(errors)
        return np.concatenate([errors.real, errors.imag])

    solution = least_squares(residual, np.zeros(len(guess)), xtol=1e-14, ftol=1e-14,
                             gtol=1e-14, max_nfev=STAGE_EVALUATIONS)
    elements = unpack(solution.x)
    misfit = float(np.max(np.abs(solution.fun)))
    if not solution.success or misfit > STAGE_MISFIT:
        raise ModelError(f"stage circuit does not fit its runs: worst error "
                         f"{100 * misfit:.3g}% ({solution.message})")

    # Channel noise is what the drain short-circuit noise leaves after the
    # tank and R_G, each through its transfer in the fitted circuit.
    four_kt = 4 * BOLTZMANN * (temperature_c + CELSIUS_OFFSET)
    density = values["drain_noise"] ** 2 / four_kt
    held = {GATE: 0.0, SOURCE: 0.0, DRAIN: 0.0}
    _, currents = stage_response(elements, omega, held, {STACK: -1.0, SOURCE: 1.0})
    channel = currents[DRAIN]
    rg = elements["rg"]
    _, currents = stage_response(elements, omega, held, {INNER: 1 / rg, GATE: -1 / rg})
    channel_noise = density - elements["gt"] - rg * abs(currents[DRAIN]) ** 2
    if channel_noise <= 0:
        raise ModelError(f"drain noise {values['drain_noise']:.4g} A/sqrt(Hz) leaves "
                         f"nothing for the channel")
    gamma = channel_noise / (elements["gm"] * abs(channel) ** 2)


    # Q of the lumped coils
    if values["coil_re"] <= 0 or values["coil_im"] <= 0:
        raise ModelError("coil impedance is not a lossy inductor")
    coil_q = values["coil_im"] / values["coil_re"]

    return Stage(cb=cb, c_gin=c_gin, gamma=gamma, coil_q=coil_q, misfit=misfit, **elements)


# ==============================================================================
# Stage off and the bypass block
# ==============================================================================

@dataclass(frozen=True)
class OffStage:
    """Branches among gate, source and drain of the stage off, with gin held.

    Each is a conductance g and a capacitance c: gate, src and drn to
    ground, gs, gd and sd between the pairs.
    """
    g: dict
    c: dict
    asymmetry: float


def fit_off_stage(values, frequency=FREQUENCY):
    """Stage-off admittance matrix of the stage bench, as a network of branches."""
    omega = 2 * math.pi * frequency
    size = len(OFF_PORTS)
    matrix = np.zeros((size, size), dtype=complex)
    for column, driven in enumerate(OFF_PORTS):
        for row, port in enumerate(OFF_PORTS):
            matrix[row, column] = _complex(values, f"off_{driven}_{port}")

    # the gate current also carries Cb to gin, held at AC ground
    matrix[0, 0] += _complex(values, "gin_gate")
    scale = np.max(np.abs(matrix))
    if not scale > 0:
        raise ModelError("stage-off runs carry no current")

    # M1 is off, so the network is passive and near reciprocal
    asymmetry = float(np.max(np.abs(matrix - matrix.T)) / scale)
    if asymmetry > OFF_ASYMMETRY:
        raise ModelError(f"stage-off admittances are not reciprocal: worst difference "
                         f"{100 * asymmetry:.3g}% of the largest")
    symmetric = (matrix + matrix.T) / 2

    g, c = {}, {}
    for nodes, name in OFF_BRANCHES.items():
        if len(nodes) == 1:
            index = OFF_PORTS.index(nodes[0])
            branch = symmetric[index].sum()
            if branch.real < 0 or branch.imag < 0:
                raise ModelError(f"stage-off admittance {branch:.4g} S from {nodes[0]} to "
                                 f"ground is not a conductance with a capacitance")
        else:
            branch = -symmetric[OFF_PORTS.index(nodes[0]), OFF_PORTS.index(nodes[1])]
        g[name], c[name] = branch.real, branch.imag / omega
    return OffStage(g, c, asymmetry)


def bypass_matrices(table):
    """Frequencies and the 2 x 2 admittance matrices of one state of byp.sp."""
    frequency = np.asarray(table["frequency"], dtype=float)
    matrices = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            name = f"y{row}{column}"
            matrices[:, row - 1, column - 1] = (np.asarray(table[f"{name}_re"], dtype=float)
                                                + 1j * np.asarray(table[f"{name}_im"],
                                                                  dtype=float))
    if frequency.size == 0 or not np.all(np.isfinite(matrices)):
        raise ModelError("bypass block table is empty or holds a value that is not finite")
    return frequency, matrices


@dataclass(frozen=True)
class PathState:
    """One state of the bypass block as a pi between gin and drn.

    The path is r in series with c (r = 0 for the open switch), and each end
    has a conductance and a capacitance to ground.
    """
    r: float
    c: float
    g_gin: float
    c_gin: float
    g_drn: float
    c_drn: float


def pi_matrix(state, omega):
    """Admittance matrix of the pi at omega, which may be an array."""
    omega = np.asarray(omega, dtype=float)
    path = 1j * omega * state.c / (1 + 1j * omega * state.c * state.r)
    gin = state.g_gin + 1j * omega * state.c_gin
    drn = state.g_drn + 1j * omega * state.c_drn
    return np.moveaxis(np.array([[gin + path, -path], [-path, drn + path]]), [0, 1], [-2, -1])


def _pi_state(matrix, omega, closed, name):
    path = -(matrix[0, 1] + matrix[1, 0]) / 2
    gin, drn = matrix[0, 0] - path, matrix[1, 1] - path
    for end, shunt in (("gin", gin), ("drn", drn)):
        if shunt.real < 0 or shunt.imag < 0:
            raise ModelError(f"bypass block {name}: admittance {shunt:.4g} S at {end} is "
                             f"not a conductance with a capacitance")
    if closed:
        impedance = 1 / path
        if impedance.real <= 0 or impedance.imag >= 0:
            raise ModelError(f"bypass block {name}: path impedance {impedance:.4g} ohm is "
                             f"not a resistance in series with a capacitance")
        r, c = impedance.real, -1 / (omega * impedance.imag)
    else:
        # the open switch leaves a capacitance of about 2 fF across it,
        # whose loss is below any reading, so the path is that capacitance
        r, c = 0.0, max(path.imag / omega, 0.0)
    return PathState(r, c, gin.real, gin.imag / omega, drn.real, drn.imag / omega)


@dataclass(frozen=True)
class Bypass:
    closed: PathState
    open: PathState
    misfit: float


def fit_bypass(closed, open_, frequency=FREQUENCY):
    """Pi of each state, taken at frequency, then held against the model's band.

    closed and open_ are the tables of byp.sp with bon high and with bon low.
    """
    omega = 2 * math.pi * frequency
    states, misfit = [], 0.0
    for table, is_closed, name in ((closed, True, "closed"), (open_, False, "open")):
        frequencies, matrices = bypass_matrices(table)
        nearest = int(np.argmin(np.abs(frequencies - frequency)))
        if abs(frequencies[nearest] - frequency) > 1e-6 * frequency:
            raise ModelError(f"bypass block {name}: no point at {frequency:.6g} Hz")
        state = _pi_state(matrices[nearest], omega, is_closed, name)
        band = (frequencies >= BYPASS_BAND[0]) & (frequencies <= BYPASS_BAND[1])
        if np.count_nonzero(band) < 3:
            raise ModelError(f"bypass block {name}: fewer than 3 points from "
                             f"{BYPASS_BAND[0]:.3g} to {BYPASS_BAND[1]:.3g} Hz")
        predicted = pi_matrix(state, 2 * math.pi * frequencies[band])
        scale = np.max(np.abs(matrices[band]), axis=(1, 2))
        error = np.max(np.abs(predicted - matrices[band]), axis=(1, 2)) / scale
        misfit = max(misfit, float(np.max(error)))
        states.append(state)
    if misfit > BYPASS_MISFIT:
        raise ModelError(f"bypass block does not fit its pi over the band: worst error "
                         f"{100 * misfit:.3g}% of the largest admittance")
    return Bypass(states[0], states[1], misfit)


def fit_cubic(gate, current, centre):
    """Linear and cubic coefficients of the drain current about the bias."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.shape != current.shape or gate.size < CUBIC_DEGREE + 3:
        raise ModelError(f"need at least {CUBIC_DEGREE + 3} points of the drain "
                         f"current sweep, found {gate.size}")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ModelError("drain current sweep holds a value that is not finite")
    offset = gate - centre
    if offset.min() >= 0 or offset.max() <= 0:
        raise ModelError(f"drain current sweep does not span the bias point {centre:.4g} V")
    coefficients = np.polynomial.polynomial.polyfit(offset, current, CUBIC_DEGREE)
    return coefficients[1], coefficients[3]


@dataclass(frozen=True)
class Buffer:
    gf: float
    go: float
    co: float
    sout: float


def fit_buffer(values, frequency=FREQUENCY, load_farad=LOAD_FARAD):
    omega = 2 * math.pi * frequency
    gain = _complex(values, "gain")
    total = _complex(values, "out_admittance")
    own = total - 1j * omega * load_farad
    if own.real <= 0:
        raise ModelError(f"follower output admittance {own:.4g} S has no positive "
                         f"conductance")
    return Buffer(gf=abs(gain * total), go=own.real, co=max(own.imag, 0.0) / omega,
                  sout=values["out_noise"] ** 2 * abs(total) ** 2)


# ==============================================================================
# Large-signal curves
# ==============================================================================

SWEEP_POINTS = 12
FOLLOWER_SPAN = 0.5
BIAS_WEIGHT = 10.0
BIAS_WIDTH = 0.05
CURVE_MISFIT = 0.03
CURVE_EVALUATIONS = 20000
SOFTPLUS_LIMIT = 30.0


def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > SOFTPLUS_LIMIT, x, np.log1p(np.exp(np.minimum(x, SOFTPLUS_LIMIT))))


def follower_current(vgs, beta, threshold, slope, theta):
    """EKV channel current with a mobility term; slope is n times kT/q."""
    overdrive = 2 * slope * softplus((np.asarray(vgs, dtype=float) - threshold) / (2 * slope))
    return beta * overdrive ** 2 / (1 + theta * overdrive)


def sink_current(vout, saturation, knee, rise, fall):
    """Sink current with its triode knee and its drain-induced rise."""
    vout = np.asarray(vout, dtype=float)
    return saturation * np.tanh(vout / knee) * (1 + rise * vout) / (1 + fall * vout)


def stage_current(vdrn, saturation, offset, knee, slope, reference):
    """Stage current against the drain, with the cascode's knee."""
    vdrn = np.asarray(vdrn, dtype=float)
    return saturation * np.tanh((vdrn - offset) / knee) * (1 + slope * (vdrn - reference))


def _sweep(name, x, y, bias):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < SWEEP_POINTS:
        raise ModelError(f"{name} sweep: need at least {SWEEP_POINTS} points, found {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name} sweep holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{name} sweep does not rise monotonically in voltage")
    if not x[0] < bias < x[-1]:
        raise ModelError(f"{name} sweep from {x[0]:.4g} to {x[-1]:.4g} V does not span "
                         f"the bias point {bias:.4g} V")
    return x, y


def _curve_fit(name, function, guess, x, y, weight, fixed=()):
    guess = np.asarray(guess, dtype=float)
    scale = np.max(np.abs(y))
    if scale <= 0:
        raise ModelError(f"{name} sweep carries no current")

    def residual(logs):
        return (function(x, *(guess * np.exp(logs)), *fixed) - y) * weight / scale

    solution = least_squares(residual, np.zeros(guess.size), max_nfev=CURVE_EVALUATIONS)
    values = guess * np.exp(solution.x)
    misfit = float(np.max(np.abs(function(x, *values, *fixed) - y)) / scale)
    if misfit > CURVE_MISFIT:
        raise ModelError(f"{name} sweep does not fit its curve: worst error "
                         f"{100 * misfit:.3g}% of its largest current")
    return values, misfit


@dataclass(frozen=True)
class Follower:
    beta: float
    threshold: float
    slope: float
    theta: float
    bias_vgs: float
    misfit: float


def fit_follower(vgs, current, bias_vgs):
    """Follower channel current against its gate-source voltage, output held."""
    vgs, current = _sweep("follower", vgs, current, bias_vgs)
    if np.interp(bias_vgs, vgs, current) <= 0:
        raise ModelError(f"follower carries no current at its bias of {bias_vgs:.4g} V")

    # Only the part up to FOLLOWER_SPAN above the bias is fitted, with the
    # points near the bias weighed up, because the products of weak tones
    # come from the curve's third derivative there.
    inside = vgs <= bias_vgs + FOLLOWER_SPAN
    vgs, current = vgs[inside], current[inside]
    weight = 1 + BIAS_WEIGHT * np.exp(-((vgs - bias_vgs) / BIAS_WIDTH) ** 2)
    bias_current = np.interp(bias_vgs, vgs, current)
    threshold = bias_vgs - 0.1
    guess = (bias_current / 0.1 ** 2, threshold, 0.035, 1.0)
    (beta, threshold, slope, theta), misfit = _curve_fit(
        "follower", follower_current, guess, vgs, current, weight)
    return Follower(beta, threshold, slope, theta, bias_vgs, misfit)


@dataclass(frozen=True)
class Sink:
    saturation: float
    knee: float
    rise: float
    fall: float
    bias_vout: float
    misfit: float


def fit_sink(vout, current, bias_vout):
    vout, current = _sweep("sink", vout, current, bias_vout)
    guess = (np.interp(bias_vout, vout, current) / 2, 0.05, 1.0, 0.1)
    values, misfit = _curve_fit("sink", sink_current, guess, vout, current,
                                np.ones_like(vout))
    return Sink(*values, bias_vout, misfit)


@dataclass(frozen=True)
class Cascode:
    saturation: float
    offset: float
    knee: float
    slope: float
    reference: float
    misfit: float


def fit_cascode(vdrn, current, reference):
    """Stage current against the drain voltage about the bench's drain level."""
    vdrn, current = _sweep("stage drain", vdrn, current, reference)
    guess = (np.interp(reference, vdrn, current), 0.05, 0.3, 0.03)

    # the offset may sit either side of 0 V, so it is fitted about a shift
    def shifted(v, saturation, offset, knee, slope):
        return stage_current(v, saturation, offset - 0.5, knee, slope, reference)

    guess = (guess[0], 0.5 + guess[1], guess[2], guess[3])
    (saturation, offset, knee, slope), misfit = _curve_fit(
        "stage drain", shifted, guess, vdrn, current, np.ones_like(vdrn))
    return Cascode(saturation, offset - 0.5, knee, slope, reference, misfit)


def derivative(function, x, step=1e-4):
    return float((function(x + step) - function(x - step)) / (2 * step))


def large_signal(follower, sink, cascode, buffer, drain_bias):
    """Model parameters of the follower, sink and cascode curves.

    Both buffer currents are scaled so that the follower's slope at its
    bias is the RF transconductance gf, and the rest of the output
    conductance go that the sink does not carry is given to the follower's
    body and drain as a share kbf of its gate drive.
    """
    def channel(v):
        return follower_current(v, follower.beta, follower.threshold, follower.slope,
                                follower.theta)

    def sink_at(v):
        return sink_current(v, sink.saturation, sink.knee, sink.rise, sink.fall)

    gm_follower = derivative(channel, follower.bias_vgs)
    if gm_follower <= 0:
        raise ModelError("follower curve has no slope at its bias")
    scale = buffer.gf / gm_follower
    body = (buffer.go - scale * derivative(sink_at, sink.bias_vout)) / buffer.gf - 1
    if body <= -1:
        raise ModelError(f"sink conductance exceeds the output conductance "
                         f"{buffer.go:.4g} S")

    def drain(v):
        return stage_current(v, cascode.saturation, cascode.offset, cascode.knee,
                             cascode.slope, cascode.reference)

    drain_current = drain(drain_bias)
    if drain_current <= 0:
        raise ModelError(f"stage carries no current at its drain bias of {drain_bias:.4g} V")
    return {
        "bf": scale * follower.beta, "vtf": follower.threshold, "nutf": follower.slope,
        "thf": follower.theta, "vgsf": follower.bias_vgs, "kbf": body,
        "iss": scale * sink.saturation, "vks": sink.knee, "lks": sink.rise,
        "mks": sink.fall, "vos": sink.bias_vout,
        "idc": drain_current, "vac": cascode.offset, "vkc": cascode.knee,
        "lc": cascode.slope, "vdr": cascode.reference, "vdc": drain_bias,
        "sdc": derivative(drain, drain_bias) / drain_current,
    }


def bypass_parameters(bypass, off):
    """Model parameters of the bypass block in both states and of the stage off."""
    closed, open_ = bypass.closed, bypass.open
    result = {"rbp": closed.r, "cbp": closed.c, "gbg": closed.g_gin, "cbg": closed.c_gin,
              "gbd": closed.g_drn, "cbd": closed.c_drn,
              "cbpo": open_.c, "gbgo": open_.g_gin, "cbgo": open_.c_gin,
              "gbdo": open_.g_drn, "cbdo": open_.c_drn}
    for name in OFF_BRANCHES.values():
        result[f"og_{name}"] = off.g[name]
        result[f"oc_{name}"] = off.c[name]
    return result


def parameters(stage, gm_dc, g3, buffer, macro, curves, frequency=FREQUENCY):
    omega = 2 * math.pi * frequency
    # the cubic is scaled with the RF gm, so it keeps its DC ratio to gm
    cubic = g3 * stage.gm / gm_dc
    result = {
        "lg": macro["lg"], "rlg": omega * macro["lg"] / stage.coil_q,
        "ls": macro["ls"], "rls": omega * macro["ls"] / stage.coil_q,
        "ld": macro["ld"], "rld": omega * macro["ld"] / stage.coil_q,
        "c_rfin": macro["c_rfin"], "c_gin": macro["c_gin"] + max(stage.c_gin, 0.0),
        "c_src": macro["c_src"], "c_drn": macro["c_drn"], "cb": stage.cb,
    }
    result.update({name: getattr(stage, name) for name in STAGE_ELEMENTS})
    result.update({"g3": cubic, "gamma": stage.gamma})
    result.update(asdict(buffer))
    result.update(curves)
    return result


def model_card(name, values):
    body = " ".join(f"{key}={value:d}" if isinstance(value, int) else f"{key}={value:.8e}"
                    for key, value in values.items())
    return f".model {name} gomin {body}\n"


# ==============================================================================
# Levels and compression
# ==============================================================================

def emf_amplitude(dbm, source_ohm=SOURCE_OHM):
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below its first value."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.size < 2 or gains.shape != levels.shape:
        raise ModelError("compression needs at least two levels")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    target = gains[0] - drop_db
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise ModelError(f"gain never falls {drop_db} dB up to {levels[-1]:.1f} dBm")
    index = below[0]
    if index == 0:
        raise ModelError("gain is already compressed at the lowest level")
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
