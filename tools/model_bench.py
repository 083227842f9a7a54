"""Command of the model bench: simulates the blocks, fits the real-number model and runs it in Icarus."""

import os
import re
import subprocess
import sys
import time

import numpy as np

import fit_model
import logic_bench
from fit_model import FitError
from measure import MeasureError, worst

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("model_op", "model_dc", "model_ac")
HEADER_NAME = "vilnestbuffer_params.svh"
TESTBENCHES = {
    "loop_gain": ("model/loop_gain_tb.sv", "model/vilnestbuffer.sv"),
    "trim_sweep": ("model/trim_sweep_tb.sv", "rtl/sar_logic.sv"),
}
SETTLE_BAND_V = 1e-3

# the span's ends and middle, EN 0.1 us after a CLK edge, the slowest phase
CALIBRATION_CODES = (0, 32, 63)
CALIBRATION_PHASE_NS = 100.0

# gate, channel and rail net of each stage's bias devices
STAGE_DEVICES = {
    "gm1": ("vbp", "tail1", "vdd"),
    "gm2": ("vbn", "v02", "vss"),
    "gm3": ("vbn", "v03", "vss"),
    "gm4": ("v03", "out", "vss"),
    "gmf1": ("vbp", "tailf", "vdd"),
    "gmf2": ("n1b", "out", "vss"),
    "gmf3": ("v02", "out", "vss"),
    "gmp": ("pg", "out", "vdd"),
    "gms": ("vbp", "sv", "vdd"),
    "gmg": ("so", "pg", "vss"),
}


class BenchError(Exception):
    pass


def core_subcircuit(netlist_text, name="ngcc_amp", copy="ngcc_amp_stages", ports=("v02", "v03", "pg", "so")):
    """The core's subcircuit under a new name, with inner nets added to its ports."""
    lines = netlist_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
            break
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise BenchError(f"subcircuit {name} has no .ends")
    body = lines[start + 1:end]
    if any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in body):
        raise BenchError(f"subcircuit {name} holds nested subcircuits")

    nets = {word.lower() for line in body for word in line.split()[1:5]}
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise BenchError(f"subcircuit {name} has no net {', '.join(missing)}")
    header = lines[start].split()
    header[1] = copy
    return "\n".join([" ".join(header + list(ports))] + body + [f".ends {copy}"]) + "\n"


def stage_devices(netlist_text, name="ngcc_amp"):
    """Instances of the core's MOS devices for each stage bias, by their connections."""
    body = core_subcircuit(netlist_text, name, ports=()).splitlines()[1:-1]
    devices = {stage: [] for stage in STAGE_DEVICES}
    for line in body:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        for stage, (gate_net, channel, rail) in STAGE_DEVICES.items():
            if gate == gate_net and {drain, source} == {channel, rail}:
                devices[stage].append((words[0].lower(), model))
    empty = [stage for stage, found in devices.items() if not found]
    if empty:
        raise BenchError(f"no bias device found for stage {', '.join(empty)}")
    return devices


def stage_current_lines(devices, instance="xamp"):
    """Control lines that sum the drain currents of each stage's bias devices into a table."""
    lines = []
    for stage, found in devices.items():
        terms = [f"abs(@n.{instance}.{device}.n{model}[ids])" for device, model in found]
        lines.append(f"let bias_{stage} = " + " + ".join(terms))
    lines.append("wrdata stage_bias.txt " + " ".join(f"bias_{stage}" for stage in devices))
    return "\n".join(lines) + "\n"


def complete_deck(deck_path, includes, target):
    """The deck with its title first, then the given includes, then the rest of the deck."""
    with open(deck_path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{deck_path} is empty")
    completed = [lines[0]] + [f'.include "{path}"' for path in includes] + lines[1:]
    with open(target, "w") as handle:
        handle.write("\n".join(completed) + "\n")


def run(command, folder, log_name, timeout):
    started = time.monotonic()
    with open(os.path.join(folder, log_name), "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(command)} ran past {timeout} s") from None
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_name}")
    return text, time.monotonic() - started


