"""Resonator pole fits and trim-code search on the whole circuit"""

import dataclasses
import re

import numpy as np

from hoisense import polefit, spice, trimsearch

TARGET = 500e3
SWEEP = (250e3, 1.1e6, 240)
TOP_OUTPUTS = ("xdut.outp1", "xdut.outn1", "xdut.outp2", "xdut.outn2")

# Q-code fits further than this from the frequency code's own f0 are no fits of the resonator
F0_SPAN = 0.1
UNDAMPED_Q = -1e-3


class Trimmer:
    """AC runs of the top level in normal operation, clock held high and carrier in reset, in one ngspice session.

    Test mode would park the DAC too, but its limiter's leakage damps a resonator whose Q is a
    thousand, so the codes are chosen with the limiter off, as the loop runs.

    The first resonator is driven by a current into the sense pins and the second is read
    as the ratio of its output to the first's, which is its transfer function times 1/R12.
    """

    def __init__(self, vdd, name="trim", body=None, outputs=TOP_OUTPUTS):
        """body replaces the top level and its bench; it must drive the sense pins and name the code sources alike."""
        self.vdd = vdd
        self.name = name
        self.runs = 0
        self.cache = {}
        self.outputs = outputs
        top = body is None
        if top:
            body = spice.dut(spice.Setting(extra=["iinject sns_n sns_p dc 0 ac 1"]), vdd, clock=False)
        body = body + [".options klu"]
        nodesets = operating_point(body, f"{name}_op", top)
        self.session = spice.Session(spice.deck("resonator AC", body + nodesets, [], top), name)

    def close(self):
        self.session.close()

    def response(self, setting, shifted=False):
        """AC response; shifted moves every frequency point by half a grid step, for a second look."""
        key = (setting.ftrim1, setting.qtrim1, setting.ftrim2, setting.qtrim2, shifted)
        if key in self.cache:
            return self.cache[key]
        self.runs += 1
        table = f"{self.name}{self.runs:03d}.txt"
        lines = spice.code_alters(setting, self.vdd)
        start, stop, points = SWEEP
        per_decade = int(points / np.log10(stop / start))
        if shifted:
            start, stop = (value * 10 ** (0.5 / per_decade) for value in (start, stop))
        lines += [
            f"ac dec {per_decade} {start} {stop}",
            "let first = (v({0}) - v({1})) / 2".format(*self.outputs),
            "let second = (v({2}) - v({3})) / (v({0}) - v({1}))".format(*self.outputs),
            f"wrdata {table} real(first) imag(first) real(second) imag(second)",
            "destroy all",
        ]
        self.session.command(lines)
        data = np.loadtxt(self.session.folder / table, ndmin=2)
        if data.shape[1] != 5 or len(data) < 20:
            raise spice.SimulationError(f"{table} has {data.shape[1]} columns and {len(data)} rows")
        result = (data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
        self.cache[key] = result
        return result

    def fit(self, setting, which, shifted=False):
        freq, first, second = self.response(setting, shifted)
        return polefit.fit_resonator(freq, first if which == 1 else second)

    def f0(self, setting, which):
        return self.fit(setting, which).f0_hz

    def q(self, setting, which, shifted=False):
        return self.fit(setting, which, shifted).q


def operating_point(body, name, top=True):
    """Nodesets at the operating point of one run, for the runs at any codes.

    From zero the gates, the latches and the OTAs' start-up loops take several hundred Newton
    iterations of gmin stepping, and every AC run solves its operating point anew. The
    nodesets are released before the solution converges, so they change no answer.
    """
    log = spice.run(spice.deck("resonator operating point", body, ["op", "print all"], top), name)
    found = re.findall(r"(?m)^([a-z0-9_.]+) = ([-+0-9.eE]+)$", log)
    if len(found) < 100:
        raise spice.SimulationError(f"{name} printed {len(found)} node voltages")

    # Refuse a point that is not settled: VCM draws no current, so it must sit at VREF
    levels = dict(found)
    if top and abs(float(levels["xdut.vcm"]) - float(levels["vref"])) > 1e-3:
        raise spice.SimulationError(f"{name} left VCM at {float(levels['xdut.vcm']):.3f} V against VREF at {float(levels['vref']):.3f} V")

    # Leave out the nodes that follow the codes: a nodeset at the wrong level puts gmin stepping back
    code_nodes = re.compile(r"^(ftrim|qtrim)|\.(ftb|qtb)\d$|\.c[fq][np][np]\d$")
    return [f".nodeset v({node})={value}" for node, value in found if not code_nodes.search(node)]


def codes(setting, which, ftrim=None, qtrim=None):
    changes = {}
    if ftrim is not None:
        changes[f"ftrim{which}"] = ftrim
    if qtrim is not None:
        changes[f"qtrim{which}"] = qtrim
    return dataclasses.replace(setting, **changes)


def nearest_neighbour(trimmer, setting, which):
    """The setting with the frequency code, or one of its two neighbours, whose f0 is nearest fs/4."""
    ftrim = getattr(setting, f"ftrim{which}")
    candidates = [code for code in (ftrim - 1, ftrim, ftrim + 1) if 0 <= code < 512]
    errors = {code: abs(trimmer.f0(codes(setting, which, ftrim=code), which) - TARGET) for code in candidates}
    return codes(setting, which, ftrim=min(errors, key=errors.get))


def trim_resonator(trimmer, setting, which, log=print):
    """Frequency code nearest fs/4, then the highest damped Q code, then the frequency code again."""
    start = codes(setting, which, qtrim=16)
    ftrim, f0, count = trimsearch.choose_frequency_code(lambda code: trimmer.f0(codes(start, which, ftrim=code), which), TARGET)
    log(f"resonator {which}: frequency code {ftrim} gives {f0:.0f} Hz at Q code 16 ({count} runs)")
    at_code = codes(setting, which, ftrim=ftrim)

    def q_at(code, shifted=False):
        fit = trimmer.fit(codes(at_code, which, qtrim=code), which, shifted)
        if abs(fit.f0_hz / f0 - 1) <= F0_SPAN:
            return fit.q

        # The Q bank holds f0 within 2%. A fit far from it was linearised at a transient
        # operating point taken from an oscillation, which only an undamped code gives.
        log(f"resonator {which}: Q code {code} fits {fit.f0_hz:.0f} Hz, so it oscillates")
        return UNDAMPED_Q

    # A Q code a hair from the threshold once fitted to Q = 1.5 on another machine, so a code
    # that breaks the trend is measured again on a shifted frequency grid
    qtrim, q, count = trimsearch.choose_q_code(q_at, remeasure=lambda code: q_at(code, shifted=True))
    log(f"resonator {which}: Q code {qtrim} gives Q = {q:.0f} ({count} runs)")

    # Recheck the frequency code at the chosen Q code
    final = nearest_neighbour(trimmer, codes(at_code, which, qtrim=qtrim), which)
    fit = trimmer.fit(final, which)

    # A Q code that is barely damped at one frequency code can oscillate at the next; step it down
    while fit.q <= 0 and qtrim > 0:
        qtrim -= 1
        final = nearest_neighbour(trimmer, codes(final, which, qtrim=qtrim), which)
        fit = trimmer.fit(final, which)
        log(f"resonator {which}: Q code down to {qtrim}")
    ftrim = getattr(final, f"ftrim{which}")
    if fit.q <= 0:
        raise trimsearch.TrimRangeError(f"resonator {which} oscillates at its chosen codes (Q = {fit.q:.0f})")
    log(f"resonator {which}: codes F {ftrim} Q {qtrim}, f0 {fit.f0_hz:.0f} Hz, Q {fit.q:.0f}")
    return final


def print_codes(setting):
    """The four trim codes as bench figures."""
    for name in ("ftrim1", "qtrim1", "ftrim2", "qtrim2"):
        print(f"{name}_code = {getattr(setting, name)}")


def view(setting, which):
    """The setting a resonator's own fit is read at.

    The first resonator is read with the second at Q code 0. Near its own high Q the second
    resonator's virtual ground moves at f0, so the first one's output holds both resonances
    and a two-pole fit of it fails.
    """
    return codes(setting, 2, qtrim=0) if which == 1 else setting


def trim_both(trimmer, setting=None, log=print):
    """Both resonators, then the first's frequency code once more with the second at its frequency code."""
    setting = setting or spice.Setting()
    setting = trim_resonator(trimmer, setting, 1, log)
    setting = trim_resonator(trimmer, setting, 2, log)
    ftrim1 = nearest_neighbour(trimmer, view(setting, 1), 1).ftrim1
    setting = codes(setting, 1, ftrim=ftrim1)
    log(f"resonator 1: frequency code {ftrim1} with the second resonator at its frequency code")

    # The highest damped code sits a hair from oscillation, so step down where the other codes tipped it
    for which in (1, 2):
        for _ in range(3):
            if trimmer.q(view(setting, which), which) > 0:
                break
            qtrim = getattr(setting, f"qtrim{which}") - 1
            if qtrim < 0:
                break
            setting = codes(setting, which, qtrim=qtrim)
            log(f"resonator {which}: Q code down to {qtrim}")
        if trimmer.q(view(setting, which), which) <= 0:
            raise trimsearch.TrimRangeError(f"resonator {which} oscillates at its final codes")
    return setting
