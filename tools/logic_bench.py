"""Calibration and reset benches of the SAR logic on the buffer's model, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 64
SHARDS = 2
TIMEOUT_S = 600

# EN rises this long after the third falling CLK edge: at a rising edge, just after one,
# at a falling edge, just before the next rising edge and in between
RELEASE_NS = [1.0, 12500.0, 24999.0, 25000.0, 37500.0, 49998.0, 49999.0]

CALIBRATION = re.compile(
    r"calibration (\d+) offset_uv (\S+) margin_uv (\S+) interrupted ([01]) done_us (\S+) "
    r"code (\d+) nearest (\d+) residual_uv (\S+) settle_uv (\S+) bound_uv (\S+) (\w+)$")
SWEEP_SUMMARY = re.compile(
    r"logic failures (\d+) of (\d+) calibrations, (\d+) offsets too close to a transition$")
RESET = re.compile(r"release_ns (\S+) trim (\S+) cal (\S+) done (\S+) unknown ([01]{8}) "
                   r"unknown_outputs (\d+)$")


class BenchError(Exception):
    pass


def compile_bench(top, params, work):
    binary = os.path.join(work, top + ".vvp")
    sources = [os.path.join(ROOT, "benches", top + ".sv"),
               os.path.join(ROOT, "rtl", "sar_logic.sv"),
               os.path.join(ROOT, "model", "vilnestbuffer.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-I", params, "-o", binary, *sources],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stderr}")
    return binary


def run(binary, plusargs, log):
    result = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed, see {log}")
    return result.stdout.splitlines()


def parse_sweep(lines):
    """Calibration records and the testbench's own summary of one shard."""
    records = [m.groups() for m in map(CALIBRATION.match, lines) if m]
    summaries = [m.groups() for m in map(SWEEP_SUMMARY.match, lines) if m]
    if len(summaries) != 1:
        raise BenchError("no summary line from the calibration sweep")
    failures, count, misplaced = map(int, summaries[0])
    if count != len(records):
        raise BenchError(f"{len(records)} calibration records for {count} calibrations")
    if failures != sum(1 for r in records if r[-1] not in ("ok", "too_close")):
        raise BenchError("failure count disagrees with the records")
    return records, failures, misplaced


def parse_reset(lines):
    matches = [m for m in map(RESET.match, lines) if m]
    if len(matches) != 1:
        raise BenchError("no result line from the reset test")
    return int(matches[0][6])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "tt"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR",
                                                         os.path.join(ROOT, "build", "logic")))
    args = parser.parse_args(argv)
    os.makedirs(args.work, exist_ok=True)
    start = time.time()

    try:
        sweep = compile_bench("logic_tb", args.params, args.work)
        reset = compile_bench("logic_reset_tb", args.params, args.work)
        bounds = [(CODES * i // SHARDS, CODES * (i + 1) // SHARDS - 1) for i in range(SHARDS)]
        with ThreadPoolExecutor(max_workers=SHARDS) as pool:
            shards = list(pool.map(
                lambda b: run(sweep, [f"+first={b[0]}", f"+last={b[1]}"],
                              os.path.join(args.work, f"sweep_{b[0]}.log")), bounds))
            resets = list(pool.map(
                lambda t: run(reset, [f"+release_ns={t}"],
                              os.path.join(args.work, f"reset_{t:g}.log")), RELEASE_NS))

        records, failures, misplaced = [], 0, 0
        for lines in shards:
            shard_records, shard_failures, shard_misplaced = parse_sweep(lines)
            records += shard_records
            failures += shard_failures
            misplaced += shard_misplaced
        if len(records) != CODES:
            raise BenchError(f"{len(records)} calibrations instead of {CODES}")
        if misplaced:
            raise BenchError(f"{misplaced} test offsets lie within a tenth of a step of a "
                             "transition, so the nearest code is not a fair demand there")
        unknown = sum(parse_reset(lines) for lines in resets)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for record in records:
        if record[-1] != "ok":
            print(f"failed calibration {record[0]}: {record[-1]}, offset {record[1]} uV, "
                  f"code {record[5]} against {record[6]}, residual {record[7]} uV")
    worst = max(abs(float(r[7])) for r in records)
    latest = max(float(r[4]) for r in records)
    print(f"calibrations = {len(records)}")
    print(f"worst_residual_uv = {worst:.2f}")
    print(f"latest_done_us = {latest:.3f}")
    print(f"failures = {failures}")
    print(f"reset_releases = {len(RELEASE_NS)}")
    print(f"unknown_outputs = {unknown}")
    print(f"bench_seconds = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
