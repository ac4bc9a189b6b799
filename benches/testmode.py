#!/usr/bin/env python3
"""Production test mode"""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoisense import spice, trim  # noqa: E402
from hoisense.loop import FS  # noqa: E402

# The swing came within 1% of the limiter's level 212 cycles after the kick at ss_cold, the slowest corner
GROW = 240
WINDOW = 512
OFFSET_CODES = -40
KICK_CURRENT = 1.2e-6
KICK_START = 1e-6
KICK_WIDTH = 1e-6
Q_TEST = 31
# The 8 large fixed units hold about 305 bank units at tt (295 to 316 over the corners), and
# the Q bank and the OTA's shift add about 27, as they did to the earlier 343 fixed units
FIXED_UNITS = 332

# The oscillation must have grown from the kick to the limiter and hold there over the read window
MIN_GROWTH = 1.5
MIN_SWING = 0.05
MAX_SWING = 0.25
MAX_SPREAD = 0.1

COUNTER = """* toggle counter through Icarus
* One bridge threshold each: between two thresholds an edge passes X, which Icarus counts twice.
.model tobit adc_bridge in_low={half} in_high={half}
.model toanalog dac_bridge out_low=0 out_high={vdd}
.model counter d_cosim simulation="ivlng" sim_args=["counter.vvp"]
abridge_in [ clk rst_n test dout ] [ dclk drst_n dtest dcomp ] tobit
acounter [ dclk drst_n dtest dcomp ] [ {bits} ddone ] counter
abridge_out [ {bits} ddone ] [ {outs} done ] toanalog
{loads}"""


def counter_lines(vdd):
    bits = " ".join(f"dcount{bit}" for bit in range(9, -1, -1))
    outs = " ".join(f"count{bit}" for bit in range(9, -1, -1))
    loads = "\n".join(f"cload_count{bit} count{bit} 0 20f" for bit in range(10))
    return COUNTER.format(half=vdd / 2, vdd=vdd, bits=bits, outs=outs, loads=loads).split("\n")


# Analog nodes whose clock-held operating point guides the transient's
ANALOG_NODES = re.compile(r"^(xdut\.(xres[12]|xbias)\.|xdut\.(vcm|ib[12]|outp[12]|outn[12]|vgp[12]|vgn[12])$|vref$|iref$|sns_[pn]$)")


def start_nodesets(setting, vdd, name):
    """Nodesets on the analog nodes from an operating point of the same setting with the clock held.

    Started from zero, the transient's operating point at ss_cold landed with VCM near 0.42 V or
    failed, and the first resonator spent about 20 us recovering, which swallowed the kick.
    The clock, carrier, comparator and DAC nodes are left free to settle with CLK low.
    """
    found = trim.operating_point(spice.dut(setting, vdd, clock=False) + [".options klu"], name)
    return [line for line in found if ANALOG_NODES.search(line[len(".nodeset v("):line.index(")")])]


def run_test_mode(setting, vdd, name="testmode"):
    """TEST high from the start with a current pulse into the sense pins as the kick.

    RST_N holds the counter until the oscillation has had GROW cycles to reach the limiter,
    then one window is counted. Returns COUNT, the first resonator's swing over the window
    and its swing just after the kick.
    """
    _, _, folder, _ = spice.signoff_files()
    vvp = spice.ROOT / "build" / "rtl" / "toggle_counter.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing: run make rtl first")
    link = folder / "counter.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    release = spice.FIRST_EDGE + (GROW - 0.5) * spice.PERIOD
    read = release + (WINDOW + 2) * spice.PERIOD
    stop = read + spice.PERIOD
    # A current pulse starts the oscillation well below the limiter's level. An initial condition
    # on the outputs would saturate the OTA and start it near the limiter instead.
    body = spice.dut(setting, vdd, reset_release=release) + counter_lines(vdd) + [".options klu"]
    body += start_nodesets(setting, vdd, f"{name}_op")
    body.append(f"ikick sns_n sns_p pulse(0 {KICK_CURRENT} {KICK_START} 10n 10n {KICK_WIDTH} 1)")
    code = " + ".join(f"{1 << bit}*v(count{bit})" for bit in range(10))
    # The counter's A devices pull trtol down to 1 unless xtrtol is set, so set it to the other
    # transients' 3. With xtrtol=7 COUNT read 271 against 274 at tt and 165 against 237 at ff_hot,
    # where the swing crossed zero 273 and 237 times.
    control = [
        f"set xtrtol={spice.TRUNCATION_TOLERANCE}",
        "save v(xdut.outp1) v(xdut.outn1) v(dout) v(done) " + " ".join(f"v(count{bit})" for bit in range(10)),
        f"tran 2n {stop} 0 10n",
        f"let code = ({code}) / {vdd}",
        f"let flag = v(done) / {vdd}",
        "let swing = (v(xdut.outp1) - v(xdut.outn1)) / 2",
        f"wrdata {name}.txt swing",
        f"meas tran count find code at={read}",
        f"meas tran done find flag at={read}",
        f"meas tran early find flag at={read - 2 * spice.PERIOD}",
    ]
    started = time.time()
    log = spice.run(spice.deck(f"test mode {setting}", body, control), name)
    print(f"test-mode transient of {GROW + WINDOW + 3} cycles took {time.time() - started:.0f} s", flush=True)
    if round(spice.printed(log, "done")) != 1 or round(spice.printed(log, "early")) != 0:
        raise SystemExit("DONE did not rise exactly at the end of the window")
    times, (swing,) = spice.read_columns(folder / f"{name}.txt", 1)
    window = (times >= release) & (times <= read)
    kick_end = KICK_START + KICK_WIDTH
    after_kick = (times >= kick_end) & (times <= kick_end + 8 * spice.PERIOD)
    return round(spice.printed(log, "count")), times[window] - release, swing[window], np.max(np.abs(swing[after_kick]))


