"""Plot the model's window against the coil driver's shunt, one line per bias resistor."""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.transforms import blended_transform_factory

SHUNTS = (100, 150, 220, None)


class PlotError(RuntimeError):
    pass


def load(path):
    """Points of a sweep, each with its window or the reason it failed."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    points = table.get("points") if isinstance(table, dict) else None
    if not isinstance(points, list) or not points:
        raise PlotError(f"{path}: no sweep points")
    for point in points:
        if not isinstance(point, dict) or not isinstance(point.get("bias_ohm"), int) or point.get("shunt_ohm") not in SHUNTS:
            raise PlotError(f"{path}: a point without its bias and shunt: {point!r}")
        if "failed" in point:
            continue
        window = point.get("window_ui")
        if not isinstance(window, (int, float)) or not math.isfinite(window):
            raise PlotError(f"{path}: {point.get('name')} has neither a window nor a failure")
    return table


def main(source, output):
    table = load(source)
    positions = {shunt: index for index, shunt in enumerate(SHUNTS)}
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    # Failed points are named along the bottom, since they have no window to plot
    bottom = blended_transform_factory(axes.transData, axes.transAxes)
    for index, bias in enumerate(sorted({point["bias_ohm"] for point in table["points"]})):
        ours = sorted((point for point in table["points"] if point["bias_ohm"] == bias),
                      key=lambda point: positions[point["shunt_ohm"]])
        measured = [point for point in ours if "failed" not in point]
        line, = axes.plot([positions[point["shunt_ohm"]] for point in measured],
                          [point["window_ui"] for point in measured], "o-", label=f"bias {bias / 1000:g} kohm")
        for point in measured:
            if point.get("ring_pct") is None or point["ring_pct"] > 10:
                axes.plot(positions[point["shunt_ohm"]], point["window_ui"], "s", markersize=10, markerfacecolor="none",
                          color=line.get_color())
        for point in ours:
            if "failed" in point:
                axes.text(positions[point["shunt_ohm"]], 0.03 + 0.06 * index, f"failed at {bias / 1000:g} kohm",
                          transform=bottom, ha="center", fontsize=7, color=line.get_color())
    axes.set_xticks(range(len(SHUNTS)), ["none" if shunt is None else f"{shunt}" for shunt in SHUNTS])
    axes.set_xlim(-0.5, len(SHUNTS) - 0.5)
    axes.set_xlabel("shunt across the transmit winding (ohm)")
    axes.set_ylabel("model window (UI)")
    axes.set_title(f"far die, 4 mA code, {table.get('corner', '')}; squares: ringing over 10 %", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except PlotError as error:
        sys.exit(f"plot_predistortion: {error}")
