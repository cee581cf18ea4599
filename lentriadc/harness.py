"""The whole-converter testbench: sources, loads and the record it writes."""

PERIOD = 1e-6
TRACK = 250e-9
BITS = 10
THRESHOLD_SHARE = 0.5

RECORDED = ["clks", "eoc", "compclk"] + [f"code{bit}" for bit in range(BITS)]

# kept for reading one conversion by eye, with one bottom plate of the P side's C7
INSIDE = ["top_p", "top_n", "ready", "decision", "c7"]

PROBES = {
    "compclk": "v(xadc.xcore.compclk)",
    "clks": "v(clks)",
    "eoc": "v(eoc)",
    "top_p": "v(xadc.xcore.top_p)",
    "top_n": "v(xadc.xcore.top_n)",
    "ready": "v(xadc.ready)",
    "decision": "v(xadc.decision)",
    "c7": "v(xadc.xcore.c7_p)",
}


# each source's inductance sits next to the source and its resistance next to the chip. With the
# inductance between a resistor and the chip, a levels run stopped with "timestep too small" on the
# node between them, where a comparator clock edge began after a quiet stretch
REFERENCES = [
    "vrefsource ref_source 0 {vref}",
    "lref ref_source ref_feed 1n",
    "rref ref_feed vref 20",
    "vcmsource cm_source 0 {vcm}",
    "lcm cm_source cm_feed 1n",
    "rcm cm_feed vcm 20",
    "vrefgndsource refgnd_source 0 0",
    "lrefgnd refgnd_source refgnd_feed 1n",
    "rrefgnd refgnd_feed refgnd 20",
]

# the supply rises from zero, so every capacitor, the boost capacitors too, starts uncharged
POWER_UP = 20e-9


# a conversion takes steps of at most 0.5 ns, as ripple at fast with 1 ns steps stopped with "timestep
# too small" on the reference line where a comparator clock edge began; track and idle take up to 5 ns
PACE_FREQUENCY = 75e6
QUIET_STEP = 5e-9


def pacing():
    """Three sines on capacitors of their own, live only while clks and eoc are both low."""
    lines = [
        "* while a conversion runs, the truncation error of three sines 120 degrees apart holds every",
        "* step under 0.5 ns. tmax holds for the whole run, and the code models that set breakpoints",
        "* crash the gmin stepping of the operating point.",
        "bconverting converting 0 v = max(0, 1 - v(clks)/{vdd}) * max(0, 1 - v(eoc)/{vdd})",
    ]
    for phase in range(3):
        lines += [
            f"bpace{phase} pace{phase} 0 v = v(converting) * sin(2*pi*{PACE_FREQUENCY:.6g}*time + {phase}*2*pi/3)",
            f"cpace{phase} pace{phase} 0 1p",
        ]
    return lines


def probe(name):
    return PROBES.get(name, f"v({name})")


def input_sources(levels, edge=5e-9):
    """PWL sources for vinp and vinn, one differential level per sample-clock period."""
    positive, negative = ["0 {vcm}"], ["0 {vcm}"]
    for number, level in enumerate(levels):
        start = number * PERIOD + 1e-9
        previous = levels[number - 1] if number else 0.0
        for instant, value in ((start, previous), (start + edge, level)):
            sign = "+" if value >= 0 else "-"
            other = "-" if value >= 0 else "+"
            positive.append(f"{instant:.12g} {{vcm {sign} {abs(value) / 2:.9g}}}")
            negative.append(f"{instant:.12g} {{vcm {other} {abs(value) / 2:.9g}}}")
    return (
        "vinputp input_p 0 PWL(" + " ".join(positive) + ")\n"
        "vinputn input_n 0 PWL(" + " ".join(negative) + ")\n"
    )


