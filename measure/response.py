"""Deconvolution, fits and integrals of the block decks."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter

from measure.edges import crossings


class ResponseError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ResponseError("time and signal must be equal rows of samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ResponseError("samples that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ResponseError("time must rise")
    return time, signal


# PULSE RESPONSE

@dataclass
class Pulse:
    t0: float
    dt: float
    values: np.ndarray
    constant: float
    residual_rms: float
    residual_max: float

    @property
    def times(self):
        return self.t0 + self.dt * np.arange(self.values.size)

    @property
    def peak(self):
        return float(np.max(np.abs(self.values)))


def hat_weights(shift, t0, dt, count):
    """Columns and weights that give p(shift) from samples of p on the grid t0 + m dt, straight
    lines between them and zero outside."""
    position = (np.asarray(shift, dtype=float) - t0) / dt
    lower = np.floor(position).astype(int)
    fraction = position - lower
    columns, weights = [], []
    for column, weight in ((lower, 1 - fraction), (lower + 1, fraction)):
        inside = (column >= 0) & (column < count) & (weight > 1e-12)
        columns.append(np.where(inside, column, 0))
        weights.append(np.where(inside, weight, 0.0))
    return columns, weights


def deconvolve(time, signal, starts, symbols, t0, dt, count, fit_from, fit_to):
    """Least-squares p on the grid t0 + m dt (m < count) with signal(t) = c + sum_k symbols[k]
    p(t - starts[k]), fitted on a dt grid from fit_from to fit_to."""
    time, signal = _checked(time, signal)
    starts = np.asarray(starts, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if starts.shape != symbols.shape or starts.ndim != 1 or starts.size == 0:
        raise ResponseError("one symbol for every slot start")
    if fit_from < time[0] or fit_to > time[-1] or fit_to <= fit_from:
        raise ResponseError(f"the fit span {fit_from:.4e} to {fit_to:.4e} is not inside the run")
    samples = np.arange(fit_from, fit_to + dt / 2, dt)
    if samples.size < 2 * (count + 1):
        raise ResponseError(f"{samples.size} samples are too few for {count + 1} unknowns")
    matrix = np.zeros((samples.size, count + 1))
    matrix[:, count] = 1.0
    rows = np.arange(samples.size)
    for start, symbol in zip(starts, symbols):
        if symbol == 0:
            continue
        columns, weights = hat_weights(samples - start, t0, dt, count)
        for column, weight in zip(columns, weights):
            np.add.at(matrix, (rows, column), symbol * weight)
    used = np.any(matrix[:, :count] != 0, axis=0)
    if not np.all(used):
        raise ResponseError(f"{np.count_nonzero(~used)} samples of p are reached by no slot in the fit span")
    target = np.interp(samples, time, signal)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < count + 1:
        raise ResponseError(f"the slots leave p undetermined (rank {rank} of {count + 1})")
    residual = target - matrix @ solution
    return Pulse(t0=t0, dt=dt, values=solution[:count], constant=float(solution[count]),
                 residual_rms=float(np.sqrt(np.mean(residual ** 2))), residual_max=float(np.max(np.abs(residual))))


# DECISIONS

@dataclass
class Decisions:
    opens: np.ndarray          # window opening, intg crossing the level upwards
    reads: np.ndarray          # comparator clock crossing the level upwards
    values: np.ndarray         # differential at the read
    starts: np.ndarray         # differential a lead before the opening


def decisions(time, window, clock, differential, level, lead, longest):
    """Every window that has its comparator clock within `longest` after it opens."""
    time, differential = _checked(time, differential)
    opens = crossings(time, np.asarray(window, dtype=float), level, True)
    clocks = crossings(time, np.asarray(clock, dtype=float), level, True)
    found = []
    for opened in opens:
        later = clocks[clocks > opened]
        if later.size and later[0] - opened < longest and opened - lead > time[0]:
            found.append((opened, later[0]))
    if not found:
        raise ResponseError("no window with its comparator clock in the run")
    opens, reads = np.array(found).T
    return Decisions(opens=opens, reads=reads, values=np.interp(reads, time, differential),
                     starts=np.interp(opens - lead, time, differential))


def residue(starts, previous):
    """rho and the constant of starts = rho previous + c, by least squares."""
    starts = np.asarray(starts, dtype=float)
    previous = np.asarray(previous, dtype=float)
    if starts.shape != previous.shape or starts.size < 3:
        raise ResponseError("the residue needs three windows or more")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(previous))):
        raise ResponseError("a window or the one before it has no value")
    if np.ptp(previous) <= 0:
        raise ResponseError("the windows before carry no spread, so the residue is undetermined")
    matrix = np.column_stack([previous, np.ones_like(previous)])
    (rho, constant), *_ = np.linalg.lstsq(matrix, starts, rcond=None)
    return float(rho), float(constant)


# COUPLING INTO THE INTEGRATOR GATES

def low_pass(step, signal, constant):
    """First-order low pass of a signal sampled every `step`, started at its first value."""
    alpha = np.exp(-step / constant)
    return lfilter([1 - alpha], [1, -alpha], signal, zi=[alpha * signal[0]])[0]


def coupling(time, drive, gate, step=1e-12, constants=np.geomspace(0.5e-9, 50e-9, 41)):
    """Gain a and time constant of gate = a (drive - low pass of drive) + c, the AC coupling of an
    integrator, fitted by least squares."""
    time, drive = _checked(time, drive)
    _, gate = _checked(time, gate)
    grid = np.arange(time[0], time[-1], step)
    drive = np.interp(grid, time, drive)
    gate = np.interp(grid, time, gate)
    if np.ptp(drive) <= 0:
        raise ResponseError("the drive never moves")
    best = None
    for constant in constants:
        passed = drive - low_pass(step, drive, constant)
        matrix = np.column_stack([passed, np.ones_like(passed)])
        solution, *_ = np.linalg.lstsq(matrix, gate, rcond=None)
        error = float(np.sqrt(np.mean((matrix @ solution - gate) ** 2)))
        if best is None or error < best[0]:
            best = (error, float(solution[0]), float(constant))
    error, gain, constant = best
    return gain, constant, error


# KERNEL

@dataclass
class Kernel:
    centres: np.ndarray        # bin centres after the opening, in gate time
    gain: np.ndarray           # integration rate of each bin, per second
    lag: float                 # hold caps behind the integrating nodes
    delay: float               # integrating nodes behind the gates
    read: float                # read after the opening
    residual: float            # rms error of a bin's increment, V

    @property
    def step(self):
        return float(self.centres[1] - self.centres[0])

    def values(self, read=None):
        """Kernel in gate time for a read at `read` after the opening: the hold caps have followed
        the integrating nodes through the lag up to then."""
        read = self.read if read is None else read
        settled = 1 - np.exp(-np.clip(read - self.centres - self.delay, 0, None) / self.lag)
        return self.gain * settled


def kernel(time, gate, hold, decisions, lags, delays, step=5e-12, before=60e-12, fine=1e-12):
    """Integration kernel of one path from the hold-cap trajectories of its windows.

    The hold caps follow the integrating nodes through the sampler, so the integrating-node
    differential is rebuilt as hold + lag * d(hold)/dt. Its increase over each bin is fitted
    across the windows by a rate times the gate differential `delay` earlier, plus a constant
    that carries the switching kicks. The lag and delay with the smallest error are kept.
    """
    time, gate = _checked(time, gate)
    _, hold = _checked(time, hold)
    opens = decisions.opens
    if opens.size < 4:
        raise ResponseError(f"{opens.size} windows are too few for a kernel")
    read = float(np.median(decisions.reads - opens))
    edges = np.arange(-before, read + step / 2, step)
    if edges.size < 3:
        raise ResponseError("the read comes before the window opens")
    grid = np.arange(time[0], time[-1], fine)
    hold_fine = np.interp(grid, time, hold)
    slope = np.gradient(hold_fine, fine)
    inside = (np.arange(0, step, fine) + fine / 2)[None, :]
    best = None
    for lag in lags:
        nodes = hold_fine + lag * slope
        for delay in delays:
            gains, squares = [], 0.0
            for left in edges[:-1]:
                rise = np.interp(opens + left + step, grid, nodes) - np.interp(opens + left, grid, nodes)
                area = np.mean(np.interp(opens[:, None] + left - delay + inside, time, gate), axis=1) * step
                matrix = np.column_stack([area, np.ones_like(area)])
                solution, *_ = np.linalg.lstsq(matrix, rise, rcond=None)
                gains.append(solution[0])
                squares += float(np.sum((matrix @ solution - rise) ** 2))
            error = np.sqrt(squares / (opens.size * (edges.size - 1)))
            if best is None or error < best.residual:
                best = Kernel(centres=edges[:-1] + step / 2 - delay, gain=np.array(gains), lag=float(lag),
                              delay=float(delay), read=read, residual=float(error))
    return best


def predict(kernel_values, centres, pulse, opening, starts, symbols, fine=1e-12):
    """Integrated differential of a window opening at `opening`, from a kernel (per second, on
    the bin centres) and a pulse response, for symbols sent in slots starting at `starts`."""
    step = centres[1] - centres[0]
    taus = np.arange(centres[0] - step / 2, centres[-1] + step / 2, fine) + fine / 2
    weights = np.interp(taus, centres, kernel_values) * fine
    total = 0.0
    for start, symbol in zip(starts, symbols):
        if symbol:
            total += symbol * float(np.sum(weights * np.interp(opening + taus - start, pulse.times, pulse.values,
                                                               left=0.0, right=0.0)))
    return total


# COMPARATOR THRESHOLD

def threshold(inputs, outputs):
    """Input at which a comparator's decisions change from 0 to 1 on a rising ramp, interpolated
    between the last 0 and the first 1. The decisions must change exactly once."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs)
    if inputs.shape != outputs.shape or inputs.size < 4:
        raise ResponseError("one decision for every input, four or more")
    if np.any(np.diff(inputs) <= 0):
        raise ResponseError("the inputs must rise")
    if not np.isin(outputs, (0, 1)).all():
        raise ResponseError("decisions must be 0 or 1")
    changes = np.flatnonzero(np.diff(outputs) != 0)
    if changes.size != 1 or outputs[0] != 0:
        raise ResponseError(f"the decisions change {changes.size} times, not once from 0 to 1, so the threshold is not inside the ramp")
    index = changes[0]
    if index < 1 or index > inputs.size - 3:
        raise ResponseError("the threshold lies at an end of the ramp")
    return float((inputs[index] + inputs[index + 1]) / 2)


# NOISE THROUGH THE WINDOW

def transfer(values, centres, frequencies):
    """Fourier transform of a kernel given as straight lines between samples."""
    step = centres[1] - centres[0]
    frequencies = np.asarray(frequencies, dtype=float)
    phase = np.exp(-2j * np.pi * np.outer(frequencies, centres))
    return step * np.sinc(frequencies * step) ** 2 * (phase @ values)


def through_window(frequencies, density, gain):
    """rms of a one-sided noise density (V^2/Hz) weighted by |gain|^2 and integrated over frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise ResponseError("noise density needs rising frequencies and one value for each")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ResponseError("noise density must be finite and not negative")
    return float(np.sqrt(np.trapezoid(density * np.abs(gain) ** 2, frequencies)))
