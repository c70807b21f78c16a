"""Zero bench: code 0x00 before trim, out against vrefl, printed as zero.error_mv."""
import os
import sys

from measure.conversion import BenchError, Schedule
from measure.deck import Corner, core_deck, read_run, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAX_STEP = 1e-9  # doc/notes/time_step.md
TRIM = 8


def main():
    corner = Corner(os.environ)
    schedule = Schedule(corner.period)
    first = schedule.convert(0x00)
    schedule.idle(2)
    reads = [("out_zero", "out", schedule.out_read_time(first))]
    # cap a holds a 0x00 at t = 0, as after a refresh of the same code
    deck = core_deck(corner, schedule, [(0, TRIM)], reads, MAX_STEP, ROOT, hold=True,
                     out_start=corner.vrefl)
    values = read_run(run_deck(deck, corner.folder, "zero"), reads)
    print(f"error_mv = {(values['out_zero'] - corner.vrefl) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as failure:
        print(f"zero bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
