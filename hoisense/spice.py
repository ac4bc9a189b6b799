"""ngspice runs of the whole circuit"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 500e-9
FIRST_EDGE = 250e-9
# The StrongARM regenerates in a few tens of ps, and a step through its regeneration lets Newton
# settle it on the wrong side: for inputs up to 160 mV at the default trtol of 7, and 26 mV at
# ss_cold at trtol 4. Hold trtol at 3, the loosest setting at which the comparator decides as at
# trtol 1. The carrier flops store on capacitance without a latch, so they set no limit here.
TRUNCATION_TOLERANCE = 3
TRANSIENT_OPTIONS = f".options klu trtol={TRUNCATION_TOLERANCE}"
# When Newton, gmin and source stepping all fail, ngspice takes the operating point from a
# transient of 10 us by default, which leaves the bias block's VCM filter (about 24 us) partly
# charged. Every deck therefore runs that transient for 300 us.
SETTLED_OPERATING_POINT = "optran 1 1 1 100n 300u 0"
ERRORS = re.compile(r"(?im)^(error|.*simulation interrupted|.*singular matrix|.*timestep too small|.*no such vector|.*could not find)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Setting:
    """Pin levels of one run."""

    ftrim1: int = 256
    qtrim1: int = 0
    ftrim2: int = 256
    qtrim2: int = 0
    test: bool = False
    dcap: float = 0.0
    extra: list = field(default_factory=list)


def signoff_files():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run the bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder, vdd


def code_sources(prefix, code, bits, vdd):
    if not 0 <= code < (1 << bits):
        raise ValueError(f"{prefix} code {code} is outside {bits} bits")
    return [f"v{prefix.lower()}_{bit} {prefix}_{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(bits)]


def code_pins(stage):
    """Pin names of one resonator's frequency and Q codes, most significant bit first."""
    return [f"ftrim{stage}_{bit}" for bit in range(8, -1, -1)] + [f"qtrim{stage}_{bit}" for bit in range(4, -1, -1)]


def all_code_sources(setting, vdd):
    """Sources for the four trim codes of a setting, on the pins code_pins names."""
    return (code_sources("FTRIM1", setting.ftrim1, 9, vdd) + code_sources("QTRIM1", setting.qtrim1, 5, vdd)
            + code_sources("FTRIM2", setting.ftrim2, 9, vdd) + code_sources("QTRIM2", setting.qtrim2, 5, vdd))


def code_alters(setting, vdd):
    """Control lines that set the four trim codes of a setting in a running session."""
    lines = []
    for source in all_code_sources(setting, vdd):
        name, _, _, level = source.split()
        lines.append(f"alter {name} dc={level}")
    return lines


def dut(setting, vdd, clock=True, reset_release=None):
    """The top level with its bench: supply, references, bridge, clock and pin loads."""
    pins = ["vdd", "0", "clk", "rst_n", "vref", "iref", "exc_p", "exc_n", "sns_p", "sns_n", "dout", "car"]
    pins += code_pins(1) + code_pins(2)
    pins += ["test"]
    c0 = 4e-12
    half = setting.dcap / 2
    lines = [
        f"xdut {' '.join(pins)} hoisense",
        "* supply and references",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.5",
        "cdecouple vdd 0 10n",
        "vreference reference 0 0.9",
        "rreference reference vref 50",
        "creference vref 0 100n",
        f"virefsupply irefsupply 0 {vdd}",
        "iiref irefsupply iref 10u",
        "riref irefsupply iref 100meg",
        "* bridge and pin parasitics",
        f"cbridge1 exc_p sns_p {c0 + half}",
        f"cbridge4 exc_n sns_n {c0 + half}",
        f"cbridge2 exc_p sns_n {c0 - half}",
        f"cbridge3 exc_n sns_p {c0 - half}",
        "cpin_exc_p exc_p 0 1p",
        "cpin_exc_n exc_n 0 1p",
        "cpin_sns_p sns_p 0 1p",
        "cpin_sns_n sns_n 0 1p",
        "cpin_dout dout 0 50f",
        "cpin_car car 0 50f",
        "* clock, reset and mode",
    ]
    if clock:
        # The same 2 ns ramps from two sources in series, so that each ramp has a corner at its middle.
        # ngspice restarts there with a short first-order step just before the clock buffers switch,
        # instead of finding that step by rejection. At trtol 2 this saved about a tenth of the iterations.
        lines.append(f"vclock clock clockmid pulse(0 {vdd / 2} {FIRST_EDGE - 1e-9} 1n 1n 249n {PERIOD})")
        lines.append(f"vclockmid clockmid 0 pulse(0 {vdd / 2} {FIRST_EDGE} 1n 1n 249n {PERIOD})")
    else:
        # CLK held high keeps every RZ cell in its balanced zero phase
        lines.append(f"vclock clock 0 {vdd}")
    lines += ["rclock clock clk 50", "cpin_clk clk 0 1p"]
    if reset_release is None:
        lines.append("vreset reset 0 0")
    else:
        lines.append(f"vreset reset 0 pwl(0 0 {reset_release} 0 {reset_release + 2e-9} {vdd})")
    lines += ["rreset reset rst_n 1k", f"vtest testlevel 0 {vdd if setting.test else 0}", "rtest testlevel test 1k"]
    lines += all_code_sources(setting, vdd)
    return lines + list(setting.extra)


def deck(title, body, control, top=True):
    """A deck on the signoff header and cells, with the top level unless the bench holds cells alone."""
    header, netlist, _, _ = signoff_files()
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    if top:
        includes.append(f'.include "{ROOT}/circuits/hoisense.spice"')
    return "\n".join([f"* {title}", *includes] + body + [".control", SETTLED_OPERATING_POINT, *control, ".endc", ".end", ""])


def single_thread(folder):
    """One thread for every ngspice run in this folder, set before any deck is read."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run(text, name):
    """Run one deck in the bench's folder; raise on any ngspice error."""
    _, _, folder, _ = signoff_files()
    folder.mkdir(parents=True, exist_ok=True)
    single_thread(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=5400)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise SimulationError(f"ngspice failed on {name}: {found[0] if found else f'exit {done.returncode}'}")
    return log


class Session:
    """One ngspice process in pipe mode, so that a search parses the kit's models once."""

    def __init__(self, text, name):
        _, _, folder, _ = signoff_files()
        folder.mkdir(parents=True, exist_ok=True)
        single_thread(folder)
        self.folder = folder
        self.name = name
        (folder / f"{name}.sp").write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command(["set num_threads=1", "set wr_singlescale"])

    def command(self, lines):
        """Send control lines, wait for them to finish, and raise on any error."""
        self.count += 1
        marker = f"hoisense_done_{self.count}"
        for line in [*lines, f"echo {marker}"]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            output.append(line)
            if line.strip() == marker:
                break
        else:
            raise SimulationError(f"ngspice session {self.name} ended: {''.join(output[-5:])}")
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        if found := ERRORS.search(text):
            raise SimulationError(f"ngspice session {self.name} failed: {found[0]}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


def read_columns(path, count):
    """wrdata output: (x, y1, x, y2, ...) columns, returned as x and the y columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns and {len(data)} rows, not {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def printed(log, name):
    """Value of 'name = number' in an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise SimulationError(f"ngspice printed no {name}")
    return float(found[-1])
