import csv
import glob
import math
import os
import re
import sys

from scripts.results_table import CORNERS, corner_of, source_of

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
IMAGES = os.path.join(ROOT, "doc", "img")
BEGIN = "<!-- figures: written by scripts/datasheet.py -->"
END = "<!-- end of figures -->"


# FIGURE TABLE
def read_values(values_csv):
    """Values per row and corner, and each row's netlist."""
    table, netlists = {}, {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            table.setdefault(row["row"], {}).setdefault(corner_of(row["where"]), []).append(float(row["value"]))
            netlists[row["row"]] = row["netlist"]
    if not table:
        raise SystemExit(f"no values in {values_csv}")
    return table, netlists


def spread(spec, values):
    """Minimum, typical and maximum of a row. A row over mismatch gives its statistic's range at
    tt (or its one corner) as typical; others give tt's worst as typical and the extremes over
    every corner as minimum and maximum."""
    every = [v for corner in CORNERS for v in values.get(corner, [])]
    if not every:
        return None
    if "statistic" in spec:
        return min(every), None, max(every)
    typical = values.get("tt")
    middle = None
    if typical:
        middle = max(typical, key=abs) if spec.get("min") is not None and spec.get("max") is not None \
            else (min(typical) if spec.get("min") is not None else max(typical))
    return min(every), middle, max(every)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low} to {high}"
    return f"at least {low}" if low is not None else f"at most {high}"


def figure_rows(table, netlists, specs, benches, run):
    lines = ["| Row | Figure | Limit | Min | Typ (tt) | Max | Unit | Corners | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        values = table.get(name, {})
        found = spread(spec, values)
        corners = ", ".join(c for c in CORNERS if c in values)
        bench = benches.get(spec["figure"].split(".")[0])
        source = source_of(bench, netlists[name], row=name) if name in netlists and bench else ""
        if found is None:
            cells = ["not measured", "", ""]
        else:
            cells = [f"{v:.4g}" if v is not None else "" for v in found]
            if "statistic" in spec:
                cells[1] = f"{spec['statistic']} of {spec.get('samples', '')} samples"
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {spec.get('about', '')} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {spec.get('unit', '')} | {corners} | {source} | {run if found else ''} |")
    return lines


def write_table(lines):
    with open(DATASHEET) as handle:
        text = handle.read()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{DATASHEET} lacks the markers of the figure table")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(DATASHEET, "w") as handle:
        handle.write(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


# PLOTS
def read_csv(path):
    if not os.path.exists(path):
        raise SystemExit(f"missing {path}")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def read_trials(path):
    """Trim codes and midscale DNL of the codes bench's search, as (trim, dnl) pairs."""
    trials = []
    for row in read_csv(path):
        try:
            trim, dnl = int(row["trim"]), float(row["dnl_mid_lsb"])
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"garbled trial in {path}: {row}")
        if not 0 <= trim <= 15:
            raise SystemExit(f"trim code {trim} out of range in {path}")
        trials.append((trim, dnl))
    if not trials:
        raise SystemExit(f"no trials in {path}")
    return trials


def read_columns(path, count):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(f) for f in fields[:count]])
    if not rows:
        raise SystemExit(f"nothing in {path}")
    return rows


def printed(log, name):
    """Values printed as 'name = number' in a command bench's log."""
    found = re.findall(rf"^{name} = ([-+\d.eE]+)$", open(log).read(), re.M)
    return [float(v) for v in found]


