"""Energy drawn from supply sources, from ngspice's branch currents."""

import numpy as np


def delivered(time, volts, current, start, stop):
    """Energy in joules that a supply source delivered between start and stop.

    current is ngspice's branch current of the source, which flows into its positive terminal,
    so a source that feeds a circuit has a negative current."""
    time, volts, current = (np.asarray(vector, dtype=float) for vector in (time, volts, current))
    if not (time.shape == volts.shape == current.shape) or time.size < 2:
        raise ValueError("time, voltage and current must be vectors of one length")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(volts)):
        raise ValueError("supply vectors hold values that are not finite")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = -np.interp(grid, time, volts) * np.interp(grid, time, current)
    energy = float(np.trapezoid(power, grid))
    if energy < 0:
        raise ValueError("the supply took in energy: its current has the wrong sign or the wrong source was read")
    return energy


def per_bit(supplies, start, stop, bits):
    """Energy per bit in pJ from {name: (time, volts, current, weight)}; weight 1/16 for a part shared by 16 bits."""
    if bits <= 0:
        raise ValueError("no bits in the energy window")
    if not supplies:
        raise ValueError("no supply given")
    total = sum(weight * delivered(time, volts, current, start, stop) for time, volts, current, weight in supplies.values())
    return total / bits * 1e12
