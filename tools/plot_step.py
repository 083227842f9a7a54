"""Follower step at each corner, from a run of the step bench."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import MeasureError, column, read_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the follower step over corners")
    parser.add_argument("run", help="the spec folder of a sign-off or bench run")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--t-step", type=float, default=100e-9, help="time of the input step, s")
    parser.add_argument("--load", default="10p", help="load capacitance; another than 10p is read from its own runs")
    args = parser.parse_args(argv)

    curves = []
    try:
        for corner in args.corners:
            folder = corner if args.load == "10p" else f"{corner}_cload_{args.load}"
            path = os.path.join(args.run, "step", folder, "step.txt")
            table = read_table(path)
            curves.append((corner, column(table, "time", path), column(table, "v(out)", path)))
    except MeasureError as error:
        print(f"plot_step: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, time, out in curves:
        axes.plot((time - args.t_step) * 1e9, out, linewidth=1, label=corner)
    axes.set_xlim(-20, 200)
    axes.set_xlabel("time after the input step (ns)")
    axes.set_ylabel("OUT (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Follower step, 0.25 to 0.35 V, 10 kOhm || {args.load}F\n{args.command}, "
                   f"{os.path.normpath(args.run)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
