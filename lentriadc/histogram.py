"""DNL, INL and missing codes from the code histogram of a slow ramp."""

import argparse
import sys
from dataclasses import dataclass

import numpy

from .records import CODES, RecordError, read_codes
from .run import figure

END_CODES = (0, CODES - 1)
# one hit is then at most 0.1 LSB of DNL
MIN_MEAN_HITS = 10


class HistogramError(ValueError):
    """A ramp record too short, or too far off, to give the linearity of every code."""


@dataclass
class Linearity:
    """DNL and INL in LSB, indexed by code, with NaN where a code has no value.

    dnl[k] is the width error of code k, for codes 1 to 1022. inl[k] is the position error
    of the transition from code k-1 into code k, for k from 1 to 1023.
    """

    hits: numpy.ndarray
    dnl: numpy.ndarray
    inl: numpy.ndarray

    @property
    def mean_hits(self):
        return float(self.hits[1:-1].mean())

    @property
    def worst_dnl_code(self):
        return 1 + int(numpy.argmax(numpy.abs(self.dnl[1:-1])))

    @property
    def worst_dnl(self):
        return float(self.dnl[self.worst_dnl_code])

    @property
    def worst_inl_code(self):
        return 1 + int(numpy.argmax(numpy.abs(self.inl[1:])))

    @property
    def worst_inl(self):
        return float(self.inl[self.worst_inl_code])

    @property
    def missing(self):
        """Every code with no hit. An end code counts too, because the ramp overdrives both ends."""
        return [int(code) for code in numpy.flatnonzero(self.hits == 0)]

    @property
    def missing_codes(self):
        return len(self.missing)


def count_hits(codes):
    values = numpy.asarray(codes)
    if values.ndim != 1 or not numpy.issubdtype(values.dtype, numpy.integer):
        raise HistogramError("codes must be a list of integers")
    if values.size and (values.min() < 0 or values.max() >= CODES):
        raise HistogramError(f"a code lies outside 0 to {CODES - 1}")
    return numpy.bincount(values, minlength=CODES)


def analyse(hits, min_mean_hits=MIN_MEAN_HITS):
    """DNL and INL of a ramp histogram.

    The end codes 0 and 1023 take every sample beyond the ramp's overdrive, so they are
    left out. DNL of code k is its hits over the mean hits of codes 1 to 1022, less one.

    INL is the running sum of the DNL and so is end-point INL. Because the mean is taken
    over exactly the codes summed, the transitions into codes 1 and 1023 lie on the line and
    have zero INL. End-point is used because it needs no fit, and because offset and gain
    are measured apart, on the best-fit line of the DC levels. For a bowed transfer curve it
    is the larger of the two INL figures.
    """
    hits = numpy.asarray(hits)
    if hits.shape != (CODES,):
        raise HistogramError(f"a histogram has {CODES} bins, got shape {hits.shape}")
    if numpy.any(hits < 0):
        raise HistogramError("a bin holds a negative count")
    inner = hits[1:-1].astype(float)
    mean = inner.mean()
    if mean < min_mean_hits:
        raise HistogramError(f"{mean:.3g} hits a code between 1 and {CODES - 2}, "
                             f"at least {min_mean_hits} are needed")

    dnl = numpy.full(CODES, numpy.nan)
    dnl[1:-1] = inner / mean - 1
    inl = numpy.full(CODES, numpy.nan)
    inl[1] = 0.0
    inl[2:] = numpy.cumsum(dnl[1:-1])
    # the last transition is zero by construction, bar rounding
    inl[-1] = 0.0
    return Linearity(hits.copy(), dnl, inl)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lentriadc.histogram",
                                     description="DNL, INL and missing codes of a ramp record")
    parser.add_argument("record", help="one code a line, ending with 'end N'")
    options = parser.parse_args(arguments)

    result = analyse(count_hits(read_codes(options.record)))
    figure("dnl_lsb", abs(result.worst_dnl))
    figure("dnl_code", result.worst_dnl_code)
    figure("inl_lsb", abs(result.worst_inl))
    figure("inl_code", result.worst_inl_code)
    figure("missing_codes", result.missing_codes)
    figure("hits_per_code", result.mean_hits)
    print(f"worst dnl {result.worst_dnl:+.3f} LSB at code {result.worst_dnl_code}")
    print(f"worst inl {result.worst_inl:+.3f} LSB at the transition into code {result.worst_inl_code}")
    for code in result.missing:
        print(f"missing code {code}" + (" (end code)" if code in END_CODES else ""))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, HistogramError) as error:
        sys.stderr.write(f"histogram: {error}\n")
        sys.exit(1)
