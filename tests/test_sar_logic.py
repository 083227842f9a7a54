import os
import re
import subprocess

import pytest

import sar

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP_MV = 0.35


@pytest.fixture(scope="module")
def transcript(tmp_path_factory):
    binary = tmp_path_factory.mktemp("sar") / "sar_enable_tb.vvp"
    sources = [os.path.join(ROOT, "tests", "sar_enable_tb.sv"), os.path.join(ROOT, "rtl", "sar_logic.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True, timeout=120)
    return result.stdout


def searches(transcript):
    pattern = re.compile(r"phase (\d+) offset_uv (\S+) cal_us (\S+) done_us (\S+) code (\d+)")
    rows = [pattern.match(line) for line in transcript.splitlines()]
    rows = [(int(m[1]), float(m[2]), float(m[3]), float(m[4]), int(m[5])) for m in rows if m]
    assert len(rows) == 10, transcript
    return rows


def test_reset_state_is_known(transcript):
    assert "unknown outputs" not in transcript
    assert "wrong reset state" not in transcript


def test_timing_at_every_enable_phase(transcript):
    for phase, _, cal_us, done_us, _ in searches(transcript):
        assert 300.0 < cal_us <= 400.0, phase
        assert done_us == pytest.approx(cal_us + 50.0, abs=1e-3), phase


def test_codes_match_the_search_model(transcript):
    for phase, offset_uv, _, _, code in searches(transcript):
        assert code == sar.trim(offset_uv / 1000.0, STEP_MV)[0], phase


def test_enable_falling_mid_search_resets(transcript):
    assert "abort trim 32 cal 1 done 0" in transcript
