# Trim search
#
# The same search as steer_cal: a 4-bit successive approximation from the trim's MSB, run twice with the
# sense loads exchanged, the decision read XOR swap, and the two codes averaged with rounding up.

BITS = 4
PRESET = 8


def search_pass(decision, swap):
    """One pass. decision(code, swap) is the comparator's latched output for that trial code, high when
    load A carries more current. Returns the pass code."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)

        # keep the bit while the unit reads smaller than its reference
        unit_larger = bool(decision(trial, swap)) != bool(swap)
        if not unit_larger:
            code = trial
    return code


def combine(code_a, code_b):
    return (code_a + code_b + 1) >> 1


def calibrate(decision):
    """Both passes of one unit. Returns (stored code, pass A code, pass B code)."""
    code_a = search_pass(decision, swap=0)
    code_b = search_pass(decision, swap=1)
    return combine(code_a, code_b), code_a, code_b


def step_comparator(balance, offset):
    """Comparator in trim steps: the unit equals its reference at code `balance` (half-step cell included),
    and `offset` is the comparator's input offset in steps, positive towards load A."""
    def decision(code, swap):
        unit_minus_reference = code - balance
        difference = -unit_minus_reference if swap else unit_minus_reference
        return difference + offset > 0
    return decision
