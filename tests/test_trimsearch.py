# Trim code searches

import math

import pytest

from hoisense.trimsearch import TrimRangeError, choose_frequency_code, choose_q_code, step_max_pct

NOMINAL = 500e3


class Bank:
    """Frequency bank adding capacitance per code, with a measurement counter."""

    def __init__(self, bits=9, lsb=0.0018, fixed=1.0, rising=False):
        self.bits, self.lsb, self.fixed, self.rising = bits, lsb, fixed, rising
        self.calls = []

    def f0(self, code):
        capacitance = self.fixed + self.lsb * code
        f0 = NOMINAL * 1.36 / math.sqrt(capacitance)
        return NOMINAL * 1.36 * NOMINAL * 0.5 / f0 if self.rising else f0

    def __call__(self, code):
        assert 0 <= code < (1 << self.bits) and isinstance(code, int)
        self.calls.append(code)
        return self.f0(code)


class ScaledBank(Bank):
    """Bank that scales every capacitor of the resonator, so f0 goes as 1/C."""

    def f0(self, code):
        return NOMINAL * 1.36 / (self.fixed + self.lsb * code)


def best_code(bank, target):
    codes = range(1 << bank.bits)
    return min(codes, key=lambda c: abs(bank.f0(c) - target))


@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("position", [0.0, 0.013, 0.21, 0.5, 0.77, 0.999, 1.0])
def test_frequency_code_is_the_closest(rising, position):
    bank = Bank(rising=rising)
    low, high = sorted((bank.f0(0), bank.f0(511)))
    target = low + position * (high - low)
    code, f0, evaluations = choose_frequency_code(bank, target)
    print(f"  target {target / 1e3:.3f} kHz{' (rising bank)' if rising else ''}: code {code},"
          f" f0 {f0 / 1e3:.3f} kHz, {evaluations} evaluations")
    assert code == best_code(bank, target)
    assert f0 == bank.f0(code)
    assert evaluations == len(set(bank.calls)) == len(bank.calls)
    assert evaluations <= 12


@pytest.mark.parametrize("position", [0.013, 0.21, 0.5, 0.77, 0.999])
def test_frequency_code_of_a_scaled_bank_is_found_quickly(position):
    bank = ScaledBank()
    low, high = sorted((bank.f0(0), bank.f0(511)))
    target = low + position * (high - low)
    code, _, evaluations = choose_frequency_code(bank, target)
    print(f"  target {target / 1e3:.3f} kHz: code {code}, {evaluations} evaluations")
    assert code == best_code(bank, target)
    assert evaluations <= 6


def test_frequency_code_between_two_codes():
    bank = Bank()
    for lower_code in (100, 101):
        for weight in (0.45, 0.55):
            target = weight * bank.f0(lower_code) + (1 - weight) * bank.f0(lower_code + 1)
            code, _, _ = choose_frequency_code(Bank(), target)
            expected = lower_code if weight > 0.5 else lower_code + 1
            print(f"  {100 * weight:.0f}% towards code {lower_code}: code {code}")
            assert code == expected


@pytest.mark.parametrize("rising", [False, True])
def test_target_outside_the_bank_raises(rising):
    bank = Bank(rising=rising)
    top, bottom = max(bank.f0(0), bank.f0(511)), min(bank.f0(0), bank.f0(511))
    high_code, low_code = (511, 0) if rising else (0, 511)
    print(f"  bank {bottom / 1e3:.1f} to {top / 1e3:.1f} kHz{' (rising)' if rising else ''}")
    with pytest.raises(TrimRangeError, match=f"above .* \\(code {high_code}\\)"):
        choose_frequency_code(bank, top * 1.001)
    with pytest.raises(TrimRangeError, match=f"below .* \\(code {low_code}\\)"):
        choose_frequency_code(bank, bottom * 0.999)


def test_garbled_frequency_measurement_raises():
    print("  NaN at one code, and a non-monotonic bank")
    bank = Bank()
    with pytest.raises(ValueError, match="not finite"):
        choose_frequency_code(lambda code: bank.f0(code) if code in (0, 511) else math.nan, NOMINAL)
    with pytest.raises(ValueError, match="not monotonic"):
        choose_frequency_code(lambda code: bank.f0(code) if code in (0, 511) else bank.f0(0) * 1.01, bank.f0(300))
    with pytest.raises(ValueError):
        choose_frequency_code(bank, -1.0)


class QBank:
    """Damping falls by one step per code; Q = 1 / damping."""

    def __init__(self, threshold, bits=5, step=4e-4):
        self.threshold, self.step, self.bits = threshold, step, bits
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return 1 / (self.step * (self.threshold - code))


@pytest.mark.parametrize("threshold", [0.5, 1.5, 13.5, 17.5, 30.5])
def test_q_code_is_the_last_damped(threshold):
    bank = QBank(threshold)
    code, q, evaluations = choose_q_code(bank)
    print(f"  threshold {threshold}: code {code}, Q {q:.0f}, {evaluations} evaluations")
    assert code == math.floor(threshold)
    assert q > 0 and bank(code + 1) < 0
    assert evaluations <= 7


def test_q_all_codes_damped():
    code, q, evaluations = choose_q_code(QBank(40.5))
    print(f"  every code damped: code {code}, Q {q:.0f}")
    assert code == 31 and evaluations == 2


def test_q_no_damped_code_raises():
    print("  code 0 already oscillates")
    with pytest.raises(TrimRangeError, match="no damped code"):
        choose_q_code(QBank(-0.5))


def test_q_non_monotonic_raises():
    print("  Q damped again past the threshold")
    bank = QBank(13.5)
    with pytest.raises(ValueError, match="not monotonic"):
        choose_q_code(lambda code: bank(code) if code in (0, 31) else 80.0)
    with pytest.raises(ValueError, match="not finite"):
        choose_q_code(lambda code: bank(code) if code in (0, 31) else math.inf)


def test_q_outlier_is_measured_again():
    print("  one fit near the threshold reads Q 1.5, a second measurement reads it right")
    bank = QBank(22.5)
    outlier = lambda code: 1.53 if code == 22 else bank(code)  # noqa: E731
    again = []
    code, q, _ = choose_q_code(outlier, remeasure=lambda code: again.append(code) or bank(code))
    assert code == 22 and q == pytest.approx(bank(22))
    assert sorted(again) == [0, 22]
    with pytest.raises(ValueError, match="after measuring codes"):
        choose_q_code(outlier, remeasure=outlier)


def test_q_monotonic_search_measures_nothing_again():
    again = []
    code, _, _ = choose_q_code(QBank(13.5), remeasure=lambda code: again.append(code) or 1.0)
    assert code == 13 and again == []


def test_step_max_pct():
    frequencies = [500e3, 499e3, 493e3, 490e3]
    value = step_max_pct(frequencies)
    print(f"  largest step {value:.4f}%")
    assert value == pytest.approx(100 * 6e3 / 493e3)
    assert step_max_pct(frequencies[::-1]) == pytest.approx(value)
    assert step_max_pct([100.0, 102.0]) == pytest.approx(2.0)
    assert step_max_pct([102.0, 100.0]) == pytest.approx(2.0)


def test_step_max_pct_of_a_bank():
    bank = Bank()
    value = step_max_pct([bank.f0(code) for code in range(512)])
    print(f"  synthetic bank step {value:.4f}%")
    assert 0.08 < value < 0.1


def test_step_max_pct_garbled_raises():
    print("  one value, NaN and zero")
    for frequencies in ([500e3], [500e3, math.nan], [500e3, 0.0], []):
        with pytest.raises(ValueError):
            step_max_pct(frequencies)
