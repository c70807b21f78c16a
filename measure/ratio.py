import os

from measure import ratio_post
from measure.conversion import Schedule
from measure.deck import Corner, core_deck, read_run, run_bench, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAX_STEP = 1e-9  # doc/notes/time_step.md
BITS = (1, 0, 0)


def schedule_and_reads(period):
    """Cycle 0 is the reset of record at trim 0, solved as the operating point. The trim moves to
    15 in phase 1 of cycle 4, the reset of record for trim 15."""
    schedule = Schedule(period)
    reads = []
    for trim in (0, 15):
        first = schedule.reset()
        for bit in BITS:
            schedule.cycle(dbit=bit)
        for i in range(len(BITS) + 1):
            reads.append((f"y{i}_t{trim}", "dac_out", schedule.dac_read_time(first, i)))
    return schedule, reads


def main():
    corner = Corner(os.environ)
    schedule, reads = schedule_and_reads(corner.period)
    deck = core_deck(corner, schedule, [(0, 0), (len(BITS) + 1, 15)], reads, MAX_STEP, ROOT, hold=False)
    values = read_run(run_deck(deck, corner.folder, "ratio"), reads)
    for name, value in ratio_post.evaluate(values, corner.vrefh, corner.vrefl).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    run_bench(main, "ratio")
