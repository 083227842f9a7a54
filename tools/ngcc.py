"""Ideal four-stage NGCC amplifier with Gmf_i = Gm_i, after equation 7 of
"A high-frequency and low-voltage CMOS amplifier" (section Problem statement)."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, loop_margins, worst


class SizingError(ValueError):
    pass


def stage_frequencies(ratios, gb_hz):
    if len(ratios) != 4:
        raise SizingError(f"four stage ratios are needed, got {len(ratios)}")
    if any(not math.isfinite(r) or r <= 0 for r in ratios):
        raise SizingError(f"stage ratios must be positive, got {ratios}")
    return [r * gb_hz for r in ratios]


def stability_ok(f1, f2, f3, f4):
    """Routh conditions of the unity-gain follower (equation 8)."""
    if f3 <= f1:
        return False
    return f4 > f2 and f4 > f2 / (1.0 - f1 / f3)


def transconductances(freqs_hz, cm_farad, cl_farad):
    f1, f2, f3, f4 = freqs_hz
    gm = [2 * math.pi * f * cm for f, cm in zip((f1, f2, f3), cm_farad)]
    gm.append(2 * math.pi * f4 * cl_farad)
    return gm


def denominator(freqs_hz, a0):
    """Coefficients of 1 + s A0/w1 + s^2 A0/(w1 w2) + ..., highest power first."""
    w = [2 * math.pi * f for f in freqs_hz]
    coefficients = [1.0]
    product = 1.0
    for wi in w:
        product *= wi
        coefficients.append(a0 / product)
    return np.array(coefficients[::-1])


def loop_gain(freqs_hz, a0, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return a0 / np.polyval(denominator(freqs_hz, a0), s)


def closed_loop_damping(freqs_hz, a0):
    """Least damping ratio among the follower's closed-loop poles (A0 + D(s) = 0)."""
    poles_den = denominator(freqs_hz, a0).copy()
    poles_den[-1] += a0
    poles = np.roots(poles_den)
    complex_poles = [p for p in poles if abs(p.imag) > 1e-9 * abs(p)]
    if any(p.real >= 0 for p in poles):
        return 0.0, poles
    if not complex_poles:
        return 1.0, poles
    return worst([-p.real / abs(p) for p in complex_poles], "min"), poles


def ideal_margins(freqs_hz, a0, points=4000):
    gb = freqs_hz[0]
    f = np.logspace(math.log10(gb) - 6, math.log10(gb) + 3, points)
    return loop_margins(f, loop_gain(freqs_hz, a0, f))


def main(argv=None):
    parser = argparse.ArgumentParser(description="NGCC stage sizing from stage ratios")
    parser.add_argument("ratios", nargs="+", type=float, help="f1 f2 f3 f4 over GB")
    parser.add_argument("--gb", type=float, default=30e6, help="unity-gain bandwidth target, Hz")
    parser.add_argument("--cl", type=float, default=10e-12, help="load capacitance, F")
    parser.add_argument("--cm", type=float, default=2e-12, help="Cm1 = Cm2 = Cm3, F")
    parser.add_argument("--a0-db", type=float, default=90.0, help="DC gain of the ideal function")
    args = parser.parse_args(argv)

    try:
        freqs = stage_frequencies(args.ratios, args.gb)
    except SizingError as error:
        print(f"size: {error}", file=sys.stderr)
        return 2

    gm = transconductances(freqs, [args.cm] * 3, args.cl)
    print(f"{'stage':<6} {'f (MHz)':>9} {'Gm (mS)':>9} {'C (pF)':>7}")
    for index, (f, g) in enumerate(zip(freqs, gm), start=1):
        c = args.cl if index == 4 else args.cm
        print(f"{index:<6} {f / 1e6:9.2f} {g * 1e3:9.3f} {c * 1e12:7.2f}")
    print(f"Gmf1 = Gm1, Gmf2 = Gm2, Gmf3 = Gm3; alpha = Cm / CL = {args.cm / args.cl:.2f}")

    stable = stability_ok(*freqs)
    a0 = 10 ** (args.a0_db / 20)
    try:
        margins = ideal_margins(freqs, a0)
        damping, _ = closed_loop_damping(freqs, a0)
        print(f"ugb_mhz = {margins['ugb_hz'] / 1e6:.2f}")
        print(f"pm_deg = {margins['pm_deg']:.1f}")
        print(f"gm_db = {margins['gm_db']:.1f}")
        print(f"least_damping = {damping:.3f}")
    except MeasureError as error:
        print(f"size: margins undefined: {error}", file=sys.stderr)
        stable = False

    f1, f2, f3, f4 = freqs
    if not stable:
        print(f"size: unstable follower, needs f4 > f2 and f4 > f2/(1 - f1/f3) "
              f"(f2 = {f2 / 1e6:.1f} MHz, f2/(1 - f1/f3) = "
              f"{(f2 / (1 - f1 / f3) if f3 > f1 else math.inf) / 1e6:.1f} MHz, "
              f"f4 = {f4 / 1e6:.1f} MHz)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
