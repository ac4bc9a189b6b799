"""Trim searches on a resonator model"""

from types import SimpleNamespace

import pytest

from hoisense import spice, trim


class FakeTrimmer:
    """f0 falls as 1/sqrt(code + 300) and 1/Q falls by 3e-3 a Q code to zero between 20 and 21.

    Q codes in garbled give the fit of an AC run taken at an oscillating operating point.
    """

    def __init__(self, garbled=()):
        self.garbled = set(garbled)

    def fit(self, setting, which, shifted=False):
        ftrim = getattr(setting, f"ftrim{which}")
        qtrim = getattr(setting, f"qtrim{which}")
        f0 = 500e3 * (516 / (ftrim + 300)) ** 0.5
        if qtrim in self.garbled:
            return SimpleNamespace(f0_hz=137e3, q=0.3)
        return SimpleNamespace(f0_hz=f0, q=1 / (3e-3 * (20.5 - qtrim)))

    def f0(self, setting, which):
        return self.fit(setting, which).f0_hz

    def q(self, setting, which, shifted=False):
        return self.fit(setting, which, shifted).q


@pytest.mark.parametrize("garbled", [(), (31,), (25, 31)])
def test_q_code_through_fits_at_an_oscillation(garbled):
    print(f"  garbled Q codes {garbled}")
    lines = []
    setting = trim.trim_resonator(FakeTrimmer(garbled), spice.Setting(), 1, log=lines.append)
    assert setting.ftrim1 == 216 and setting.qtrim1 == 20
    assert any("oscillates" in line for line in lines) == bool(set(garbled) & {31})


def test_fit_off_frequency_at_code_0_fails():
    print("  code 0 fits far from f0, so no damped code is left")
    with pytest.raises(trim.trimsearch.TrimRangeError, match="no damped code"):
        trim.trim_resonator(FakeTrimmer((0,)), spice.Setting(), 1, log=lambda line: None)
