"""Model bench: the real-number model with the parameters of block runs at the corner."""

import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import dac_ratio, histogram, spectrum, waves
from .records import RecordError, read_codes, read_plates
from .run import SimulationError, bench_deck, environment, figure, named_value, ngspice

SOURCES = ["tb_model.sv", "adc_model.sv", "sampler_model.sv", "dac_model.sv",
           "comparator_model.sv", "clock_model.sv"]
LEVELS = 5
COMPARISONS = 10
UNITS = 256
ELEMENT_UNITS = dict(zip(dac_ratio.ELEMENTS, (128, 64, 32, 16, 8, 4, 2, 1, 1)))
# elements whose bottom plates follow the input in track and return to vcm once the sampling
# switches have opened, as track_select feeds their drivers' vcm gates
TRACKED = ("c3", "c1")

SINE_SAMPLES = 4096
SINE_CYCLES = 2007
SINE_DBFS = -0.5
# peak differential input of a 2 Vpp sine
FULL_INPUT = 1.0
# a ramp over 103% of full scale at 12 hits a code, so one hit is 0.083 LSB of DNL
RAMP_OVERDRIVE = 1.03
RAMP_HITS = 12

# the last pedestal is read at 4.48 us, and the settling steps after it are not used
SAMPLER_STOP = ".csparam stop=7.2e-6"
SAMPLER_EARLY_STOP = ".csparam stop=4.5e-6"

# error sources that the parameter file can switch off, for the noise budget
SWITCHES = ("kt_c", "tracking", "pedestal", "settling", "hold_leakage")


@dataclass
class Parameters:
    vref: float
    vcm: float
    kelvin: float
    seed: int
    c_array: float
    top_plate_gain: float
    steps: dict
    residues: dict
    ron: list
    pedestal_p: list
    pedestal_n: list
    offset: float
    noise: float
    # current that a held plate at vcm loses through its open switch, at the sampler's levels
    leakage: list = field(default_factory=lambda: [0.0] * LEVELS)
    rsource: float = 50.0
    switches: dict = field(default_factory=lambda: {name: 1 for name in SWITCHES})

    @property
    def c_total(self):
        """Everything on one top plate, array and parasitic, from the top-plate gain."""
        return self.c_array / self.top_plate_gain

    @property
    def c_track(self):
        """What the sampler charges in track, less the tracked elements that follow the input."""
        tracked = sum(ELEMENT_UNITS[name] for name in TRACKED)
        return self.c_total - self.c_array * tracked / UNITS

    @property
    def held_gain(self):
        """Differential held signal over input, after the tracked elements return to vcm."""
        share = 0.0
        for name in TRACKED:
            step = self.steps[name]
            share += (step.p_up / (self.vref - self.vcm) + step.n_up / -self.vcm) / 2
        return 1 - share

    @property
    def lsb(self):
        """Top-plate LSB: the whole differential swing over 1022 codes, as dac_ratio takes it."""
        try:
            return dac_ratio.weights(self.steps).lsb
        except dac_ratio.RatioError as error:
            raise SimulationError(f"dac steps: {error}") from None

    @property
    def full_scale(self):
        """Peak differential input at the ends of the code range."""
        return dac_ratio.CODES / 2 * self.lsb / self.held_gain

    @property
    def full_scale_less_offset(self):
        """Full scale at the end that the comparator offset moves inward.

        The offset shifts the whole transfer by its input-referred value, so one end of a
        symmetric input clips first, whatever the offset's sign.
        """
        return self.full_scale - abs(self.offset) / self.held_gain


def sampler_deck(root, includes):
    """The sampler bench, stopped once the last pedestal of the five levels is read."""
    text = bench_deck(root / "benches" / "sampler.sp", root, includes)
    if text.count(SAMPLER_STOP) != 1:
        raise SimulationError(f"the sampler deck has no line {SAMPLER_STOP!r}")
    return text.replace(SAMPLER_STOP, SAMPLER_EARLY_STOP)


