# ---------------------------------------------------------------------------
# logic_log.py  Reads the controller bench's log
# ---------------------------------------------------------------------------
"""Totals and per-test figures from the output of tb/st_controller_tb.sv.

Every line must be a test line, a mismatch line or one of the two totals,
and the totals must equal the sums of the test lines.
"""

import re

TESTS = ("reset", "model_sweep", "cycles_zero", "trim_extremes", "start_ignored")

TEST_LINE = re.compile(r"test (\w+): cases (\d+), compared (\d+), failures (\d+)")
TOTAL_LINE = re.compile(r"(failures|compared) = (\d+)")


class LogError(ValueError):
    pass


def read(text):
    """Return {"failures", "compared", "mismatches", "tests": {name: (cases, compared, failures)}}."""
    tests = {}
    totals = {}
    mismatches = 0

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue

        if line.startswith("mismatch "):
            mismatches += 1
            continue

        match = TEST_LINE.fullmatch(line)
        if match:
            name = match.group(1)
            if name not in TESTS:
                raise LogError(f"line {number}: unknown test {name!r}")
            if name in tests:
                raise LogError(f"line {number}: test {name!r} reported twice")
            if totals:
                raise LogError(f"line {number}: test line after the totals")
            tests[name] = tuple(int(match.group(i)) for i in (2, 3, 4))
            continue

        match = TOTAL_LINE.fullmatch(line)
        if match:
            key = match.group(1)
            if key in totals:
                raise LogError(f"line {number}: {key} reported twice")
            totals[key] = int(match.group(2))
            continue

        raise LogError(f"line {number} does not parse: {line!r}")

    # completeness
    missing = [name for name in TESTS if name not in tests]
    if missing:
        raise LogError(f"no result for test {', '.join(missing)}")
    for key in ("failures", "compared"):
        if key not in totals:
            raise LogError(f"no {key} total")

    idle = [name for name, (_, compared, _) in tests.items() if compared == 0]
    if idle:
        raise LogError(f"test {', '.join(idle)} compared nothing")

    # consistency
    compared_sum = sum(compared for _, compared, _ in tests.values())
    failures_sum = sum(failures for _, _, failures in tests.values())
    if compared_sum != totals["compared"]:
        raise LogError(f"compared total {totals['compared']} is not the tests' sum {compared_sum}")
    if failures_sum != totals["failures"]:
        raise LogError(f"failures total {totals['failures']} is not the tests' sum {failures_sum}")
    if mismatches and not totals["failures"]:
        raise LogError(f"{mismatches} mismatch lines with no failure counted")

    return {"failures": totals["failures"], "compared": totals["compared"],
            "mismatches": mismatches, "tests": tests}
