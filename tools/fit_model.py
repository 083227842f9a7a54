"""Parameters of the buffer's real-number model from the ngspice tables of the model bench."""

import argparse
import math
import os
import sys

import numpy as np
from scipy import linalg

from measure import MeasureError, column, loop_margins, read_table

STEP_S = 2e-9
LOAD_S = 1e-4
LOAD_F = 10e-12
NODES = ("n1b", "v02", "v03", "out", "pg", "so")
OUT = 3
INPUT = len(NODES)

# The output current servo is two stages: the replica and the servo amplifier drive SO from PG
# (gms, DR's pole near 100 MHz left out), and XMsg drives PG from SO (gmg).
STAGES = ("gm1", "gm2", "gm3", "gm4", "gmf1", "gmf2", "gmf3", "gmp", "gms", "gmg")
STAGE_NODE = (0, 1, 2, 3, 3, 3, 3, 3, 5, 4)

# node at each stage's gate (INPUT for the amplifier's input), and the sign of the current that
# the stage drives into its own node as its drive rises
STAGE_DRIVE = (INPUT, 0, 1, 2, INPUT, 0, 1, 4, 4, 5)
STAGE_SIGN = (-1, 1, 1, -1, 1, -1, -1, 1, 1, -1)

# The driven source hangs from VDD, so its drive is VDD less PG and its current passes the VDD pin.
FROM_VDD = ("gmp",)

# Gm4 cuts off as it pushes its bias into OUT and the source as it pulls its bias out of OUT, and
# either conducts freely the other way. Every other stage slews at its bias both ways.
CUTOFF = {"gm4": 1, "gmp": -1}

# power-down holds
REST_AT_VDD = ("pg",)

# capacitors between two nodes, the Miller capacitors and the source's level shift XC4
COUPLING = {"cm1": (0, 3), "cm2": (1, 3), "cm3": (2, 3), "cc": (2, 4)}

CODES = 64
LOW_BAND_HZ = (1e3, 1e5)
PSRR_HZ = 1e6
MAX_FIT_ERROR_PCT = 10.0


class FitError(Exception):
    pass


