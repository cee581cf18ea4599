"""Plots one conversion of a whole-converter record: top plates, comparator clock, ready and C7.

usage: plot_conversion.py WAVES.txt NUMBER OUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lentriadc import harness, waves  # noqa: E402


def main(record, number, out):
    columns = waves.read_wrdata(record, harness.RECORDED + harness.INSIDE)
    start = number * harness.PERIOD + harness.TRACK - 10e-9
    stop = start + 320e-9
    window = [index for index, instant in enumerate(columns["time"]) if start <= instant <= stop]
    time = [(columns["time"][index] - start - 10e-9) * 1e9 for index in window]

    def trace(name):
        return [columns[name][index] for index in window]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(time, trace("top_p"), label="top_p")
    axes[0].plot(time, trace("top_n"), label="top_n")
    axes[0].set_ylabel("top plates (V)")
    axes[0].legend(loc="upper right")
    axes[1].plot(time, trace("compclk"), label="compclk")
    axes[1].plot(time, trace("ready"), label="ready")
    axes[1].plot(time, trace("decision"), label="decision", linewidth=0.8)
    axes[1].set_ylabel("clocks (V)")
    axes[1].legend(loc="upper right")
    axes[2].plot(time, trace("c7"), label="C7 bottom plate, P side")
    axes[2].set_ylabel("driver (V)")
    axes[2].set_xlabel("time after clks falls (ns)")
    axes[2].legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[-1])
    main(sys.argv[1], int(sys.argv[2]), sys.argv[3])
