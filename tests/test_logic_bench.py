import sys

import pytest

from scriptrun import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from logic_bench import BenchError, read_counts  # noqa: E402

CLEAN = "trip level of code 8\nchecks = 120\nfailures = 0\n"
TWO_FAILED = "FAIL at 10 ns: code 3\nsome line\nFAIL at 20 ns: code 4\nchecks = 120\nfailures = 2\n"


def test_clean_bench():
    assert read_counts(CLEAN, "failures", "FAIL") == (120, 0)


def test_failures_counted():
    assert read_counts(TWO_FAILED, "failures", "FAIL") == (120, 2)


def test_reset_counts():
    text = "unknown output after reset: trim=1x000\nchecks = 9\nunknown_outputs = 1\n"
    assert read_counts(text, "unknown_outputs", "unknown output") == (9, 1)


@pytest.mark.parametrize("text, message", [
    ("checks = 120\n", "no failures"),
    ("failures = 0\n", "no checks"),
    ("checks = 0\nfailures = 0\n", "no check"),
    ("checks = 12x\nfailures = 0\n", "not a count"),
    ("checks = 120\nfailures = 1\n", "lines start with"),
    ("FAIL at 1 ns\nchecks = 120\nfailures = 0\n", "lines start with"),
    ("checks = 120\nfailures = 0\nfailures = 0\n", "twice"),
    ("", "no checks"),
])
def test_garbled_or_short_output_fails(text, message):
    with pytest.raises(BenchError, match=message):
        read_counts(text, "failures", "FAIL")
