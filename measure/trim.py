"""Figures of the trim bench: the code each path's search found, the offset left at that code and
the reach of the trim DAC, all from the decisions and the held differential of the run."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import raw
from measure.edges import crossings

PATHS = ("a", "b")
BITS = 5
MIDSCALE = 16
# Decisions of each path in the order that the control section of the deck makes them, after
# those at mid-scale that let the path settle
SEARCH = BITS
RISING = 8
FALLING = 8
ENDS = 5
# The decision is read this long after the comparator clock rises, as the control section does.
READ_DELAY = 0.8e-9
# The gate differential of the integrator is averaged over this span ahead of the comparator clock.
WINDOW = 0.3e-9
# Largest spread of the held differential over the search, where the probe is at rest
REST_SPREAD = 1e-3
# The preamp gain is read at the lowest frequency of the gain analysis, and the coupling into the
# integrator gates at the highest, in the band of the lobes.
GAIN_FREQUENCY = 100e6
COUPLING_FREQUENCY = 1e9


class TrimError(RuntimeError):
    pass


def logic_edges(time, signal, level, name):
    if np.max(signal) < level or np.min(signal) > level:
        raise TrimError(f"{name} never crosses {level:.2f} V")
    return crossings(time, signal, level, True)


def decisions(time, vectors, level, path):
    """Held differential, gate differential, code and decision for every comparator clock of a path."""
    clocks = logic_edges(time, raw.vector(vectors, f"cmp_{path}"), level, f"cmp_{path}")
    held = raw.vector(vectors, f"hold_{path}")
    gate = raw.vector(vectors, f"gate_{path}")
    out = raw.vector(vectors, f"dec_{path}")
    bits = [raw.vector(vectors, f"t{path}{bit}") for bit in range(BITS)]
    records = []
    for clock in clocks:
        read = clock + READ_DELAY
        if read > time[-1] or clock - WINDOW < time[0]:
            continue
        inside = (time >= clock - WINDOW) & (time <= clock)
        records.append({
            "time": clock,
            "held": float(np.interp(clock, time, held)),
            "gate": float(np.mean(gate[inside])),
            "code": sum(int(np.interp(clock, time, bit) > level) << index for index, bit in enumerate(bits)),
            "out": int(np.interp(read, time, out) > level),
        })
    return records


def search(records, path):
    """Check the five search steps against the rule of successive approximation, and return the
    final code. A trial code is kept when the comparator still says 0 at it."""
    base = 0
    for step, record in enumerate(records):
        trial = base + (MIDSCALE >> step)
        if record["code"] != trial:
            raise TrimError(f"path {path}: search step {step + 1} ran at code {record['code']}, not {trial}")
        if record["out"] == 0:
            base = trial
    return base


def threshold(records, rising, path, what):
    """Held differential at which the decisions turn, midway between the last decision of one
    sign and the first of the other. The turn must happen once."""
    before, after = (0, 1) if rising else (1, 0)
    outs = [record["out"] for record in records]
    turns = [index for index in range(1, len(outs)) if outs[index] != outs[index - 1]]
    if outs[0] != before or len(turns) != 1:
        span = f"{1e3 * records[0]['held']:.1f} to {1e3 * records[-1]['held']:.1f} mV"
        raise TrimError(f"path {path}: the decisions of the {what} ramp ({span}) are {outs}, "
                        f"not one turn from {before} to {after}")
    turn = turns[0]
    return (records[turn - 1]["held"] + records[turn]["held"]) / 2


def slope(records, path):
    """Held differential per volt of integrator gate differential, fitted over the probe ramps."""
    gate = np.array([record["gate"] for record in records])
    held = np.array([record["held"] for record in records])
    if np.ptp(gate) < 1e-3:
        raise TrimError(f"path {path}: the probe moved the integrator gates by only {1e3 * np.ptp(gate):.2f} mV")
    fit = np.polyfit(gate, held, 1)
    return float(fit[0])


def measure_path(time, vectors, level, path):
    records = decisions(time, vectors, level, path)
    # the search starts with the last decision at mid-scale, as its second step moves the code
    moved = [index for index, record in enumerate(records) if record["code"] != MIDSCALE]
    if not moved or moved[0] == 0:
        raise TrimError(f"path {path}: the code never leaves mid-scale after a decision there")
    needed = SEARCH + RISING + FALLING + 2 * ENDS
    records = records[moved[0] - 1:]
    if len(records) < needed:
        raise TrimError(f"path {path}: {len(records)} decisions from the start of the search, {needed} expected")
    records = records[:needed]
    searched, records = records[:SEARCH], records[SEARCH:]
    final, records = records[:RISING + FALLING], records[RISING + FALLING:]
    low_end, high_end = records[:ENDS], records[ENDS:]

    code = search(searched, path)
    if any(record["code"] != code for record in final):
        raise TrimError(f"path {path}: the final decisions did not all run at code {code}")
    for end, records_at in ((0, low_end), (2 ** BITS - 1, high_end)):
        if any(record["code"] != end for record in records_at):
            raise TrimError(f"path {path}: the decisions for the end of the range did not all run at code {end}")

    rest = [record["held"] for record in searched]
    if np.ptp(rest) > REST_SPREAD:
        raise TrimError(f"path {path}: the held differential moved by {1e3 * np.ptp(rest):.2f} mV during the "
                        "search, where nothing but the muted input reaches it")
    zero = float(np.mean(rest))
    up = threshold(final[:RISING], True, path, "rising")
    down = threshold(final[RISING:], False, path, "falling")
    found = {"code": code, "residual": max(abs(up - zero), abs(down - zero)), "memory": up - down}

    # A path whose end ramps miss their thresholds still has its residual offset; the reach of the
    # trim then comes from the other path.
    try:
        top = threshold(low_end, True, path, "code 0")
        bottom = threshold(high_end, True, path, "code 31")
    except TrimError as error:
        found["missed"] = str(error)
        return found
    if top <= bottom:
        raise TrimError(f"path {path}: code 0 turns at {1e3 * top:.1f} mV and code 31 at {1e3 * bottom:.1f} mV, "
                        "so the trim works the wrong way")
    found["range"] = top - bottom
    found["integrator_gain"] = slope(final + low_end + high_end, path)
    return found


def measure(folder):
    folder = Path(folder)
    vectors = raw.read(folder / "trim.raw")
    time = vectors.get("time")
    if time is None or len(time) < 2:
        raise TrimError("the raw file has no time axis")
    level = float(np.median(raw.vector(vectors, "vdd"))) / 2
    paths = {path: measure_path(time, vectors, level, path) for path in PATHS}

    gains = raw.read(folder / "trim_gain.raw")
    frequency = np.real(raw.vector(gains, "frequency"))
    if frequency[0] > GAIN_FREQUENCY or frequency[-1] < COUPLING_FREQUENCY:
        raise TrimError(f"the gain analysis runs from {frequency[0] / 1e6:.0f} to {frequency[-1] / 1e6:.0f} MHz, "
                        f"not from below {GAIN_FREQUENCY / 1e6:.0f} to above {COUPLING_FREQUENCY / 1e6:.0f} MHz")
    preamp = abs(raw.vector(gains, "amp")[0] / raw.vector(gains, "rx")[0])
    coupling = {path: abs(raw.vector(gains, f"gate_{path}")[-1] / raw.vector(gains, "amp")[-1]) for path in PATHS}
    if preamp < 1 or not all(0.2 < value <= 1 for value in coupling.values()):
        raise TrimError(f"preamp gain {preamp:.2f} and coupling {coupling} are not those of a working front end")

    figures = {}
    for path, found in paths.items():
        figures[f"code_{path}"] = found["code"]
        figures[f"residual_offset_mv_{path}"] = 1e3 * found["residual"]
        figures[f"comparator_memory_mv_{path}"] = 1e3 * found["memory"]
    figures["residual_offset_mv"] = max(figures[f"residual_offset_mv_{path}"] for path in PATHS)
    reached = {path: found for path, found in paths.items() if "range" in found}
    if not reached:
        raise TrimError("; ".join(found["missed"] for found in paths.values()))
    for found in paths.values():
        if "missed" in found:
            print(f"trim: {found['missed']}; the step and range are the other path's", file=sys.stderr)
    # the coarsest path sets the step, the narrowest the range
    steps = {path: found["range"] / (2 ** BITS - 1) for path, found in reached.items()}
    coarse, narrow = max(steps, key=steps.get), min(steps, key=steps.get)
    referred = {path: preamp * coupling[path] * found["integrator_gain"] for path, found in reached.items()}
    figures["trim_step_mv"] = 1e3 * steps[coarse]
    figures["trim_range_mv"] = 1e3 * paths[narrow]["range"]
    figures["trim_step_input_mv"] = 1e3 * steps[coarse] / referred[coarse]
    figures["trim_range_input_mv"] = 1e3 * paths[narrow]["range"] / referred[narrow]
    figures["preamp_gain"] = preamp
    return figures


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except (TrimError, raw.RawError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
