import os
import re
import subprocess
import sys

from measure.conversion import BenchError
from measure.deck import run_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = ["rtl/gcdac_model.sv", "rtl/gcdac_sequencer.sv"]
SHOWN = 20  # failure lines copied to the bench's log

_SUMMARY = re.compile(r"^([a-z ]+): (\d+) (checks|observations), (\d+) ([a-z ]+)$")


def read_summary(text, bench, counted):
    """The count that the summary line ending a testbench's log gives for `counted`."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(bench + ":"):
        raise BenchError(f"the log does not end with a {bench} summary line")
    m = _SUMMARY.match(lines[-1])
    if not m or m.group(1) != bench or m.group(5) != counted:
        raise BenchError(f"garbled {bench} summary line: {lines[-1]}")
    if int(m.group(2)) == 0:
        raise BenchError(f"the {bench} checked nothing")
    return int(m.group(4))


def simulate(folder, top):
    """Compiles and runs one testbench of rtl/ in folder and returns its log."""
    program = os.path.join(folder, top + ".vvp")
    sources = [os.path.join(ROOT, "rtl", top + ".sv")] + [os.path.join(ROOT, name) for name in DESIGN]
    steps = [(["iverilog", "-g2012", "-o", program] + sources, top + "_compile.log"),
             (["vvp", "-n", program], top + ".log")]
    for command, log in steps:
        log = os.path.join(folder, log)
        with open(log, "w") as handle:
            status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError(f"{command[0]} exited {status} on {top}, see {log}")
    with open(log) as handle:
        text = handle.read()
    shown = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))][:SHOWN]
    for line in shown:
        print(line, file=sys.stderr)
    return text


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give one or set SIGNOFF_DIR")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    failures = read_summary(simulate(folder, "gcdac_model_tb"), "logic bench", "failures")
    unknown = read_summary(simulate(folder, "gcdac_reset_tb"), "reset test", "unknown outputs")
    # an unknown output is a failure of the logic bench as well
    print(f"failures = {failures + unknown}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    run_bench(main, "logic")
