# Trim code searches

import math


class TrimRangeError(ValueError):
    pass


class _Cache:
    def __init__(self, measure, name):
        self.measure = measure
        self.name = name
        self.values = {}

    def __call__(self, code):
        if code not in self.values:
            value = float(self.measure(code))
            if not math.isfinite(value):
                raise ValueError(f"{self.name} at code {code} is not finite ({value})")
            self.values[code] = value
        return self.values[code]

    @property
    def evaluations(self):
        return len(self.values)

    def broken_steps(self, key, falling=True):
        """Pairs of neighbouring evaluated codes between which key(value) moves the wrong way."""
        codes = sorted(self.values)
        broken = []
        for a, b in zip(codes, codes[1:]):
            step = key(self.values[b]) - key(self.values[a])
            if step > 0 if falling else step < 0:
                broken.append((a, b))
        return broken

    def not_monotonic(self):
        listing = ", ".join(f"{code}: {self.values[code]:.6g}" for code in sorted(self.values))
        return f"{self.name} is not monotonic over the evaluated codes ({listing})"

    def check_monotonic(self, key, falling=True):
        if self.broken_steps(key, falling):
            raise ValueError(self.not_monotonic())


class _Guess:
    """Next code inside a bracket: linear interpolation, with a bisection after any step that
    failed to halve the bracket, so a badly curved bank still converges in about 2 log2(n) steps.

    1/f0 of a bank that scales every capacitor is linear in the code, and so is 1/Q of the
    Q bank, so interpolation usually lands within a code of the answer.
    """

    def __init__(self):
        self.width = None
        self.bisect = False

    def next(self, low, high, at_low, at_high, target):
        width = high - low
        bisect = self.bisect or at_high == at_low
        self.bisect = self.width is not None and width > self.width / 2 and not self.bisect
        self.width = width
        if bisect:
            return (low + high) // 2
        position = low + (target - at_low) / (at_high - at_low) * width
        return min(max(round(position), low + 1), high - 1)


def choose_frequency_code(measure, target_hz, bits=9):
    """Return (code, f0, evaluations) for the code whose f0 is closest to target_hz.

    measure(code) returns the centre frequency of one bank code. f0 normally
    falls as the code rises, and a bank that rises instead is searched the
    same way. The two end codes are measured first, then a bisection keeps
    the target bracketed by two neighbouring codes, and the closer one wins.
    """
    if target_hz <= 0 or not math.isfinite(target_hz):
        raise ValueError(f"target frequency {target_hz} is not a positive number")
    top = (1 << bits) - 1
    f0 = _Cache(measure, "f0")
    if f0(0) <= 0 or f0(top) <= 0:
        raise ValueError("f0 at an end code is not positive")
    if f0(0) == f0(top):
        raise ValueError(f"f0 is {f0(0):.6g} Hz at both end codes")
    falling = f0(0) > f0(top)

    # Check that the bank reaches the target
    high_code, low_code = (0, top) if falling else (top, 0)
    if target_hz > f0(high_code):
        raise TrimRangeError(
            f"target {target_hz:.6g} Hz is above the bank's highest f0 "
            f"{f0(high_code):.6g} Hz (code {high_code})")
    if target_hz < f0(low_code):
        raise TrimRangeError(
            f"target {target_hz:.6g} Hz is below the bank's lowest f0 "
            f"{f0(low_code):.6g} Hz (code {low_code})")

    # Narrow the bracket with f0(low) on the high side of the target
    low, high = 0, top
    guess = _Guess()
    while high - low > 1:
        middle = guess.next(low, high, 1 / f0(low), 1 / f0(high), 1 / target_hz)
        if (f0(middle) >= target_hz) == falling:
            low = middle
        else:
            high = middle
    f0.check_monotonic(lambda value: value if falling else -value)

    code = min((low, high), key=lambda c: (abs(f0(c) - target_hz), c))
    return code, f0(code), f0.evaluations


def choose_q_code(measure_q, bits=5, remeasure=None):
    """Return (code, Q, evaluations) for the highest code that is still damped.

    measure_q(code) returns the fitted Q, negative once the poles are in the
    right half plane. Damping falls as the code rises, so Q grows towards
    +infinity, changes sign and comes back from -infinity. 1/Q is the
    quantity that must fall monotonically over the evaluated codes.

    remeasure(code), if given, measures a code again by other means. It is
    called once for the codes on each side of a step where 1/Q rises, and the
    search is repeated on the new values before it gives up.
    """
    try:
        return _search_q(measure_q, bits, {})
    except _NotMonotonic as error:
        if remeasure is None:
            raise ValueError(str(error)) from None
        values = dict(error.values)
        for code in error.suspects:
            values[code] = float(remeasure(code))
        try:
            return _search_q(measure_q, bits, values)
        except _NotMonotonic as again:
            raise ValueError(f"{again} after measuring codes {sorted(error.suspects)} again") from None


class _NotMonotonic(Exception):
    def __init__(self, message, values, suspects):
        super().__init__(message)
        self.values = values
        self.suspects = suspects


def _search_q(measure_q, bits, known):
    top = (1 << bits) - 1
    q = _Cache(measure_q, "Q")
    q.values.update(known)
    if q(0) == 0:
        raise ValueError("Q at code 0 is zero")
    if q(0) < 0:
        raise TrimRangeError(f"Q at code 0 is {q(0):.4g}: no damped code exists")
    if q(top) == 0:
        raise ValueError(f"Q at code {top} is zero")

    # Bisect with a damped low code and an undamped high code
    if q(top) > 0:
        low = top
    else:
        low, high = 0, top
        guess = _Guess()
        while high - low > 1:
            middle = guess.next(low, high, 1 / q(low), 1 / q(high), 0.0)
            if q(middle) == 0:
                raise ValueError(f"Q at code {middle} is zero")
            if q(middle) > 0:
                low = middle
            else:
                high = middle
    broken = q.broken_steps(lambda value: 1 / value)
    if broken:
        raise _NotMonotonic(q.not_monotonic(), q.values, {code for step in broken for code in step})
    return low, q(low), q.evaluations


def step_max_pct(freqs):
    """Largest step between adjacent codes, in percent of the lower of the two f0."""
    values = [float(value) for value in freqs]
    if len(values) < 2:
        raise ValueError("at least two frequencies are needed")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("every frequency must be finite and positive")
    return max(100 * abs(b - a) / min(a, b) for a, b in zip(values, values[1:]))