def nodesets(ic_path, nodeset_path):
    """The .ic lines of ngspice's wrnodev as .nodeset lines."""
    if not os.path.isfile(ic_path):
        raise FitError(f"{ic_path}: no such file, the operating point wrote no node voltages")
    lines = []
    with open(ic_path) as handle:
        for line in handle:
            if line.lower().startswith(".ic "):
                lines.append(".nodeset " + line[4:].strip())
    if not lines:
        raise FitError(f"{ic_path}: no node voltages")
    with open(nodeset_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def node_responses(table, path):
    """Node voltages of one run (N1B, V02, V03, OUT, PG) and its input, INP less INN, and supply."""
    nodes = np.array([column(table, f"v({node})", path) for node in NODES], dtype=complex)
    differential = column(table, "v(vref)", path) - column(table, "v(inn)", path)
    return nodes, np.asarray(differential, dtype=complex), np.asarray(column(table, "v(vdd)", path), dtype=complex)


def admittance(drive, injections, supply):
    """Node admittance, input and supply currents of the open loop at each frequency.

    injections holds the node responses to a unit current into each node in turn. Returns Y
    (currents leaving per node voltage), the current leaving each node per volt of input, and the
    current into each node per volt of supply.
    """
    impedance = np.moveaxis(np.stack(injections, axis=1), 2, 0)
    try:
        node_admittance = np.linalg.inv(impedance)
    except np.linalg.LinAlgError:
        raise FitError("the node responses to the test currents are singular") from None

    nodes, differential, _ = drive
    if np.any(np.abs(differential) == 0):
        raise FitError("the drive run has no input")
    input_current = -np.einsum("fij,jf->fi", node_admittance, nodes) / differential[:, None]

    nodes, differential, rail = supply
    if np.any(np.abs(rail) == 0):
        raise FitError("the supply run does not move the supply")
    injected = np.einsum("fij,jf->fi", node_admittance, nodes) + input_current * differential[:, None]
    return node_admittance, input_current, injected / rail[:, None]


def _band(frequency, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three points between {low:.3g} and {high:.3g} Hz")
    return inside


def fit_stages(frequency, node_admittance, input_current, supply_current, ugb_hz):
    """Conductances from the low band, capacitances from a band around the unity-gain frequency."""
    frequency = np.asarray(frequency, dtype=float)
    low = _band(frequency, *LOW_BAND_HZ)
    middle = _band(frequency, ugb_hz / 10, 2 * ugb_hz)
    conductance = node_admittance[low].real.mean(axis=0)
    omega = 2 * math.pi * frequency[middle]
    capacitance = node_admittance[middle].imag / omega[:, None, None]

    p = {}
    for name, node, drive, sign in zip(STAGES, STAGE_NODE, STAGE_DRIVE, STAGE_SIGN):
        if drive == INPUT:
            p[name] = float(-sign * input_current[low, node].real.mean())
        else:
            p[name] = -sign * _gate_sign(name) * conductance[node, drive]
    for k in range(len(NODES)):
        p[f"go{k + 1}"] = conductance[k, k] - (LOAD_S if k == OUT else 0.0)

    # node and coupling capacitances jointly over the entries they appear in
    unknowns = [f"c{k}" for k in range(1, len(NODES) + 1)] + list(COUPLING)
    known = capacitance_matrix(dict.fromkeys(unknowns, 0.0))
    basis = [capacitance_matrix(dict.fromkeys(unknowns, 0.0) | {name: 1.0}) - known for name in unknowns]
    entries = [(i, j) for i in range(len(NODES)) for j in range(len(NODES)) if any(m[i, j] for m in basis)]
    design = np.array([[m[i, j] for m in basis] for i, j in entries for _ in range(len(omega))])
    target = np.concatenate([capacitance[:, i, j] - known[i, j] for i, j in entries])
    solution, _, rank, _ = linalg.lstsq(design, target)
    if rank < design.shape[1]:
        raise FitError("the capacitances are not determined by the admittance entries")
    for name, value in zip(unknowns, solution):
        p[name] = float(value)

    for index, value in enumerate(supply_current[low].real.mean(axis=0), start=1):
        p[f"supply{index}"] = float(value)

    for name in STAGES + ("go1", "go2", "go3", "go5", "go6") + tuple(COUPLING):
        if not p[name] > 0:
            raise FitError(f"{name} came out {p[name]:.4g}, not positive")
    return {name: float(value) for name, value in p.items()}


def _gate_sign(stage):
    """Sign of the gate node in a stage's drive, negative where the drive is VDD less the gate."""
    return -1 if stage in FROM_VDD else 1


def stage_gains(p):
    """Current each stage drives into its node per volt of its drive."""
    return np.array([sign * p[name] for name, sign in zip(STAGES, STAGE_SIGN)])


def capacitance_matrix(p):
    """C of the node equations, the load at OUT included."""
    capacitance = np.diag([p[f"c{k}"] for k in range(1, len(NODES) + 1)])
    capacitance[OUT, OUT] += LOAD_F
    for name, (a, b) in COUPLING.items():
        capacitance[a, a] += p[name]
        capacitance[b, b] += p[name]
        capacitance[a, b] -= p[name]
        capacitance[b, a] -= p[name]
    return capacitance


def matrices(p, closed):
    """C, G, D, K, L and S of the node equations, with i = K v + L error."""
    n = len(NODES)
    capacitance = capacitance_matrix(p)
    conductance = np.diag([p[f"go{k}"] for k in range(1, n + 1)])
    conductance[OUT, OUT] += LOAD_S
    distribution = np.zeros((n, len(STAGES)))
    for stage, node in enumerate(STAGE_NODE):
        distribution[node, stage] = 1.0

    # stage currents into their nodes, from the error less OUT when closed
    control = np.zeros((len(STAGES), n))
    error = np.zeros(len(STAGES))
    for stage, (name, drive, gain) in enumerate(zip(STAGES, STAGE_DRIVE, stage_gains(p))):
        if drive == INPUT:
            error[stage] = gain
            if closed:
                control[stage, OUT] = -gain
        else:
            control[stage, drive] = _gate_sign(name) * gain
    supply = np.array([p[f"supply{k}"] for k in range(1, n + 1)])
    return capacitance, conductance, distribution, control, error, supply


def state_space(p, closed):
    """A, B (error and supply columns) and E (stage currents) of dv/dt."""
    capacitance, conductance, distribution, control, error, supply = matrices(p, closed)
    a = linalg.solve(capacitance, -conductance + distribution @ control)
    b = linalg.solve(capacitance, np.column_stack([distribution @ error, supply]))
    e = linalg.solve(capacitance, distribution)
    return a, b, e


def discrete(p, closed, step_s):
    """Exact zero-order-hold matrices for one step, inputs and stage currents held."""
    a, b, e = state_space(p, closed)
    inputs = np.hstack([b, e])
    n, m = a.shape[0], inputs.shape[1]
    block = np.zeros((n + m, n + m))
    block[:n, :n] = a
    block[:n, n:] = inputs
    step = linalg.expm(block * step_s)
    return step[:n, :n], step[:n, n:n + b.shape[1]], step[:n, n + b.shape[1]:]


def transfer(p, closed, frequency, column_index):
    """OUT per unit of one input column (0 error, 1 supply) at each frequency."""
    a, b, _ = state_space(p, closed)
    result = []
    for s in 2j * math.pi * np.asarray(frequency, dtype=float):
        result.append(linalg.solve(s * np.eye(len(a)) - a, b[:, column_index])[OUT])
    return np.array(result)


def dc_gain(p):
    a, b, _ = state_space(p, closed=False)
    return float(-linalg.solve(a, b[:, 0])[OUT])


def poles(p):
    """Open-loop pole frequencies, lowest first, and the least damping of a complex pair."""
    a, _, _ = state_space(p, closed=False)
    roots = linalg.eigvals(a)
    if np.any(roots.real >= 0):
        raise FitError("the fitted open loop has a pole in the right half-plane")
    pairs = [-r.real / abs(r) for r in roots if abs(r.imag) > 1e-9 * abs(r)]
    damping = min(pairs) if pairs else 1.0
    return sorted(abs(roots) / (2 * math.pi)), float(damping)


def fit_error_pct(p, frequency, loop, ugb_hz):
    """Largest magnitude error of the model's open-loop gain against the loop gain, 1 kHz to UGB."""
    frequency = np.asarray(frequency, dtype=float)
    band = _band(frequency, LOW_BAND_HZ[0], ugb_hz)
    model = transfer(p, False, frequency[band], 0)
    return float(np.max(np.abs(np.abs(model) / np.abs(loop[band]) - 1)) * 100)


def trim_table(path_position, out, vref, bits, half, vdd):
    """Input-referred correction of each code, VREF less OUT in regulation, and the half-step.

    The sweep visits every code at an integer path position with the half-step unit off, and the
    last position holds the last code with the unit on.
    """
    path_position = np.asarray(path_position, dtype=float)
    on = np.rint(path_position) == path_position
    if np.count_nonzero(on) != CODES + 1:
        raise FitError(f"the trim sweep has {np.count_nonzero(on)} integer positions, not {CODES + 1}")
    codes = [sum(1 << k for k in range(6) if bits[k][i] > vdd / 2) for i in np.nonzero(on)[0]]
    half_on = [half[i] > vdd / 2 for i in np.nonzero(on)[0]]
    if any(half_on[:-1]) or not half_on[-1]:
        raise FitError("the half-step unit is not on at the last position alone")
    if sorted(codes[:-1]) != list(range(CODES)) or codes[-1] != codes[-2]:
        raise FitError("the trim sweep does not visit each code once")

    correction = np.zeros(CODES)
    error = (np.asarray(vref) - np.asarray(out))[on]
    for code, value in zip(codes[:-1], error[:-1]):
        correction[code] = value
    half_step = float(error[-2] - error[-1])
    return correction, half_step


def steps(correction):
    """Mean step and the largest departure of a step from it."""
    differences = np.diff(correction)
    mean = (correction[-1] - correction[0]) / (len(correction) - 1)
    return float(mean), float(np.max(np.abs(differences - mean)))


def detector_threshold(level, cmp):
    """Input level where CMP first rises through half its high level."""
    level = np.asarray(level, dtype=float)
    cmp = np.asarray(cmp, dtype=float)
    half = cmp.max() / 2
    if cmp[0] >= half or cmp[-1] <= half:
        raise FitError("CMP does not rise over the level sweep")
    k = int(np.nonzero(cmp > half)[0][0])
    return float(level[k - 1] + (half - cmp[k - 1]) * (level[k] - level[k - 1]) / (cmp[k] - cmp[k - 1]))


def ugb_from_tones(frequency, output, drive, step_s):
    """Unity-gain frequency of the model's loop from tones injected in series with its input.

    output and drive are phasors of OUT and of the injected sine at their own sample times. The
    model holds each drive sample for one step from half a step after it was set, so the input it
    sees lags the samples by one step and is scaled by sinc(w h / 2).
    """
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(frequency)
    frequency, output, drive = frequency[order], np.asarray(output)[order], np.asarray(drive)[order]
    x = math.pi * frequency * step_s
    held = drive * np.exp(-2j * x) * np.sin(x) / x
    closed = output / held
    loop = np.abs(closed / (1 - closed))
    for k in range(len(frequency) - 1):
        if loop[k] >= 1 > loop[k + 1]:
            slope = math.log(loop[k + 1] / loop[k]) / math.log(frequency[k + 1] / frequency[k])
            return float(frequency[k] * math.exp(-math.log(loop[k]) / slope))
    raise FitError("the loop gain of the model does not cross unity between the tones")


def _table(folder, name):
    path = os.path.join(folder, name)
    return read_table(path), path


def fit_folder(folder):
    """Every fitted figure of the model from the tables that the three decks wrote in folder."""
    operating, path = _table(folder, "operating_point.txt")
    levels = {node: float(column(operating, f"v({node})", path)[0]) for node in NODES + ("vref", "vdd")}
    supply_a = float(column(operating, "i(vpin)", path)[0])
    if not supply_a > 0:
        raise FitError(f"the supply current at the operating point is {supply_a:.3g} A")
    bias, path = _table(folder, "stage_bias.txt")
    currents = {stage: float(column(bias, f"bias_{stage}", path)[0]) for stage in STAGES}
    for stage, current in currents.items():
        if not current > 0:
            raise FitError(f"the bias current of {stage} is {current:.3g} A")

    loop, path = _table(folder, "loopgain.txt")
    margins = loop_margins(column(loop, "frequency", path), column(loop, "loop", path))

    runs = {}
    for name in ("drive", *(f"node{k}" for k in range(1, len(NODES) + 1)), "supply_open", "supply_closed"):
        table, path = _table(folder, f"{name}.txt")
        runs[name] = (column(table, "frequency", path).real, node_responses(table, path))
    frequency = runs["drive"][0]
    for name, (other, _) in runs.items():
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise FitError(f"{name}.txt is not on the frequencies of drive.txt")
    node_admittance, input_current, supply_current = admittance(
        runs["drive"][1], [runs[f"node{k}"][1][0] for k in range(1, len(NODES) + 1)], runs["supply_open"][1])
    p = fit_stages(frequency, node_admittance, input_current, supply_current, margins["ugb_hz"])

    loop_frequency = column(loop, "frequency").real
    error_pct = fit_error_pct(p, loop_frequency, column(loop, "loop"), margins["ugb_hz"])
    if error_pct > MAX_FIT_ERROR_PCT:
        raise FitError(f"the fitted open loop departs {error_pct:.1f} % from the loop gain below the UGB")
    model_margins = loop_margins(loop_frequency, transfer(p, False, loop_frequency, 0),
                                 need_gain_margin=False)
    pole_hz, damping = poles(p)

    nodes, _, rail = runs["supply_closed"][1]
    supply_gain = nodes[OUT] / rail
    psrr_db = -20 * math.log10(abs(np.interp(PSRR_HZ, frequency, supply_gain.real)
                                   + 1j * np.interp(PSRR_HZ, frequency, supply_gain.imag)))
    model_psrr_db = -20 * math.log10(abs(transfer(p, True, [PSRR_HZ], 1)[0]))

    # the lowest tone lies far inside the loop's bandwidth, so it reads the rejection at DC
    psrr_low_db = -20 * math.log10(abs(supply_gain[0]))
    model_psrr_low_db = -20 * math.log10(abs(transfer(p, True, [frequency[0]], 1)[0]))

    trim, path = _table(folder, "trim.txt")
    correction, half_step = trim_table(
        column(trim, "v-sweep", path), column(trim, "v(out)", path), column(trim, "v(vref)", path),
        [column(trim, f"v(t{k})", path) for k in range(6)], column(trim, "v(cal_dac)", path),
        levels["vdd"])
    mean_step, dnl = steps(correction)
    detector, path = _table(folder, "detector.txt")
    threshold = detector_threshold(column(detector, "v-sweep", path), column(detector, "v(cmp_test)", path))

    return {
        "params": p, "bias": currents, "levels": levels, "supply_a": supply_a,
        "loop": margins, "model_loop": model_margins,
        "fit_error_pct": error_pct, "poles_hz": pole_hz, "least_damping": damping,
        "dc_gain": dc_gain(p), "psrr_db": psrr_db, "model_psrr_db": model_psrr_db,
        "psrr_low_hz": float(frequency[0]), "psrr_low_db": psrr_low_db, "model_psrr_low_db": model_psrr_low_db,
        "correction_v": correction, "half_step_v": half_step, "mean_step_v": mean_step,
        "trim_dnl_v": dnl, "threshold_v": threshold,
    }


def _real(value):
    return f"{value:.9e}"


def _array(name, values):
    return f"real {name} [0:{len(values) - 1}] = '{{{', '.join(_real(v) for v in values)}}};"


def _ints(name, values):
    return f"int {name} [0:{len(values) - 1}] = '{{{', '.join(str(int(v)) for v in values)}}};"


def _matrix(name, rows):
    rows = np.atleast_2d(rows)
    inner = ", ".join("'{" + ", ".join(_real(v) for v in row) + "}" for row in rows)
    return f"real {name} [0:{rows.shape[0] - 1}][0:{rows.shape[1] - 1}] = '{{{inner}}};"


def header(fit, corner, step_s, vdd=None, vref=None):
    """SystemVerilog header of the model's parameters at one corner.

    vdd and vref are the corner's supply and reference; by default the levels at the buffer's pins.
    """
    p, levels = fit["params"], fit["levels"]
    vdd = levels["vdd"] if vdd is None else vdd
    vref = levels["vref"] if vref is None else vref
    lines = [
        f"// generated by make model CORNER={corner} with tools/fit_model.py from the extracted core at {corner}",
        f"localparam real STEP_NS = {step_s * 1e9:.3f};",
        f"localparam real VDD_V = {_real(vdd)};",
        f"localparam real VREF_V = {_real(vref)};",
        f"localparam real IDD_A = {_real(fit['supply_a'])};",
        "",
        "// nodes N1B, V02, V03, OUT, PG and SO",
        f"localparam int NODES = {len(NODES)};",
        f"localparam int OUT_NODE = {OUT};",
        _array("operating_point_v", [vref if node == "out" else levels[node] for node in NODES]),
        _ints("rest_at_vdd", [node in REST_AT_VDD for node in NODES]),
        "",
        "// stages Gm1 to Gm4, Gmf1 to Gmf3, the driven source, Gms and Gmg",
        f"localparam int STAGES = {len(STAGES)};",
        _array("stage_gain_s", stage_gains(p)),
        _array("stage_bias_a", [fit["bias"][stage] for stage in STAGES]),
        _ints("stage_drive", STAGE_DRIVE),
        _ints("stage_from_vdd", [stage in FROM_VDD for stage in STAGES]),
        _ints("stage_cutoff", [CUTOFF.get(stage, 0) for stage in STAGES]),
        "",
        "// node equations, the 10 kOhm || 10 pF load apart",
        _array("node_conductance_s", [p[f"go{k}"] for k in range(1, len(NODES) + 1)]),
        _array("node_capacitance_f", [p[f"c{k}"] for k in range(1, len(NODES) + 1)]),
        _array("node_supply_s", [p[f"supply{k}"] for k in range(1, len(NODES) + 1)]),
    ]
    lines += [f"localparam real {name.upper()}_F = {_real(p[name])};" for name in COUPLING]
    lines += [f"localparam real LOAD_S = {_real(LOAD_S)};", f"localparam real LOAD_F = {_real(LOAD_F)};"]
    lines += [
        "",
        "// trim, detector and open-loop gain",
        f"localparam real HALF_STEP_V = {_real(fit['half_step_v'])};",
        f"localparam real MEAN_STEP_V = {_real(fit['mean_step_v'])};",
        f"localparam real TRIM_DNL_V = {_real(fit['trim_dnl_v'])};",
        f"localparam real DETECTOR_THRESHOLD_V = {_real(fit['threshold_v'])};",
        f"localparam real DC_GAIN = {_real(fit['dc_gain'])};",
        _array("trim_correction_v", fit["correction_v"]),
        "",
        "// exact steps of the linear part: state, then error and supply, then stage currents",
    ]
    for mode, closed in (("calibration", False), ("regulation", True)):
        state, inputs, currents = discrete(p, closed, step_s)
        lines += [_matrix(f"state_{mode}", state), _matrix(f"input_{mode}", inputs),
                  _matrix(f"current_{mode}", currents)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the real-number model to the model bench's tables")
    parser.add_argument("folder", help="folder with the tables of the model decks")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", help="write the SystemVerilog header here")
    args = parser.parse_args(argv)
    try:
        fit = fit_folder(args.folder)
    except (FitError, MeasureError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    if args.header:
        with open(args.header, "w") as handle:
            handle.write(header(fit, args.corner, STEP_S))
    for name, value in fit["params"].items():
        print(f"{name} = {value:.6g}")
    print(f"fit_error_pct = {fit['fit_error_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
