"""Figures from ngspice wrdata tables (set wr_singlescale, set wr_vecnames)."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns by name; a name given twice in a row is a complex vector (real, imaginary)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file, the simulation wrote no data")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    if any(_is_number(word) for word in header):
        raise MeasureError(f"{path}: the first line is not a header of vector names")
    if len({len(row) for row in rows}) > 1:
        raise MeasureError(f"{path}: rows of unequal length")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")

    table = {}
    column = 0
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(table, name, path="table"):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"{path}: no vector {name} (has {', '.join(table)})")
    return table[key]


def _crossings(x, y, level):
    """Every x where y passes through level, falling or rising, interpolated linearly."""
    above = y > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0] + 1:
        x0, x1, y0, y1 = x[k - 1], x[k], y[k - 1], y[k]
        found.append(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return found


def loop_margins(freq, gain, need_gain_margin=True):
    """Unity-gain frequency, phase and gain margins of a loop gain T with T(0) > 0.

    unity_crossings lists every 0 dB crossing of |T| with its phase margin, and
    phase_crossings every pass of the phase through an odd multiple of -180 degrees
    with its gain margin, both by rising frequency. ugb_hz and f180_hz are the lowest
    crossings, pm_deg and gm_db the least margins over all crossings. A loop whose
    phase never reaches -180 degrees has no gain margin, which is an error unless
    need_gain_margin is False, when gm_db and f180_hz are None.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain needs three or more points at rising frequency")
    if abs(gain[0]) <= 1:
        raise MeasureError(f"loop gain is {abs(gain[0]):.3g} at the lowest frequency, no unity crossing")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so its sign is inverted")

    logf = np.log10(freq)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))

    unity = [{"hz": 10 ** x, "pm_deg": 180.0 + float(np.interp(x, logf, phase_deg))}
             for x in _crossings(logf, magnitude_db, 0.0)]
    if not unity:
        raise MeasureError("loop gain never falls to unity within the sweep")

    # Past the first crossing the unwrapped phase no longer tells which side of -1 the loop
    # passes, so each later margin is the angle between T and -1 there.
    for crossing in unity[1:]:
        turned = crossing["pm_deg"] % 360.0
        crossing["pm_deg"] = min(turned, 360.0 - turned)

    # turns from -180 degrees, integer at every odd multiple of 180
    turns = (phase_deg + 180.0) / 360.0
    found = []
    for level in range(math.floor(turns.min()), math.ceil(turns.max()) + 1):
        found.extend(_crossings(logf, turns, level))
    phase = [{"hz": 10 ** x, "gm_db": -float(np.interp(x, logf, magnitude_db))} for x in sorted(found)]

    margins = {"ugb_hz": unity[0]["hz"], "pm_deg": min(crossing["pm_deg"] for crossing in unity),
               "gm_db": None, "f180_hz": None,
               "unity_crossings": unity, "phase_crossings": phase}
    if not phase:
        if need_gain_margin:
            raise MeasureError("loop phase never reaches -180 degrees within the sweep")
        return margins
    margins["gm_db"] = min(crossing["gm_db"] for crossing in phase)
    margins["f180_hz"] = phase[0]["hz"]
    return margins


def rejection_db(freq, transfer, at_hz):
    """-20 log10 |H| at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude_db = 20 * np.log10(np.abs(np.asarray(transfer, dtype=complex)))
    return -float(np.interp(math.log10(at_hz), np.log10(freq), magnitude_db))


def density_at(freq, density, at_hz):
    """Noise density at one frequency, interpolated on log-log axes."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("noise density needs two or more points at rising frequency")
    if np.any(density <= 0):
        raise MeasureError("noise density is zero or negative")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(10 ** np.interp(math.log10(at_hz), np.log10(freq), np.log10(density)))


def frequency_label(hz):
    for scale, unit in ((1e6, "mhz"), (1e3, "khz"), (1.0, "hz")):
        if hz >= scale:
            return f"{hz / scale:g}{unit}"
    raise MeasureError(f"{hz:g} Hz is not a frequency")


