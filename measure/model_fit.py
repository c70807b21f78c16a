import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

from measure.conversion import BITS, BenchError, Schedule
from measure.deck import core_deck, read_run, run_deck

TRIM_TOP = 15
# Output levels at which the op-amps' DC transfer is read, above vcm
LEVELS = (0.0, 0.2, 0.4, 0.6)
# SETTLING READS
# Each phase's settling is read as the move over its last SETTLE_WINDOW at the rate it still has at
# the end, against the step it makes. That bounds what is left for a time constant up to 7 ns, and
# holds through the slewing and the ringing early in the phase, which no exponential fits.
SETTLE_SPACING = 2e-9
SETTLE_WINDOW = 5e-9
# The hold caps' plates, ta and ba for cap a, tb and bb for cap b
HOLD_ARRAY = "xhold.xarray"


# OP-AMP DC TRANSFER
def opamp_deck(corner, root):
    """Both op-amps at their DC operating points for output levels vcm + LEVELS: the DAC op-amp in
    the core with every switch open, and the hold op-amp with its output load. A behavioural
    source in the bench drives each inverting input to vcm + out - level, which settles each
    output within the input voltage of its level."""
    levels = " ".join(f"{corner.vcm + level:.6g}" for level in LEVELS)
    lines = [f"DC transfer of the op-amps at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {os.path.join(root, 'cells', 'gcdac_trackhold.spice')}",
             "",
             "* SUPPLY, REFERENCES AND BIAS",
             f"vdd vdd 0 {corner.vdd}",
             f"vrefh vrefh 0 {corner.vrefh}",
             f"vrefl vrefl 0 {corner.vrefl}",
             f"vcm vcm 0 {corner.vcm}",
             "xbias ib_dac ib_hold low vdd 0 gcdac_bias",
             f"vlevel level 0 {corner.vcm}",
             "",
             "* DAC OP-AMP IN THE CORE",
             "* Phase and reset switches open, trim at code 8, powered up, dac_out with the route to the hold.",
             "xcore dac_out dac_out sum vrefh vrefl vcm ib_dac low low high low high low low high low",
             "+ low low low high high low vdd 0 gcdac_core",
             "xw_dac_out dac_out 0 cparasitic c=8f",
             "bsum sum 0 v = v(vcm) + v(dac_out) - v(level)",
             "vlow low 0 0",
             f"vhigh high 0 {corner.vdd}",
             "",
             "* HOLD OP-AMP",
             "* Non-inverting input on vcm as the held reference, powered up and driving the load of out.",
             "xhamp vcm hsum out ib_hold high low high low vdd 0 gcdac_holdamp",
             "bhsum hsum 0 v = v(vcm) + v(out) - v(level)",
             "vmid mid 0 0.6",
             "rload out mid 100k",
             "",
             "* The open compensation and cap nodes leave the first Newton steps singular without a shunt.",
             ".option rshunt=1e12",
             "",
             ".control",
             f"foreach point {levels}",
             "alter vlevel dc = $point",
             "op",
             "print v(sum) v(dac_out) v(hsum) v(out)",
             "end",
             ".endc", ".end", ""]
    return "\n".join(lines)


_POINT = re.compile(r"^(v\((?:sum|dac_out|hsum|out)\))\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")


