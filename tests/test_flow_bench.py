# ---------------------------------------------------------------------------
# test_flow_bench.py  Liberty views named by the flow settings
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

CONFIG = """\
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/slow_view.lib
export FAST_LIB_FILES     = $(LIB_DIR)/fast_view.lib
"""


def make_views(folder):
    for name in ("slow_view.lib", "fast_view.lib"):
        (folder / name).write_text("library (x) {}\n")


def test_views_are_read_by_corner(tmp_path):
    make_views(tmp_path)
    views = flow_bench.lib_views(CONFIG, tmp_path)
    assert views == {"SLOW": tmp_path / "slow_view.lib", "FAST": tmp_path / "fast_view.lib"}


def test_swapped_lines_keep_their_corners(tmp_path):
    make_views(tmp_path)
    lines = CONFIG.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]])
    views = flow_bench.lib_views(swapped, tmp_path)
    assert views["SLOW"].name == "slow_view.lib"
    assert views["FAST"].name == "fast_view.lib"


@pytest.mark.parametrize("text", [
    "",
    CONFIG.replace("export FAST_LIB_FILES     = $(LIB_DIR)/fast_view.lib\n", ""),
    CONFIG + "export SLOW_LIB_FILES = $(LIB_DIR)/fast_view.lib\n",
    CONFIG.replace("slow_view.lib", "nokit_view.lib"),
])
def test_missing_or_wrong_views_fail(tmp_path, text):
    make_views(tmp_path)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.lib_views(text, tmp_path)


def test_project_names_views_of_the_kit():
    text = (ROOT / "flow" / "config.mk").read_text()
    names = dict(flow_bench.LIB_LINE.findall(text))
    assert names["SLOW"].startswith("sky130_fd_sc_hd__ss_")
    assert names["FAST"].startswith("sky130_fd_sc_hd__ff_")
