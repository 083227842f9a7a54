import math
import os
import subprocess
import sys

import numpy as np
import pytest

import fit_model
import model_bench
from fit_model import FitError
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# a buffer near the schematic core at tt, its output source driven from V03 through cc and its
# current held by the servo through SO
KNOWN = {
    "gm1": 0.41e-3, "gmf1": 0.42e-3, "gm2": 0.92e-3, "gm3": 3.5e-3, "gm4": 11.9e-3,
    "gmf2": 0.83e-3, "gmf3": 3.3e-3, "gmp": 11.3e-3, "gms": 0.14e-3, "gmg": 52e-6,
    "go1": 17e-6, "go2": 37e-6, "go3": 144e-6, "go4": 1.8e-3, "go5": 0.31e-3, "go6": 0.43e-6,
    "c1": 0.09e-12, "c2": 0.20e-12, "c3": 0.71e-12, "c4": 0.19e-12, "c5": 0.21e-12, "c6": 2.05e-12,
    "cm1": 2.0e-12, "cm2": 2.02e-12, "cm3": 2.1e-12, "cc": 1.32e-12,
    "supply1": 0.27e-6, "supply2": 50e-6, "supply3": 190e-6, "supply4": 11.8e-3, "supply5": 0.31e-3,
    "supply6": -0.14e-3,
}
LOAD_S, LOAD_F = 1e-4, 10e-12
VDD, VREF = 1.2, 0.3
SUPPLY_A = 1.86e-3
STEP_V = 0.38e-3
BIAS = {"gm1": 52e-6, "gm2": 70e-6, "gm3": 280e-6, "gm4": 900e-6,
        "gmf1": 52e-6, "gmf2": 51e-6, "gmf3": 220e-6, "gmp": 900e-6, "gms": 1.4e-6, "gmg": 5e-6}


def node_equations(p):
    """G + sC of the six nodes with the loop open, and the currents leaving per volt of input."""
    cm1, cm2, cm3, cc = p["cm1"], p["cm2"], p["cm3"], p["cc"]
    conductance = np.array([
        [p["go1"], 0, 0, 0, 0, 0],
        [-p["gm2"], p["go2"], 0, 0, 0, 0],
        [0, -p["gm3"], p["go3"], 0, 0, 0],
        [p["gmf2"], p["gmf3"], p["gm4"], p["go4"] + LOAD_S, p["gmp"], 0],
        [0, 0, 0, 0, p["go5"], p["gmg"]],
        [0, 0, 0, 0, -p["gms"], p["go6"]],
    ])
    capacitance = np.array([
        [p["c1"] + cm1, 0, 0, -cm1, 0, 0],
        [0, p["c2"] + cm2, 0, -cm2, 0, 0],
        [0, 0, p["c3"] + cm3 + cc, -cm3, -cc, 0],
        [-cm1, -cm2, -cm3, p["c4"] + LOAD_F + cm1 + cm2 + cm3, 0, 0],
        [0, 0, -cc, 0, p["c5"] + cc, 0],
        [0, 0, 0, 0, 0, p["c6"]],
    ])
    leaving = np.array([p["gm1"], 0, 0, -p["gmf1"], 0, 0])
    supply = np.array([p[f"supply{k}"] for k in range(1, 7)])
    return conductance, capacitance, leaving, supply


def own_poles(p):
    conductance, capacitance, _, _ = node_equations(p)
    roots = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
    return sorted(abs(roots) / (2 * math.pi))