def read_points(text):
    """The op-amps' inputs and outputs at each level, from the printed operating points."""
    columns = {"v(sum)": [], "v(dac_out)": [], "v(hsum)": [], "v(out)": []}
    for line in text.splitlines():
        m = _POINT.match(line.strip())
        if m:
            columns[m.group(1)].append(float(m.group(2)))
    if any(len(values) != len(LEVELS) for values in columns.values()):
        raise BenchError("operating points missing from the op-amp run: "
                         + ", ".join(f"{k} {len(v)}" for k, v in columns.items()))
    return columns


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError("a line needs two or more points")
    n = len(xs)
    mx = sum(xs) / n
    my = sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise BenchError("points share one abscissa")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def opamp_figures(inputs, outputs, vcm):
    """Gain and offset from inputs and outputs at several levels. The inverting input sits at
    vcm + offset - x / gain for an output x above vcm."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise BenchError("three or more operating points are needed")
    slope, intercept = line_fit([v - vcm for v in outputs], [v - vcm for v in inputs])
    if slope >= 0:
        raise BenchError(f"op-amp output rises with its inverting input (slope {slope:.3g})")
    return -1.0 / slope, intercept


def measure_opamps(corner, root):
    points = read_points(run_deck(opamp_deck(corner, root), corner.folder, "model_opamps"))
    gain, offset = opamp_figures(points["v(sum)"], points["v(dac_out)"], corner.vcm)
    hold_gain, hold_offset = opamp_figures(points["v(hsum)"], points["v(out)"], corner.vcm)
    return dict(gain=gain, offset=offset, hold_gain=hold_gain, hold_offset=hold_offset)


# CONVERSION RUNS
def tracking_cap(schedule, first):
    """The hold cap that tracks in cycle 8 of the conversion starting at cycle first, the one not
    holding out: b while sel is low."""
    return "b" if schedule.level("sel", first + BITS) == 0 else "a"


def conversion_reads(schedule, corner, firsts, prefix):
    """dac_out at the end of every cycle and out two cycles after busy falls, for each conversion,
    both plates of the tracking cap in phase 1 of cycle 8, before it tracks, and the settling reads
    in cycle 1 of the first conversion of 0x7F."""
    reads = []
    for n, (code, first) in enumerate(firsts):
        for c in range(BITS + 1):
            reads.append((f"{prefix}y{n}_{c}", "dac_out", schedule.dac_read_time(first, c)))
        reads.append((f"{prefix}out{n}", "out", schedule.out_read_time(first)))
        cap = tracking_cap(schedule, first)
        before = schedule.edge(first + BITS) + corner.period / 4
        reads.append((f"{prefix}top{n}", f"{HOLD_ARRAY}.t{cap}", before))
        reads.append((f"{prefix}bottom{n}", f"{HOLD_ARRAY}.b{cap}", before))
    delays = corner.delays
    closes = delays["start"] + delays["lead"] + delays["gap"] + delays["lead"]
    opens = corner.period / 2 + delays["start"] + delays["lead"]
    codes = [code for code, _ in firsts]
    if 0x7F in codes:
        # cycle 1 of 0x7F takes Cs from the reset level to vrefh, and dac_out from vcm to mid-scale
        first = firsts[codes.index(0x7F)][1]
        t = schedule.edge(first + 1) + closes
        count = int((opens - closes) / SETTLE_SPACING)
        for i in range(count):
            reads.append((f"{prefix}p1_{i}", "i(vrefh_src)", t + (i + 0.5) * SETTLE_SPACING))
        end = schedule.dac_read_time(first, 1)
        reads += [(f"{prefix}p2_before", "dac_out", schedule.dac_read_time(first, 0)),
                  (f"{prefix}p2_late", "dac_out", end - SETTLE_SPACING),
                  (f"{prefix}p2_end", "dac_out", end)]
    return reads


def convert(corner, root, codes, trim, stem, max_step, options=""):
    """Conversions of codes at one trim on the core and the hold. Returns their records and the
    settling reads."""
    schedule = Schedule(corner.period)
    firsts = [(code, schedule.convert(code)) for code in codes]
    schedule.idle(2)
    reads = conversion_reads(schedule, corner, firsts, "")
    deck = core_deck(corner, schedule, [(0, trim)], reads, max_step, root, hold=True,
                     out_start=corner.vrefl, options=options)
    values = read_run(run_deck(deck, corner.folder, stem), reads)
    return records(values, firsts, trim, "", corner.vcm), settling(values, "")


def records(values, firsts, trim, prefix, vcm):
    """start is the level from which the tracking cap sets out: vcm plus the cap's own voltage."""
    return [dict(trim=trim, code=code,
                 y=[values[f"{prefix}y{n}_{c}"] for c in range(BITS + 1)],
                 out=values[f"{prefix}out{n}"],
                 start=vcm + values[f"{prefix}bottom{n}"] - values[f"{prefix}top{n}"])
            for n, (code, _) in enumerate(firsts)]


