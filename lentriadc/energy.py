"""Energy drawn from Vref and Vcm by the tri-level switching, by charge accounting.

Each side's top plate floats on 256 units during the conversion. A switching event moves
some bottom plates; the top plate follows by the capacitance-weighted mean of their moves,
and a source delivers the charge of every capacitor whose bottom plate it holds after the
event. Energies are in units of C*Vref^2, C being one unit, with Vcm at Vref/2 and no
top-plate parasitic.
"""

# C7 to C0, then CL
UNITS = (128, 64, 32, 16, 8, 4, 2, 1, 1)
TOTAL = sum(UNITS)
BITS = 10
REFERENCE, COMMON, GROUND = 1.0, 0.5, 0.0


def event(before, after):
    """Energy from (vref, vcm) of one side's move from the bottom levels before to after."""
    moves = [new - old for old, new in zip(before, after)]
    top = sum(units * move for units, move in zip(UNITS, moves)) / TOTAL
    reference = common = 0.0
    for units, move, level in zip(UNITS, moves, after):
        charge = units * (move - top)
        if level == REFERENCE:
            reference += REFERENCE * charge
        elif level == COMMON:
            common += COMMON * charge
    return reference, common


def conversion(code):
    """Energy from (vref, vcm) of both sides over the nine switching events of one code.

    Decision k (k = 1 to 8) moves pair C(8-k): a one sends the P side to ground and the N
    side to vref. Decision 9 moves the P side's CL alone, and decision 10 moves nothing.
    """
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} outside 0 to {(1 << BITS) - 1}")
    side_p = [COMMON] * len(UNITS)
    side_n = [COMMON] * len(UNITS)
    reference = common = 0.0
    for index in range(len(UNITS)):
        one = (code >> (BITS - 1 - index)) & 1
        new_p, new_n = list(side_p), list(side_n)
        new_p[index] = GROUND if one else REFERENCE
        if index < len(UNITS) - 1:
            new_n[index] = REFERENCE if one else GROUND
        for old, new in ((side_p, new_p), (side_n, new_n)):
            from_reference, from_common = event(old, new)
            reference += from_reference
            common += from_common
        side_p, side_n = new_p, new_n
    return reference, common


def mean_energy():
    """Mean over all codes of the energy from vref and vcm together."""
    codes = range(1 << BITS)
    return sum(sum(conversion(code)) for code in codes) / len(codes)
