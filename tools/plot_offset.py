"""Offset before and after trim, and held over temperature, from the records of make yield."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from runs import RecordError, read_echoes, sample_logs

NAMES = ("untrimmed_signed_uv", "trimmed_signed_uv", "held_cold_uv", "held_hot_uv", "final_code")


def main(argv=None):
    parser = argparse.ArgumentParser(description="histograms of the offset before and after trim")
    parser.add_argument("folder", help="folder of CORNER_sample_N/run.log records")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_hot"])
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--limit", type=float, default=600, help="trimmed offset bound, uV")
    parser.add_argument("--held-limit", type=float, default=1000, help="held offset bound, uV")
    args = parser.parse_args(argv)

    samples = {}
    try:
        for corner in args.corners:
            samples[corner] = [read_echoes(log, NAMES) for log in sample_logs(args.folder, corner)]
    except RecordError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1

    figure, (before, after, held) = plt.subplots(1, 3, figsize=(10, 3.6))
    for corner, records in samples.items():
        label = f"{corner}, {len(records)} samples"
        before.hist([record["untrimmed_signed_uv"] / 1e3 for record in records], bins=30,
                    histtype="step", label=label)
        after.hist([record["trimmed_signed_uv"] for record in records], bins=30,
                   histtype="step", label=label)
        held.hist([max(record["held_cold_uv"], record["held_hot_uv"], key=abs) for record in records],
                  bins=30, histtype="step", label=label)
    before.set_xlabel("offset before trim (mV)")
    before.set_ylabel("samples")
    after.set_xlabel("offset after trim (uV)")
    held.set_xlabel("held at -40 or 85 C, larger end (uV)")
    for axes, limit in ((after, args.limit), (held, args.held_limit)):
        for bound in (-limit, limit):
            axes.axvline(bound, color="0.5", linewidth=0.6, linestyle="--")
    for axes in (before, after, held):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"Input offset, {args.command}\n{os.path.normpath(args.folder)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
