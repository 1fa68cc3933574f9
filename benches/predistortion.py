#!/usr/bin/env python3
"""Pre-distortion sweep: the coil driver's bias resistors and shunt against the model's window."""

import argparse
import json
import math
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from benches.decks import UI, environment  # noqa: E402
from measure import raw  # noqa: E402
from measure.edges import crossings  # noqa: E402
from model import link  # noqa: E402

# SIZES
# res_high_po 0.69 um wide is 470 ohm/um plus 525 ohm of heads, and 5.73 um wide is 56.6 ohm/um
# plus 73 ohm of heads (ngspice op at typical), so the short shunts are mostly heads.
BIAS = {1000: (0.69, 1.01), 2000: (0.69, 3.1), 4000: (0.69, 7.38)}
SHUNT = {100: (5.73, 0.48), 150: (5.73, 1.35), 220: (5.73, 2.6), None: None}
CELL = (4000, 220)             # the sizes in cells/coil_driver.spice
WORKERS = 2

# Ringing screen on the pulse deck's coil current, with the driver bench's timing
RING_LIMIT = 10.0
RING_START = UI / 4
EDGE_GUARD = UI / 8
SETTLE = 2e-9
TIE_UI = 1e-6
RESULTS = "predistortion.json"


class SweepError(RuntimeError):
    pass


def label(bias, shunt):
    return f"bias{bias // 1000}k_shunt{'none' if shunt is None else shunt}"


def describe(bias, shunt):
    return f"bias {bias / 1000:g} kohm, shunt {'none' if shunt is None else f'{shunt} ohm'}"


# NETLIST OF ONE POINT

def resized(netlist, bias, shunt):
    """The cells' netlist with the driver's bias resistors and shunt set to one sweep point."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+coil_driver\s", line, re.I)]
    if len(starts) != 1:
        raise SweepError(f"{len(starts)} coil_driver subcircuits in the netlist")
    ends = [index for index in range(starts[0], len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
    if not ends:
        raise SweepError("the coil_driver subcircuit has no .ends")

    sizes = {"xbias_p": BIAS[bias], "xbias_n": BIAS[bias], "xshunt": SHUNT[shunt]}
    found = set()
    for index in range(starts[0], ends[0]):
        words = lines[index].split()
        name = words[0].lower() if words else ""
        if name not in sizes:
            continue
        if name in found or "sky130_fd_pr__res_high_po" not in lines[index]:
            raise SweepError(f"{words[0]} of coil_driver is not one res_high_po")
        found.add(name)
        if sizes[name] is None:
            lines[index] = f"* {words[0]} left out for the sweep"
            continue
        width, length = sizes[name]
        text = lines[index].split("$")[0]
        for key, value in (("w", width), ("l", length)):
            text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text, flags=re.I)
            if count != 1:
                raise SweepError(f"{words[0]} of coil_driver has {count} settings of {key}")
        lines[index] = text.rstrip()
    missing = sorted(set(sizes) - found)
    if missing:
        raise SweepError(f"coil_driver has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# RINGING SCREEN

def ringing(time_s, current):
    """Ringing of the coil current a quarter UI after each edge, in % of the median peak, and the
    peak in A. Edges are the half-height crossings of the current's magnitude."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.ndim != 1 or time_s.shape != current.shape or time_s.size < 3:
        raise SweepError("the coil current and its time do not match")
    if not (np.isfinite(time_s).all() and np.isfinite(current).all()):
        raise SweepError("the coil current holds a sample that is not finite")
    size = np.abs(current)
    if np.max(size) <= 0:
        raise SweepError("no coil current")

    def edges(level):
        ons = crossings(time_s, size, level, True)
        offs = crossings(time_s, size, level, False)
        pairs = []
        for on in ons[ons > SETTLE]:
            later = offs[offs > on]
            if later.size:
                pairs.append((on, later[0]))
        return pairs

    pairs = edges(np.max(size) / 2)
    if len(pairs) < 2:
        raise SweepError(f"only {len(pairs)} current pulses after {SETTLE * 1e9:.0f} ns")
    peak = float(np.median([np.max(size[(time_s >= on) & (time_s <= off)], initial=0.0) for on, off in pairs]))
    pairs = edges(peak / 2)
    if len(pairs) < 3:
        raise SweepError(f"only {len(pairs)} current pulses at half the median peak")

    worst = 0.0
    for (on, off), (following, _) in zip(pairs, pairs[1:] + [(None, None)]):
        plateau = np.interp(off - EDGE_GUARD, time_s, current)
        inside = (time_s > on + RING_START) & (time_s < off - EDGE_GUARD)
        worst = max(worst, float(np.max(np.abs(current[inside] - plateau), initial=0.0)))
        if following is not None:
            quiet = (time_s > off + RING_START) & (time_s < following - EDGE_GUARD)
            worst = max(worst, float(np.max(size[quiet], initial=0.0)))
    return 100 * worst / peak, peak


# ONE POINT

