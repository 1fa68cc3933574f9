"""Strobe clock figures from the raw file of the strobe bench."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import energy, raw
from measure.edges import all_crossings as crossings

RAW_NAME = "strobe.raw"
# The serialiser sends zeros until its first word, so up to a word of pulses may share a sign.
# The span is measured from SETTLE_PULSES after the signs start to alternate.
START_PULSES = 8
SETTLE_PULSES = 4
MIN_PULSES = 24


class StrobeError(ValueError):
    pass


def pulse_starts(time, current):
    """Start time and sign of each transmit pulse: the coil current passing half its peak."""
    peak = np.max(np.abs(current))
    if peak <= 0:
        raise StrobeError("the coil current is zero: no pulse was sent")
    positive, rising = crossings(time, current, 0.5 * peak)
    negative, falling = crossings(time, current, -0.5 * peak)
    starts = np.concatenate([positive[rising], negative[~falling]])
    signs = np.concatenate([np.ones(rising.sum()), -np.ones((~falling).sum())])
    order = np.argsort(starts)
    return starts[order], signs[order]


def measured_pulses(time, current):
    """Pulses of the measured span, their signs and the unit interval, after checking their train."""
    starts, signs = pulse_starts(time, current)
    if len(starts) < SETTLE_PULSES + MIN_PULSES:
        raise StrobeError(f"{len(starts)} pulses found, at least {SETTLE_PULSES + MIN_PULSES} needed")
    # the two edges of the transmit clock may place alternate pulses a little early and late
    ui = float((starts[-1] - starts[0]) / (len(starts) - 1))
    if np.any(np.abs(np.diff(starts) - ui) > 0.25 * ui):
        raise StrobeError("a pulse is missing or out of place: the coil current is garbled")
    repeats = np.nonzero(signs[1:] == signs[:-1])[0]
    first = int(repeats[-1]) + 1 if repeats.size else 0
    if first > START_PULSES:
        raise StrobeError(f"the pulse signs stop alternating at pulse {first}")
    # every pulse keeps its window of one UI from its trailing lobe inside the run
    keep = np.arange(len(starts)) >= first + SETTLE_PULSES
    keep &= starts + 1.5 * ui <= time[-1]
    if keep.sum() < MIN_PULSES:
        raise StrobeError(f"{keep.sum()} pulses in the measured span, at least {MIN_PULSES} needed")
    return starts[keep], signs[keep], ui


def clock_figures(time, out, vdd, starts, ui):
    """Edge count, delays and duty of the recovered clock against the pulses.

    An edge belongs to the pulse whose trailing lobe it follows: the window of a pulse runs for one
    UI from half a UI after its start. An edge made by the next leading lobe instead lands in the
    same window, half a UI late, and shows in the delay spread."""
    edges, rising = crossings(time, out, 0.5 * vdd)
    missed, delays = 0, []
    for start in starts:
        inside = (edges >= start + 0.5 * ui) & (edges < start + 1.5 * ui)
        missed += abs(int(inside.sum()) - 1)
        delays += list(edges[inside] - start)

    span = (edges >= starts[0] + 0.5 * ui) & (edges < starts[-1] + 1.5 * ui)
    edges, rising = edges[span], rising[span]
    duties = []
    rises = np.nonzero(rising)[0]
    for first, second in zip(rises[:-1], rises[1:]):
        duties.append(100 * (edges[first + 1] - edges[first]) / (edges[second] - edges[first]))
    if duties:
        duty = max(duties, key=lambda value: abs(value - 50))
    else:
        window = (time >= starts[0] + 0.5 * ui) & (time < starts[-1] + 1.5 * ui)
        duty = 100 * float(np.mean(out[window] > 0.5 * vdd))
    return {"duty_pct": duty, "missed_edges": missed, "delays": np.array(delays)}


def lobe_figures(time, difference, starts, signs, ui):
    """Smallest lobe peak and largest ringing against the coming toggle, both in volts.

    The receiver is AC coupled, so both are taken from the mean over the measured span and not
    from zero. It holds the trailing lobe's sign from that lobe until the next trailing lobe, so
    ringing is every excursion of the other sign in between. The window stops a quarter UI
    before the next trailing lobe to leave out its rising edge."""
    span = (time >= starts[0]) & (time < starts[-1] + ui)
    difference = difference - np.mean(difference[span])
    lobes, rings = [], []
    for start, sign in zip(starts, signs):
        def peak(begin, end, polarity):
            window = (time >= start + begin * ui) & (time < start + end * ui)
            return float(np.max(polarity * difference[window]))
        lobes += [peak(-0.25, 0.25, sign), peak(0.25, 0.75, -sign)]
        rings.append(peak(0.5, 1.25, sign))
    if np.median(lobes) <= 0:
        raise StrobeError("the preamp lobes have the opposite sign of the coil current")
    return min(lobes), max(rings)


def named(vectors, name):
    """A vector that the deck made with let; ngspice keeps i() around one derived from a current."""
    if f"i({name})" in vectors:
        return vectors[f"i({name})"]
    return raw.vector(vectors, name)


def figures(vectors):
    time = vectors["time"]
    out = raw.vector(vectors, "strobe")
    current = named(vectors, "coil_current")
    vdd = float(np.median(raw.vector(vectors, "supply")))
    if time.size < 2 or not np.all(np.diff(time) >= 0):
        raise StrobeError("the time vector is garbled")
    starts, signs, ui = measured_pulses(time, current)
    clock = clock_figures(time, out, vdd, starts, ui)
    lobe, ring = lobe_figures(time, raw.vector(vectors, "preamp_difference"), starts, signs, ui)
    begin, end = starts[0], starts[0] + len(starts) * ui
    joules = sum(energy.delivered(time, raw.vector(vectors, f"{half}_volts"), named(vectors, f"{half}_current"),
                                  begin, end) for half in ("transmit", "receive"))
    result = {"duty_pct": clock["duty_pct"], "missed_edges": clock["missed_edges"],
              "lobe_mv": 1e3 * lobe, "ring_mv": 1e3 * ring, "energy_pj_per_ui": 1e12 * joules / len(starts)}
    if clock["delays"].size:
        result["delay_ps"] = 1e12 * float(np.mean(clock["delays"]))
        result["delay_spread_ps"] = 1e12 * float(np.ptp(clock["delays"]))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(raw.read(folder / RAW_NAME))
    except (raw.RawError, StrobeError, ValueError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        return 1
    for name in ("duty_pct", "missed_edges", "delay_ps", "delay_spread_ps", "lobe_mv", "ring_mv", "energy_pj_per_ui"):
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    if "delay_ps" not in result:
        print("strobe: no output edge in the measured span, so no delay", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
