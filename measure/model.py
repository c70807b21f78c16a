import os
import re
import subprocess
import sys

from measure import model_fit
from measure import trim as trim_search
from measure.conversion import BITS, BenchError, error_lsb, midscale_dnl, worst
from measure.deck import Corner, run_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("benches/model_conversions.sv", "rtl/gcdac_model.sv", "rtl/gcdac_sequencer.sv")
CODES = 2 ** BITS
MAX_STEP = 1e-9  # doc/notes/time_step.md


# ICARUS
def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, s) for s in SOURCES]
    status = subprocess.run(command, capture_output=True, text=True)
    if status.returncode != 0 or not os.path.exists(image):
        raise BenchError(f"iverilog failed: {status.stderr.strip()}")
    return image


_OUT = re.compile(r"^out (\d+) ([-+]?\d+\.\d+(?:[eE][-+]?\d+)?)$")


def read_outputs(text, codes):
    """out of each conversion, printed as 'out CODE VOLTS' in the order converted."""
    found = []
    for line in text.splitlines():
        if line.startswith("out "):
            m = _OUT.match(line.strip())
            if not m:
                raise BenchError(f"garbled model line: {line!r}")
            found.append((int(m.group(1)), float(m.group(2))))
    if [c for c, _ in found] != list(codes):
        raise BenchError(f"model converted {len(found)} codes, {len(codes)} asked")
    return [v for _, v in found]


def run_model(image, figures, corner, trim, codes, folder, stem):
    listing = os.path.join(folder, stem + ".hex")
    with open(listing, "w") as handle:
        handle.write("".join(f"{c:02x}\n" for c in codes))
    command = ["vvp", "-n", image, f"+codes={listing}", f"+trim={trim}",
               f"+vrefh={corner.vrefh:.9g}", f"+vrefl={corner.vrefl:.9g}", f"+vcm={corner.vcm:.9g}"]
    command += model_fit.plusargs(figures)
    status = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, stem + ".log"), "w") as handle:
        handle.write(status.stdout + status.stderr)
    if status.returncode != 0:
        raise BenchError(f"model run {stem} exited {status.returncode}")
    return read_outputs(status.stdout, codes)


# LINEARITY
def end_point_step(outputs):
    """LSB of the line through codes 0 and 255."""
    if len(outputs) != CODES:
        raise BenchError(f"linearity needs {CODES} outputs, got {len(outputs)}")
    step = (outputs[-1] - outputs[0]) / (CODES - 1)
    if step <= 0:
        raise BenchError("output does not rise from code 0 to code 255")
    return step


def inl_lsb(outputs):
    """INL of each code against the line through the end points, in LSB of that line."""
    step = end_point_step(outputs)
    return [(v - outputs[0]) / step - k for k, v in enumerate(outputs)]


def dnl_lsb(outputs):
    """DNL of each step against the end-point LSB."""
    step = end_point_step(outputs)
    return [(b - a) / step - 1.0 for a, b in zip(outputs, outputs[1:])]


def model_midscale(image, figures, corner, trim, folder):
    v_7f, v_80 = run_model(image, figures, corner, trim, [0x7F, 0x80], folder, f"model_search{trim}")
    return midscale_dnl(v_7f, v_80, corner.vrefh, corner.vrefl)


# BENCH
def main():
    corner = Corner(os.environ)
    runs, figures, samples = model_fit.block_runs(corner, ROOT, MAX_STEP)
    figures = model_fit.fit_corner(corner, runs, figures, samples)
    image = compile_model(corner.folder)

    code, tried = trim_search.search(lambda t: model_midscale(image, figures, corner, t, corner.folder))
    outputs = run_model(image, figures, corner, code, list(range(CODES)), corner.folder, "model_codes")
    inl = inl_lsb(outputs)
    dnl = dnl_lsb(outputs)
    sweep = [model_midscale(image, figures, corner, t, corner.folder) for t in range(trim_search.TRIM_CODES)]

    for key in model_fit.MODEL_FIGURES:
        print(f"fit_{key} = {figures[key]:.6g}")
    print(f"trim_code = {code}")
    for _, dnl_tried in tried:
        print(f"search_dnl_lsb = {dnl_tried:.4f}")
    print(f"dnl_mid_lsb = {dnl[0x7F]:.4f}")
    print(f"dnl_lsb = {worst(dnl):.4f}")
    print(f"inl_lsb = {worst(inl):.4f}")

    with open(os.path.join(corner.folder, "model_codes.csv"), "w") as table:
        table.write("code,out_v,error_lsb,inl_lsb\n")
        for k, v in enumerate(outputs):
            table.write(f"{k},{v:.7f},{error_lsb(v, k, corner.vrefh, corner.vrefl):.4f},{inl[k]:.4f}\n")
    with open(os.path.join(corner.folder, "model_trim.csv"), "w") as table:
        table.write("trim,dnl_mid_lsb\n")
        for t, d in enumerate(sweep):
            table.write(f"{t},{d:.4f}\n")
    with open(os.path.join(corner.folder, "model_figures.csv"), "w") as table:
        table.write("figure,value\n")
        for key, value in sorted(figures.items()):
            table.write(f"{key},{value:.9g}\n")
    return 0


if __name__ == "__main__":
    run_bench(main, "model")
