import math
import os
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

import measure
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

A0, F1, F2 = 1000.0, 10e3, 20e6


def two_pole(f):
    s = 2j * math.pi * np.asarray(f)
    return A0 / ((1 + s / (2 * math.pi * F1)) * (1 + s / (2 * math.pi * F2)))


def expected_two_pole():
    ugb = brentq(lambda f: abs(two_pole(f)) - 1, F1, 1e9)
    pm = 180 - math.degrees(math.atan(ugb / F1) + math.atan(ugb / F2))
    return ugb, pm


@pytest.fixture(scope="module")
def ngspice_two_pole(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_pole")
    shutil.copy(os.path.join(CASES, "two_pole.sp"), folder)
    subprocess.run(["ngspice", "-b", "two_pole.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return measure.read_table(str(folder / "two_pole.txt"))


def test_two_pole_from_ngspice(ngspice_two_pole):
    ugb, pm = expected_two_pole()
    margins = measure.loop_margins(ngspice_two_pole["frequency"], ngspice_two_pole["loop"],
                                   need_gain_margin=False)
    assert margins["ugb_hz"] == pytest.approx(ugb, rel=0.02)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert margins["gm_db"] is None


def test_two_pole_catches_bandwidth_and_sign_slips():
    ugb, pm = expected_two_pole()
    f = np.logspace(1, 9, 801)
    margins = measure.loop_margins(f, two_pole(f), need_gain_margin=False)
    assert margins["ugb_hz"] == pytest.approx(ugb, rel=0.02)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.5)

    doubled = measure.loop_margins(f, two_pole(f / 2), need_gain_margin=False)
    assert doubled["ugb_hz"] != pytest.approx(ugb, rel=0.02)

    with pytest.raises(MeasureError):
        measure.loop_margins(f, np.conj(two_pole(f)))
    with pytest.raises(MeasureError):
        measure.loop_margins(f, -two_pole(f))


def test_three_pole_gain_margin():
    a0, fp = 100.0, 1e6
    f = np.logspace(3, 9, 1201)
    gain = a0 / (1 + 1j * f / fp) ** 3
    margins = measure.loop_margins(f, gain)
    assert margins["f180_hz"] == pytest.approx(math.sqrt(3) * fp, rel=0.01)
    assert margins["gm_db"] == pytest.approx(20 * math.log10(8 / a0), abs=0.1)
    assert margins["gm_db"] < 0


FR, ZETA = 138e6, 0.02


def resonant(f):
    s = 2j * math.pi * np.asarray(f)
    wr = 2 * math.pi * FR
    return A0 / (1 + s / (2 * math.pi * F1)) * wr ** 2 / (s ** 2 + 2 * ZETA * wr * s + wr ** 2)


def resonant_phase(f):
    x = f / FR
    return -math.degrees(math.atan(f / F1) + math.atan2(2 * ZETA * x, 1 - x * x))


def distance_from_minus_one(phase):
    turned = (phase + 180) % 360
    return min(turned, 360 - turned)


def expected_margins(unity):
    return [180 + resonant_phase(unity[0])] + [distance_from_minus_one(resonant_phase(hz)) for hz in unity[1:]]


def expected_resonant():
    unity = [brentq(lambda f: abs(resonant(f)) - 1, low, high, xtol=1.0)
             for low, high in ((F1, FR / 2), (FR / 2, FR), (FR, 10 * FR))]
    f180 = brentq(lambda f: resonant_phase(f) + 180, FR / 2, 10 * FR, xtol=1.0)
    return unity, f180


def test_resonance_above_the_first_crossing():
    unity, f180 = expected_resonant()
    f = np.logspace(3, 10, 7001)
    margins = measure.loop_margins(f, resonant(f))
    crossings = margins["unity_crossings"]
    assert len(crossings) == 3
    for crossing, hz, margin in zip(crossings, unity, expected_margins(unity)):
        assert crossing["hz"] == pytest.approx(hz, rel=1e-3)
        assert crossing["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert margins["ugb_hz"] == pytest.approx(unity[0], rel=1e-3)
    assert crossings[0]["pm_deg"] == pytest.approx(89.9, abs=0.1)
    # the third crossing lies 54 degrees from -1, past it by the unwrapped phase
    assert margins["pm_deg"] == crossings[2]["pm_deg"]
    assert margins["pm_deg"] == pytest.approx(54.3, abs=0.5)
    assert 180 + resonant_phase(unity[2]) == pytest.approx(-54.3, abs=0.5)

    assert len(margins["phase_crossings"]) == 1
    assert margins["f180_hz"] == pytest.approx(f180, rel=1e-3)
    assert margins["gm_db"] == pytest.approx(-20 * math.log10(abs(resonant(f180))), abs=0.1)
    assert margins["gm_db"] < -3


def test_loopgain_command_names_every_crossing(tmp_path, capsys):
    unity, f180 = expected_resonant()
    f = np.logspace(3, 10, 7001)
    gain = resonant(f)
    path = tmp_path / "loopgain.txt"
    np.savetxt(path, np.column_stack([f, gain.real, gain.imag]), fmt="%.9e",
               header="frequency loop loop", comments="")
    assert measure.main(["loopgain", str(path)]) == 0
    lines = [line.split("=") for line in capsys.readouterr().out.splitlines()]
    names = [name.strip() for name, _ in lines]
    assert len(names) == len(set(names))
    figures = {name.strip(): float(value) for name, value in lines}
    assert figures["unity_crossings"] == 3
    assert figures["ugb_mhz"] == pytest.approx(unity[0] / 1e6, rel=1e-3)
    for k, (hz, margin) in enumerate(zip(unity, expected_margins(unity)), start=1):
        assert figures[f"unity{k}_mhz"] == pytest.approx(hz / 1e6, rel=1e-3)
        assert figures[f"unity{k}_pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["pm_deg"] == figures["unity3_pm_deg"]
    assert figures["phase1_mhz"] == pytest.approx(f180 / 1e6, rel=1e-3)
    assert figures["gm_db"] == figures["phase1_gm_db"] < 0
    assert "phase2_mhz" not in figures and "unity4_mhz" not in figures


def record(magnitude_knots, phase_knots):
    """Loop gain record piecewise linear in log frequency, dB and degrees."""
    u = np.linspace(3, 9, 601)
    magnitude = np.interp(u, *zip(*magnitude_knots))
    phase = np.interp(u, *zip(*phase_knots))
    return 10 ** u, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(30.0, 60.0, 45.0), (45.0, 60.0, 30.0)])
def test_least_phase_margin_in_either_order(margins):
    # flat phase around each crossing keeps the interpolated margins exact
    first, second, third = (margin - 180 for margin in margins)
    f, gain = record(
        [(3, 40), (5.4, 4), (5.6, -4), (6, -10), (6.9, -4), (7.1, 4), (7.5, 10), (7.9, 4), (8.1, -4), (9, -30)],
        [(3, 0), (5.3, first), (5.7, first), (6.8, second), (7.2, second), (7.8, third), (8.2, third),
         (9, -170)])
    result = measure.loop_margins(f, gain, need_gain_margin=False)
    crossings = result["unity_crossings"]
    assert [crossing["hz"] for crossing in crossings] == pytest.approx([10 ** 5.5, 1e7, 1e8], rel=1e-6)
    assert [crossing["pm_deg"] for crossing in crossings] == pytest.approx(list(margins), abs=1e-6)
    assert result["pm_deg"] == pytest.approx(30.0, abs=1e-6)
    assert result["ugb_hz"] == pytest.approx(10 ** 5.5, rel=1e-6)
    assert result["gm_db"] is None and result["phase_crossings"] == []
    with pytest.raises(MeasureError):
        measure.loop_margins(f, gain)


@pytest.mark.parametrize("margins", [(6.0, 20.0, 12.0), (12.0, 20.0, 6.0)])
def test_least_gain_margin_in_either_order(margins):
    # flat magnitude around each -180 degree crossing
    first, second, third = (-margin for margin in margins)
    f, gain = record(
        [(3, 40), (5, 0), (5.8, first), (6.2, first), (6.8, second), (7.2, second), (7.8, third),
         (8.2, third), (9, -40)],
        [(3, 0), (5, -120), (5.9, -170), (6.1, -190), (6.9, -190), (7.1, -170), (7.9, -170), (8.1, -190),
         (9, -200)])
    result = measure.loop_margins(f, gain)
    crossings = result["phase_crossings"]
    assert [crossing["hz"] for crossing in crossings] == pytest.approx([1e6, 1e7, 1e8], rel=1e-6)
    assert [crossing["gm_db"] for crossing in crossings] == pytest.approx(list(margins), abs=1e-6)
    assert result["gm_db"] == pytest.approx(6.0, abs=1e-6)
    assert result["f180_hz"] == pytest.approx(1e6, rel=1e-6)
    assert result["pm_deg"] == pytest.approx(60.0, abs=1e-6)
    assert len(result["unity_crossings"]) == 1


def test_phase_past_minus_540_degrees():
    a0, fp = 1e4, 1e6
    f = np.logspace(3, 10, 1401)
    result = measure.loop_margins(f, a0 / (1 + 1j * f / fp) ** 8)
    crossings = result["phase_crossings"]
    assert [crossing["hz"] for crossing in crossings] == pytest.approx(
        [fp * math.tan(math.pi / 8), fp * math.tan(3 * math.pi / 8)], rel=2e-3)
    assert [crossing["gm_db"] for crossing in crossings] == pytest.approx(
        [80 * math.log10(1 + math.tan(angle) ** 2) - 80 for angle in (math.pi / 8, 3 * math.pi / 8)], abs=0.05)


def test_rejection_at_one_megahertz():
    f = np.logspace(3, 8, 501)
    transfer = 1e-7 * f * (1 + 0j)
    assert measure.rejection_db(f, transfer, 1e6) == pytest.approx(-20 * math.log10(0.1), abs=0.05)
    with pytest.raises(MeasureError):
        measure.rejection_db(f, transfer, 1e9)


def test_first_order_step():
    tau = 20e-9
    t = np.linspace(0, 1e-6, 20001)
    v = np.where(t < 100e-9, 0.25, 0.35 - 0.1 * np.exp(-(t - 100e-9) / tau))
    settle, overshoot = measure.step_response(t, v, 100e-9, 0.25, 0.35, 1e-4)
    assert settle == pytest.approx(tau * math.log(1000), rel=0.01)
    assert overshoot == 0


def test_underdamped_step_overshoot():
    zeta, wn = 0.5, 2 * math.pi * 20e6
    t = np.linspace(0, 1e-6, 50001)
    wd = wn * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    v = 0.25 + 0.1 * response
    _, overshoot = measure.step_response(t, v, 0.0, 0.25, 0.35, 1e-4)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.01)


def test_unsettled_step_fails():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.25 + 0.2 * t / 1e-6
    with pytest.raises(MeasureError):
        measure.step_response(t, v, 0.0, 0.25, 0.35, 1e-4)


def step_with_slow_tail(record):
    # fast edge of 5 ns and a 150 uV tail of 0.3 us, so the band of 100 uV is reached at 0.3 us ln 1.5
    t = np.arange(0, 100e-9 + record, 0.5e-9)
    after = np.clip(t - 100e-9, 0, None)
    v = np.where(t < 100e-9, 0.25, 0.35 - 0.1 * np.exp(-after / 5e-9) + 150e-6 * np.exp(-after / 0.3e-6))
    return t, v


def write_step(path, t, v):
    np.savetxt(path, np.column_stack([t, v]), fmt="%.9e", header="time v(out)", comments="")
    return str(path)


def test_step_final_value_after_a_slow_tail(tmp_path, capsys):
    path = write_step(tmp_path / "step.txt", *step_with_slow_tail(4e-6))
    assert measure.main(["step", path, "--t-step", "100e-9", "--low", "0.25", "--high", "0.35"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(0.3e3 * math.log(1.5), abs=1.0)


def test_step_record_ending_in_the_tail_fails(tmp_path, capsys):
    t, v = step_with_slow_tail(1.1e-6)
    path = write_step(tmp_path / "step.txt", t, v)
    assert measure.main(["step", path, "--t-step", "100e-9", "--low", "0.25", "--high", "0.35"]) == 1
    assert "still moves" in capsys.readouterr().err

    # the mean of the last 50 ns lies 4 uV above the steady state and moves the figure by 12 ns
    early = float(np.mean(v[t >= t[-1] - 50e-9]))
    settle, _ = measure.step_response(t, v, 100e-9, 0.25, early, 1e-4)
    assert settle * 1e9 < 0.3e3 * math.log(1.5) - 8


def test_final_value_drift_limit():
    t = np.linspace(0, 2e-6, 4001)
    slope = 0.35 + 2e-6 * t / 1e-6
    assert measure.final_value(t, slope, 1e-6, 2.5e-6) == pytest.approx(0.35 + 3e-6, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.final_value(t, slope, 1e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        measure.final_value(t, slope, 3e-6, 2.5e-6)


@pytest.mark.parametrize("values", [[45.0, 61.2, 52.0], [52.0, 61.2, 45.0]])
def test_worst_minimum_either_order(values):
    assert measure.worst(values, "min") == 45.0


@pytest.mark.parametrize("values", [[120.0, 480.0, 300.0], [300.0, 480.0, 120.0]])
def test_worst_maximum_either_order(values):
    assert measure.worst(values, "max") == 480.0


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "min")
    with pytest.raises(MeasureError):
        measure.worst([], "max")


@pytest.mark.parametrize("name", ["garbled_ac.txt", "truncated_ac.txt", "headless_ac.txt", "absent_ac.txt",
                                  "short_row_ac.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, name))


@pytest.mark.parametrize("name", ["garbled_ac.txt", "absent_ac.txt", "short_row_ac.txt"])
def test_command_line_exits_nonzero(name, capsys):
    assert measure.main(["loopgain", os.path.join(CASES, name)]) == 1
    assert "measure:" in capsys.readouterr().err


def start_up(t_band, t_cal=330e-6, t_done=380e-6, offset=0.4e-3):
    t = np.linspace(0, 550e-6, 55001)
    vdd = 1.2
    enable = np.where(t >= 10e-6, vdd, 0.0)
    cal = np.where((t >= 10e-6) & (t < t_cal), vdd, 0.0) + np.where(t < 10e-6, vdd, 0.0)
    done = np.where(t >= t_done, vdd, 0.0)
    out = np.where(t < t_band, 0.9, 0.3 + offset)
    vref = np.full_like(t, 0.3)
    supply = np.where(t >= t_done, 1.6e-3, 1.9e-3)
    return t, out, vref, enable, cal, done, supply, vdd


@pytest.mark.parametrize("t_band, ready", [(350e-6, 370e-6), (420e-6, 410e-6)])
def test_start_up_takes_the_later_edge(t_band, ready):
    figures = measure.calibration(*start_up(t_band))
    assert figures["ready_s"] == pytest.approx(ready, abs=0.02e-6)
    assert figures["cal_fall_s"] == pytest.approx(320e-6, abs=0.02e-6)
    assert figures["error_v"] == pytest.approx(0.4e-3, rel=1e-6)
    assert figures["supply_a"] == pytest.approx(1.6e-3)


def test_start_up_error_sign_is_dropped():
    figures = measure.calibration(*start_up(350e-6, offset=-0.7e-3))
    assert figures["error_v"] == pytest.approx(0.7e-3, rel=1e-6)


def test_start_up_with_swapped_edges_fails():
    with pytest.raises(MeasureError):
        measure.calibration(*start_up(350e-6, t_cal=400e-6, t_done=380e-6))


def test_start_up_outside_band_fails():
    with pytest.raises(MeasureError):
        measure.calibration(*start_up(350e-6, offset=2e-3))


def test_trim_code_bit_order():
    assert measure.trim_code([1.2, 0, 0, 0, 0, 1.2], 1.2) == 33
    assert measure.trim_code([0, 0, 0, 0, 0, 0], 1.2) == 0


def flicker_and_white(f, corner=10e3, white=15e-9):
    return white * np.sqrt(1 + corner / np.asarray(f))


def test_noise_density_between_points():
    f = np.logspace(1, 7, 121)
    density = flicker_and_white(f)
    assert measure.density_at(f, density, 1e3) == pytest.approx(15e-9 * math.sqrt(11), rel=1e-3)
    assert measure.density_at(f, density, 1.3e5) == pytest.approx(flicker_and_white(1.3e5), rel=1e-3)
    assert measure.density_at(f, 2 * density, 1e3) != pytest.approx(15e-9 * math.sqrt(11), rel=0.1)


def test_noise_density_refuses_bad_sweeps():
    f = np.logspace(1, 7, 121)
    with pytest.raises(MeasureError):
        measure.density_at(f, flicker_and_white(f), 1e8)
    with pytest.raises(MeasureError):
        measure.density_at(f[::-1], flicker_and_white(f), 1e3)
    with pytest.raises(MeasureError):
        measure.density_at(f, np.zeros_like(f), 1e3)


@pytest.mark.parametrize("hz, label", [(1e3, "1khz"), (1e5, "100khz"), (2.5e6, "2.5mhz"), (10.0, "10hz")])
def test_frequency_labels(hz, label):
    assert measure.frequency_label(hz) == label


def test_resistor_noise_from_ngspice(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "resistor_noise.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "resistor_noise.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3)
    assert measure.main(["noise", str(tmp_path / "resistor_noise.txt"), "--at", "1e3"]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "density_1khz_nv"
    assert float(value) == pytest.approx(expected * 1e9, rel=0.01)


def test_noise_command_without_table_fails(capsys):
    assert measure.main(["noise", os.path.join(CASES, "absent_noise.txt"), "--at", "1e3"]) == 1
    assert "measure:" in capsys.readouterr().err
