#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  Controller bench in Icarus against model vectors
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tool import ToolError, run        # noqa: E402
from measure import logic_log                  # noqa: E402

SOURCES = ["tb/st_controller_tb.sv", "rtl/st_controller.sv"]
VECTORS = "tests/cases/controller_vectors.txt"
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder




def main():
    folder = work_dir()
    for path in SOURCES + [VECTORS]:
        if not (ROOT / path).is_file():
            raise BenchError(f"{path} is missing")

    # compile and run
    image = folder / "st_controller_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + SOURCES, ROOT, folder / "iverilog.log", COMPILE_TIMEOUT_S)
    output = run(["vvp", "-n", str(image), f"+vectors={VECTORS}"], ROOT, folder / "vvp.log", RUN_TIMEOUT_S)

    # figures
    result = logic_log.read(output)
    for name, (cases, compared, failures) in result["tests"].items():
        print(f"test {name}: cases {cases}, compared {compared}, failures {failures}", file=sys.stderr)
    print(f"failures = {result['failures']}")
    print(f"compared = {result['compared']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ToolError, logic_log.LogError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