def plots(run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(os.path.join(IMAGES, name), dpi=80)
        plt.close(figure)

    # model error against code
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for corner in CORNERS:
        rows = read_csv(os.path.join(run, "spec", "model", corner, "model_codes.csv"))
        codes = [int(r["code"]) for r in rows]
        upper.plot(codes, [float(r["error_lsb"]) for r in rows], lw=0.8, label=corner)
        lower.plot(codes, [float(r["inl_lsb"]) for r in rows], lw=0.8, label=corner)
    upper.set_ylabel("error from ideal (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=8)
    upper.set_title("Model after trim, block figures fitted to the extracted core at each corner", fontsize=9)
    save(figure, "model_error.png")

    # midscale DNL against trim code, the model's line and the codes bench's transistor trials
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        rows = read_csv(os.path.join(run, "spec", "model", corner, "model_trim.csv"))
        line, = axis.plot([int(r["trim"]) for r in rows], [float(r["dnl_mid_lsb"]) for r in rows], "-",
                          lw=0.8, label=f"{corner}, model")
        trials = read_trials(os.path.join(run, "spec", "codes", corner, "search.csv"))
        axis.plot([t for t, _ in trials], [d for _, d in trials], "o", ms=4, color=line.get_color(),
                  label=f"{corner}, transistors")
    axis.axhspan(-0.5, 0.5, color="0.9")
    axis.set_xlabel("trim code")
    axis.set_ylabel("midscale DNL (LSB)")
    axis.set_title("Midscale DNL on out against trim code, model and the codes bench's trials", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "dnl_vs_trim.png")

    # trim yield and zero error over mismatch
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    logs = sorted(glob.glob(os.path.join(run, "spec", "ratio", "*", "command.log")))
    after = [v for log in logs for v in printed(log, "dnl_after_trim_lsb")]
    if not after:
        raise SystemExit("no ratio samples in the run")
    left.hist(after, bins=20)
    left.set_xlabel("midscale DNL after trim (LSB)")
    left.set_ylabel("samples")
    left.set_title(f"ratio bench, ss_cold, {len(after)} samples", fontsize=9)
    logs = sorted(glob.glob(os.path.join(run, "spec", "zero", "*", "command.log")))
    zero = [v for log in logs for v in printed(log, "error_mv")]
    if not zero:
        raise SystemExit("no zero bench samples in the run")
    right.hist(zero, bins=20)
    right.set_xlabel("zero-code error before trim (mV)")
    right.set_title(f"zero bench, tt, {len(zero)} samples", fontsize=9)
    save(figure, "mismatch.png")

    # loop gain and phase in each phase
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for phase in ("phase1", "phase2", "reset"):
        rows = read_columns(os.path.join(run, "spec", "dac_loop", "tt", f"loop_{phase}_0.6"), 4)
        frequency = [r[0] for r in rows]
        upper.semilogx(frequency, [20 * math.log10(r[1]) for r in rows], lw=0.9, label=phase)
        lower.semilogx(frequency, [r[3] for r in rows], lw=0.9, label=phase)
    upper.axhline(0, color="0.6", lw=0.6)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    upper.set_title("DAC op-amp loop gain at dac_out = 0.6 V, tt, extracted core", fontsize=9)
    save(figure, "loop_gain.png")

    # wake-up at tt: pd, busy and out from the wake bench
    rows = read_columns(os.path.join(run, "spec", "wake", "tt", "wake_wave.txt"), 8)
    time_us = [r[0] * 1e6 for r in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2.2]})
    upper.plot(time_us, [r[1] for r in rows], lw=0.9, label="pd")
    upper.plot(time_us, [r[3] for r in rows], lw=0.9, label="busy")
    upper.set_ylabel("V")
    upper.legend(fontsize=8, loc="center left")
    lower.plot(time_us, [r[5] for r in rows], lw=0.9, label="out")
    lower.plot(time_us, [r[7] for r in rows], lw=0.7, label="hsum")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=8)
    upper.set_title("Power-up in Off, load of 0x00 in Off, wake-up and first swap, tt", fontsize=9)
    save(figure, "wake_tt.png")

    # conversion at tt
    from scripts import plot_conversion
    plot_conversion.main(os.path.join(run, "spec", "macro", "tt", "macro_wave.txt"),
                         os.path.join(IMAGES, "conversion_tt.png"), "tt")


def main(run, name, *configs):
    import tomllib
    specs, benches = {}, {}
    for config in configs:
        with open(config, "rb") as handle:
            loaded = tomllib.load(handle)
        for include in [loaded["include"]] if "include" in loaded else []:
            with open(include, "rb") as handle:
                specs.update({s["name"]: s for s in tomllib.load(handle).get("spec", [])})
        specs.update({s["name"]: s for s in loaded.get("spec", [])})
        benches.update({b["name"]: b for b in loaded.get("bench", [])})
    table, netlists = read_values(os.path.join(run, "spec", "values.csv"))
    write_table(figure_rows(table, netlists, specs, benches, name))
    plots(run)


if __name__ == "__main__":
    main(*sys.argv[1:])