def main():
    _, _, _, vdd = spice.signoff_files()
    print(f"test-mode bench at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)

    # Trim by AC, then move the first resonator well away from fs/4
    trimmer = trim.Trimmer(vdd)
    try:
        trimmed = trim.trim_both(trimmer, log=lambda line: print(line, flush=True))
        # Step away from fs/4 on the side of the bank that has room
        ftrim = trimmed.ftrim1 - OFFSET_CODES if trimmed.ftrim1 + OFFSET_CODES < 0 else trimmed.ftrim1 + OFFSET_CODES
        normal = trim.codes(trimmed, 1, ftrim=ftrim)
        reference = trimmer.fit(trim.view(normal, 1), 1)
        oscillating = trim.codes(normal, 1, qtrim=Q_TEST)
        print(f"frequency code {ftrim}: AC f0 {reference.f0_hz:.0f} Hz at Q code {trimmed.qtrim1}, "
              f"Q {trimmer.q(trim.view(oscillating, 1), 1):.0f} at Q code {Q_TEST}", flush=True)

        # Run the tester's procedure: QTRIM1 at 31, QTRIM2 at 0
        setting = spice.Setting(ftrim, Q_TEST, trimmed.ftrim2, 0, test=True)
        count, times, swing, kicked = run_test_mode(setting, vdd)
        measured = count * FS / 1024
        print(f"COUNT {count}", flush=True)

        # Choose a code from this one count by the bank's law, f proportional to 1/(fixed + code)
        predicted = round((FIXED_UNITS + ftrim) * measured / trim.TARGET - FIXED_UNITS)
        predicted = min(max(predicted, 0), 511)
        single = trimmer.fit(trim.view(trim.codes(trimmed, 1, ftrim=predicted), 1), 1)
        print(f"single count picks code {predicted}, AC f0 there {single.f0_hz:.0f} Hz", flush=True)
    finally:
        trimmer.close()

    # Judge the swing over the counted window, one carrier period at a time
    periods = np.floor(times / (4 * spice.PERIOD)).astype(int)
    envelope = np.array([np.max(np.abs(swing[periods == index])) for index in np.unique(periods)])
    print(f"swing after the kick {kicked:.4f} V", flush=True)
    print(f"count = {count}")
    print(f"window_swing_max_v = {envelope.max():.4f}")
    print(f"window_swing_min_v = {envelope.min():.4f}")
    print(f"ac_f0_hz = {reference.f0_hz:.1f}")
    print(f"count_f0_hz = {measured:.1f}")
    print(f"single_count_f0_error_pct = {(single.f0_hz / trim.TARGET - 1) * 100:.4f}")
    grown = envelope.min() >= max(MIN_GROWTH * kicked, MIN_SWING) and envelope.max() <= MAX_SWING
    if not grown or envelope.min() < (1 - MAX_SPREAD) * envelope.max():
        raise SystemExit(f"the oscillation did not grow to the limiter's level and hold there over the counted window "
                         f"(envelope {envelope.min():.3f} to {envelope.max():.3f} V after {kicked:.3f} V), "
                         f"so COUNT is not a frequency")
    print(f"freq_error_pct = {(measured / reference.f0_hz - 1) * 100:.4f}")


if __name__ == "__main__":
    main()
