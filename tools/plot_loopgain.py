"""Loop gain of the follower at each corner, from a run of the loopgain bench."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasureError, column, loop_margins, read_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot loop gain magnitude and phase over corners")
    parser.add_argument("run", help="the spec folder of a sign-off or bench run")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)

    curves = []
    try:
        for corner in args.corners:
            path = os.path.join(args.run, "loopgain", corner, "loopgain.txt")
            table = read_table(path)
            freq, loop = column(table, "frequency", path), column(table, "loop", path)
            curves.append((corner, freq, loop, loop_margins(freq, loop)))
    except MeasureError as error:
        print(f"plot_loopgain: {error}", file=sys.stderr)
        return 1

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6))
    for corner, freq, loop, margins in curves:
        label = f"{corner}: {margins['ugb_hz'] / 1e6:.1f} MHz, {margins['pm_deg']:.1f} deg"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), label=label, linewidth=1)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=7, title="UGB, least phase margin", title_fontsize=7)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(curves[0][1][0], curves[0][1][-1])
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.set_title(f"Loop gain, {args.command}\n{os.path.normpath(args.run)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
