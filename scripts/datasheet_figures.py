"""Datasheet plots from named runs: the model's spectrum and linearity, and the MSB settling.

usage: datasheet_figures.py spectrum SINE.codes OUT.png
       datasheet_figures.py linearity RAMP.codes OUT.png
       datasheet_figures.py settling SETTLE.txt OUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lentriadc import histogram, model, spectrum  # noqa: E402
from lentriadc.records import read_codes  # noqa: E402

SAMPLE_RATE = 1e6
# the deck's differential LSB at a = 1, as settle.sp divides by it
LSB = 1.953e-3


def plot_spectrum(record, out):
    codes = read_codes(record)
    found = spectrum.analyse(codes, cycles=model.SINE_CYCLES)
    power = spectrum.bin_powers(numpy.asarray(codes, dtype=float))
    level = 10 * numpy.log10(numpy.maximum(power, 1e-12) / spectrum.FULL_SCALE_POWER)
    frequency = numpy.arange(len(power)) * SAMPLE_RATE / len(codes) / 1e3

    figure, axes = plt.subplots(figsize=(7, 3.6))
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.text(0.02, 0.95, f"SNDR {found.sndr_db:.1f} dB, SFDR {found.sfdr_db:.1f} dB, "
              f"ENOB {found.enob:.2f}", transform=axes.transAxes, va="top")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_linearity(record, out):
    found = histogram.analyse(histogram.count_hits(read_codes(record)))
    codes = numpy.arange(len(found.dnl))

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.4))
    axes[0].plot(codes, found.dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, found.inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for item in axes:
        item.axhline(0, color="black", linewidth=0.4)
        item.grid(alpha=0.3)
    axes[0].set_title(f"worst DNL {found.worst_dnl:+.2f} LSB at code {found.worst_dnl_code}, "
                      f"worst INL {found.worst_inl:+.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def plot_settling(record, out):
    rows = numpy.loadtxt(record, skiprows=1)
    time, difference, compclk, control = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    half = 0.5 * max(compclk.max(), control.max())
    # the first MSB move after 250 ns, from the fall of its cm control to the next comparison
    after = numpy.flatnonzero((time > 250e-9) & (control < half))
    if not after.size:
        raise SystemExit("no MSB move in the record")
    switch = time[after[0]]
    threshold = 0.2 * half
    rising = (compclk[1:] >= threshold) & (compclk[:-1] < threshold) & (time[1:] > switch)
    edges = numpy.flatnonzero(rising) + 1
    if not edges.size:
        raise SystemExit("no comparison after the MSB move")
    edge = time[edges[0]]
    final = numpy.interp(edge + 200e-9, time, difference)
    window = (time >= switch - 2e-9) & (time <= edge + 0.5e-9)

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.4))
    axes[0].plot((time[window] - switch) * 1e9, difference[window], linewidth=0.8)
    axes[0].set_ylabel("top_p - top_n (V)")
    error = numpy.abs(difference[window] - final) / LSB
    axes[1].semilogy((time[window] - switch) * 1e9, numpy.maximum(error, 1e-4), linewidth=0.8)
    axes[1].axhline(0.5, color="red", linewidth=0.6, label="0.5 LSB")
    axes[1].set_ylabel("error (LSB)")
    axes[1].set_xlabel("time after the MSB control edge (ns)")
    for item in axes:
        item.axvline((edge - switch) * 1e9, color="black", linewidth=0.6, linestyle="--")
        item.grid(alpha=0.3)
    axes[1].legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    kind, record, out = sys.argv[1:]
    plots = {"spectrum": plot_spectrum, "linearity": plot_linearity, "settling": plot_settling}
    if kind not in plots:
        sys.exit(__doc__)
    plots[kind](record, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
