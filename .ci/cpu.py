"""CPU of every bench run under a signoff folder, beside the plan's budget a corner."""

import re
import sys
from pathlib import Path

# CPU minutes a corner (a sample for trim) in the plan's budget
BUDGET = {"interpolator": 12, "interpolator_steps": 3, "divider": 4, "driver": 4.5, "strobe": 3, "frontend": 3, "trim": 0.7,
          "model": 3, "lane": 25, "logic": 2, "flow": 15}
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND = re.compile(r"^\w+_cpu_seconds = ([0-9.eE+-]+)", re.M)


def run_seconds(folder):
    """CPU seconds of one run folder: the ngspice analysis times of a deck, or the figure a command prints."""
    seconds = None
    for log in folder.glob("*.log"):
        text = log.read_text(errors="replace")
        found = ANALYSIS.findall(text) + COMMAND.findall(text)
        if found:
            seconds = (seconds or 0.0) + sum(float(value) for value in found)
    return seconds


def main(root):
    rows, total = [], 0.0
    folders = sorted({marker.parent for marker in Path(root).rglob("*.log.cmd")})
    for folder in folders:
        # A fault's own folder holds only its patch and the run below it
        if any(other != folder and folder in other.parents for other in folders):
            continue
        seconds = run_seconds(folder)
        rows.append((folder, seconds))
        total += seconds or 0.0
    print(f"  {'run':<72} {'CPU min':>8} {'budget':>7}")
    for folder, seconds in rows:
        parts = folder.relative_to(root).parts
        bench = next((part for part in parts if part in BUDGET), None)
        budget = f"{BUDGET[bench]:>7}" if bench else f"{'-':>7}"
        shown = f"{seconds / 60:8.1f}" if seconds is not None else f"{'unread':>8}"
        print(f"  {'/'.join(parts):<72} {shown} {budget}")
    print(f"  {'total':<72} {total / 60:8.1f}")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
