# Counter reset test log reading

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from counter_reset import ResetTestError, read_result  # noqa: E402

LOG = """\
counter reset test: 18 cases
  TEST low, COMP at 0, clock running in reset: 1722 checks, 0 unknown bits
result: 18 cases, 30960 checks, 7 unknown output bits, 0 reset value errors
benches/counter_reset_tb.sv:255: $finish called at 858000000 (1ps)
"""


def test_known_log():
    assert read_result(LOG) == (7, 0)


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("result:", "partial:"),
    LOG.replace("counter reset test: 18", "counter reset test: 19"),
    LOG.replace("30960 checks", "0 checks"),
    LOG.replace("7 unknown", "x unknown"),
    LOG + LOG,
    "ERROR: counter_reset_tb.sv:90: check failed\n" + LOG,
])
def test_missing_or_garbled_log_raises(log):
    with pytest.raises(ResetTestError):
        read_result(log)
