import os
import subprocess
import sys

from measure.conversion import BenchError, pwl_text, read_figures

SOURCE_OHMS = 200
INPUT_EDGE = 0.1e-9  # PWL edge into each driver


class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vrefh = float(environ["SIGNOFF_VREFH"])
            self.vrefl = float(environ["SIGNOFF_VREFL"])
            self.vcm = float(environ["SIGNOFF_VCM"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set")
        except ValueError as garbled:
            raise BenchError(f"corner setting not a number: {garbled}")
        if self.name not in DELAYS:
            raise BenchError(f"no control timing for corner {self.name}")
        self.period = 1.0 / self.fclk
        self.delays = {name: ns * 1e-9 for name, ns in DELAYS[self.name].items()}


# CONTROL TIMING
# Delays in ns after a clk edge, as the clock generator makes them. All but full_lag are the figures
# of `signoff sim signoff/gelcycledac.toml clockgen --corner C --samples 0` at tt, ss_cold and ff_hot
# (benches/clockgen.sp at commit a0ac408, schematic): start_ns, lead_ns, gap_ns, latch_ns, bbm_ns,
# soft_lag_ns and pre_ns. start is the mean of rising and falling clk edges, which differ by about
# 0.1 ns. full_lag is the mean of the two swaps in doc/notes/hold_swap.md. Gate edges are those of the
# sg13g2_inv_1 drivers, 0.04 to 0.145 ns at tt against at most 0.144 ns in the clockgen bench.
DELAYS = {
    "tt": dict(start=2.537, lead=1.017, gap=2.217, latch=0.720, full_lag=1.01, bbm=0.912, soft_lag=1.137, pre=0.066),
    "ss_cold": dict(start=2.989, lead=1.070, gap=2.561, latch=1.183, full_lag=1.13, bbm=1.129, soft_lag=1.421, pre=0.120),
    "ff_hot": dict(start=2.329, lead=1.001, gap=2.049, latch=0.509, full_lag=0.935, bbm=0.810, soft_lag=0.998, pre=0.037),
}

# One row per gate event: gate, cycles it happens in, level it sets, the clk edge it follows
# (rise starts the cycle, fall is its middle, next ends it) and the delays summed after that edge.
# X stands for each hold cap, a and b.
TIMING = (
    # phase 2 opens early switches first, phase 1 waits a gap after the last
    ("p2e", "every", 1, "fall", ("start", "lead", "gap")),
    ("p2e", "every", 0, "next", ("start",)),
    ("rste", "reset", 1, "fall", ("start", "lead", "gap")),
    ("rste", "reset", 0, "next", ("start",)),
    ("trke_X", "track_X", 1, "fall", ("start", "lead", "gap")),
    ("trke_X", "track_X", 0, "next", ("start",)),
    ("p2", "every", 1, "fall", ("start", "lead", "gap", "lead")),
    ("p2", "every", 0, "next", ("start", "lead")),
    ("trk_X", "track_X", 1, "fall", ("start", "lead", "gap", "lead")),
    ("trk_X", "track_X", 0, "next", ("start", "lead")),

    # phase 1
    ("p1e", "every", 1, "rise", ("start", "lead", "gap")),
    ("p1e", "every", 0, "fall", ("start",)),
    ("one", "bit1", 1, "rise", ("start", "lead", "gap", "lead")),
    ("one", "bit1", 0, "fall", ("start", "lead")),
    ("zero", "bit0", 1, "rise", ("start", "lead", "gap", "lead")),
    ("zero", "bit0", 0, "fall", ("start", "lead")),

    # hold swap: outgoing top, outgoing full, incoming top, incoming soft, then a cycle later
    # incoming soft off and incoming full on
    ("top_X", "out_X", 0, "rise", ("start", "lead", "latch")),
    ("full_X", "out_X", 0, "rise", ("start", "lead", "latch", "full_lag")),
    ("top_X", "in_X", 1, "rise", ("start", "lead", "latch", "full_lag", "bbm")),
    ("soft_X", "in_X", 1, "rise", ("start", "lead", "latch", "full_lag", "bbm", "soft_lag")),
    ("soft_X", "in_X", 0, "next", ("start", "lead", "latch", "full_lag")),
    ("full_X", "in_X", 1, "next", ("start", "lead", "latch", "full_lag", "pre")),
)

# complement gates follow their true gate through one more driver, as in the clock generator
COMPLEMENTS = {"one_b": "one", "zero_b": "zero", "p2_b": "p2",
               "trk_a_b": "trk_a", "trk_b_b": "trk_b", "soft_a_b": "soft_a", "soft_b_b": "soft_b",
               "full_a_b": "full_a", "full_b_b": "full_b"}

CORE_GATES = ("p1e", "one", "one_b", "zero", "zero_b", "p2e", "p2", "p2_b", "rste")
HOLD_GATES = ("trke_a", "trk_a", "trk_a_b", "trke_b", "trk_b", "trk_b_b", "top_a", "top_b",
              "soft_a", "soft_a_b", "soft_b", "soft_b_b", "full_a", "full_a_b", "full_b", "full_b_b")


def holder(schedule, k):
    """Cap holding out in cycle k: a while sel is low."""
    return "a" if schedule.level("sel", k) == 0 else "b"


def happens(condition, schedule, k):
    if condition == "every":
        return True
    if condition == "bit1":
        return schedule.level("dbit", k) == 1
    if condition == "bit0":
        return schedule.level("dbit", k) == 0
    if condition == "reset":
        return schedule.level("rst_cyc", k) == 1
    cap = condition[-1]
    if condition.startswith("track_"):
        # the tracking cap is the one not holding
        return schedule.level("track", k) == 1 and holder(schedule, k) != cap
    swap = schedule.level("sel", k) != schedule.level("sel", k - 1)
    if condition.startswith("out_"):
        return swap and holder(schedule, k - 1) == cap
    if condition.startswith("in_"):
        return swap and holder(schedule, k) == cap
    raise BenchError(f"unknown timing condition {condition}")


def gate_levels(schedule, delays):
    """Level at t = 0 and (time, level) changes after it for every gate with its own timing."""
    period = schedule.period
    edges = {"rise": 0.0, "fall": period / 2, "next": period}
    events = {}
    for gate, condition, level, edge, terms in TIMING:
        for cap in ("a", "b") if "X" in gate else ("",):
            name = gate.replace("X", cap)
            for k in range(schedule.total_cycles()):
                if happens(condition.replace("X", cap), schedule, k):
                    t = schedule.edge(k) + edges[edge] + sum(delays[term] for term in terms)
                    events.setdefault(name, []).append((t, level))
    first = holder(schedule, 0)
    waves = {}
    for gate in CORE_GATES + HOLD_GATES:
        if gate in COMPLEMENTS:
            continue
        level = 1 if gate in (f"top_{first}", f"full_{first}") else 0
        changes = []
        for t, new in sorted(events.get(gate, [])):
            if t <= 0:
                level = new
            elif new != (changes[-1][1] if changes else level):
                changes.append((t, new))
        waves[gate] = (level, changes)
    return waves


def driver_pwl(start, changes, vdd):
    """Input of an inverting driver, so the levels are inverted."""
    points = [(0.0, (1 - start) * vdd)]
    level = start
    for t, new in changes:
        points.append((t, (1 - level) * vdd))
        points.append((t + INPUT_EDGE, (1 - new) * vdd))
        level = new
    return points


# DECK
def core_deck(corner, schedule, trims, reads, max_step, root, hold, out_start=None, options=""):
    """trims: (cycle, code) pairs, the code taking effect in the middle of phase 1 of that cycle.
    reads: (name, node, time) triples, printed by ngspice as 'name = volts'.
    hold: the whole track-and-hold with its output load, or else the hold array alone as the
    load of dac_out, with its op-amp nets on vcm.
    options: more ngspice options for this deck, after the configuration's.
    """
    waves = gate_levels(schedule, corner.delays)
    for bit in range(4):
        changes = []
        level = (trims[0][1] >> bit) & 1
        for cycle, code in trims[1:]:
            new = (code >> bit) & 1
            if new != level:
                changes.append((schedule.edge(cycle) + schedule.period / 4, new))
                level = new
        waves[f"trim{bit}"] = ((trims[0][1] >> bit) & 1, changes)

    nets = {}
    drivers = []
    shared = {}
    starts = {"gate_high": 1, "gate_low": 0}
    for gate, (start, changes) in waves.items():
        if not changes:
            nets[gate] = "gate_high" if start else "gate_low"
            continue
        key = (start, tuple(changes))
        if key in shared:
            nets[gate] = shared[key]
            continue
        shared[key] = nets[gate] = gate
        starts[gate] = start
        drivers.append(f"v{gate}_in {gate}_in 0 pwl({pwl_text(driver_pwl(start, changes, corner.vdd))})")
        drivers.append(f"x{gate}_drv {gate} {gate}_in vdd 0 sg13g2_inv_1")
    for gate, true in COMPLEMENTS.items():
        if nets[true] in ("gate_high", "gate_low"):
            nets[gate] = "gate_low" if nets[true] == "gate_high" else "gate_high"
        else:
            nets[gate] = gate
            starts[gate] = 1 - starts[nets[true]]
            drivers.append(f"x{gate}_drv {gate} {nets[true]} vdd 0 sg13g2_inv_1")

    def pins(names):
        return " ".join(nets[n] for n in names)

    lines = [f"core and hold conversions at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    if hold:
        lines.append(f".include {os.path.join(root, 'cells', 'gcdac_trackhold.spice')}")
    lines += ["",
              "* SUPPLY AND REFERENCES",
              f"vdd vdd 0 {corner.vdd}",
              f"vrefh_src vrefh_s 0 {corner.vrefh}",
              f"rrefh vrefh_s vrefh {SOURCE_OHMS}",
              f"vrefl_src vrefl_s 0 {corner.vrefl}",
              f"rrefl vrefl_s vrefl {SOURCE_OHMS}",
              f"vcm_src vcm_s 0 {corner.vcm}",
              f"rcm vcm_s vcm {SOURCE_OHMS}",
              "",
              "* SWITCH GATES THROUGH KIT DRIVERS",
              "* Gates that never move in this run share one static driver per level.",
              "xgate_high_drv gate_high 0 vdd 0 sg13g2_inv_1",
              "xgate_low_drv gate_low vdd vdd 0 sg13g2_inv_1"]
    lines += drivers
    lines += ["",
              "* OPERATING POINT",
              "* The open hold caps and the op-amp compensation nodes leave the first Newton steps singular,",
              "* and gmin stepping fails without a shunt. 1e12 ohm on every node moves a held 1 pF by under",
              "* 0.1 uV in a conversion. The driver outputs start at their levels.",
              f".option rshunt=1e12 {options}".rstrip(),
              ".nodeset " + " ".join(f"v({net})={level * corner.vdd:g}" for net, level in starts.items())]
    lines += ["",
              "* BIAS, DAC CORE AND HOLD",
              "xbias ib_dac ib_hold gate_low vdd 0 gcdac_bias",
              f"xcore dac_out dac_out dac_sum vrefh vrefl vcm ib_dac {pins(CORE_GATES)}",
              f"+ {pins(('trim0', 'trim1', 'trim2', 'trim3'))} gate_high gate_low vdd 0 gcdac_core",
              "* dac_out route from the core to the hold, as in gcdac_analog",
              "xw_dac_out dac_out 0 cparasitic c=8f"]
    if hold:
        lines += [f"xhold dac_out out vcm ib_hold {pins(HOLD_GATES)}",
                  "+ gate_high gate_low gate_high gate_low vdd 0 gcdac_trackhold",
                  "cload out 0 2p",
                  "vmid mid 0 0.6",
                  "rload out mid 100k",
                  "",
                  "* HOLD START",
                  "* The hold op-amp has only capacitive feedback and no operating point of its own. At t = 0",
                  "* cap a holds out at a set level with hsum at vcm, and the loop takes over within a few",
                  "* ns. The result is made on cap b from dac_out and the charge on hsum at the swap, long after.",
                  f".ic v(xhold.hsum)={corner.vcm} v(out)={out_start}"]
    else:
        lines += ["* The hold op-amp is left out. Its input and output nets sit on vcm, and the hold array",
                  "* loads dac_out through its open tracking switches.",
                  f"xholdarray vcm dac_out vcm vcm vcm_hold {pins(HOLD_GATES)} gate_low vdd 0 gcdac_holdarray"]
    saves = sorted({saved(node) for _, node, _ in reads})
    lines += ["",
              ".control",
              "save " + " ".join(saves),
              f"tran {max_step:.4g} {schedule.stop_time():.6g} 0 {max_step:.4g}"]
    for name, node, time in reads:
        lines.append(f"meas tran {name} find {probe(node)} at={time:.9g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe(node):
    """A node's voltage, or a source's current written as i(source)."""
    return node if node.startswith("i(") else f"v({node})"


def saved(node):
    if node.startswith("i(") and node.endswith(")"):
        return node[2:-1] + "#branch"
    return f"v({node})"


def run_deck(text, folder, stem):
    """Runs one deck in its own folder with one thread and returns the log."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, stem + ".sp")
    log = os.path.join(folder, stem + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise BenchError(f"ngspice exited {status} on {deck}")
    check_log(text, log)
    return text


def check_log(text, log):
    """ngspice goes on with a transient from a failed operating point, so the log is searched."""
    for failure in ("source stepping failed", "Transient op failed", "Timestep too small"):
        if failure.lower() in text.lower():
            raise BenchError(f"{failure} in {log}")


def read_run(log_text, reads):
    return read_figures(log_text, [name for name, _, _ in reads])


def run_bench(main, name):
    """Runs a command bench's main. A failed run exits 1 with its reason."""
    try:
        sys.exit(main())
    except (BenchError, OSError) as failure:
        print(f"{name} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