def step_response(time, value, t_step, v_before, v_after, band):
    """Settling time into +-band of v_after for good, and the overshoot in percent of the step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= t_step
    if not np.any(after) or time[-1] <= t_step:
        raise MeasureError("the record ends before the step")
    outside = np.nonzero(after & (np.abs(value - v_after) > band))[0]
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] == len(time) - 1:
        raise MeasureError("the output has not settled by the end of the record")
    else:
        settle = time[outside[-1] + 1] - t_step
    step = v_after - v_before
    if step == 0:
        raise MeasureError("the step has no height")
    overshoot = max(0.0, float(np.max((value[after] - v_after) / step)) * 100)
    return settle, overshoot


def final_value(time, value, window, limit):
    """Mean of the record's last window, which must move by no more than limit within it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[-1] - time[0] < window:
        raise MeasureError(f"the record is shorter than its final window of {window * 1e9:g} ns")
    tail = time >= time[-1] - window
    drift = float(np.ptp(value[tail]))
    if drift > limit:
        raise MeasureError(f"the output still moves by {drift * 1e6:.2f} uV in the last {window * 1e9:g} ns "
                           f"of the record, over {limit * 1e6:.2f} uV")
    return float(np.mean(value[tail]))


def _first_rise(time, value, level, after=None):
    start = 0 if after is None else np.searchsorted(time, after)
    above = np.nonzero(value[start:] > level)[0]
    return None if len(above) == 0 else time[start + above[0]]


def _first_fall(time, value, level, after):
    start = np.searchsorted(time, after)
    below = np.nonzero(value[start:] < level)[0]
    return None if len(below) == 0 else time[start + below[0]]


def calibration(time, out, vref, enable, cal, done, supply_current, vdd,
                band=1e-3, window=20e-6):
    """Start-up figures of the whole buffer from EN rising.

    ready is the later of DONE rising and OUT entering +-band of VREF for good;
    error and supply current are averages over the last window of the record,
    which must lie after DONE.
    """
    time = np.asarray(time, dtype=float)
    half = vdd / 2
    t_enable = _first_rise(time, np.asarray(enable), half)
    if t_enable is None:
        raise MeasureError("EN never rose")
    if cal[np.searchsorted(time, t_enable)] < half:
        raise MeasureError("CAL was low when EN rose")
    t_cal = _first_fall(time, np.asarray(cal), half, t_enable)
    t_done = _first_rise(time, np.asarray(done), half, t_enable)
    if t_cal is None:
        raise MeasureError("CAL never fell after EN")
    if t_done is None:
        raise MeasureError("DONE never rose after EN")
    if t_done < t_cal:
        raise MeasureError("DONE rose before CAL fell")

    error = np.asarray(out) - np.asarray(vref)
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError("OUT is not within the band at the end of the record")
    t_inside = time[outside[-1] + 1] if len(outside) else time[0]

    last = time >= time[-1] - window
    if time[-1] - window < t_done:
        raise MeasureError("the averaging window starts before DONE")
    return {
        "ready_s": max(t_done, t_inside) - t_enable,
        "cal_fall_s": t_cal - t_enable,
        "done_s": t_done - t_enable,
        "error_at_done_v": abs(float(np.interp(t_done, time, error))),
        "error_v": abs(float(np.mean(error[last]))),
        "supply_a": float(np.mean(np.asarray(supply_current)[last])),
    }


def trim_code(levels, vdd):
    """Code from the trim nets, bit 0 first."""
    return sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)


