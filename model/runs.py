# ---------------------------------------------------------------------------
# runs.py  Reads the run folders that signoff sim leaves for the model
# ---------------------------------------------------------------------------

import json
import re
from dataclasses import dataclass
from pathlib import Path

from model import blocks

LOG_FILE = "model_blocks.log"
SWEEP_FILE = "model_sweep.txt"
BETWEEN_FILE = "model_between.txt"
NETLIST_FILE = "cells.spice"
CURVES_FILE = "model.json"
COMMAND_LOG = "command.log"


class RunError(ValueError):
    pass


@dataclass
class Run:
    folder: Path
    corner: str
    vdd: float
    seed: int
    figures: dict
    curves: dict

    @property
    def label(self):
        return f"{self.corner} {self.vdd:.2f} V sample {self.seed}"

    def sample(self):
        """The block-simulation sample again, from the run's own log and netlist."""
        try:
            log = (self.folder / LOG_FILE).read_text(errors="replace")
            netlist = (self.folder / NETLIST_FILE).read_text(errors="replace")
        except OSError as error:
            raise RunError(f"{self.folder}: {error}") from None
        if "cds_residual_uv" not in self.figures:
            raise RunError(f"{self.folder}: the run names no CDS residue")
        front = blocks.frontend(netlist)
        sweep = blocks.read_sweep(self.folder / SWEEP_FILE, front)
        return blocks.sample(blocks.with_capacitances(log), front, sweep, 1e-6 * self.figures["cds_residual_uv"])


def figures(text, where):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{where}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    if "error_c" not in found:
        raise RunError(f"{where}: no error_c")
    return found


def load_one(path):
    """The run in one run folder, as a list of one."""
    try:
        text = (path / COMMAND_LOG).read_text(errors="replace")
        curves = json.loads((path / CURVES_FILE).read_text())
        corner, vdd, seed = curves["corner"], float(curves["vdd"]), int(curves["seed"])
    except (OSError, ValueError, KeyError) as error:
        raise RunError(f"{path}: the model run left no usable result ({error})") from None
    return [Run(path, corner, vdd, seed, figures(text, path), curves)]


def load(folder):
    """Every model run under folder (a signoff sim --out folder)."""
    runs = []
    for path in sorted(Path(folder).glob("spec/model/*")):
        if path.is_dir():
            runs += load_one(path)
    if not runs:
        raise RunError(f"no model runs under {folder}")
    return runs
