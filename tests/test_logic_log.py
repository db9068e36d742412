# ---------------------------------------------------------------------------
# test_logic_log.py  Controller bench log on made-up outputs
# ---------------------------------------------------------------------------

import pytest

from measure import logic_log

CLEAN = """\
test reset: cases 0, compared 106, failures 0
test model_sweep: cases 21, compared 73149, failures 0
test cycles_zero: cases 3, compared 63, failures 0
test trim_extremes: cases 9, compared 30909, failures 0
test start_ignored: cases 2, compared 1070, failures 0
failures = 0
compared = 105297
"""

FAILING = """\
mismatch trim_extremes case 25 cycle 7 at 12345 ns: trim_en is 0, expected 1
mismatch reset case 0 cycle -1 at 1 ns: unknown output: int_rst x trim_en 0 trim_neg 0 count 0 done 0
test reset: cases 0, compared 106, failures 2
test model_sweep: cases 21, compared 73149, failures 0
test cycles_zero: cases 3, compared 63, failures 0
test trim_extremes: cases 9, compared 30909, failures 5
test start_ignored: cases 2, compared 1070, failures 0
failures = 7
compared = 105297
"""


def test_clean_log():
    result = logic_log.read(CLEAN)
    assert result["failures"] == 0
    assert result["compared"] == 105297
    assert result["tests"]["model_sweep"] == (21, 73149, 0)
    assert result["tests"]["reset"] == (0, 106, 0)


def test_failures_are_summed_from_every_test():
    result = logic_log.read(FAILING)
    assert result["failures"] == 7
    assert result["mismatches"] == 2
    assert result["tests"]["reset"][2] == 2
    assert result["tests"]["trim_extremes"][2] == 5


def test_totals_in_either_order():
    lines = CLEAN.splitlines()
    swapped = "\n".join(lines[:-2] + [lines[-1], lines[-2]]) + "\n"
    result = logic_log.read(swapped)
    assert (result["failures"], result["compared"]) == (0, 105297)


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("failures = 0\n", ""),
    CLEAN.replace("compared = 105297\n", ""),
    CLEAN.replace("test cycles_zero: cases 3, compared 63, failures 0\n", ""),
    CLEAN.replace("compared = 105297", "compared = 105298"),
    CLEAN.replace("failures = 0", "failures = 1"),
    CLEAN.replace("failures = 0", "failures = zero"),
    CLEAN.replace("test reset: cases 0, compared 106", "test reset: cases 0, compared 0"),
    CLEAN + "failures = 0\n",
    CLEAN + "test reset: cases 0, compared 106, failures 0\n",
    CLEAN.replace("test start_ignored", "test start_obeyed"),
    "mismatch reset case 0 cycle 0 at 1 ns: count is 3, expected 0\n" + CLEAN,
    "FATAL: tb/st_controller_tb.sv:206: vectors end before their last line\n" + CLEAN,
    CLEAN.replace("compared 73149,", "compared 73149"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(logic_log.LogError):
        logic_log.read(text)
