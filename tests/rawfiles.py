"""Synthetic waveforms and an ASCII raw writer for the tests of the post scripts."""

import numpy as np

SUPPLY = 1.8
EDGE = 40e-12


def clock(time, rises, falls, supply=SUPPLY, edge=EDGE):
    """A full-swing signal with linear edges centred on the given times; it starts low."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = np.zeros_like(time)
    state = 0
    for moment, target in events:
        if target == state:
            continue
        ramp = np.clip((time - moment + edge / 2) / edge, 0.0, 1.0)
        level = level + (ramp if target else -ramp)
        state = target
    return level * supply


def write(path, vectors):
    """Write {name: array} as an ngspice ASCII raw file; time must be the first vector."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    table = np.column_stack([vectors[name] for name in names])
    for index, row in enumerate(table):
        lines.append(f" {index}\t" + "\n\t".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_binary(path, vectors):
    """Write {name: array} as an ngspice binary raw file, which reads faster for long runs."""
    names = list(vectors)
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype(np.float64)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