# A failed operating point goes on as a transient one without an error, so its notes count too.
SPICE_FAILURES = re.compile(r"^\s*error|aborted|source stepping failed|transient op|timestep too small|singular",
                            re.IGNORECASE)


def run_ngspice(folder, deck):
    text, seconds = run(["ngspice", "-b", f"{deck}.sp"], folder, f"{deck}.log", 300)
    for line in text.splitlines():
        if SPICE_FAILURES.search(line):
            raise BenchError(f"{deck}: {line.strip()}")
    return seconds


def run_icarus(folder, bench, sources, plusargs=()):
    binary = os.path.join(folder, f"{bench}.vvp")
    paths = [os.path.join(ROOT, path) for path in sources]
    run(["iverilog", "-g2012", "-I", folder, "-o", binary, *paths], folder, f"{bench}.compile.log", 120)
    text, seconds = run(["vvp", "-n", binary, *plusargs], folder, f"{bench}.log", 600)
    if re.search(r"^(ERROR|FATAL)", text, re.MULTILINE):
        raise BenchError(f"{bench}: {text.strip().splitlines()[-1]}")
    return text, seconds


def records(text, tag, names):
    """Rows 'tag name value name value ...' of a testbench transcript."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        pairs = dict(zip(words[1::2], words[2::2]))
        try:
            rows.append({name: float(pairs[name]) for name in names})
        except (KeyError, ValueError):
            raise BenchError(f"unreadable {tag} line: {line}") from None
    if not rows:
        raise BenchError(f"the transcript holds no {tag} line")
    return rows


def icarus_ugb(text, step_s):
    rows = records(text, "tone", ("frequency_hz", "out_cos", "out_sin", "vin_cos", "vin_sin"))
    frequency = np.array([row["frequency_hz"] for row in rows])
    output = np.array([row["out_cos"] - 1j * row["out_sin"] for row in rows])
    drive = np.array([row["vin_cos"] - 1j * row["vin_sin"] for row in rows])
    return fit_model.ugb_from_tones(frequency, output, drive, step_s)


def corner_level(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise BenchError(f"{name} does not hold a voltage") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header_path and netlist_path and corner):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 1
    started = time.monotonic()
    try:
        with open(netlist_path) as handle:
            netlist = handle.read()
        with open(os.path.join(folder, "ngcc_amp_stages.spice"), "w") as handle:
            handle.write(core_subcircuit(netlist))
        with open(os.path.join(folder, "stage_currents.ctl"), "w") as handle:
            handle.write(stage_current_lines(stage_devices(netlist)))

        # ngspice, the operating point first for the other decks' nodesets
        includes = [header_path, netlist_path, "ngcc_amp_stages.spice"]
        spice_seconds = 0.0
        for deck in DECKS:
            extra = ["operating_point.ns"] if deck != "model_op" else []
            complete_deck(os.path.join(ROOT, "benches", f"{deck}.sp"), includes + extra,
                          os.path.join(folder, f"{deck}.sp"))
            spice_seconds += run_ngspice(folder, deck)
            if deck == "model_op":
                fit_model.nodesets(os.path.join(folder, "operating_point.ic"),
                                   os.path.join(folder, "operating_point.ns"))

        # fit and header
        fit = fit_model.fit_folder(folder)
        step_s = fit_model.STEP_S
        with open(os.path.join(folder, HEADER_NAME), "w") as handle:
            handle.write(fit_model.header(fit, corner, step_s, corner_level("SIGNOFF_VDD"),
                                          corner_level("SIGNOFF_VREF")))

        # the model in Icarus
        icarus_seconds = 0.0
        text, seconds = run_icarus(folder, "loop_gain", TESTBENCHES["loop_gain"])
        icarus_seconds += seconds
        model_ugb_hz = icarus_ugb(text, step_s)
        model_supply_a = records(text, "supply", ("idd_a",))[0]["idd_a"]

        text, seconds = run_icarus(folder, "trim_sweep", TESTBENCHES["trim_sweep"])
        icarus_seconds += seconds
        sweep = records(text, "sweep", ("offsets", "worst_residual_v", "worst_offset_v", "worst_code"))[-1]

        # full calibrations on the logic bench's testbench, with this corner's header
        calibration_started = time.monotonic()
        binary = logic_bench.compile_bench("logic_tb", folder, folder)
        runs = []
        for code in CALIBRATION_CODES:
            lines = logic_bench.run(binary, [f"+first={code}", f"+last={code}",
                                             f"+phase_ns={CALIBRATION_PHASE_NS}"],
                                    os.path.join(folder, f"calibration_{code}.log"))
            runs += logic_bench.parse_sweep(lines)[0]
        icarus_seconds += time.monotonic() - calibration_started
        done_us = [float(record[4]) for record in runs]
        if min(done_us) < 0.0:
            raise BenchError("a calibration of the model never raised DONE")
        cal_time_s = worst(done_us, "max") * 1e-6
        settled = [(float(record[1]), float(record[8]) * 1e-6) for record in runs]
        settled_error_v = worst([error for _, error in settled], "max")
    except (BenchError, logic_bench.BenchError, FitError, MeasureError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    core_ugb_hz = fit["loop"]["ugb_hz"]
    print(f"core_ugb_mhz = {core_ugb_hz / 1e6:.3f}")
    print(f"fit_ugb_mhz = {fit['model_loop']['ugb_hz'] / 1e6:.3f}")
    print(f"model_ugb_mhz = {model_ugb_hz / 1e6:.3f}")
    print(f"ugb_error_pct = {abs(model_ugb_hz / core_ugb_hz - 1) * 100:.2f}")
    print(f"fit_error_pct = {fit['fit_error_pct']:.2f}")
    for index, pole in enumerate(fit["poles_hz"], start=1):
        print(f"pole{index}_hz = {pole:.4e}")
    print(f"least_damping = {fit['least_damping']:.3f}")
    print(f"psrr_db = {fit['psrr_db']:.2f}")
    print(f"model_psrr_db = {fit['model_psrr_db']:.2f}")
    print(f"psrr_low_khz = {fit['psrr_low_hz'] / 1e3:.3f}")
    print(f"psrr_low_db = {fit['psrr_low_db']:.2f}")
    print(f"model_psrr_low_db = {fit['model_psrr_low_db']:.2f}")
    print(f"supply_ma = {fit['supply_a'] * 1e3:.3f}")
    print(f"model_supply_ma = {model_supply_a * 1e3:.3f}")
    print(f"mean_step_uv = {fit['mean_step_v'] * 1e6:.2f}")
    print(f"half_step_uv = {fit['half_step_v'] * 1e6:.2f}")
    print(f"trim_dnl_uv = {fit['trim_dnl_v'] * 1e6:.2f}")
    print(f"trim_residual_uv = {sweep['worst_residual_v'] * 1e6:.2f}")
    print(f"trim_worst_offset_uv = {sweep['worst_offset_v'] * 1e6:.1f}")
    print(f"cal_time_us = {cal_time_s * 1e6:.2f}")
    print(f"cal_settled_error_uv = {settled_error_v * 1e6:.1f}")
    print(f"spice_s = {spice_seconds:.1f}")
    print(f"icarus_s = {icarus_seconds:.1f}")
    print(f"bench_s = {time.monotonic() - started:.1f}")

    if not settled_error_v <= SETTLE_BAND_V:
        for offset_uv, error in settled:
            if not error <= SETTLE_BAND_V:
                print(f"model: OUT left the 1 mV band after DONE at offset {offset_uv / 1e3:.3f} mV "
                      f"({error * 1e6:.0f} uV)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
