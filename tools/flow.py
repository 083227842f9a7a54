"""The SAR logic through the stock OpenROAD flow, with its slack and violations."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
REPORT_SCRIPT = os.path.join(ROOT, "flow", "report.tcl")
CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "antenna_nets", "unrouted_nets")


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Each name once as 'name = number' in the text, as finite floats."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise FlowError(f"{name} = {value} (nothing is constrained)")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"not printed: {', '.join(missing)}")
    return figures


def count_route_drc(text):
    """Violations in a detailed router's DRC report; an empty report is a clean route."""
    count = 0
    expect = "type"
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("violation type:"):
            if expect != "type":
                raise FlowError(f"DRC report line {number}: violation without a box")
            count += 1
            expect = "srcs"
        elif line.startswith("\tsrcs:") and expect == "srcs":
            expect = "bbox"
        elif re.match(r"\tbbox = \(.*\) - \(.*\) on Layer \S+$", line) and expect == "bbox":
            expect = "type"
        else:
            raise FlowError(f"DRC report line {number} not understood: {line.strip()}")
    if expect != "type":
        raise FlowError("DRC report ends inside a violation")
    return count


def combine(corner_figures, drc_count):
    """Worst slack over the corners and the violations of the routed design."""
    if set(corner_figures) != set(CORNERS):
        raise FlowError(f"corners {sorted(corner_figures)}, not {list(CORNERS)}")
    slow, fast = corner_figures["slow"], corner_figures["fast"]
    for name in ("antenna_nets", "unrouted_nets"):
        if slow[name] != fast[name]:
            raise FlowError(f"{name} differs between the corners on one database")
    antennas = int(slow["antenna_nets"])
    unrouted = int(slow["unrouted_nets"])
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corner_figures.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corner_figures.values()),
        "drc_violations": drc_count,
        "antenna_nets": antennas,
        "unrouted_nets": unrouted,
        "violations": drc_count + antennas + unrouted,
    }


def flow_variables(make, names):
    result = subprocess.run(make + [f"print-{name}" for name in names],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables cannot be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return values


def need_file(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    return path


def run_corner(corner, liberty, results, log_folder):
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_SDC=SDC,
                       FLOW_ODB=need_file(os.path.join(results, "6_final.odb")),
                       FLOW_SPEF=need_file(os.path.join(results, "6_final.spef")))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", REPORT_SCRIPT],
                            env=environment, capture_output=True, text=True)
    log = os.path.join(log_folder, f"report_{corner}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad at the {corner} corner failed, see {log}")
    try:
        return read_figures(result.stdout, CORNER_FIGURES)
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}, see {log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    tools = {tool: shutil.which(tool) for tool in ("yosys", "openroad", "klayout")}
    for tool, path in tools.items():
        if path is None:
            raise FlowError(f"{tool} is not installed")

    # fresh run
    work = os.path.abspath(args.work)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    # the flow looks for its tools beside itself unless told, so the ones on the path are named
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={args.cores}", f"YOSYS_EXE={tools['yosys']}",
            f"OPENROAD_EXE={tools['openroad']}"]

    start = time.monotonic()
    with open(os.path.join(work, "flow.log"), "w") as log:
        status = subprocess.run(make, stdout=log, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    if status != 0:
        raise FlowError(f"the flow failed after {seconds:.0f} s, see {work}/flow.log")

    variables = flow_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "SLOW_LIB_FILES",
                                      "FAST_LIB_FILES"])
    results = variables["RESULTS_DIR"][0]
    reports = variables["REPORTS_DIR"][0]
    need_file(os.path.join(results, "6_final.gds"))

    # each corner alone
    corner_figures = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner: expected one Liberty file, got {libraries}")
        corner_figures[corner] = run_corner(corner, need_file(libraries[0]), results, work)

    with open(need_file(os.path.join(reports, "5_route_drc.rpt"))) as handle:
        drc_count = count_route_drc(handle.read())

    figures = combine(corner_figures, drc_count)
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            figures[f"{name[:-3]}_{corner}_ns"] = corner_figures[corner][name]
    figures["flow_seconds"] = round(seconds, 1)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
