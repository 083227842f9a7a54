import math
import os

import pytest

import runs
from runs import RecordError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin | at least 45 | 59.75 | deg | ss_bcs | 59.75 | 59.75 | met on the schematic |
"""


def write_log(folder, name, code, trimmed, untrimmed, cold=100.0, hot=-100.0, supply=200.0):
    path = folder / name
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                    f"final_code = {code}\ntrimmed_signed_uv = {trimmed}\n"
                    f"trimmed_uv = {abs(trimmed)}\nheld_cold_uv = {cold}\n"
                    f"held_hot_uv = {hot}\nheld_supply_uv = {supply}\n"
                    f"untrimmed_signed_uv = {untrimmed}\n")
    return str(path)


def test_echoes_take_the_last_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("final_code = 12\nnoise line\nfinal_code = 40\n")
    assert runs.read_echoes(str(path), ["final_code"]) == {"final_code": 40.0}


@pytest.mark.parametrize("text", ["final_code = twelve\n", "final_code = nan\n", "code = 3\n", "final_code = \n",
                                  "final_code = 1 2\n"])
def test_garbled_or_missing_echo_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(RecordError):
        runs.read_echoes(str(path), ["final_code"])


def test_echo_printed_twice_fails_when_once_is_asked(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("final_code = 12\nfinal_code = 40\n")
    with pytest.raises(RecordError, match="twice"):
        runs.read_echoes(str(path), ["final_code"], once=True)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        runs.read_echoes(str(tmp_path / "none.log"), ["final_code"])


@pytest.mark.parametrize("order", [1, -1])
def test_yield_picks_the_largest_magnitude_in_either_order(tmp_path, order):
    values = [(20, 150.0, -3000.0), (44, -420.0, 1000.0), (31, 90.0, 2000.0)][::order]
    logs = [write_log(tmp_path, f"s{index}.log", *value) for index, value in enumerate(values)]
    figures = runs.offset_yield(logs)
    assert figures["worst_trimmed_uv"] == 420.0
    assert figures["worst_log"].endswith(f"s{1}.log")
    assert (figures["code_low"], figures["code_high"]) == (20, 44)
    assert figures["untrimmed_mean_uv"] == pytest.approx(0.0)
    assert figures["untrimmed_sigma_uv"] == pytest.approx(math.sqrt(7e6))


@pytest.mark.parametrize("order", [1, -1])
def test_yield_picks_the_largest_held_offset_at_either_end(tmp_path, order):
    values = [(20, 150.0, -3000.0, 300.0, -650.0), (44, -420.0, 1000.0, -20.0, 40.0),
              (31, 90.0, 2000.0, 710.0, 80.0)][::order]
    logs = [write_log(tmp_path, f"s{index}.log", *value) for index, value in enumerate(values)]
    figures = runs.offset_yield(logs)
    assert figures["worst_held_uv"] == 710.0
    assert figures["worst_held_log"].endswith(f"s{2 if order == 1 else 0}.log")


def test_yield_picks_the_largest_held_offset_over_the_supply(tmp_path):
    values = [(20, 150.0, -3000.0, 300.0, -650.0, 310.0), (44, -420.0, 1000.0, -20.0, 40.0, 455.0),
              (31, 90.0, 2000.0, 710.0, 80.0, 120.0)]
    logs = [write_log(tmp_path, f"s{index}.log", *value) for index, value in enumerate(values)]
    figures = runs.offset_yield(logs)
    assert figures["worst_held_supply_uv"] == 455.0
    assert figures["worst_held_supply_log"].endswith("s1.log")


def test_yield_without_held_offset_fails(tmp_path):
    path = tmp_path / "s0.log"
    path.write_text("final_code = 30\ntrimmed_signed_uv = 10\nuntrimmed_signed_uv = 900\n"
                    "held_cold_uv = 120\n")
    with pytest.raises(RecordError):
        runs.offset_yield([str(path)])


def test_yield_without_logs_fails(tmp_path):
    with pytest.raises(RecordError):
        runs.sample_logs(str(tmp_path), "ss_cold")


def test_sample_logs_in_sample_order(tmp_path):
    for index in (10, 2, 1):
        (tmp_path / f"ff_hot_sample_{index}").mkdir()
        (tmp_path / f"ff_hot_sample_{index}" / "run.log").write_text("")
    logs = runs.sample_logs(str(tmp_path), "ff_hot")
    folders = [os.path.basename(os.path.dirname(log)) for log in logs]
    assert folders == ["ff_hot_sample_1", "ff_hot_sample_2", "ff_hot_sample_10"]


def test_crossing_page_lists_rows_and_failed_runs(tmp_path):
    good = tmp_path / "ss_cold_bcs.loopgain"
    good.mkdir()
    (good / "table.md").write_text(TABLE)
    bad = tmp_path / "ff_hot_wcs.loopgain"
    bad.mkdir()
    page = runs.crossing_page([("ss_cold_bcs.loopgain", str(good / "table.md"), "a.log"),
                               ("ff_hot_wcs.loopgain", str(bad / "table.md"), "b.log")],
                              "make crossings")
    assert "| ss_cold_bcs.loopgain | Phase margin | at least 45 | 59.75 |" in page
    assert "- ff_hot_wcs.loopgain: the run left no table" in page


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\nnot a rule line\n")
    with pytest.raises(RecordError):
        runs.crossing_page([("x", str(path), "x.log")], "make crossings")


def test_no_table_at_all_fails(tmp_path):
    with pytest.raises(RecordError):
        runs.crossing_page([("x", str(tmp_path / "table.md"), "x.log")], "make crossings")


def test_crossing_page_names_the_schematic_cells(tmp_path):
    entries = []
    for label in ("ss_cold_bcs.loopgain", "ff_hot_wcs.loopgain"):
        folder = tmp_path / label
        folder.mkdir()
        (folder / "table.md").write_text(TABLE)
        (folder / "run.log").write_text("Not a sign-off. Schematic of bias_tree, trim_dac; "
                                        "runs in build/x\n")
        entries.append((label, str(folder / "table.md"), str(folder / "run.log")))
    page = runs.crossing_page(entries, "make crossings")
    assert "simulated bias_tree, trim_dac as schematics" in page
    (tmp_path / "ff_hot_wcs.loopgain" / "run.log").write_text("crashed\n")
    page = runs.crossing_page(entries, "make crossings")
    assert "do not all name the same schematic cells" in page