def leakage_deck(includes):
    """The open switch of one sampler in hold, its plate held at vcm, at the five input levels."""
    return "\n".join([
        "hold leakage of one sampling switch, its plate held at vcm",
        *[f".include {item}" for item in includes],
        "vsupply vdd 0 {vdd}",
        "vclock clks 0 0",
        "vclockb clksb 0 {vdd}",
        "vlevel vin 0 0",
        "vplate top 0 {vcm}",
        "vopposite opposite 0 {vcm}",
        "xswitch vin top opposite clks clksb vdd 0 sampler",
        ".control",
        f"dc vlevel 0 1.0 {1.0 / (LEVELS - 1)}",
        "let leakage = -i(vplate)",
        "let k = 0",
        f"while k < {LEVELS}",
        "  let value = leakage[k]",
        '  echo "leakage at level $&k: $&value"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])


def array_deck(includes):
    return "\n".join([
        "top-plate capacitance of one array, every bottom plate grounded",
        *[f".include {item}" for item in includes],
        "xarray top 0 0 0 0 0 0 0 0 0 0 dac_unit_array",
        "vtop top 0 dc {vcm} ac 1",
        ".ac lin 1 1meg 1meg",
        ".control",
        "run",
        "let c_array = abs(imag(i(vtop)))/(2*pi*1e6)",
        'echo "c_array = $&c_array"',
        ".endc",
        ".end",
        "",
    ])


def level_values(log, prefix, count):
    """Lines "PREFIX k: v1 [v2 ...]" for k = 0 to count-1, as lists of floats."""
    found = {}
    for line in log.splitlines():
        text = line.strip().strip('"')
        if not text.startswith(prefix):
            continue
        head, _, tail = text[len(prefix):].partition(":")
        try:
            index = int(head)
            values = [float(word) for word in tail.split()]
        except ValueError:
            raise SimulationError(f"garbled line: {line.strip()!r}") from None
        if index in found or not 0 <= index < count or not values \
                or not all(map(math.isfinite, values)):
            raise SimulationError(f"garbled line: {line.strip()!r}")
        found[index] = values
    if sorted(found) != list(range(count)):
        raise SimulationError(f"lines '{prefix}' incomplete: {sorted(found)}")
    return [found[index] for index in range(count)]


def read_residues(log):
    """{element: (P plate, N plate)} from the lines "residue ELEMENT p n"."""
    found = {}
    for line in log.splitlines():
        words = line.strip().strip('"').split()
        if not words or words[0] != "residue":
            continue
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise SimulationError(f"garbled line: {line.strip()!r}") from None
        if len(values) != 2 or words[1] not in dac_ratio.ELEMENTS or words[1] in found \
                or not all(map(math.isfinite, values)):
            raise SimulationError(f"garbled line: {line.strip()!r}")
        found[words[1]] = tuple(values)
    missing = [element for element in dac_ratio.ELEMENTS if element not in found]
    if missing:
        raise SimulationError("no residue for " + ", ".join(missing))
    return found


def block_parameters(setting, root, folder):
    includes = [setting["header"], setting["netlist"]]
    benches = root / "benches"

    log = ngspice(array_deck(includes), folder, "array", shared=True)
    c_array = named_value(log, "c_array")

    log = ngspice(bench_deck(benches / "dac_ratio.sp", root, includes), folder, "dac", shared=True)
    try:
        steps = dac_ratio.read_steps(log)
    except dac_ratio.RatioError as error:
        raise SimulationError(f"dac steps: {error}") from None
    residues = read_residues(log)

    log = ngspice(bench_deck(benches / "comparator.sp", root, includes), folder, "comparator",
                 shared=True)
    offset = named_value(log, "offset_mv") * 1e-3

    log = ngspice(bench_deck(benches / "comparator_noise.sp", root, includes), folder,
                  "comparator_noise", shared=True)
    noise = named_value(log, "noise_mv") * 1e-3

    log = ngspice(sampler_deck(root, includes), folder, "sampler", shared=True)
    ron = [values[0] for values in level_values(log, "ron at level ", LEVELS)]
    pedestals = level_values(log, "pedestal at level ", LEVELS)
    if any(value <= 0 for value in ron):
        raise SimulationError(f"on-resistance not positive: {ron}")

    log = ngspice(leakage_deck(includes), folder, "leakage", shared=True)
    leakage = [values[0] for values in level_values(log, "leakage at level ", LEVELS)]

    vref, vcm = float(setting["vref"]), float(setting["vcm"])
    gain = sum(step.p_up for step in steps.values()) / (vref - vcm)
    if not 0.5 < gain < 1.1:
        raise SimulationError(f"top-plate gain {gain:.4f} is not plausible")
    if not 0.5e-12 < c_array < 10e-12:
        raise SimulationError(f"array capacitance {c_array:.4g} F is not plausible")

    # the N side's levels run from 1.0 V down to 0, so its table is turned round to rise
    return Parameters(
        vref=vref, vcm=vcm,
        kelvin=float(setting["temp"]) + 273.15,
        seed=int(setting["seed"] or 1),
        c_array=c_array, top_plate_gain=gain,
        steps=steps, residues=residues,
        ron=ron,
        pedestal_p=[values[0] for values in pedestals],
        pedestal_n=[values[1] for values in reversed(pedestals)],
        offset=offset, noise=noise, leakage=leakage,
    )


def parameter_lines(parameters):
    """The model's parameter file, one "name index value" line each."""
    lines = [("vref", 0, parameters.vref), ("vcm", 0, parameters.vcm),
             ("kelvin", 0, parameters.kelvin), ("rsource", 0, parameters.rsource),
             ("ctrack", 0, parameters.c_track), ("csample", 0, parameters.c_total),
             ("offset", 0, parameters.offset), ("noise", 0, parameters.noise),
             ("seed", 0, parameters.seed)]
    lines += [(name, 0, value) for name, value in parameters.switches.items()]
    for level in range(LEVELS):
        lines += [("ron", level, parameters.ron[level]),
                  ("pedestal_p", level, parameters.pedestal_p[level]),
                  ("pedestal_n", level, parameters.pedestal_n[level]),
                  ("leakage", level, parameters.leakage[level])]
    # the model counts element 8 as CL and 7 to 0 as C7 to C0
    for name in dac_ratio.ELEMENTS:
        index = 8 if name == "cl" else int(name[1])
        step = parameters.steps[name]
        lines += [("p_up", index, step.p_up), ("n_up", index, step.n_up),
                  ("p_down", index, step.p_down), ("n_down", index, step.n_down),
                  ("residue_p", index, parameters.residues[name][0]),
                  ("residue_n", index, parameters.residues[name][1]),
                  ("tracked", index, 1 if name in TRACKED else 0)]
    return "".join(f"{name} {index} {value:.9e}\n" for name, index, value in lines)


def build(root, folder):
    """The model compiled with the conversion control, in folder."""
    image = Path(folder) / "model.vvp"
    sources = [str(root / "model" / name) for name in SOURCES] + [str(root / "rtl" / "sar_logic.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not image.exists():
        sys.stderr.write(result.stdout[-2000:])
        raise SimulationError("the model did not compile")
    return image


def convert(image, parameters, folder, name, stimulus, **settings):
    """Run the model on one stimulus; the codes it wrote."""
    return run_model(image, parameter_lines(parameters), folder, name, stimulus, **settings)


def run_model(image, parameter_text, folder, name, stimulus, **settings):
    folder = Path(folder)
    parameter_file = folder / f"{name}.parameters"
    parameter_file.write_text(parameter_text)
    record = folder / f"{name}.codes"
    arguments = [f"+parameters={parameter_file.name}", f"+record={record.name}",
                 f"+stimulus={stimulus}"] + [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(["vvp", "-n", image.name] + arguments, cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        sys.stderr.write(result.stdout[-2000:])
        raise SimulationError(f"the model failed on {name}")
    return read_codes(record)


def sine(image, parameters, folder, name="sine", amplitude=None):
    if amplitude is None:
        amplitude = parameters.full_scale * 10 ** (SINE_DBFS / 20)
    codes = convert(image, parameters, folder, name, "sine", samples=SINE_SAMPLES,
                    cycles=SINE_CYCLES, amplitude=f"{amplitude:.9g}")
    return spectrum.analyse(codes, cycles=SINE_CYCLES)


def ramp(image, parameters, folder, name="ramp"):
    span = RAMP_OVERDRIVE * parameters.full_scale
    samples = int(math.ceil(RAMP_HITS * dac_ratio.CODES * RAMP_OVERDRIVE))
    codes = convert(image, parameters, folder, name, "ramp", samples=samples, updates=1,
                    low=f"{-span:.9g}", high=f"{span:.9g}")
    return histogram.analyse(histogram.count_hits(codes))


def levels(image, parameters, folder, inputs, name="levels"):
    """Codes of DC differential inputs, and the top-plate difference at each comparison."""
    (Path(folder) / f"{name}.inputs").write_text("".join(f"{value:.9e}\n" for value in inputs))
    codes = convert(image, parameters, folder, name, "levels", levels=f"{name}.inputs", updates=1,
                    plates=f"{name}.plates")
    return codes, read_plates(Path(folder) / f"{name}.plates", COMPARISONS)


def worst_difference(predicted, measured):
    """Largest code difference between two lists of codes of the same inputs."""
    if len(predicted) != len(measured) or len(predicted) == 0:
        raise SimulationError(f"{len(predicted)} codes against {len(measured)}")
    return max(abs(one - other) for one, other in zip(predicted, measured))


def transistor_plates(columns, found, threshold):
    """Top-plate difference of a whole-converter record at each rising comparator clock."""
    for name in ("compclk", "top_p", "top_n"):
        if name not in columns:
            raise SimulationError(f"the record has no column {name}")
    time = columns["time"]
    edges = waves.crossings(time, columns["compclk"], threshold)
    rows = []
    for item in found:
        inside = [edge for edge in edges if item.start < edge < item.end]
        rows.append([waves.value_at(time, columns["top_p"], edge)
                     - waves.value_at(time, columns["top_n"], edge) for edge in inside])
    return rows


def worst_plate_difference(predicted, measured):
    """Largest difference between two records of the top plates at the same comparisons."""
    if len(predicted) != len(measured) or len(predicted) == 0:
        raise SimulationError(f"{len(predicted)} conversions against {len(measured)}")
    worst = 0.0
    for number, (one, other) in enumerate(zip(predicted, measured)):
        if len(one) != len(other) or len(one) == 0:
            raise SimulationError(f"conversion {number}: {len(one)} comparisons against {len(other)}")
        for first, second in zip(one, other):
            difference = abs(first - second)
            if not math.isfinite(difference):
                raise SimulationError(f"conversion {number}: a top-plate difference is not finite")
            worst = max(worst, difference)
    return worst


def main():
    setting = environment()
    root = Path.cwd()
    folder = Path(setting["dir"])

    parameters = block_parameters(setting, root, folder)
    image = build(root, folder)
    tone = sine(image, parameters, folder)
    full_tone = sine(image, parameters, folder, name="sine_2vpp", amplitude=FULL_INPUT)
    linearity = ramp(image, parameters, folder)

    figure("sndr_db", tone.sndr_db)
    figure("sndr_2vpp_db", full_tone.sndr_db)
    figure("sfdr_db", tone.sfdr_db)
    figure("enob", tone.enob)
    figure("signal_dbfs", tone.signal_dbfs)
    figure("dnl_lsb", abs(linearity.worst_dnl))
    figure("dnl_code", linearity.worst_dnl_code)
    figure("inl_lsb", abs(linearity.worst_inl))
    figure("missing_codes", linearity.missing_codes)
    figure("offset_mv", parameters.offset * 1e3)
    # ngspice's devices are silent in a transient
    print("comparator noise: input-referred estimate from .noise (benches/comparator_noise.sp)")
    figure("comparator_noise_lsb", parameters.noise / parameters.lsb)
    figure("ron_max_ohm", max(parameters.ron))
    figure("hold_leakage_max_na", max(parameters.leakage) * 1e9)
    figure("top_plate_gain", parameters.top_plate_gain)
    figure("held_gain", parameters.held_gain)
    figure("full_scale_v", parameters.full_scale)
    figure("full_scale_less_offset_v", parameters.full_scale_less_offset)
    figure("c_total_pf", parameters.c_total * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, RecordError, spectrum.SpectrumError, histogram.HistogramError) as error:
        sys.stderr.write(f"model: {error}\n")
        sys.exit(1)
