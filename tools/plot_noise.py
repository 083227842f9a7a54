"""Output noise density of the follower, from a run of the noise bench."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import MeasureError, column, density_at, read_table
from runs import RecordError, read_echoes


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the output noise density of one corner")
    parser.add_argument("run", help="the spec folder of a run of the noise bench")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)

    folder = os.path.join(args.run, "noise", args.corner)
    try:
        table = read_table(os.path.join(folder, "noise.txt"))
        freq, density = column(table, "frequency"), column(table, "onoise_spectrum")
        marks = [(hz, density_at(freq, density, hz)) for hz in (1e3, 1e5)]
        totals = read_echoes(os.path.join(folder, "run.log"), ["noise_uv", "reference_noise_uv"])
    except (MeasureError, RecordError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.loglog(freq, density * 1e9, linewidth=1,
                label=f"{totals['noise_uv']:.1f} uV rms from 10 Hz to 10 MHz\n"
                      f"1 kOhm reference resistor alone: {totals['reference_noise_uv']:.1f} uV rms")
    for hz, value in marks:
        axes.plot(hz, value * 1e9, "o", markersize=4, color="C1")
        axes.annotate(f"{value * 1e9:.0f} nV/rtHz", (hz, value * 1e9), textcoords="offset points",
                      xytext=(6, 6), fontsize=7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Output noise at {args.corner}, estimate from .noise in regulation\n{args.command}, "
                   f"{os.path.normpath(args.run)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
