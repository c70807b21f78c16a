import os
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import model, model_fit
from measure import trim as trim_search
from measure.conversion import BenchError, error_lsb, lsb, midscale_dnl
from measure.deck import Corner, run_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SIXTEEN = (0x00, 0x01, 0x02, 0x04, 0x08, 0x10, 0x20, 0x3F,
           0x40, 0x55, 0x7F, 0x80, 0xAA, 0xC0, 0xFE, 0xFF)
JOBS = 2
CODES_PER_JOB = 4

# Largest time step, from the accuracy check in doc/notes/time_step.md
MAX_STEP = float(os.environ.get("GCDAC_MAX_STEP", "1e-9"))


def convert(corner, codes, trim, stem):
    """Records of each conversion: dac_out at the end of every cycle and out two cycles after
    busy falls, with the settling reads of the model's fit."""
    return model_fit.convert(corner, ROOT, codes, trim, stem, MAX_STEP)


def midscale(corner, trim, runs, samples):
    found, settled = convert(corner, [0x7F, 0x80], trim, f"search_trim{trim}")
    runs += found
    samples.update(settled)
    v_7f, v_80 = (r["out"] for r in found)
    d_7f, d_80 = (r["y"][-1] for r in found)
    dnl = midscale_dnl(v_7f, v_80, corner.vrefh, corner.vrefl)
    dnl_dac = midscale_dnl(d_7f, d_80, corner.vrefh, corner.vrefl)
    print(f"trim {trim}: out 0x7F {v_7f:.6f} V, 0x80 {v_80:.6f} V, dnl {dnl:+.3f} LSB;"
          f" dac_out 0x7F {d_7f:.6f} V, 0x80 {d_80:.6f} V, dnl {dnl_dac:+.3f} LSB", file=sys.stderr)
    return dnl


def midscale_pair(codes, outs, dacs, vrefh, vrefl):
    """Midscale DNL on out and on dac_out, from the same conversions."""
    if not len(codes) == len(outs) == len(dacs):
        raise BenchError("codes and readings differ in number")
    out = dict(zip(codes, outs))
    dac = dict(zip(codes, dacs))
    for code in (0x7F, 0x80):
        if code not in out:
            raise BenchError(f"code {code:#04x} was not converted")
    return (midscale_dnl(out[0x7F], out[0x80], vrefh, vrefl),
            midscale_dnl(dac[0x7F], dac[0x80], vrefh, vrefl))


def agreement(model_outputs, measured, corner):
    """Model minus transistors at each code, in LSB."""
    if len(model_outputs) != len(measured):
        raise BenchError("model and transistors differ in number of codes")
    return [(m - t) / lsb(corner.vrefh, corner.vrefl) for m, t in zip(model_outputs, measured)]


def main():
    corner = Corner(os.environ)
    runs, samples = [], {}
    with ThreadPoolExecutor(max_workers=1) as side:
        opamps = side.submit(model_fit.measure_opamps, corner, ROOT)
        code, tried = trim_search.search(lambda trial: midscale(corner, trial, runs, samples))
        figures = opamps.result()

    groups = [SIXTEEN[i:i + CODES_PER_JOB] for i in range(0, len(SIXTEEN), CODES_PER_JOB)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(convert, corner, list(group), code, f"codes{i}")
                for i, group in enumerate(groups)]
        results = [job.result() for job in jobs]
    found = [r for records, _ in results for r in records]
    runs += found
    outputs = [r["out"] for r in found]
    dacs = [r["y"][-1] for r in found]
    measured = dict(zip(SIXTEEN, outputs))
    dnl_out, dnl_dac = midscale_pair(SIXTEEN, outputs, dacs, corner.vrefh, corner.vrefl)

    # the model from this bench's own runs, at the trim the transistors took
    figures = model_fit.fit_corner(corner, runs, figures, samples)
    image = model.compile_model(corner.folder)
    model_outputs = model.run_model(image, figures, corner, code, list(SIXTEEN), corner.folder, "model_sixteen")
    agree = agreement(model_outputs, [measured[c] for c in SIXTEEN], corner)

    print(f"trim_code = {code}")
    for _, dnl in tried:
        print(f"search_dnl_lsb = {dnl:.4f}")
    print(f"dnl_mid_lsb = {dnl_out:.4f}")
    print(f"dnl_mid_dac_lsb = {dnl_dac:.4f}")
    for c in SIXTEEN:
        print(f"error_lsb = {error_lsb(measured[c], c, corner.vrefh, corner.vrefl):.4f}")
    for a in agree:
        print(f"agree_lsb = {a:.4f}")
    with open(os.path.join(corner.folder, "search.csv"), "w") as table:
        table.write("trim,dnl_mid_lsb\n")
        for trial, dnl in tried:
            table.write(f"{trial},{dnl:.4f}\n")
    with open(os.path.join(corner.folder, "codes.csv"), "w") as table:
        table.write("code,out_v,error_lsb,model_out_v,agree_lsb\n")
        for c, m, a in zip(SIXTEEN, model_outputs, agree):
            table.write(f"{c},{measured[c]:.6f},{error_lsb(measured[c], c, corner.vrefh, corner.vrefl):.4f},"
                        f"{m:.6f},{a:.4f}\n")
    return 0


if __name__ == "__main__":
    run_bench(main, "codes")