def run_point(header, netlist, folder, vdd, corner, bias, shunt):
    """Block decks and the model for one point; a failure comes back as its reason."""
    name = label(bias, shunt)
    where = Path(folder) / name
    result = {"name": name, "bias_ohm": bias, "shunt_ohm": shunt}
    try:
        where.mkdir(parents=True, exist_ok=True)
        cells = where / "cells.spice"
        cells.write_text(resized(Path(netlist).read_text(), bias, shunt))
        table = blocks.measure(header, cells, where / "blocks", vdd, corner)
        (where / "parameters.json").write_text(json.dumps(table, indent=1) + "\n")
        figures = link.figures(link.parameters(table))
        result.update({key: float(figures[key]) for key in ("window_ui", "cursor_mv", "largest_other_cursor_mv",
                                                             "worst_margin_mv", "centre_code")})
        result["peak_ma"] = float(table["i_code_ma"])
    except Exception as error:  # every cause is recorded against the point
        result["failed"] = f"{type(error).__name__}: {error}"
        return result

    try:
        vectors = raw.read(where / "blocks" / "pulse.raw")
        result["ring_pct"], _ = ringing(vectors["time"], raw.vector(vectors, "i(l.xpair.ltx)"))
    except Exception as error:
        result["ring_failed"] = f"{type(error).__name__}: {error}"
    return result


# CHOICE

def eligible(point):
    return "failed" not in point and point.get("ring_pct") is not None and point["ring_pct"] <= RING_LIMIT


def choose(points):
    """The eligible point with the widest window. Ties go to the cell's sizes, then to the lower bias
    and shunt, so the order of the points does not matter."""
    candidates = [point for point in points if eligible(point)]
    if not candidates:
        raise SweepError("no sweep point has a window and a ringing within the limit")
    widest = max(point["window_ui"] for point in candidates)
    tied = [point for point in candidates if point["window_ui"] > widest - TIE_UI]

    def order(point):
        shunt = math.inf if point["shunt_ohm"] is None else point["shunt_ohm"]
        return ((point["bias_ohm"], point["shunt_ohm"]) != CELL, point["bias_ohm"], shunt)

    return min(tied, key=order)


# REPORT

def show(name, value):
    print(f"{name} = {value:.6g}")


def report(points, chosen):
    for point in points:
        if "failed" in point:
            print(f"# {describe(point['bias_ohm'], point['shunt_ohm'])}: failed, {point['failed']}")
            continue
        for key in ("window_ui", "cursor_mv", "largest_other_cursor_mv", "worst_margin_mv", "peak_ma"):
            show(f"{key}_{point['name']}", point[key])
        if "ring_pct" in point:
            show(f"ring_pct_{point['name']}", point["ring_pct"])
        else:
            print(f"# {describe(point['bias_ohm'], point['shunt_ohm'])}: ringing not measured, {point['ring_failed']}")

    print("# bias     shunt   window_ui  cursor_mv  other_mv  ring_pct")
    for point in points:
        shunt = "none" if point["shunt_ohm"] is None else str(point["shunt_ohm"])
        if "failed" in point:
            print(f"# {point['bias_ohm']:>5}  {shunt:>6}   failed")
            continue
        ring = f"{point['ring_pct']:8.2f}" if "ring_pct" in point else "  failed"
        print(f"# {point['bias_ohm']:>5}  {shunt:>6}  {point['window_ui']:9.4f}  {point['cursor_mv']:9.2f}"
              f"  {point['largest_other_cursor_mv']:8.2f}  {ring}")
    if chosen is not None:
        print(f"# widest eligible window: {describe(chosen['bias_ohm'], chosen['shunt_ohm'])}")
        show("chosen_window_ui", chosen["window_ui"])
    show("failed_points", sum("failed" in point or "ring_failed" in point for point in points))


def main():
    parser = argparse.ArgumentParser(description="coil driver bias and shunt against the model's window")
    parser.add_argument("--points", nargs="*", metavar="BIAS/SHUNT", help="points to run, as 2000/150 or 4000/none")
    arguments = parser.parse_args()
    header, netlist, folder, vdd, corner = environment("predistortion")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # The cell's own point first, so that a broken chain shows in the first pair of runs
    grid = [CELL] + [(bias, shunt) for bias in BIAS for shunt in SHUNT if (bias, shunt) != CELL]
    if arguments.points:
        wanted = []
        for text in arguments.points:
            bias, _, shunt = text.partition("/")
            point = (int(bias), None if shunt == "none" else int(shunt))
            if point not in grid:
                sys.exit(f"predistortion: {text} is not a point of the sweep")
            wanted.append(point)
        grid = wanted

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_point, header, netlist, folder, vdd, corner, bias, shunt) for bias, shunt in grid]
        points = [job.result() for job in jobs]
    points.sort(key=lambda point: (point["bias_ohm"], math.inf if point["shunt_ohm"] is None else point["shunt_ohm"]))

    try:
        chosen = choose(points)
    except SweepError as error:
        print(f"# {error}")
        chosen = None
    (folder / RESULTS).write_text(json.dumps({"corner": corner, "cell": list(CELL), "points": points,
                                              "chosen": None if chosen is None else chosen["name"]}, indent=1) + "\n")
    report(points, chosen)
    show("predistortion_cpu_seconds", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
         + resource.getrusage(resource.RUSAGE_SELF).ru_utime)
    show("predistortion_wall_seconds", time.time() - started)
    if chosen is None or any("failed" in point or "ring_failed" in point for point in points):
        sys.exit(1)


if __name__ == "__main__":
    main()
