"""Code spread of the supply-ripple and ground-bounce benches, read from the record that the deck writes."""

import os
import sys
from pathlib import Path

from . import harness, waves
from .run import figure


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    columns = waves.read_wrdata(folder / "waves.txt", harness.RECORDED)
    count = round(columns["time"][-1] / harness.PERIOD)
    # the first conversion after power-up counts, as the samplers' boost capacitors charge in reset
    found = waves.conversions(columns, harness.PERIOD, harness.TRACK, count,
                              harness.THRESHOLD_SHARE * supply)
    if len(found) < 8:
        raise waves.WavesError(f"only {len(found)} conversions")
    missing = [number + 1 for number, item in enumerate(found) if item.code is None]
    if missing:
        raise waves.WavesError(f"no eoc in conversion {missing[0]}")
    codes = [item.code for item in found]
    figure("code_spread_lsb", max(codes) - min(codes))
    figure("code_min", min(codes))
    figure("code_max", max(codes))
    figure("comparisons_min", min(item.comparisons for item in found))
    figure("comparisons_max", max(item.comparisons for item in found))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, waves.WavesError) as error:
        sys.stderr.write(f"ripple: {error}\n")
        sys.exit(1)
