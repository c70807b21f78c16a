"""ngspice decks of gcdac_analog driven like its sequencer, for the command benches."""
import os
import subprocess

from measure.conversion import BenchError, pwl_text, read_figures

CONTROLS = ("dbit", "rst_cyc", "track", "sel", "soft")
SOURCE_OHMS = 200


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
        self.period = 1.0 / self.fclk


def analog_deck(corner, schedule, trim, reads, max_step, root):
    """reads: (name, node, time) triples. ngspice prints each measure as 'name = volts'."""
    lines = [f"gcdac_analog conversions at {corner.name}, trim {trim}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {os.path.join(root, 'cells', 'gcdac_core.spice')}",
             f".include {os.path.join(root, 'cells', 'gcdac_trackhold.spice')}",
             f".include {os.path.join(root, 'cells', 'gcdac_analog.spice')}",
             "",
             "* SUPPLY AND REFERENCES",
             "* The supply ramps from 0 V, because the latches and the hold interlock have no unique operating point.",
             "* The transient starts with every node at 0 V (uic), as the unpowered macro does, and solves none.",
             f"vdd vdd 0 pwl(0 0 100n {corner.vdd})",
             f"vrefh_src vrefh_s 0 {corner.vrefh}",
             f"rrefh vrefh_s vrefh {SOURCE_OHMS}",
             f"vrefl_src vrefl_s 0 {corner.vrefl}",
             f"rrefl vrefl_s vrefl {SOURCE_OHMS}",
             f"vcm_src vcm_s 0 {corner.vcm}",
             f"rcm vcm_s vcm {SOURCE_OHMS}",
             "",
             "* CLOCK AND CONTROLS THROUGH KIT DRIVERS",
             f"vclk clk_s 0 pulse(0 {corner.vdd} 0 0.2n 0.2n {corner.period / 2 - 0.2e-9:.6g} {corner.period:.6g})",
             "xclk_drv clk clk_s vdd 0 sg13g2_buf_4"]
    for name in CONTROLS:
        lines.append(f"v{name} {name}_s 0 pwl({pwl_text(schedule.pwl(name, corner.vdd))})")
        lines.append(f"x{name}_drv {name} {name}_s vdd 0 sg13g2_buf_1")
    for bit in range(4):
        level = corner.vdd if (trim >> bit) & 1 else 0
        lines.append(f"vtrim{bit} trim{bit}_s 0 {level}")
        lines.append(f"xtrim{bit}_drv trim{bit} trim{bit}_s vdd 0 sg13g2_buf_1")
    lines += ["",
              "* MACRO AND OUTPUT LOAD",
              "xdut clk dbit rst_cyc track sel soft trim0 trim1 trim2 trim3 vrefh vrefl vcm out vdd 0 gcdac_analog",
              "cload out 0 2p",
              "vmid mid 0 0.6",
              "rload out mid 100k",
              "",
              ".control",
              "save v(out) v(xdut.dac_out)",
              f"tran {max_step:.4g} {schedule.edge(schedule.total_cycles()):.6g} 0 {max_step:.4g} uic"]
    for name, node, time in reads:
        lines.append(f"meas tran {name} find v({node}) at={time:.9g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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
    return text


def read_run(log_text, reads):
    return read_figures(log_text, [name for name, _, _ in reads])
