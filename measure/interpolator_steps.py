"""Sampling clocks after the single-code steps of benches/interpolator_steps.sp."""

import sys

import numpy as np

from measure import post, raw
from measure.edges import crossings
from measure.interpolator import CODES, PERIOD, MeasureError, code_segments, time_and_level, wrap

ORDER = [0, 1, 7, 8, 15, 16, 31, 32]
DISCARD = 50e-9       # five core clocks that the logic discards after a code write
GUARD = 0.05e-9       # the code bits start to move this long before a change
REGULAR = 0.25        # a running clock keeps every period within this share of 1.25 ns


def periods_lost(rises, step, end):
    """Whole periods missing between the last edge before the step and the end of the code."""
    before = rises[rises < step]
    last = before[-1] if len(before) else step
    times = np.concatenate(([last], rises[(rises >= step) & (rises < end)], [end]))
    return int(max(0, round(np.max(np.diff(times)) / PERIOD) - 1))


def runs(rises, begin, end):
    """Whether the clock gives a rising edge every period, within REGULAR, from begin to end."""
    inside = rises[(rises >= begin) & (rises < end)]
    gaps = np.diff(np.concatenate(([begin], inside, [end])))
    return bool(np.all(gaps <= PERIOD * (1 + REGULAR)) and np.all(np.diff(inside) >= PERIOD * (1 - REGULAR)))


def measure(vectors):
    """Figures of the interpolator's sampling clocks after each single-code step."""
    time, level = time_and_level(vectors)
    bits = [raw.vector(vectors, f"p{b}").real for b in range(6)]
    segments = code_segments(time, bits, level)
    order = [code for code, _, _ in segments]
    if order != ORDER:
        raise MeasureError(f"codes ran {order}, expected {ORDER}")
    reference = crossings(time, raw.vector(vectors, "q0").real, level, True)
    if len(reference) < 2:
        raise MeasureError("no rising edges on q0")
    # edges before the receive phases start are the outputs settling from power-up
    clocks = {}
    for name in ("clk", "clk90"):
        rises = crossings(time, raw.vector(vectors, name).real, level, True)
        clocks[name] = rises[rises > reference[0]]
    first = clocks["clk"]
    if len(first) == 0:
        raise MeasureError("no clk edge after the receive phases start")

    phase_zero = None
    stopped, lost, judged, phase_error = 0, 0, 0, []
    for index, (code, start, end) in enumerate(segments):
        stop = end - GUARD
        if index == 0:
            rise = clocks["clk"][clocks["clk"] < stop]
            if len(rise):
                phase_zero = wrap(rise[-1] - reference[reference <= rise[-1]][-1])
            continue
        if code != segments[index - 1][0] + 1:
            continue
        if stop - start < DISCARD + 2 * PERIOD:
            raise MeasureError(f"code {code} is held {(end - start) * 1e9:.2f} ns, shorter than the discard")
        judged += 1
        running = [runs(rises, start + DISCARD, stop) for rises in clocks.values()]
        lost = max([lost] + [periods_lost(rises, start, stop) for rises in clocks.values()])
        if not all(running):
            stopped += 1
            continue
        rise = clocks["clk"][clocks["clk"] < stop][-1]
        phase = wrap(rise - reference[reference <= rise][-1])
        if phase_zero is not None:
            phase_error.append(wrap(phase - phase_zero - code * PERIOD / CODES) / (PERIOD / CODES))

    figures = {
        "steps_judged": judged,
        "stopped_steps": stopped,
        "periods_lost": lost,
        "first_edge_ns": (first[0] - reference[0]) * 1e9,
    }
    if len(phase_error) == judged:
        figures["step_phase_error_lsb"] = float(np.max(np.abs(phase_error)))
    return figures


def main(argv=None):
    return post.run("interpolator_steps",
                    lambda folder: measure(raw.read(folder / "interpolator_steps.raw")),
                    (raw.RawError, MeasureError), argv)


if __name__ == "__main__":
    sys.exit(main())
