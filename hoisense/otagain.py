"""OTA gain in place, from the first resonator's own AC run"""

import numpy as np

from hoisense import spice

FREQUENCY = 500e3


def gain_lines(setting, vdd, table):
    """Control lines for one AC point of the top level at the setting's codes."""
    lines = []
    for prefix, code, bits in (("FTRIM1", setting.ftrim1, 9), ("QTRIM1", setting.qtrim1, 5),
                               ("FTRIM2", setting.ftrim2, 9), ("QTRIM2", setting.qtrim2, 5)):
        for source in spice.code_sources(prefix, code, bits, vdd):
            name, _, _, level = source.split()
            lines.append(f"alter {name} dc={level}")
    return lines + [
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let gain = (v(xdut.outp1) - v(xdut.outn1)) / (v(xdut.vgp1) - v(xdut.vgn1))",
        f"wrdata {table} real(gain) imag(gain)",
        "destroy all",
    ]


def gain_db(path):
    """|gain| in dB from a wrdata table of one point: frequency, real, imaginary."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    if data.shape != (1, 3):
        raise spice.SimulationError(f"{path} has shape {data.shape}, not one row of frequency, real and imaginary")
    frequency, real, imaginary = data[0]
    if not np.isfinite(data).all() or abs(frequency / FREQUENCY - 1) > 1e-6:
        raise spice.SimulationError(f"{path} holds {frequency:g} Hz, {real:g}, {imaginary:g}")
    magnitude = abs(complex(real, imaginary))
    if magnitude == 0:
        raise spice.SimulationError(f"{path} holds a gain of zero")
    return 20 * np.log10(magnitude)


def measure(trimmer, setting, name="ota_gain"):
    """Gain of the first resonator's OTA at fs/4, in the trimmer's own session."""
    table = f"{name}.txt"
    trimmer.session.command(gain_lines(setting, trimmer.vdd, table))
    return gain_db(trimmer.session.folder / table)
