"""Cycle-by-cycle twin of rtl/modgen.sv for the model."""

FRACTION = 20
STEP_BASE = 1070
WALK_CYCLES = 7
QUARTER = {0: 500, 1: 250, 2: 100, 3: 50}


def codes(rate, cycles, hold_code=0):
    """Codes after reset is released with ramp high, one a clock cycle.

    The first code is the one the generator shows on the first clock edge after its
    two-stage reset synchroniser lets it run. ramp's own synchroniser is cleared with the
    reset and fills on the same edges, so ramp held high through reset takes no extra cycle.
    """
    quarter_length = QUARTER[rate]
    step = STEP_BASE * (500 // quarter_length) ** 2
    code = hold_code
    settled = hold_code == 0
    walk_count = 0
    slope = 0
    position = 0
    phase = 0
    quarter = 0
    top = 256 << FRACTION

    sequence = []
    for _ in range(cycles):
        if not settled:
            if walk_count == WALK_CYCLES - 1:
                walk_count = 0
                code -= 1
                settled = code == 0
            else:
                walk_count += 1
        elif quarter == 3 and phase >= quarter_length - 1:
            # lower vertex, loaded rather than summed
            position = slope = phase = quarter = 0
            code = 0
        else:
            position += slope
            slope += step if quarter in (0, 3) else -step
            if phase >= quarter_length - 1:
                phase = 0
                quarter = (quarter + 1) % 4
            else:
                phase += 1
            code = 0 if position < 0 else 255 if position >= top else position >> FRACTION
        sequence.append(code)
    return sequence
