import os
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import trim as trim_search
from measure.conversion import BenchError, Schedule, error_lsb, midscale_dnl
from measure.deck import Corner, core_deck, read_run, run_bench, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SIXTEEN = (0x00, 0x01, 0x02, 0x04, 0x08, 0x10, 0x20, 0x3F,
           0x40, 0x55, 0x7F, 0x80, 0xAA, 0xC0, 0xFE, 0xFF)
JOBS = 2
CODES_PER_JOB = 4

# Largest time step, from the accuracy check in doc/notes/time_step.md
MAX_STEP = float(os.environ.get("GCDAC_MAX_STEP", "1e-9"))


def convert(corner, codes, trim, stem):
    """out two cycles after each swap, and dac_out at the end of each cycle 8."""
    schedule = Schedule(corner.period)
    firsts = [schedule.convert(code) for code in codes]
    schedule.idle(2)
    reads = [(f"out{i}", "out", schedule.out_read_time(first)) for i, first in enumerate(firsts)]
    reads += [(f"dac{i}", "dac_out", schedule.dac_read_time(first, 8)) for i, first in enumerate(firsts)]
    # cap a holds vrefl at t = 0
    deck = core_deck(corner, schedule, [(0, trim)], reads, MAX_STEP, ROOT, hold=True,
                     out_start=corner.vrefl)
    values = read_run(run_deck(deck, corner.folder, stem), reads)
    return ([values[f"out{i}"] for i in range(len(codes))],
            [values[f"dac{i}"] for i in range(len(codes))])


def midscale(corner, trim):
    (v_7f, v_80), (d_7f, d_80) = convert(corner, [0x7F, 0x80], trim, f"search_trim{trim}")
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


def main():
    corner = Corner(os.environ)
    code, tried = trim_search.search(lambda trial: midscale(corner, trial))

    groups = [SIXTEEN[i:i + CODES_PER_JOB] for i in range(0, len(SIXTEEN), CODES_PER_JOB)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(convert, corner, list(group), code, f"codes{i}")
                for i, group in enumerate(groups)]
        results = [job.result() for job in jobs]
    outputs = [v for outs, _ in results for v in outs]
    dacs = [v for _, dac in results for v in dac]
    measured = dict(zip(SIXTEEN, outputs))
    dnl_out, dnl_dac = midscale_pair(SIXTEEN, outputs, dacs, corner.vrefh, corner.vrefl)

    print(f"trim_code = {code}")
    for _, dnl in tried:
        print(f"search_dnl_lsb = {dnl:.4f}")
    print(f"dnl_mid_lsb = {dnl_out:.4f}")
    print(f"dnl_mid_dac_lsb = {dnl_dac:.4f}")
    for c in SIXTEEN:
        print(f"error_lsb = {error_lsb(measured[c], c, corner.vrefh, corner.vrefl):.4f}")
    with open(os.path.join(corner.folder, "codes.csv"), "w") as table:
        table.write("code,out_v,error_lsb\n")
        for c in SIXTEEN:
            table.write(f"{c},{measured[c]:.6f},{error_lsb(measured[c], c, corner.vrefh, corner.vrefl):.4f}\n")
    return 0


if __name__ == "__main__":
    run_bench(main, "codes")
