import re

# TIMING
DAC_READ_EARLY = 3e-9  # before the rising edge that ends phase 2
OUT_READ_EARLY = 5e-9  # before the edge two cycles after busy falls
# The run starts inside phase 2 of the first cycle, a reset, with its switches already closed.
START_INSIDE = 8e-9    # from the middle of cycle 0 to t = 0

BITS = 8


class BenchError(Exception):
    pass


def lsb(vrefh, vrefl):
    return (vrefh - vrefl) / 2 ** BITS


def ideal_output(code, vrefh, vrefl):
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"code {code} out of range")
    return vrefl + (vrefh - vrefl) * code / 2 ** BITS


def error_lsb(measured, code, vrefh, vrefl):
    return (measured - ideal_output(code, vrefh, vrefl)) / lsb(vrefh, vrefl)


def midscale_dnl(v_7f, v_80, vrefh, vrefl):
    """Step from 0x7F to 0x80 in ideal LSB, less one."""
    return (v_80 - v_7f) / lsb(vrefh, vrefl) - 1.0


def worst(values):
    """The value farthest from zero, sign kept."""
    if not values:
        raise BenchError("no values to judge")
    return max(values, key=abs)


# SEQUENCE
class Schedule:
    """Cycle-by-cycle levels of the sequencer outputs for back-to-back conversions.

    Cycle k starts at the rising clk edge edge(k). Cycle 0 is a reset whose phase 2 is
    already running at t = 0, where the operating point is solved. A conversion occupies
    cycles k0 (reset) to k0+8 and the hold swap happens at the edge that starts cycle
    k0+9, which may also start the next conversion.
    """

    def __init__(self, period):
        self.period = period
        self.origin = -period / 2 - START_INSIDE
        self.cycles = []       # dicts of levels, one per cycle
        self.conversions = []  # (code, first cycle)

    def cycle(self, dbit=0, rst_cyc=0, track=0):
        self.cycles.append(dict(dbit=dbit, rst_cyc=rst_cyc, track=track))
        return len(self.cycles) - 1

    def reset(self):
        return self.cycle(rst_cyc=1)

    def convert(self, code):
        if not 0 <= code < 2 ** BITS:
            raise BenchError(f"code {code} out of range")
        first = self.reset()
        for i in range(BITS):
            self.cycle(dbit=(code >> i) & 1, track=1 if i == BITS - 1 else 0)
        self.conversions.append((code, first))
        return first

    def idle(self, count):
        for _ in range(count):
            self.cycle()

    def level(self, name, k):
        """Level of a sequencer output in cycle k, zero past the end."""
        if name == "sel":
            # sel toggles at the edge that ends cycle 8 of every conversion
            return sum(1 for _, first in self.conversions if first + BITS + 1 <= k) % 2
        if name == "soft":
            return 1 if any(first + BITS + 1 == k for _, first in self.conversions) else 0
        if 0 <= k < len(self.cycles):
            return self.cycles[k][name]
        return 0

    def edge(self, k):
        return self.origin + k * self.period

    def dac_read_time(self, first, cycle):
        """End of phase 2 of conversion cycle `cycle` (0 is the reset cycle)."""
        return self.edge(first + cycle + 1) - DAC_READ_EARLY

    def out_read_time(self, first):
        """Two cycles after busy falls at the edge that starts cycle first+9."""
        return self.edge(first + BITS + 1 + 2) - OUT_READ_EARLY

    def total_cycles(self):
        return len(self.cycles)

    def stop_time(self):
        return self.edge(len(self.cycles))


def pwl_text(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


# LOG READING
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(text, names):
    """Values printed as 'name = number'; every name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise BenchError(f"{m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError("missing from the log: " + ", ".join(missing))
    return found
