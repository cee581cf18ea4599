"""Best-fit line, gain and offset error of codes converted from DC levels."""

import math
from dataclasses import dataclass

CODES = 1024
MID_CODE = (CODES - 1) / 2


class LevelsError(ValueError):
    """A levels record that is missing, truncated or cannot be read."""


@dataclass
class Fit:
    slope: float
    intercept: float
    fit_error_lsb: float
    worst_level: int
    gain_error_pct: float
    offset_error_lsb: float


def ideal_lsb(vref):
    return 2.0 * vref / CODES


def mid_code_levels(vref, gain=1.0, codes=(64, 192, 320, 448, 576, 704, 832, 960)):
    """Differential input at the centre of each code, for a converter of the given gain."""
    lsb = ideal_lsb(vref) * gain
    return [(code - MID_CODE) * lsb for code in codes]


def best_fit(levels, codes, vref):
    """Least-squares line of code against differential input.

    The worst distance of a code from the line is in LSB. Gain error is that of
    the full-scale range, ideal slope over fitted slope less one, so a top-plate
    parasitic shows as a negative gain error. Offset error is the line's code at
    0 V less the ideal mid-code 511.5.
    """
    if len(levels) != len(codes):
        raise LevelsError(f"{len(levels)} levels but {len(codes)} codes")
    if len(levels) < 3:
        raise LevelsError(f"a fit needs at least 3 levels, got {len(levels)}")
    for value in list(levels) + list(codes):
        if not math.isfinite(value):
            raise LevelsError(f"value {value!r} is not a finite number")

    count = len(levels)
    mean_level = sum(levels) / count
    mean_code = sum(codes) / count
    if max(levels) == min(levels):
        raise LevelsError("all levels are equal")
    spread = sum((level - mean_level) ** 2 for level in levels)
    slope = sum((level - mean_level) * (code - mean_code)
                for level, code in zip(levels, codes)) / spread
    intercept = mean_code - slope * mean_level

    errors = [abs(code - (slope * level + intercept)) for level, code in zip(levels, codes)]
    worst = max(range(count), key=lambda index: errors[index])
    ideal_slope = 1.0 / ideal_lsb(vref)
    return Fit(
        slope=slope,
        intercept=intercept,
        fit_error_lsb=errors[worst],
        worst_level=worst,
        gain_error_pct=100.0 * (ideal_slope / slope - 1.0),
        offset_error_lsb=intercept - MID_CODE,
    )


def top_plate_share(gain):
    """Cp/C, the capacitance beside the array on a top plate against the array, from a = C/(C + Cp)."""
    if gain <= 0:
        raise LevelsError(f"gain {gain} is not positive")
    return 1.0 / gain - 1.0


def read_levels(path):
    """Read 'level_v code' pairs, one per line; '#' starts a comment.

    A record ends with a line 'end N' giving the number of pairs, so a file
    cut short is refused.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LevelsError(f"cannot read {path}: {error}") from error

    levels, codes, declared = [], [], None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if declared is not None:
            raise LevelsError(f"{path}:{number}: data after the end line")
        fields = text.split()
        if fields[0] == "end":
            if len(fields) != 2 or not fields[1].isdigit():
                raise LevelsError(f"{path}:{number}: unreadable end line {line!r}")
            declared = int(fields[1])
            continue
        if len(fields) != 2:
            raise LevelsError(f"{path}:{number}: expected 'level code', got {line!r}")
        try:
            level = float(fields[0])
            code = int(fields[1])
        except ValueError as error:
            raise LevelsError(f"{path}:{number}: {error}") from error
        if not 0 <= code < CODES:
            raise LevelsError(f"{path}:{number}: code {code} out of range")
        levels.append(level)
        codes.append(code)

    if declared is None:
        raise LevelsError(f"{path}: no end line, the record is truncated")
    if declared != len(levels):
        raise LevelsError(f"{path}: end line says {declared} pairs, found {len(levels)}")
    return levels, codes
