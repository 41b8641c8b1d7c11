# the tester trims at these conditions, whatever the corner
TRIM_TEMP = 27
TRIM_VDD = 1.2

# 1 GHz over 10 MHz gain of the typical die at bias code 8 with the samplers in hold, and about half a
# code step there, measured on each netlist that is simulated
# (python3 -m beige.bench ratios --corner tt, with and without --extracted)
RATIO_TARGETS = {"extracted": (0.99113, 0.0011), "schematic": (1.00293, 0.0006)}
OFFSET_TOLERANCE_MV = 0.45


def trim_bias(die, target, tolerance):
    # binary search for the highest code whose ratio stays at or below the target, then the nearer
    # neighbour; a die whose ratio stays below the target at every code rails at 15, a fast one at 0
    code = 0
    for bit in (8, 4, 2, 1):
        if die.ratio(code | bit) <= target:
            code |= bit
    candidates = {code: die.ratio(code)}
    if code < 15:
        candidates[code + 1] = die.ratio(code + 1)
    best = min(candidates, key=lambda c: (abs(candidates[c] - target), c))
    die.set_bias(best)
    # two neighbours on either side of the target leave at most half their step, which is wider than the
    # tolerance at the low codes; a rail, or a ratio that does not rise, is a miss outside the tolerance
    bracketed = len(candidates) == 2 and min(candidates.values()) <= target <= max(candidates.values())
    return best, candidates[best], not bracketed and abs(candidates[best] - target) > tolerance


def trim_offset(die):
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if die.offset_mv(code | bit) >= 0:
            code |= bit
    candidates = {code: die.offset_mv(code)}
    if code < 31:
        candidates[code + 1] = die.offset_mv(code + 1)
    best = min(candidates, key=lambda c: (abs(candidates[c]), c))
    die.set_offset(best)
    rail = best in (0, 31) and abs(candidates[best]) > OFFSET_TOLERANCE_MV
    return best, candidates[best], rail


def trim(die, target=None):
    default, tolerance = RATIO_TARGETS[die.netlist]
    target = default if target is None else target
    die.move(TRIM_TEMP, TRIM_VDD)
    bias, ratio, bias_miss = trim_bias(die, target, tolerance)
    offset, residual, offset_rail = trim_offset(die)
    die.move(*die.corner_conditions)
    print(f"trim_temp_c = {TRIM_TEMP}")
    print(f"trim_vdd_v = {TRIM_VDD}")
    print(f"bias_code = {bias}")
    print(f"gain_ratio = {ratio:.5f}")
    print(f"gain_ratio_target = {target:.5f}")
    print(f"offset_code = {offset}")
    print(f"trim_residual_mv = {residual:.4f}")
    if bias_miss:
        place = " at a rail" if bias in (0, 15) else ""
        print(f"trim: bias code {bias}{place} leaves gain ratio {ratio:.4f} against {target}")
    if offset_rail:
        print(f"trim: offset code stopped at rail {offset} with {residual:.3f} mV left")
    return bias_miss or offset_rail
