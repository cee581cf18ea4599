"""Mean and sigma of the dac_ratio figures over the samples of one signoff sim run, as an RST csv-table."""

import re
import statistics
import sys
from pathlib import Path

from lentriadc.dac_ratio import ELEMENTS, IDEAL_WEIGHTS, ONE_SIDED


def read_samples(folder):
    samples = []
    for log in sorted(Path(folder).glob("*_sample_*/post.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1])):
        values = {}
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                values[match[1]] = float(match[2])
        samples.append(values)
    if len(samples) < 2:
        sys.exit(f"fewer than two samples in {folder}")
    return samples


def spread(samples, name):
    numbers = [values[name] for values in samples]
    return statistics.fmean(numbers), statistics.stdev(numbers)


def main(folder):
    samples = read_samples(folder)
    print(".. csv-table::")
    print("   :header: element, ideal, weight, weight_sigma, p_side, p_sigma, n_side, n_sigma")
    print()
    for element, ideal in zip(ELEMENTS, IDEAL_WEIGHTS):
        row = [element, str(ideal)]
        names = [f"weight_{element}_lsb", f"p_{element}_lsb"]
        names.append(None if element in ONE_SIDED else f"n_{element}_lsb")
        for name in names:
            if name is None:
                row += ["", ""]
                continue
            mean, sigma = spread(samples, name)
            row += [f"{mean:.4f}", f"{sigma:.4f}"]
        print("   " + ", ".join(row))
    print()
    for name in ("dnl_lsb", "dnl_msb_lsb", "weight_error_lsb", "direction_error_lsb", "return_error_lsb", "lsb_mv"):
        numbers = [values[name] for values in samples]
        print(f"{name}: mean {statistics.fmean(numbers):.4g}, sigma {statistics.stdev(numbers):.3g}, "
              f"worst {max(numbers):.4g} (sample {numbers.index(max(numbers)) + 1} of {len(numbers)})")
    codes = [int(values["dnl_code"]) for values in samples]
    print("worst codes:", " ".join(map(str, codes)))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lentriadc.sim.dac_ratio/spec/dac_ratio")