def write_table(path, names, frequency, columns):
    header = ["frequency"]
    data = [np.asarray(frequency, dtype=float)]
    for name, values in zip(names, columns):
        values = np.asarray(values, dtype=complex)
        header += [name, name]
        data += [values.real, values.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in np.array(data).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_plain(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns, dtype=float).T:
            handle.write(" ".join(f"{value:.12e}" for value in np.atleast_1d(row)) + "\n")


NAMES = ["v(n1b)", "v(v02)", "v(v03)", "v(out)", "v(pg)", "v(so)", "v(inn)", "v(vref)", "v(vdd)"]


def write_run(path, frequency, nodes, inn, vref, vdd):
    ones = np.ones(len(frequency))
    write_table(path, NAMES, frequency, list(nodes) + [inn * ones, vref * ones, vdd * ones])


def gray_path_code(position):
    n = int(position)
    return (n ^ (n >> 1)) ^ 32


def correction_of(code):
    return STEP_V * (code - 31.5) + 0.02 * STEP_V * math.sin(code)


def write_folder(folder, stages, loop=None):
    """Every table of the model decks for the node equations of stages, the loop gain of loop."""
    loop = stages if loop is None else loop
    frequency = np.logspace(3, 9, 121)

    write_plain(os.path.join(folder, "operating_point.txt"),
                ["supply"] + NAMES[:6] + ["v(vref)", "v(vdd)", "i(vpin)"],
                [[VDD], [0.39], [0.40], [0.43], [VREF], [0.69], [0.39], [VREF], [VDD], [SUPPLY_A]])
    write_plain(os.path.join(folder, "stage_bias.txt"), ["supply"] + [f"bias_{s}" for s in BIAS],
                [[VDD]] + [[value] for value in BIAS.values()])

    conductance, capacitance, leaving, supply = node_equations(stages)
    admittance = [conductance + 2j * math.pi * f * capacitance for f in frequency]
    drive = np.array([np.linalg.solve(y, leaving) for y in admittance]).T
    write_run(os.path.join(folder, "drive.txt"), frequency, drive, 1.0, 0.0, 0.0)
    for k in range(6):
        unit = np.eye(6)[k]
        nodes = np.array([np.linalg.solve(y, unit) for y in admittance]).T
        write_run(os.path.join(folder, f"node{k + 1}.txt"), frequency, nodes, 0.0, 0.0, 0.0)
    nodes = np.array([np.linalg.solve(y, supply) for y in admittance]).T
    write_run(os.path.join(folder, "supply_open.txt"), frequency, nodes, 0.0, 0.0, 1.0)
    closed = [y - np.outer(leaving, np.eye(6)[3]) for y in admittance]
    nodes = np.array([np.linalg.solve(y, supply) for y in closed]).T
    write_run(os.path.join(folder, "supply_closed.txt"), frequency, nodes, 0.0, 0.0, 1.0)

    conductance, capacitance, leaving, _ = node_equations(loop)
    loop_frequency = np.logspace(0, 10, 501)
    gain = [np.linalg.solve(conductance + 2j * math.pi * f * capacitance, -leaving)[3] for f in loop_frequency]
    write_table(os.path.join(folder, "loopgain.txt"), ["loop"], loop_frequency, [gain])

    positions = np.arange(0, 64.25, 0.25)
    codes = [gray_path_code(min(u, 63)) for u in np.floor(positions)]
    half = np.clip(positions - 63, 0, 1)
    out = [VREF - correction_of(c) + h * STEP_V / 2 for c, h in zip(codes, half)]
    bits = [[VDD * ((c >> k) & 1) for c in codes] for k in range(6)]
    write_plain(os.path.join(folder, "trim.txt"),
                ["v-sweep", "v(out)", "v(vref)"] + [f"v(t{k})" for k in range(6)] + ["v(cal_dac)"],
                [positions, out, VREF * np.ones(len(positions))] + bits + [VDD * half])

    level = np.arange(0, 1.0001, 0.005)
    write_plain(os.path.join(folder, "detector.txt"), ["v-sweep", "v(cmp_test)", "v(vdd)"],
                [level, VDD / (1 + np.exp(-(level - 0.55) / 0.01)), VDD * np.ones(len(level))])


@pytest.fixture(scope="module")
def known_fit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    write_folder(str(folder), KNOWN)
    return fit_model.fit_folder(str(folder)), folder


def test_known_parameters_come_back(known_fit):
    fit, _ = known_fit
    for name, value in KNOWN.items():
        assert fit["params"][name] == pytest.approx(value, rel=0.02), name
    assert fit["bias"] == pytest.approx(BIAS, rel=1e-6)
    assert fit["supply_a"] == pytest.approx(SUPPLY_A, rel=1e-9)
    assert fit["fit_error_pct"] < 1.0


def test_known_poles_come_back(known_fit):
    fit, _ = known_fit
    assert fit["poles_hz"] == pytest.approx(own_poles(KNOWN), rel=0.02)
    assert fit["poles_hz"][0] < 1e3 < 1e6 < fit["poles_hz"][1]


def test_supply_gain_keeps_its_sign(known_fit):
    fit, folder = known_fit
    table = fit_model.read_table(str(folder / "supply_closed.txt"))
    measured = table["v(out)"][0] / table["v(vdd)"][0]
    model = fit_model.transfer(fit["params"], True, [table["frequency"][0].real], 1)[0]
    assert model.real == pytest.approx(measured.real, rel=0.02)
    assert fit["model_psrr_db"] == pytest.approx(fit["psrr_db"], abs=0.2)
    assert fit["psrr_low_db"] == pytest.approx(-20 * math.log10(abs(measured)), abs=1e-9)
    assert fit["model_psrr_low_db"] == pytest.approx(fit["psrr_low_db"], abs=0.2)


def test_stage_frequency_slip_fails(tmp_path):
    slipped = dict(KNOWN, gm1=2 * KNOWN["gm1"])
    write_folder(str(tmp_path), slipped, loop=KNOWN)
    with pytest.raises(FitError, match="departs"):
        fit_model.fit_folder(str(tmp_path))


def test_pole_slip_is_seen(tmp_path):
    slipped = dict(KNOWN, cm3=KNOWN["cm3"] / 2)
    write_folder(str(tmp_path), slipped)
    fit = fit_model.fit_folder(str(tmp_path))
    assert fit["poles_hz"] != pytest.approx(own_poles(KNOWN), rel=0.02)
    assert fit["poles_hz"] == pytest.approx(own_poles(slipped), rel=0.02)


def test_source_joins_gm4_above_its_corner(known_fit):
    fit, _ = known_fit
    capacitance, conductance, distribution, control, _, _ = fit_model.matrices(fit["params"], closed=False)

    # current leaving OUT per volt at V03, PG left to follow through cc and SO held
    def pull(frequency):
        y = conductance + 2j * math.pi * frequency * capacitance - distribution @ control
        return (y[3, 2] - y[3, 4] * y[4, 2] / y[4, 4]).real

    share = KNOWN["cc"] / (KNOWN["cc"] + KNOWN["c5"])
    corner = KNOWN["go5"] / (2 * math.pi * (KNOWN["cc"] + KNOWN["c5"]))
    assert 25e6 < corner < 40e6
    assert pull(1e3) == pytest.approx(KNOWN["gm4"], rel=0.02)
    assert pull(corner) == pytest.approx(KNOWN["gm4"] + KNOWN["gmp"] * share / 2, rel=0.02)
    assert pull(100 * corner) == pytest.approx(KNOWN["gm4"] + KNOWN["gmp"] * share, rel=0.02)


@pytest.mark.parametrize("name", ["gmp", "go5", "cc"])
def test_flipped_source_fails(tmp_path, name):
    write_folder(str(tmp_path), dict(KNOWN, **{name: -KNOWN[name]}), loop=KNOWN)
    with pytest.raises(FitError, match=f"{name} came out"):
        fit_model.fit_folder(str(tmp_path))


def test_tables_without_pg_fail(tmp_path):
    write_folder(str(tmp_path), KNOWN)
    path = tmp_path / "node5.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    kept = [k for k, name in enumerate(rows[0]) if name != "v(pg)"]
    path.write_text("\n".join(" ".join(row[k] for k in kept) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="v\\(pg\\)"):
        fit_model.fit_folder(str(tmp_path))


def test_trim_table_and_half_step(known_fit):
    fit, _ = known_fit
    expected = [correction_of(code) for code in range(64)]
    assert fit["correction_v"] == pytest.approx(expected, abs=1e-9)
    assert fit["half_step_v"] == pytest.approx(STEP_V / 2, rel=1e-6)
    assert fit["mean_step_v"] == pytest.approx((expected[-1] - expected[0]) / 63, rel=1e-9)
    assert fit["trim_dnl_v"] == pytest.approx(max(abs(np.diff(expected) - fit["mean_step_v"])), rel=1e-6)
    assert fit["threshold_v"] == pytest.approx(0.55, abs=1e-3)


def test_trim_sweep_missing_a_code_fails():
    positions = np.arange(0, 65.0)
    bits = [np.zeros(65) for _ in range(6)]
    with pytest.raises(FitError, match="visit"):
        fit_model.trim_table(positions, np.zeros(65), np.zeros(65), bits, np.r_[np.zeros(64), VDD], VDD)


def header_values(text):
    """Scalars and arrays of a model header by name."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "localparam":
            values[words[2]] = float(words[4].rstrip(";"))
        elif len(words) >= 4 and words[0] in ("real", "int") and words[-1].endswith("};"):
            inside = line[line.index("'{") + 2:line.rindex("}")]
            if "{" not in inside:
                values[words[1]] = [float(word) for word in inside.split(",")]
    return values


def test_header_holds_the_supply_current_and_stage_tables(known_fit):
    fit, _ = known_fit
    values = header_values(fit_model.header(fit, "tt", fit_model.STEP_S, VDD, VREF))
    assert values["IDD_A"] == pytest.approx(SUPPLY_A, rel=1e-9)
    assert values["operating_point_v"] == pytest.approx([0.39, 0.40, 0.43, VREF, 0.69, 0.39], rel=1e-9)
    assert values["rest_at_vdd"] == [0, 0, 0, 0, 1, 0]
    assert values["stage_bias_a"] == pytest.approx([BIAS[s] for s in fit_model.STAGES], rel=1e-9)
    assert values["stage_cutoff"] == [0, 0, 0, 1, 0, 0, 0, -1, 0, 0]

    # the model's stage tables rebuild the fit's own stage currents, open and closed
    nodes, stages = int(values["NODES"]), int(values["STAGES"])
    for closed in (False, True):
        _, _, _, control, error, _ = fit_model.matrices(fit["params"], closed)
        rebuilt = np.zeros((stages, nodes))
        rebuilt_error = np.zeros(stages)
        for s in range(stages):
            gain, drive = values["stage_gain_s"][s], int(values["stage_drive"][s])
            if drive == nodes:
                rebuilt_error[s] = gain
                if closed:
                    rebuilt[s, int(values["OUT_NODE"])] = -gain
            else:
                rebuilt[s, drive] = -gain if values["stage_from_vdd"][s] else gain
        assert rebuilt == pytest.approx(control, rel=1e-9)
        assert rebuilt_error == pytest.approx(error, rel=1e-9)


def test_operating_point_without_supply_current_fails(tmp_path):
    write_folder(str(tmp_path), KNOWN)
    path = tmp_path / "operating_point.txt"
    rows = [line.split()[:-1] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="i\\(vpin\\)"):
        fit_model.fit_folder(str(tmp_path))


def test_reversed_supply_current_fails(tmp_path):
    write_folder(str(tmp_path), KNOWN)
    path = tmp_path / "operating_point.txt"
    path.write_text(path.read_text().replace(f"{SUPPLY_A:.12e}", f"{-SUPPLY_A:.12e}"))
    with pytest.raises(FitError, match="supply current"):
        fit_model.fit_folder(str(tmp_path))


def test_discrete_step_is_exact_and_stable(known_fit):
    fit, _ = known_fit
    a, _, _ = fit_model.state_space(fit["params"], closed=True)
    state, _, _ = fit_model.discrete(fit["params"], True, 5e-9)
    expected = np.exp(np.linalg.eigvals(a) * 5e-9)
    assert sorted(abs(np.linalg.eigvals(state))) == pytest.approx(sorted(abs(expected)), rel=1e-6)
    assert max(abs(np.linalg.eigvals(state))) < 1
    assert max(abs(np.linalg.eigvals(np.eye(6) + a * 1e-9))) > 1


@pytest.mark.parametrize("name", ["node3.txt", "node5.txt"])
def test_missing_table_fails(tmp_path, name):
    write_folder(str(tmp_path), KNOWN)
    os.remove(tmp_path / name)
    with pytest.raises(MeasureError, match="no such file"):
        fit_model.fit_folder(str(tmp_path))


@pytest.mark.parametrize("text", ["frequency v(n1b) v(n1b)\n1e3 0.5 oops\n", "frequency v(n1b)\n", ""])
def test_garbled_table_fails(tmp_path, text):
    write_folder(str(tmp_path), KNOWN)
    (tmp_path / "drive.txt").write_text(text)
    with pytest.raises(MeasureError):
        fit_model.fit_folder(str(tmp_path))


def test_command_line_exits_nonzero_on_missing_table(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "fit_model.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def tones(frequency, ugb_hz, step_s):
    """Phasors of OUT and of the drive for a one-pole loop, as the loop gain bench sees them."""
    frequency = np.asarray(frequency, dtype=float)
    loop = ugb_hz / (1j * frequency)
    x = math.pi * frequency * step_s
    drive = np.ones(len(frequency), dtype=complex)
    held = drive * np.exp(-2j * x) * np.sin(x) / x
    return loop / (1 + loop) * held, drive


@pytest.mark.parametrize("order", [1, -1])
def test_ugb_from_tones_either_order(order):
    frequency = np.array([5, 7, 10, 14, 20, 28, 40, 56, 80, 112]) * 1e6
    output, drive = tones(frequency, 31e6, 2e-9)
    found = fit_model.ugb_from_tones(frequency[::order], output[::order], drive[::order], 2e-9)
    assert found == pytest.approx(31e6, rel=0.01)
    doubled = fit_model.ugb_from_tones(frequency, *tones(frequency, 62e6, 2e-9), 2e-9)
    assert doubled == pytest.approx(62e6, rel=0.01)


def test_ugb_outside_the_tones_fails():
    frequency = np.array([5, 7, 10]) * 1e6
    with pytest.raises(FitError):
        fit_model.ugb_from_tones(frequency, *tones(frequency, 31e6, 2e-9), 2e-9)


CORE = """* core
.subckt ngcc_amp VDD VSS INP INN OUT N1A N1B VBP VBN EN
XM1 TAIL1 VBP VDD VDD sg13_lv_pmos w=21u l=1u ng=5
XM9 V02 VBN VSS VSS sg13_lv_nmos w=14u l=1u ng=7
X14 VSS VBN v03 VSS sg13_lv_nmos w=2u l=1u
XM16 OUT V03 VSS VSS sg13_lv_nmos w=250u l=0.13u ng=25
X17 VDD PG OUT VDD sg13_lv_pmos w=146.4u l=0.13u ng=32
XM23 PG PG VDD VDD sg13_lv_pmos w=4.575u l=0.13u ng=1
XM24 PG VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XC4 V03 PG cap_cmim w=30u l=30u
XM32 PG EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMsr DR PG VDD VDD sg13_lv_pmos w=4.575u l=0.13u ng=1
XMst SV VBP VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMsg PG SO VSS VSS sg13_lv_nmos w=2u l=2u ng=1
X18 TAILF VBP VDD VDD sg13_lv_pmos w=4.2u l=1u
X10 OUT N1B VSS VSS sg13_lv_nmos w=12u l=0.25u
X15 VSS V02 OUT VSS sg13_lv_nmos w=39u l=0.25u
X0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u
C1 V02 OUT 1f
.ends
.subckt other A B
R1 A B 1k
.ends
"""


def test_core_gets_its_stage_ports():
    text = model_bench.core_subcircuit(CORE)
    lines = text.splitlines()
    assert lines[0].split()[2:] == ["VDD", "VSS", "INP", "INN", "OUT", "N1A", "N1B", "VBP", "VBN", "EN",
                                    "v02", "v03", "pg", "so"]
    assert lines[0].split()[0] == ".subckt" and "ngcc_amp_stages" in lines[0]
    assert lines[-1] == ".ends ngcc_amp_stages"
    assert "R1" not in text


def test_stage_devices_by_connection():
    devices = model_bench.stage_devices(CORE)
    assert devices["gm1"] == [("xm1", "sg13_lv_pmos")]
    assert devices["gm3"] == [("x14", "sg13_lv_nmos")]
    assert devices["gm4"] == [("xm16", "sg13_lv_nmos")]
    assert devices["gmp"] == [("x17", "sg13_lv_pmos")]
    assert devices["gmf3"] == [("x15", "sg13_lv_nmos")]
    assert devices["gms"] == [("xmst", "sg13_lv_pmos")]
    assert devices["gmg"] == [("xmsg", "sg13_lv_nmos")]
    for device in ("x0", "xm23", "xm24", "xm32", "xmsr"):
        assert all(device not in dict(found) for found in devices.values()), device
    lines = model_bench.stage_current_lines(devices)
    assert "abs(@n.xamp.xm9.nsg13_lv_nmos[ids])" in lines


@pytest.mark.parametrize("text", [CORE.replace("ngcc_amp", "other_amp"), CORE.replace("X10 OUT N1B", "X10 OUT N1A"),
                                  CORE.replace(".ends\n.subckt other", ".subckt other"),
                                  CORE.replace("X17 VDD PG OUT", "X17 VDD VBP OUT"),
                                  CORE.replace("XM16 OUT V03 VSS", "XM16 OUT V02 VSS")])
def test_broken_core_netlist_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.stage_devices(text)


@pytest.fixture(scope="module")
def output_transcript(known_fit, tmp_path_factory):
    fit, _ = known_fit
    folder = tmp_path_factory.mktemp("model")
    (folder / "vilnestbuffer_params.svh").write_text(fit_model.header(fit, "tt", fit_model.STEP_S, VDD, VREF))
    binary = folder / "model_output_tb.vvp"
    sources = [os.path.join(ROOT, "tests", "cases", "model_output_tb.sv"),
               os.path.join(ROOT, "model", "vilnestbuffer.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *sources],
                   check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True, timeout=120)
    return fit, result.stdout


def transcript_values(text, tag):
    rows = [line.split() for line in text.splitlines() if line.startswith(tag + " ")]
    return [dict(zip(row[1::2], map(float, row[2::2]))) for row in rows]


def test_model_rests_and_regulates(output_transcript):
    fit, text = output_transcript
    rest, = transcript_values(text, "rest")
    assert rest["out"] == 0.0
    assert rest["pg"] == pytest.approx(VDD - 0.69, abs=1e-12)
    assert rest["idd"] == 0.0
    regulation, = transcript_values(text, "regulation")
    gain = fit["dc_gain"]
    assert regulation["out"] == pytest.approx(VREF + 1e-3 * gain / (1 + gain), abs=1e-9)
    assert regulation["idd"] == pytest.approx(SUPPLY_A - fit["params"]["gmp"] * regulation["pg"], abs=1e-12)


def test_output_pair_cuts_off_on_one_side(output_transcript):
    fit, text = output_transcript
    p, bias = fit["params"], fit["bias"]
    rows = {(row["v03"], row["pg"]): row for row in transcript_values(text, "excess")}
    assert len(rows) == 4

    # V03 down: Gm4 would push 0.3 gm4 into OUT, past its bias, V03 up: it pulls freely
    assert rows[-0.3, 0.0]["gm4"] == pytest.approx(0.3 * p["gm4"] - bias["gm4"], rel=1e-6)
    assert rows[0.3, 0.0]["gm4"] == 0.0

    # PG up: the source would pull 0.3 gmp out of OUT, past its bias, PG down: it pushes freely
    assert rows[0.0, 0.3]["gmp"] == pytest.approx(-(0.3 * p["gmp"] - bias["gmp"]), rel=1e-6)
    assert rows[0.0, -0.3]["gmp"] == 0.0
    assert rows[-0.3, 0.0]["gmp"] == rows[0.3, 0.0]["gmp"] == 0.0
    assert rows[0.0, -0.3]["gm4"] == rows[0.0, 0.3]["gm4"] == 0.0


def test_supply_current_follows_the_driven_source(output_transcript):
    fit, text = output_transcript
    gmp, bias = fit["params"]["gmp"], fit["bias"]["gmp"]
    rows = {(row["v03"], row["pg"]): row["idd"] for row in transcript_values(text, "excess")}

    # Gm4 draws from OUT, not from VDD, and the source cuts off at its bias but pushes freely
    assert rows[-0.3, 0.0] == rows[0.3, 0.0] == pytest.approx(SUPPLY_A, rel=1e-9)
    assert rows[0.0, 0.3] == pytest.approx(SUPPLY_A - bias, rel=1e-9)
    assert rows[0.0, -0.3] == pytest.approx(SUPPLY_A + 0.3 * gmp, rel=1e-9)


def test_model_steps_by_the_fitted_matrices(output_transcript):
    fit, text = output_transcript
    state, inputs, currents = fit_model.discrete(fit["params"], True, fit_model.STEP_S)
    for row, after in zip(transcript_values(text, "excess"), transcript_values(text, "next")):
        before = np.array([0.0, 0.0, row["v03"], 0.0, row["pg"], 0.0])
        excess = np.zeros(len(fit_model.STAGES))
        for stage in ("gm4", "gmp", "gms"):
            excess[fit_model.STAGES.index(stage)] = row[stage]
        expected = state @ before + inputs[:, 0] * row["error"] - currents @ excess
        found = [after[name] for name in ("n1b", "v02", "v03", "vout", "pg", "so")]
        assert found == pytest.approx(expected, abs=1e-9)
