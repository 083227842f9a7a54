"""Supply rejection of the follower at each corner, from a run of the psrr bench."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasureError, column, read_table, rejection_db

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot PSRR against frequency over corners")
    parser.add_argument("run", help="the spec folder of a sign-off or bench run")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--at", type=float, default=1e6, help="frequency named in the legend, Hz")
    args = parser.parse_args(argv)

    curves = []
    try:
        for corner in args.corners:
            path = os.path.join(args.run, "psrr", corner, "psrr.txt")
            table = read_table(path)
            freq, gain = column(table, "frequency", path), column(table, "supply_gain", path)
            curves.append((corner, freq, -20 * np.log10(np.abs(gain)), rejection_db(freq, gain, args.at)))
    except MeasureError as error:
        print(f"plot_psrr: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, freq, psrr, at_point in curves:
        axes.semilogx(freq, psrr, linewidth=1, label=f"{corner}: {at_point:.1f} dB")
    axes.axvline(args.at, color="0.5", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR from VDD (dB)")
    axes.set_xlim(curves[0][1][0], curves[0][1][-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, title=f"at {args.at / 1e6:g} MHz", title_fontsize=7)
    axes.set_title(f"PSRR of the follower, {args.command}\n{os.path.normpath(args.run)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
