"""Delays of the strobe path, the window path and the data path, and the drift of the window centre."""

import re

import numpy as np

from measure.edges import all_crossings, crossings
from measure.strobe import pulse_starts

UI = 625e-12
TERMS = ("skew", "strobe", "window", "data")


class DriftError(ValueError):
    pass


def chosen_pulses(time, current, begin, end):
    """Start times and signs of the transmit pulses that start between begin and end."""
    starts, signs = pulse_starts(time, current)
    keep = (starts >= begin) & (starts < end)
    if keep.sum() < 2:
        raise DriftError(f"{int(keep.sum())} pulses start between {begin * 1e9:.2f} and {end * 1e9:.2f} ns, "
                         "at least 2 needed")
    return starts[keep], signs[keep]


def transmit_skew(strobe_time, strobe_current, data_time, data_current, begin, end, ui=UI):
    """Mean start of the strobe pulses after the data pulses between begin and end. Both
    transmitters run from the same bench clocks, so the pulses pair up one for one."""
    strobe_starts, _ = chosen_pulses(strobe_time, strobe_current, begin, end)
    data_starts, _ = chosen_pulses(data_time, data_current, begin, end)
    if strobe_starts.size != data_starts.size:
        raise DriftError(f"{strobe_starts.size} strobe pulses against {data_starts.size} data pulses in the span")
    skews = strobe_starts - data_starts
    if np.any(np.abs(skews) > 0.25 * ui):
        raise DriftError("a strobe pulse and its data pulse are more than a quarter UI apart")
    return float(np.mean(skews))


def strobe_delay(time, current, strobe, vdd, begin, end, ui=UI):
    """Mean delay from each pulse start in the coil current to its strobe edge.

    The edge of a pulse follows its trailing lobe, so it is looked for from half a UI to one and a
    half UI after the start, and there must be exactly one."""
    starts, _ = chosen_pulses(time, current, begin, end)
    if starts[-1] + 1.5 * ui > time[-1]:
        raise DriftError("the run ends before the strobe edge of the last pulse")
    edges, _ = all_crossings(time, strobe, vdd / 2)
    delays = []
    for start in starts:
        inside = edges[(edges >= start + 0.5 * ui) & (edges < start + 1.5 * ui)]
        if inside.size != 1:
            raise DriftError(f"{inside.size} strobe edges after the pulse at {start * 1e9:.3f} ns, 1 expected")
        delays.append(inside[0] - start)
    return float(np.mean(delays))


def lobe_centre(time, difference, start, sign, ui=UI):
    """Midpoint of the leading lobe of one pulse at half its height, in the sign of the pulse.

    The peak is looked for within a quarter UI of the start, before the trailing lobe comes."""
    window = (time >= start - 0.25 * ui) & (time < start + 0.25 * ui)
    if window.sum() < 3:
        raise DriftError(f"no samples around the pulse at {start * 1e9:.3f} ns")
    signed = sign * difference
    peak_index = np.flatnonzero(window)[np.argmax(signed[window])]
    peak = signed[peak_index]
    if peak <= 0:
        raise DriftError(f"the leading lobe of the pulse at {start * 1e9:.3f} ns has the wrong sign")
    reach = (time >= start - 0.5 * ui) & (time < start + 0.5 * ui)
    rises = crossings(time[reach], signed[reach], peak / 2, True)
    falls = crossings(time[reach], signed[reach], peak / 2, False)
    rises = rises[rises < time[peak_index]]
    falls = falls[falls > time[peak_index]]
    if not rises.size or not falls.size:
        raise DriftError(f"the leading lobe of the pulse at {start * 1e9:.3f} ns does not fall to half its height")
    return (rises[-1] + falls[0]) / 2


def data_delay(time, current, difference, begin, end, ui=UI):
    """Mean delay from each pulse start in the coil current to the centre of its leading lobe."""
    starts, signs = chosen_pulses(time, current, begin, end)
    if starts[-1] + 0.5 * ui > time[-1]:
        raise DriftError("the run ends inside the last lobe")
    return float(np.mean([lobe_centre(time, difference, start, sign, ui) - start for start, sign in zip(starts, signs)]))


def window_delay(time, phase, clock, window, vdd, begin, end):
    """Mean delay from a rising edge of the bench phase to the centre of the window it opens,
    and the mean width of those windows.

    Each phase edge is followed to the next rising edge of the sampling clock, then to the next
    rise and fall of the window, so that a delay longer than a clock period is still counted whole."""
    phases = crossings(time, phase, vdd / 2, True)
    phases = phases[(phases >= begin) & (phases < end)]
    if not phases.size:
        raise DriftError(f"no phase edge between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    clocks = crossings(time, clock, vdd / 2, True)
    opens = crossings(time, window, vdd / 2, True)
    closes = crossings(time, window, vdd / 2, False)
    delays, widths = [], []
    for edge in phases:
        clock_edge = clocks[clocks > edge]
        opened = opens[opens > clock_edge[0]] if clock_edge.size else opens[:0]
        closed = closes[closes > opened[0]] if opened.size else closes[:0]
        if not closed.size:
            raise DriftError(f"the window after the phase edge at {edge * 1e9:.3f} ns is not complete within the run")
        delays.append((opened[0] + closed[0]) / 2 - edge)
        widths.append(closed[0] - opened[0])
    return float(np.mean(delays)), float(np.mean(widths))


def drift(paths):
    """Largest shift of the window centre against the data lobe between any two conditions.

    paths maps each condition to its delays in seconds: skew (strobe pulse start after data pulse
    start), strobe, window and data. The window centre follows the strobe pulse through the strobe
    receiver, the receive clock and the window path, and the lobe follows the data pulse through
    the data path, so their distance is skew + strobe + window - data."""
    if len(paths) < 2:
        raise DriftError("the drift needs at least two conditions")
    positions = {}
    for condition, delays in paths.items():
        missing = set(TERMS) - set(delays)
        if missing:
            raise DriftError(f"condition {condition} has no {', '.join(sorted(missing))} delay")
        values = [delays[name] for name in TERMS]
        if not all(np.isfinite(values)):
            raise DriftError(f"condition {condition} has a delay that is not finite")
        positions[condition] = delays["skew"] + delays["strobe"] + delays["window"] - delays["data"]
    early = min(positions, key=positions.get)
    late = max(positions, key=positions.get)
    return positions[late] - positions[early], early, late, positions


def analysis_temperatures(log):
    """Temperatures that ngspice reports for its analyses, in the order they ran."""
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]


def check_condition(log_temperature, supply, temperature, vdd):
    """Fail unless a run took the temperature and supply that its condition asked for."""
    if not np.isclose(log_temperature, temperature, atol=0.01):
        raise DriftError(f"ngspice ran at {log_temperature} C, not at {temperature} C")
    measured = float(np.median(supply))
    if abs(measured - vdd) > 1e-3:
        raise DriftError(f"the supply is {measured:.4f} V, not {vdd} V")