def square_ripple(stop, amplitude=0.03, frequency=8e6, edge=1e-9, phase_steps=8):
    """PWL of a square ripple whose phase moves by 1/phase_steps of its period each conversion."""
    half = 0.5 / frequency

    def level(instant):
        conversion = int(instant // PERIOD)
        offset = (conversion % phase_steps) * 2 * half / phase_steps
        return amplitude / 2 if ((instant - offset) // half) % 2 == 0 else -amplitude / 2

    changes = set()
    for conversion in range(int(round(stop / PERIOD)) + 1):
        offset = (conversion % phase_steps) * 2 * half / phase_steps
        start = conversion * PERIOD
        changes.add(start)
        boundary = start + offset
        while boundary < start + PERIOD:
            changes.add(boundary)
            boundary += half
    points = [(0.0, level(0.0))]
    for instant in sorted(changes):
        if instant <= 0 or instant >= stop:
            continue
        before, after = level(instant - edge / 10), level(instant + edge / 10)
        if before != after:
            points += [(instant, before), (instant + edge, after)]
    return " ".join(f"{instant:.12g} {value:.6g}" for instant, value in points)


def reset_source(pulses=()):
    """PWL of the reset pin: high from power-up to 100 ns, then over each (start, stop) of pulses."""
    points = f"0 0 {POWER_UP:.3g} {{vdd}} 100n {{vdd}} 100.1n 0"
    last = 100.1e-9
    for start, stop in pulses:
        if not last < start < stop:
            raise ValueError(f"reset pulse from {start:g} to {stop:g} s")
        points += (f" {start:.12g} 0 {start + 100e-12:.12g} {{vdd}}"
                   f" {stop:.12g} {{vdd}} {stop + 100e-12:.12g} 0")
        last = stop + 100e-12
    return f"PWL({points})"


def deck(title, levels, root, ripple=False, bounce=False, includes=(), record="waves.txt",
         measures="", control="", logic_delay=500e-12, paced=True, quiet_step=QUIET_STEP, resets=()):
    """Text of a whole-converter deck converting one level per period.

    With ripple the square wave rides on vdd; with bounce it moves the chip's vss against the
    board ground (node 0), to which the inputs, references and clock are referred. Without paced
    every step is held to 0.5 ns for the whole run. resets adds reset pulses, each (start, stop)
    in seconds, to the one at power-up.
    """
    stop = len(levels) * PERIOD
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".include {root}/spice/dac_drive.spice",
        f".include {root}/spice/adc_core.spice",
        f".include {root}/spice/lentriadc.spice",
        f'.model sar_logic_cosim d_cosim simulation="{root}/build/logic/sar_cosim.so" '
        f"delay={logic_delay:.3g}",
        "",
        "* supply, from zero at power-up",
    ]
    ground = "vss" if bounce else "0"
    ramp = f"PWL(0 0 {POWER_UP:.3g} {{vdd}})"
    if ripple:
        lines += [
            f"vsupply supply_dc {ground} {ramp}",
            f"vripple vdd supply_dc PWL({square_ripple(stop)})",
        ]
    else:
        lines.append(f"vsupply vdd {ground} {ramp}")
    if bounce:
        lines.append(f"vbounce vss 0 PWL({square_ripple(stop)})")
    lines += [
        "",
        "* references through their source impedance",
        *REFERENCES,
        "",
        "* inputs and clocks",
        input_sources(levels).rstrip(),
        "rinputp input_p vinp 50",
        "rinputn input_n vinn 50",
        f"vclock clock_source 0 PULSE({{vdd}} 0 {TRACK:.6g} 100p 100p "
        f"{PERIOD - TRACK - 100e-12:.6g} {PERIOD:.6g})",
        "rclock clock_source clks 50",
        f"vreset reset_source 0 {reset_source(resets)}",
        "rreset reset_source reset 50",
        "",
        "xadc vinp vinn vref vcm refgnd clks reset "
        + " ".join(f"code{bit}" for bit in range(BITS - 1, -1, -1))
        + f" eoc vdd {ground} lentriadc",
        "",
        "* next-stage loads",
    ]
    lines += [f"cload{bit} code{bit} 0 10f" for bit in range(BITS)]
    lines += ["cloadeoc eoc 0 10f", ""]
    lines += [
        "* the direct newton step of the operating point fails on the closed loop at slow, and stacked",
        "* driver nodes that float while both their devices are off stop the transient without a shunt",
        ".option method=gear reltol=1e-4 noopiter rshunt=1e12",
        "* the samplers hold during reset, so the top plates start at vcm",
        ".ic v(xadc.xcore.top_p)={vcm} v(xadc.xcore.top_n)={vcm}",
    ]
    if paced:
        lines += [*pacing(), f".tran 1n {stop:.6g} 0 {quiet_step:.3g}"]
    else:
        lines += [
            "* steps are held to 0.5 ns, since with the usual truncation tolerance and 1 ns steps ripple at fast",
            "* stopped with \"timestep too small\" on the reference line as a comparator clock edge began",
            f".tran 1n {stop:.6g} 0 0.5n",
        ]
    lines += [
        ".save " + " ".join(probe(name) for name in RECORDED + INSIDE),
    ]
    if measures:
        lines.append(measures.rstrip())
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* ngspice lowers trtol from 7 to 1 in any circuit with a code model, which halved the steps",
        "* inside a conversion, so xtrtol sets it back to 7",
        "set xtrtol=7",
        "run",
        f"wrdata {record} " + " ".join(probe(name) for name in RECORDED + INSIDE),
    ]
    if control:
        lines.append(control.rstrip())
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
