#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py  Stock-flow run of st_controller and its routed slack
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tool import ToolError, run        # noqa: E402
from measure import flow_report                # noqa: E402

FLOW_WORK = ROOT / "build" / "flow"
RESULTS = FLOW_WORK / "results" / "sky130hd" / "st_controller" / "base"
ROUTE_METRICS = FLOW_WORK / "logs" / "sky130hd" / "st_controller" / "base" / "5_2_route.json"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIB_LINE = re.compile(r"export (SLOW|FAST)_LIB_FILES\s*=\s*\$\(LIB_DIR\)/(\S+)")
FLOW_TIMEOUT_S = 1500
STA_TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value




def lib_views(config_text, lib_dir):
    """The slow and fast Liberty files that the flow's config.mk names."""
    found = LIB_LINE.findall(config_text)
    views = dict(found)
    if len(found) != 2 or set(views) != {"SLOW", "FAST"}:
        raise BenchError("the flow's config.mk must name one slow and one fast Liberty file")
    paths = {corner: lib_dir / name for corner, name in views.items()}
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return paths


def required(path):
    if not path.is_file():
        raise BenchError(f"the flow left no {path.relative_to(ROOT)}")
    return path


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or FLOW_WORK.parent / "flow_bench")
    folder.mkdir(parents=True, exist_ok=True)
    views = lib_views((ROOT / "flow" / "config.mk").read_text(), Path(environment("PDK_ROOT")) / LIB_DIR)
    environment("FLOW_HOME")

    # synthesis to routing, from a clean folder
    print("stock flow started", file=sys.stderr, flush=True)
    run(["make", "flow"], ROOT, folder / "make_flow.log", FLOW_TIMEOUT_S)
    required(RESULTS / "6_final.odb")
    required(RESULTS / "6_final.spef")

    # routed timing at both corners
    output = run(["openroad", "-no_init", "-no_splash", "-exit", "flow/slack.tcl"], ROOT,
                 folder / "slack.log", STA_TIMEOUT_S,
                 {"ST_RESULTS": str(RESULTS), "ST_SDC": str(ROOT / "flow" / "constraint.sdc"),
                  "SLOW_LIB": str(views["SLOW"]), "FAST_LIB": str(views["FAST"])})
    slack = flow_report.read_slack(output)
    violations = flow_report.read_route_violations(required(ROUTE_METRICS).read_text())

    for (corner, kind), value in sorted(slack.items()):
        print(f"{corner} {kind} slack {value:.3f} ns", file=sys.stderr)
    setup, setup_corner = flow_report.worst(slack, "setup")
    hold, hold_corner = flow_report.worst(slack, "hold")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ToolError, flow_report.ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
