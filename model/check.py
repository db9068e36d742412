# ---------------------------------------------------------------------------
# check.py    Model runs of one corner against the accuracy limits
# ---------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

from model import runs
from model.sensor import worst

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "spread_tamer.limits.toml"
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "spread_tamer.toml"
ROW = "accuracy"
CHECK_ROW = "model_check"
SAYS = "model error outside the accuracy limits"


def limits(path=LIMITS, row=ROW):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for spec in table.get("spec", []):
        if spec.get("name") == row:
            return spec["min"], spec["max"]
    raise KeyError(f"no row {row} in {path}")


def main(folder):
    low, high = limits()
    found = runs.load(folder)
    for run in found:
        print(f"{run.label}: error_c = {run.figures['error_c']:+.3f} C, trim {run.figures.get('trim_word', float('nan')):.0f}")
    worst_run = max(found, key=lambda run: abs(run.figures["error_c"]))
    error = worst_run.figures["error_c"]
    if not low <= error <= high:
        print(f"{SAYS}: {error:+.3f} C at {worst_run.label}, against {low} to {high} C")
        return 1
    print(f"model error within the accuracy limits: worst {worst([r.figures['error_c'] for r in found]):+.3f} C "
          f"at {worst_run.label}, against {low} to {high} C")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.check RUN_FOLDER")
    try:
        sys.exit(main(sys.argv[1]))
    except (runs.RunError, KeyError, OSError) as error:
        # a run that left no figure is a failed check, never the fault's catch
        print(f"model runs could not be read: {error}")
        sys.exit(2)
