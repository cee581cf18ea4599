"""SNDR, SFDR and ENOB of a coherently sampled sine, from its record of codes."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy

from .records import CODES, RecordError, read_codes
from .run import figure

# power of a sine that spans every code, in LSB squared
FULL_SCALE_POWER = (CODES / 2) ** 2 / 2
MIN_SAMPLES = 16


class SpectrumError(ValueError):
    """A record whose spectrum cannot be split into a sine and the rest."""


@dataclass
class Spectrum:
    samples: int
    signal_bin: int
    signal_power: float
    noise_power: float
    spur_bin: int
    spur_power: float

    @property
    def sndr_db(self):
        return 10 * math.log10(self.signal_power / self.noise_power)

    @property
    def sfdr_db(self):
        return 10 * math.log10(self.signal_power / self.spur_power)

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02

    @property
    def signal_dbfs(self):
        return 10 * math.log10(self.signal_power / FULL_SCALE_POWER)


def bin_powers(values):
    """One-sided power of each bin from DC to Nyquist, in the square of the input's unit.

    The bins above DC add up to the variance of the record.
    """
    count = len(values)
    power = 2 * numpy.abs(numpy.fft.rfft(values) / count) ** 2
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def analyse(codes, cycles=None):
    """Signal, noise-and-distortion and largest spur of a record, with no window.

    The record must hold a whole number of sine periods. cycles is that number, and the
    largest bin besides DC must be its bin. Without it, the largest bin is taken as the
    signal. Every bin but DC and the signal counts as noise and distortion.
    """
    values = numpy.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) < MIN_SAMPLES:
        raise SpectrumError(f"a record needs at least {MIN_SAMPLES} samples, got {values.size}")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    count = len(values)
    power = bin_powers(values)

    largest = 1 + int(numpy.argmax(power[1:]))
    if cycles is not None:
        if not 0 < cycles < count / 2:
            raise SpectrumError(f"{cycles} cycles is not between DC and Nyquist "
                                f"for {count} samples")
        if largest != cycles:
            raise SpectrumError(f"the largest bin is {largest}, not the {cycles} cycles given")
    if 2 * largest == count:
        raise SpectrumError("the largest bin is at Nyquist, so the record holds no usable sine")
    if power[largest] == 0:
        raise SpectrumError("the record is constant")

    rest = power.copy()
    rest[0] = 0.0
    rest[largest] = 0.0
    spur = int(numpy.argmax(rest))
    noise = float(rest.sum())
    if noise == 0:
        raise SpectrumError("the record holds nothing but the sine, so SNDR has no bound")
    return Spectrum(count, largest, float(power[largest]), noise, spur, float(rest[spur]))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lentriadc.spectrum",
                                     description="SNDR, SFDR and ENOB of a coherent sine record")
    parser.add_argument("record", help="one code a line, ending with 'end N'")
    parser.add_argument("--cycles", type=int, help="sine periods in the record")
    options = parser.parse_args(arguments)

    result = analyse(read_codes(options.record), options.cycles)
    figure("sndr_db", result.sndr_db)
    figure("sfdr_db", result.sfdr_db)
    figure("enob", result.enob)
    figure("signal_dbfs", result.signal_dbfs)
    figure("spur_bin", result.spur_bin)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, SpectrumError) as error:
        sys.stderr.write(f"spectrum: {error}\n")
        sys.exit(1)
