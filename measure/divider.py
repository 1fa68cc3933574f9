"""Clock divider and deserialiser figures from the raw file of benches/divider.sp."""

import sys

import numpy as np

from measure import post, raw
from measure.edges import crossings
from measure.interpolator import MeasureError, time_and_level

PERIOD = 1.25e-9          # clk
WORD = 4 * PERIOD         # wclk without a slip
TOLERANCE = 0.3e-9        # a word clock edge further than this from the expected time is a wrong shift
START = 6e-9              # power-up, including a slip the synchroniser may make from its start state
EN_SETTLE = 0.5e-9        # enables are read this long after a rising edge of clk
BIT_RATE = 1.6e9

# A decision is read from din this long after the rising clk edge that ends its cycle, where no
# comparator delay of the bench at any corner moves it (path B half a period later).
READ = {"a": 0.27e-9, "b": 0.27e-9 + PERIOD / 2}
SIZES = 4                 # the large input must be at least this many times the small one


def slips(time, slip, wclk, level):
    """Word clock shift, in clk periods, after each rising edge of slip, and the edges of slip."""
    starts = crossings(time, slip, level, True)
    starts = starts[starts > START]
    if len(starts) == 0:
        raise MeasureError("slip never rises after the start")
    edges = crossings(time, wclk, level, True)
    edges = edges[edges > START - WORD]
    if len(edges) < 2:
        raise MeasureError("the word clock does not run")
    shifts = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else time[-1]
        before = edges[edges <= start]
        after = edges[(edges > start) & (edges <= stop)]
        if len(before) == 0 or len(after) == 0:
            shifts.append(np.nan)
            continue
        # edges expected on the old grid from the last edge before the slip
        last = after[-1]
        expected = before[-1] + np.round((last - before[-1]) / WORD) * WORD
        gaps = np.diff(np.concatenate(([before[-1]], after)))
        if np.any(gaps < WORD - TOLERANCE) or np.any(gaps > WORD + PERIOD + TOLERANCE):
            shifts.append(np.nan)
            continue
        shifts.append((last - expected) / PERIOD)
    return np.array(shifts), starts


def enable_errors(time, clock, enables, wclk, level):
    """Clock periods where the enables are not one-hot in order 0..3, or wclk is not en0 | en1."""
    rises = crossings(time, clock, level, True)
    rises = rises[(rises > START) & (rises + EN_SETTLE < time[-1])]
    samples = [np.interp(rises + EN_SETTLE, time, signal) > level for signal in enables]
    word = np.interp(rises + EN_SETTLE, time, wclk) > level
    state = np.array(samples).T
    errors = int(np.sum(state.sum(axis=1) != 1))
    active = np.argmax(state, axis=1)
    moves = (np.diff(active) % 4)
    errors += int(np.sum(moves > 1))
    errors += int(np.sum(word != (state[:, 0] | state[:, 1])))
    return errors


def deserialiser(time, clock, din, outputs, latches, wclk, level, read):
    """Word bits against the decision each latch should hold, and the worst set-up and hold at the latches."""
    edges = crossings(time, wclk, level, True)
    edges = edges[edges > START]
    rises = crossings(time, clock, level, True)
    if len(rises) == 0:
        raise MeasureError("clk does not run")
    changes = np.sort(np.concatenate((crossings(time, din, level, True), crossings(time, din, level, False))))
    closing = [crossings(time, latch, level, False) for latch in latches]
    errors, compared, setups, holds = 0, 0, [], []
    for previous, edge, following in zip(edges, edges[1:], edges[2:]):
        word = edge + (following - edge) / 2
        for falls, output in zip(closing, outputs):
            inside = falls[(falls > previous + PERIOD / 2) & (falls <= edge + PERIOD / 2)]
            compared += 1
            if len(inside) == 0:
                # the latch never closed in this word, so the slot holds nothing known
                errors += 1
                continue
            # a latch closing in one clk cycle holds the decision of the cycle before, which may
            # change after the closing edge (negative set-up) or before it (negative hold)
            close = inside[-1]
            sample = rises[rises < close][-1] + read
            decision = np.interp(sample, time, din) > level
            errors += int(decision != (np.interp(word, time, output) > level))
            own = changes[(changes > sample - PERIOD) & (changes <= sample)]
            if len(own):
                setups.append(close - own[-1])
            after = changes[(changes > sample) & (changes <= sample + PERIOD)]
            if len(after):
                holds.append(after[0] - close)
    if compared == 0:
        raise MeasureError("no complete word after the start")
    if not setups or not holds:
        raise MeasureError("din does not change around the closing latches")
    return errors, compared, min(setups), min(holds)


