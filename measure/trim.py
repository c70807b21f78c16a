import math

from measure.conversion import BenchError

TRIM_BITS = 4
TRIM_CODES = 2 ** TRIM_BITS

# Midscale DNL falls as the trim code rises, because every trim unit adds to Cf.
DNL_FALLS_WITH_CODE = True

# Nominal midscale DNL step of one trim code (ratio bench without mismatch)
STEP_LSB = 0.26


def keep(dnl):
    """Whether a trial code stays set.

    The threshold sits half a nominal step on the far side of zero, so the last code kept has
    dnl(c) > -step/2 while the next one has dnl(c) - step <= -step/2, which leaves dnl(c)
    within half a step of zero instead of up to one step above it.
    """
    if DNL_FALLS_WITH_CODE:
        return dnl > -STEP_LSB / 2
    return dnl < STEP_LSB / 2


def search(measure_dnl):
    """Successive search from code 8 on the sign of measure_dnl(code) against the threshold.

    Returns the final code and the (code, dnl) pairs tried, in order.
    """
    code = 0
    tried = []
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        dnl = measure_dnl(trial)
        if dnl is None or math.isnan(dnl):
            raise BenchError(f"no midscale DNL at trim {trial}")
        tried.append((trial, dnl))
        if keep(dnl):
            code = trial
    return code, tried


# RATIO SOLUTION
def solve_cycle(y0, y1, y2, y3, vbit):
    """a, b and c of y(i) = a y(i-1) + b vbit(i) + c from reset and bits 1, 0, 0."""
    if vbit <= 0:
        raise BenchError("bit voltage must be positive")
    if abs(y2 - y1) < 1e-9:
        raise BenchError("no decay between cycles 1 and 2")
    a = (y3 - y2) / (y2 - y1)
    c = y2 - a * y1
    b = (y1 - a * y0 - c) / vbit
    if not (0.2 < a < 0.8 and 0.2 < b < 0.8):
        raise BenchError(f"cycle solution out of range: a={a:.4f} b={b:.4f}")
    return a, b, c


def dnl_from_cycle(a, b, vbit, lsb_volts):
    """Midscale DNL implied by the cycle equation.

    0x80 sends its one bit in the last cycle and 0x7F sends seven bits in the
    cycles before, so y0 and c cancel in the step.
    """
    step = b * vbit * (1.0 - sum(a ** j for j in range(1, 8)))
    return step / lsb_volts - 1.0


def interpolate(low, high, code):
    """Linear in trim code between the solutions at codes 0 and 15."""
    share = code / (TRIM_CODES - 1)
    return tuple(lo + (hi - lo) * share for lo, hi in zip(low, high))
