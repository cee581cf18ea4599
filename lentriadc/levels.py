"""Levels bench: the whole converter on transistors and the model on 8 DC levels at mid-code."""

import sys
from pathlib import Path

from . import harness, linearity, model, waves
from .records import RecordError
from .run import SimulationError, environment, figure, named_value, ngspice

LEVEL_CODES = (8, 152, 296, 440, 584, 728, 872, 1016)
# differential input held in the gain deck, each side 0.45 V from vcm
HELD_INPUT = 0.9


def gain_deck(root, includes):
    """A differential input is held, then all bottom plates leave vcm, P side to ground and N side to vref."""
    low = "PWL(0 {vdd} 300n {vdd} 300.1n 0)"
    bits = range(8, -1, -1)
    lines = ["top-plate gain of the converter"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".include {root}/spice/dac_drive.spice",
        f".include {root}/spice/adc_core.spice",
        "vsupply vdd 0 {vdd}",
        *harness.REFERENCES,
        f"vinputp input_p 0 {{vcm+{HELD_INPUT / 2}}}",
        f"vinputn input_n 0 {{vcm-{HELD_INPUT / 2}}}",
        "rinputp input_p vinp 50",
        "rinputn input_n vinn 50",
        "* a first hold from 50 to 100 ns charges the boost capacitors, so the track before",
        "* 250 ns is bootstrapped; the run starts in track, as floating top plates stop the",
        "* operating point",
        "vclock clock_source 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 250n {vdd} 250.1n 0)",
        "rclock clock_source clks 50",
        "* eoc held high keeps the comparator in reset",
        "veoc eoc 0 {vdd}",
        f"vcontrol control 0 {low}",
        "vdirection direction 0 {vdd}",
        "xcore vinp vinn vref vcm refgnd clks 0 eoc " + " ".join("control" for _ in bits) + " "
        + " ".join("direction" for _ in bits) + " ready decision vdd 0 adc_core",
        ".option method=gear reltol=1e-4 noopiter rshunt=1e12",
        "* the plates are read where they are flat, so steps may grow to 0.5 ns as in the conversions",
        ".tran 0.1n 450n 0 0.5n",
        ".save v(xcore.top_p) v(xcore.top_n)",
        ".meas tran before_p find v(xcore.top_p) at=295n",
        ".meas tran before_n find v(xcore.top_n) at=295n",
        ".meas tran after_p find v(xcore.top_p) at=445n",
        ".meas tran after_n find v(xcore.top_n) at=445n",
        ".control",
        "run",
        "print before_p before_n after_p after_n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    setting = environment()
    root = Path.cwd()
    folder = Path(setting["dir"])
    includes = [setting["header"], setting["netlist"]]
    vref = float(setting["vref"])
    vcm = float(setting["vcm"])

    log = ngspice(gain_deck(root, includes), folder, "gain")
    step = (named_value(log, "after_p") - named_value(log, "before_p")
            - named_value(log, "after_n") + named_value(log, "before_n"))
    gain = -step / (vcm + (vref - vcm) * 255 / 256)
    if not 0.5 < gain < 1.1:
        raise SimulationError(f"top-plate gain {gain:.4f} is not plausible")
    held = (named_value(log, "before_p") - named_value(log, "before_n")) / HELD_INPUT
    if not 0.5 < held < 1.1:
        raise SimulationError(f"held-signal gain {held:.4f} is not plausible")
    full_scale = gain / held

    # the first conversion after power-up and reset takes the highest level, where an
    # unbootstrapped switch would be furthest off, and it counts like the others
    levels = linearity.mid_code_levels(vref, full_scale, LEVEL_CODES)
    levels = levels[-1:] + levels[:-1]
    # at most 2 ns outside the conversions: with 5 ns this deck once stopped at fast with
    # "timestep too small" on the reference feed
    ngspice(harness.deck("levels of the whole converter", levels, root,
                         includes=includes, quiet_step=2e-9), folder, "levels")
    columns = waves.read_wrdata(folder / "waves.txt", harness.RECORDED + ["top_p", "top_n"])
    threshold = harness.THRESHOLD_SHARE * float(setting["vdd"])
    found = waves.conversions(columns, harness.PERIOD, harness.TRACK, len(levels), threshold)

    missing = [number for number, item in enumerate(found) if item.code is None]
    if missing:
        figure("eoc_margin_ns", min(item.eoc_margin for item in found) * 1e9)
        raise waves.WavesError(f"no eoc in conversion {missing[0]}")

    record = folder / "levels.txt"
    record.write_text("".join(f"{level:.9g} {item.code}\n" for level, item in zip(levels, found))
                      + f"end {len(found)}\n")
    levels_read, codes = linearity.read_levels(record)
    fit = linearity.best_fit(levels_read, codes, vref)

    # the model with the parameters of this corner, on the same inputs
    parameters = model.block_parameters(setting, root, folder)
    image = model.build(root, folder)
    predicted, predicted_plates = model.levels(image, parameters, folder, levels, name="model_levels")
    model_error = model.worst_difference(predicted, [item.code for item in found])
    plates = model.transistor_plates(columns, found, threshold)
    plate_error = model.worst_plate_difference(predicted_plates, plates) / parameters.lsb

    figure("fit_error_lsb", fit.fit_error_lsb)
    figure("gain_error_pct", fit.gain_error_pct)
    figure("offset_error_lsb", fit.offset_error_lsb)
    figure("eoc_margin_ns", min(item.eoc_margin for item in found) * 1e9)
    figure("comparisons_min", min(item.comparisons for item in found))
    figure("comparisons_max", max(item.comparisons for item in found))
    figure("top_plate_gain", gain)
    figure("held_signal_gain", held)
    figure("model_held_gain", parameters.held_gain)
    figure("held_gain_error_pct", 100 * (parameters.held_gain / held - 1))
    figure("full_scale_v", full_scale * vref)
    # as a share of the array, which holds whatever the corner and the extraction make of a unit
    figure("cp_pct", 100 * linearity.top_plate_share(gain))
    figure("model_error_lsb", model_error)
    figure("model_top_plate_lsb", plate_error)
    for number, item in enumerate(found):
        figure(f"code_{number}", item.code)
    for number, code in enumerate(predicted):
        figure(f"model_code_{number}", code)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, linearity.LevelsError, waves.WavesError, RecordError) as error:
        sys.stderr.write(f"levels: {error}\n")
        sys.exit(1)
