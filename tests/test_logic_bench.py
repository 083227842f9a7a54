import pytest

import logic_bench

RECORD = ("calibration {index} offset_uv -100.00 margin_uv 150.00 interrupted 0 done_us 449.300 "
          "code 31 nearest {nearest} residual_uv 20.00 settle_uv 21.00 bound_uv 190.00 {verdict}")
SUMMARY = "logic failures {failures} of {count} calibrations, {misplaced} offsets too close to a transition"
RESET = ("release_ns 12500.000 trim 100000 cal 1 done 0 unknown {unknown} "
         "unknown_outputs {count}")


def sweep(verdicts, failures=None, count=None, misplaced=0):
    lines = ["VCD info: nothing dumped"]
    for index, verdict in enumerate(verdicts):
        nearest = 31 if verdict == "ok" else 30
        lines.append(RECORD.format(index=index, nearest=nearest, verdict=verdict))
    if failures is None:
        failures = sum(v not in ("ok", "too_close") for v in verdicts)
    lines.append(SUMMARY.format(failures=failures, count=len(verdicts) if count is None else count,
                                misplaced=misplaced))
    return lines


def test_failures_are_counted():
    records, failures, misplaced = logic_bench.parse_sweep(sweep(["ok", "code", "ok", "late"]))
    assert len(records) == 4
    assert failures == 2
    assert misplaced == 0


def test_clean_sweep_has_no_failures():
    _, failures, _ = logic_bench.parse_sweep(sweep(["ok"] * 5))
    assert failures == 0


def test_summary_that_hides_a_failure_is_refused():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_sweep(sweep(["ok", "residual"], failures=0))


def test_missing_record_is_refused():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_sweep(sweep(["ok", "ok"], count=3))


def test_missing_summary_is_refused():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_sweep(sweep(["ok", "ok"])[:-1])


def test_garbled_summary_is_refused():
    lines = sweep(["ok"])
    lines[-1] = lines[-1].replace("failures 0", "failures none")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_sweep(lines)


def test_unknown_outputs_are_read():
    assert logic_bench.parse_reset([RESET.format(unknown="10000001", count=2)]) == 2
    assert logic_bench.parse_reset([RESET.format(unknown="00000000", count=0)]) == 0


def test_missing_reset_line_is_refused():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(["release_ns 1.000 trim 100000"])
