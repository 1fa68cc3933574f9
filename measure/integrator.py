"""Figures of the integrator bench: integrated swing and precharge margin of both paths."""

import sys
from pathlib import Path

import numpy as np

from measure import frontend, post, raw
from measure.edges import crossings

UI = frontend.UI
# A window whose input integral is under this share of the largest one carries no bit
IDLE_SHARE = 0.2


class IntegratorError(RuntimeError):
    pass


def windows(time, vectors, level, path):
    """Opening and closing of every whole window of a path."""
    intg = raw.vector(vectors, f"intg_{path}")
    opens = frontend.logic_edges(time, intg, level, True, f"intg_{path}")
    closes = crossings(time, intg, level, False)
    pairs = []
    for start in opens:
        later = closes[closes > start]
        if len(later):
            pairs.append((start, later[0]))
    return pairs


def lobe_integral(time, lobe, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise IntegratorError(f"the window at {start * 1e9:.3f} ns holds fewer than two time points")
    return float(np.trapezoid(lobe[inside], time[inside]))


def decisions(time, vectors, level):
    """Signed held differential at each comparator clock whose window carried a bit, and the
    opening of the first such window."""
    lobe = raw.vector(vectors, "lobe")
    found = []
    for path in frontend.PATHS:
        for start, stop in windows(time, vectors, level, path):
            found.append((path, start, stop, lobe_integral(time, lobe, start, stop)))
    largest = max((abs(area) for *_, area in found), default=0.0)
    if largest == 0.0:
        raise IntegratorError("no window holds any input")
    records = []
    for path, start, stop, area in found:
        if abs(area) < IDLE_SHARE * largest:
            continue
        clock = raw.vector(vectors, f"cmp_{path}")
        decides = frontend.logic_edges(time, clock, level, True, f"cmp_{path}")
        decides = decides[decides > start]
        if len(decides) == 0:
            raise IntegratorError(f"path {path} has no comparator clock after its window at {start * 1e9:.3f} ns")
        held = raw.vector(vectors, f"hold_p_{path}") - raw.vector(vectors, f"hold_n_{path}")
        records.append({"path": path, "open": start,
                        "swing": np.sign(area) * float(np.interp(decides[0], time, held))})
    return records


def measure(folder):
    vectors = raw.read(Path(folder) / "integrator.raw")
    time = vectors.get("time")
    if time is None or len(time) < 2:
        raise IntegratorError("the raw file has no time axis")
    time = np.real(time)
    level = float(np.median(raw.vector(vectors, "vdd"))) / 2
    records = decisions(time, vectors, level)
    if {record["path"] for record in records} != set(frontend.PATHS):
        raise IntegratorError("a path integrated no bit")
    # Slot 0 is the first window with a bit, so the precharge after every bit is judged
    first = min(record["open"] for record in records)
    starts = first - UI / 2 + UI * np.arange(frontend.BITS)
    margins = frontend.precharge_margins(time, vectors, level, starts, 0.0)
    return {
        "integrated_mv": 1e3 * min(record["swing"] for record in records),
        "precharge_margin_ps": 1e12 * min(margins),
        "bits": len(records),
    }


def main(argv=None):
    return post.run("integrator", measure, (IntegratorError, frontend.FrontendError, raw.RawError), argv)


if __name__ == "__main__":
    sys.exit(main())