def settling(values, prefix):
    """Phase 1: the reference current through the phase. Phase 2: dac_out before the step, a
    spacing before the end of the phase and at its end."""
    found = {}
    currents = []
    while f"{prefix}p1_{len(currents)}" in values:
        currents.append(values[f"{prefix}p1_{len(currents)}"])
    if currents:
        found["p1"] = currents
    names = [f"{prefix}p2_{n}" for n in ("before", "late", "end")]
    if all(n in values for n in names):
        found["p2"] = [values[n] for n in names]
    return found


def phase1_share(currents, spacing, window):
    """Charge still to come at the end of phase 1 over the charge of the whole phase."""
    if len(currents) < 3 or spacing <= 0:
        raise BenchError("three or more current samples and a positive spacing are needed")
    charge = sum(currents) * spacing
    if charge == 0:
        raise BenchError("no charge taken in phase 1")
    return currents[-1] * window / charge


def phase2_share(before, late, end, spacing, window):
    """Move still to come at the end of phase 2 over the step of the phase."""
    step = end - before
    if step == 0 or spacing <= 0:
        raise BenchError("no step in phase 2")
    return (end - late) / spacing * window / step


def settle_shares(corner, samples):
    """Share of the step left at the end of each phase."""
    for phase in ("p1", "p2"):
        if phase not in samples:
            raise BenchError(f"no settling reads for {phase}")
    return dict(settle_phase1=phase1_share(samples["p1"], SETTLE_SPACING, SETTLE_WINDOW),
                settle_phase2=phase2_share(*samples["p2"], SETTLE_SPACING, SETTLE_WINDOW))


# FIT OF THE CYCLE EQUATION
def solve(rows, rhs):
    """Least squares through the normal equations, by Gaussian elimination with pivoting."""
    if not rows or len(rows) != len(rhs):
        raise BenchError("no equations to fit")
    size = len(rows[0])
    if len(rows) < size:
        raise BenchError(f"{len(rows)} equations for {size} unknowns")
    matrix = [[sum(r[i] * r[j] for r in rows) for j in range(size)] +
              [sum(r[i] * b for r, b in zip(rows, rhs))] for i in range(size)]
    scale = max(abs(matrix[i][i]) for i in range(size))
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(matrix[r][col]))
        if abs(matrix[pivot][col]) <= 1e-13 * scale:
            raise BenchError("the fit is singular: the runs do not tell its unknowns apart")
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        for r in range(size):
            if r != col:
                factor = matrix[r][col] / matrix[col][col]
                matrix[r] = [a - factor * b for a, b in zip(matrix[r], matrix[col])]
    return [matrix[i][size] / matrix[i][i] for i in range(size)]


def core_rows(runs, corner, figures):
    """One equation per bit cycle in the unknowns cf_trim0, cf_trim15, pedestal, pedestal_slope and
    reset_pedestal, from the charge on the summing node:
        (f + 1) (offset - g x) = Cf charge + (vrefl - vbit) + pedestal + slope x_prev [+ reset]
    with Cf charge f (offset - g x_prev), or zero after the reset, and the settled x from the one read.
    """
    g = 1.0 + 1.0 / figures["gain"]
    offset = figures["offset"]
    settle1 = figures["settle_phase1"]
    settle2 = figures["settle_phase2"]
    rows, rhs = [], []
    for run in runs:
        share = run["trim"] / TRIM_TOP
        y = run["y"]
        for i in range(1, BITS + 1):
            target = corner.vrefh if (run["code"] >> (i - 1)) & 1 else corner.vrefl
            vbit = target + (y[i - 1] - target) * settle1
            x_prev = y[i - 1] - corner.vcm
            x = (y[i] - corner.vcm - settle2 * x_prev) / (1.0 - settle2)
            # f (offset - g x) - [f (offset - g x_prev)] - pedestal terms = vrefl - vbit - offset + g x
            weight = (offset - g * x) - (0.0 if i == 1 else offset - g * x_prev)
            rows.append([weight * (1 - share), weight * share, -1.0, -x_prev, -1.0 if i == 1 else 0.0])
            rhs.append(corner.vrefl - vbit - offset + g * x)
    return rows, rhs