def worst(values, sense):
    """The worst of several figures: the lowest for a 'min' row, the highest for a 'max' row."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no figures to pick from")
    if any(math.isnan(v) for v in values):
        raise MeasureError("a figure is nan")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense!r}")


def _path(name):
    if os.path.isabs(name) or "SIGNOFF_DIR" not in os.environ:
        return name
    return os.path.join(os.environ["SIGNOFF_DIR"], name)


def _loopgain(args):
    table = read_table(_path(args.file))
    margins = loop_margins(column(table, "frequency"), column(table, args.vector))
    print(f"ugb_mhz = {margins['ugb_hz'] / 1e6:.3f}")
    print(f"pm_deg = {margins['pm_deg']:.2f}")
    print(f"gm_db = {margins['gm_db']:.2f}")
    print(f"unity_crossings = {len(margins['unity_crossings'])}")
    for k, crossing in enumerate(margins["unity_crossings"], start=1):
        print(f"unity{k}_mhz = {crossing['hz'] / 1e6:.3f}")
        print(f"unity{k}_pm_deg = {crossing['pm_deg']:.2f}")
    for k, crossing in enumerate(margins["phase_crossings"], start=1):
        print(f"phase{k}_mhz = {crossing['hz'] / 1e6:.3f}")
        print(f"phase{k}_gm_db = {crossing['gm_db']:.2f}")


def _psrr(args):
    table = read_table(_path(args.file))
    print(f"psrr_db = {rejection_db(column(table, 'frequency'), column(table, args.vector), args.at):.2f}")


def _step(args):
    table = read_table(_path(args.file))
    time, value = column(table, "time"), column(table, args.vector)
    if time[-1] - args.tail <= args.t_step:
        raise MeasureError("the final window starts before the step")
    before = float(np.interp(args.t_step, time, value))
    band = args.band * abs(args.high - args.low)
    after = final_value(time, value, args.tail, args.drift * band)
    settle, overshoot = step_response(time, value, args.t_step, before, after, band)
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"overshoot_pct = {overshoot:.2f}")


def _noise(args):
    table = read_table(_path(args.file))
    freq, density = column(table, "frequency"), column(table, args.vector)
    for at_hz in args.at:
        print(f"density_{frequency_label(at_hz)}_nv = {density_at(freq, density, at_hz) * 1e9:.2f}")


def _calibration(args):
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("no supply voltage given (--vdd or SIGNOFF_VDD)")
    path = _path(args.file)
    table = read_table(path)
    names = ("time", "v(out)", "v(vref)", "v(en)", "v(cal)", "v(done)", "idd")
    time, out, vref, enable, cal, done, idd = (column(table, name, path) for name in names)
    figures = calibration(time, out, vref, enable, cal, done, idd, vdd)
    code = trim_code([column(table, f"v(t{bit})", path)[-1] for bit in range(6)], vdd)
    print(f"ready_us = {figures['ready_s'] * 1e6:.2f}")
    print(f"error_uv = {figures['error_v'] * 1e6:.1f}")
    print(f"idd_ma = {figures['supply_a'] * 1e3:.4f}")
    print(f"cal_fall_us = {figures['cal_fall_s'] * 1e6:.2f}")
    print(f"done_us = {figures['done_s'] * 1e6:.2f}")
    print(f"error_at_done_uv = {figures['error_at_done_v'] * 1e6:.1f}")
    print(f"final_code = {code}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench figures from ngspice wrdata tables")
    sub = parser.add_subparsers(dest="command", required=True)

    loop = sub.add_parser("loopgain")
    loop.add_argument("file")
    loop.add_argument("--vector", default="loop")
    loop.set_defaults(run=_loopgain)

    psrr = sub.add_parser("psrr")
    psrr.add_argument("file")
    psrr.add_argument("--vector", default="v(out)")
    psrr.add_argument("--at", type=float, default=1e6)
    psrr.set_defaults(run=_psrr)

    step = sub.add_parser("step")
    step.add_argument("file")
    step.add_argument("--vector", default="v(out)")
    step.add_argument("--t-step", type=float, required=True)
    step.add_argument("--low", type=float, required=True)
    step.add_argument("--high", type=float, required=True)
    step.add_argument("--band", type=float, default=1e-3, help="fraction of the step")
    step.add_argument("--tail", type=float, default=1e-6, help="final-value window, s")
    step.add_argument("--drift", type=float, default=0.01, help="largest move within that window, fraction of the band")
    step.set_defaults(run=_step)

    noise = sub.add_parser("noise")
    noise.add_argument("file")
    noise.add_argument("--vector", default="onoise_spectrum")
    noise.add_argument("--at", type=float, action="append", required=True, help="Hz, once a frequency")
    noise.set_defaults(run=_noise)

    start = sub.add_parser("calibration")
    start.add_argument("file")
    start.add_argument("--vdd", type=float, default=None, help="default: SIGNOFF_VDD")
    start.set_defaults(run=_calibration)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
