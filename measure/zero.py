import os

from measure.conversion import Schedule
from measure.deck import Corner, core_deck, read_run, run_bench, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM = 8
# The figure is in mV against 8 mV. Together these move it by 0.02 mV at tt and halve the
# Newton iterations of reltol=1e-4 with a 1 ns step (doc/notes/bench_stimulus.md).
OPTIONS = "reltol=5e-4 trtol=14"
MAX_STEP = 2e-9


def main():
    corner = Corner(os.environ)
    schedule = Schedule(corner.period)
    first = schedule.convert(0x00)
    schedule.idle(2)
    reads = [("out_zero", "out", schedule.out_read_time(first))]
    # cap a holds a 0x00 at t = 0, as after a refresh of the same code
    deck = core_deck(corner, schedule, [(0, TRIM)], reads, MAX_STEP, ROOT, hold=True,
                     out_start=corner.vrefl, options=OPTIONS)
    values = read_run(run_deck(deck, corner.folder, "zero"), reads)
    # held out two cycles after busy falls, less vrefl
    print(f"error_mv = {(values['out_zero'] - corner.vrefl) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    run_bench(main, "zero")