def hold_rows(runs, corner, figures):
    """out (1 + 1/hold_gain) = y8 + e (y8 - start) + e_step (y8 - y7) + hold_offset + vcm/hold_gain
    + pedestal + slope x8, with start the tracking cap's own level before it tracks."""
    gain = figures["hold_gain"]
    rows, rhs = [], []
    for run in runs:
        y7, y8 = run["y"][BITS - 1], run["y"][BITS]
        rows.append([y8 - run["start"], y8 - y7, 1.0, y8 - corner.vcm])
        rhs.append(run["out"] * (1 + 1 / gain) - y8 - figures["hold_offset"] - corner.vcm / gain)
    return rows, rhs


def fit(runs, corner, figures):
    """Block figures of the model from conversion records and the op-amp and settling figures."""
    figures = dict(figures)
    rows, rhs = core_rows(runs, corner, figures)
    (figures["cf_trim0"], figures["cf_trim15"], figures["pedestal"], figures["pedestal_slope"],
     figures["reset_pedestal"]) = solve(rows, rhs)
    for key in ("cf_trim0", "cf_trim15"):
        if not 0.2 < figures[key] < 5.0:
            raise BenchError(f"{key} = {figures[key]:.4f} is not a capacitor ratio")
    rows, rhs = hold_rows(runs, corner, figures)
    (figures["hold_track_error"], figures["hold_step_error"], figures["hold_pedestal"],
     figures["hold_pedestal_slope"]) = solve(rows, rhs)
    return figures


# THE BLOCK RUNS OF ONE CORNER
# Four conversions at each end of the trim range: 0x7F and 0x80 give the midscale step and both
# signs of the last step, 0xFF and 0x00 the ends of the output range. The hold caps take turns, so
# the two orders give each sign of the last step with the tracking cap below and above dac_out,
# which tells the two tracking terms apart.
FIT_CODES = ((0, (0x7F, 0x80, 0xFF, 0x00)), (TRIM_TOP, (0x80, 0x7F, 0x00, 0xFF)))


def block_runs(corner, root, max_step, options=""):
    with ThreadPoolExecutor(max_workers=3) as pool:
        opamps = pool.submit(measure_opamps, corner, root)
        jobs = [pool.submit(convert, corner, root, list(codes), trim, f"model_trim{trim}", max_step, options)
                for trim, codes in FIT_CODES]
        results = [job.result() for job in jobs]
        figures = opamps.result()
    runs = [r for records_, _ in results for r in records_]
    samples = {}
    for _, found in results:
        samples.update(found)
    return runs, figures, samples


def fit_corner(corner, runs, figures, samples):
    figures = dict(figures)
    figures.update(settle_shares(corner, samples))
    return fit(runs, corner, figures)


# PLUSARGS OF THE MODEL
MODEL_FIGURES = ("cf_trim0", "cf_trim15", "gain", "offset", "pedestal", "pedestal_slope", "reset_pedestal",
                 "settle_phase1", "settle_phase2", "hold_gain", "hold_offset", "hold_pedestal",
                 "hold_pedestal_slope", "hold_track_error", "hold_step_error")


def plusargs(figures):
    missing = [k for k in MODEL_FIGURES if k not in figures]
    if missing:
        raise BenchError("figures missing for the model: " + ", ".join(missing))
    return [f"+{k}={figures[k]:.9e}" for k in MODEL_FIGURES]
