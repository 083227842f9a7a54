"""Start-up plot of the whole buffer from a calibration bench record."""

import argparse
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import MeasureError, column, read_table, trim_code


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot EN, CAL, DONE, the trim code and OUT")
    parser.add_argument("record", help="calibration.txt written by benches/calibration.sp")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.record)
        time = column(table, "time") * 1e6
        bits = [column(table, f"v(t{bit})") for bit in range(6)]
        code = [trim_code(levels, args.vdd) for levels in zip(*bits)]
        out = column(table, "v(out)")
        vref = column(table, "v(vref)")
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    figure, (logic, trim, swing, output) = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    for offset, name in enumerate(("en", "cal", "done")):
        logic.plot(time, column(table, f"v({name})") / args.vdd + 1.5 * (2 - offset), label=name.upper())
    logic.set_yticks([])
    logic.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8)
    trim.step(time, code, where="post")
    trim.set_ylabel("TRIM code")
    swing.plot(time, out)
    swing.set_ylabel("OUT (V)")
    output.plot(time, (out - vref) * 1e3)
    output.set_ylim(-5, 5)
    output.axhspan(-1, 1, color="0.9")
    output.set_ylabel("OUT - VREF (mV)")
    output.set_xlabel("time (us)")
    if args.title:
        logic.set_title("\n".join(textwrap.wrap(args.title, 80)), fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