def decisions(time, cmp, difference, din, level):
    """Wrong decisions, and the quickest delay from cmp to din after a large input and the latest after a small one."""
    rises = crossings(time, cmp, level, True)
    rises = rises[rises > START]
    if len(rises) < 3:
        raise MeasureError("the comparator clock does not run")
    changes = np.sort(np.concatenate((crossings(time, din, level, True), crossings(time, din, level, False))))
    sizes = np.interp(rises[:-1], time, difference)
    decided = np.interp(rises[1:], time, din) > level
    errors = int(np.sum(decided != (sizes > 0)))
    large, small = np.max(np.abs(sizes)), np.min(np.abs(sizes))
    if large < SIZES * small:
        raise MeasureError(f"inputs of {small * 1e3:.1f} to {large * 1e3:.1f} mV are not a large and a small size")
    threshold = np.sqrt(large * small)
    quick, late = [], []
    for start, stop, size in zip(rises, rises[1:], sizes):
        moved = changes[(changes > start) & (changes < stop)]
        if len(moved) > 1:
            raise MeasureError(f"din changes {len(moved)} times after the comparator clock at {start * 1e9:.3f} ns")
        if len(moved):
            (quick if abs(size) > threshold else late).append(moved[0] - start)
    if not quick or not late:
        raise MeasureError("no decision changes din after a large and after a small input")
    return errors, min(quick), max(late)


def measure(vectors):
    time, level = time_and_level(vectors)
    supply = 2 * level
    wclk = raw.vector(vectors, "wclk").real
    enables = [raw.vector(vectors, f"en{slot}").real for slot in range(4)]

    shifts, starts = slips(time, raw.vector(vectors, "slip").real, wclk, level)
    slip_errors = int(np.sum(~(np.abs(shifts - 1) < TOLERANCE / PERIOD)))

    clock = raw.vector(vectors, "clk").real
    bit_errors, compared, margins, delays, wrong = 0, 0, {}, {}, 0
    for path in ("a", "b"):
        difference = raw.vector(vectors, f"inp_{path}").real - raw.vector(vectors, f"inn_{path}").real
        errors, quick, late = decisions(time, raw.vector(vectors, f"cmp_{path}").real, difference,
                                        raw.vector(vectors, f"din{path}").real, level)
        wrong += errors
        delays[f"compare_quick_{path}_ps"] = quick * 1e12
        delays[f"compare_late_{path}_ps"] = late * 1e12

        outputs = [raw.vector(vectors, f"q{path}{slot}").real for slot in range(4)]
        latches = [raw.vector(vectors, f"xpath{path}.en{slot}t").real for slot in range(4)]
        errors, count, setup, hold = deserialiser(time, clock, raw.vector(vectors, f"din{path}").real, outputs,
                                                  latches, wclk, level, READ[path])
        bit_errors += errors
        compared += count
        margins[f"setup_{path}_ps"] = setup * 1e12
        margins[f"hold_{path}_ps"] = hold * 1e12

    power = {}
    late = time >= START
    for name in ("vdivider", "vdeserialisers"):
        branch = raw.vector(vectors, f"i({name})").real
        average = np.trapezoid(branch[late], time[late]) / (time[late][-1] - time[late][0])
        if average <= 0:
            raise MeasureError(f"supply current through {name} is {average} A")
        power[name] = average * supply

    return {
        "slip_errors": slip_errors,
        "slips": len(starts),
        "deserialiser_errors": bit_errors,
        "deserialiser_bits": compared,
        "decision_errors": wrong,
        **delays,
        **margins,
        "setup_margin_ps": min(margins["setup_a_ps"], margins["setup_b_ps"]),
        "hold_margin_ps": min(margins["hold_a_ps"], margins["hold_b_ps"]),
        "enable_errors": enable_errors(time, clock, enables, wclk, level),
        "divider_pj_per_bit": power["vdivider"] / BIT_RATE * 1e12,
        "deserialisers_pj_per_bit": power["vdeserialisers"] / BIT_RATE * 1e12,
    }


def main(argv=None):
    return post.run("divider", lambda folder: measure(raw.read(folder / "divider.raw")), (raw.RawError, MeasureError), argv)


if __name__ == "__main__":
    sys.exit(main())
