# ---------------------------------------------------------------------------
# plot.py  Error curves of a set of model runs into one PNG
# ---------------------------------------------------------------------------

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                            # noqa: E402

from model import check, runs                              # noqa: E402

COLOURS = {"tt": "#2060c0", "ss": "#c03020", "ff": "#20a040"}
STYLES = {1.60: "-", 1.98: ":"}


def main(folder, png, title):
    found = [run for run in runs.load(folder) if run.seed > 0]
    if not found:
        raise runs.RunError(f"no mismatch samples under {folder}")
    low, high = check.limits()

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for run in found:
        temps = [temp for temp, _ in run.curves["errors"]]
        errors = [error for _, error in run.curves["errors"]]
        style = STYLES.get(round(run.vdd, 2), "--")
        axes.plot(temps, errors, style, color=COLOURS.get(run.corner, "grey"), linewidth=0.6, alpha=0.6)
    for limit in (low, high):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    for corner, colour in COLOURS.items():
        axes.plot([], [], color=colour, label=corner)
    for vdd, style in STYLES.items():
        axes.plot([], [], style, color="black", label=f"{vdd:.2f} V")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("error after 30 °C trim (°C)")
    axes.set_xlim(-40, 125)
    axes.set_ylim(low - 0.5, high + 0.5)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"{png}: {len(found)} curves")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m model.plot RUN_FOLDER PNG TITLE")
    try:
        main(*sys.argv[1:])
    except (runs.RunError, KeyError, OSError) as error:
        sys.exit(f"model plot: {error}")
