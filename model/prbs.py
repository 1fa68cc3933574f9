"""PRBS generators, the self-synchronising checker, and the comparison of received bits with those sent."""

from dataclasses import dataclass

import numpy as np

# x^7 + x^6 + 1, x^15 + x^14 + 1, x^31 + x^28 + 1
TAPS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}


def generate(order, count, seed=None):
    """count bits of PRBS<order> from a nonzero seed register (all ones by default)."""
    first, second = TAPS[order]
    state = [1] * order if seed is None else [int(bit) for bit in seed]
    if len(state) != order or not any(state):
        raise ValueError(f"PRBS{order} needs a nonzero seed of {order} bits")
    bits = []
    for _ in range(count):
        new = state[first - 1] ^ state[second - 1]
        bits.append(state[-1])
        state = [new] + state[:-1]
    return np.array(bits, dtype=np.int8)


@dataclass
class CheckerResult:
    errors: int
    compared: int
    locked_at: int


def check(bits, order=7):
    """Self-synchronising checker: seeds from the first `order` bits, then predicts each bit from
    those before it. One line error is counted up to three times, as in hardware."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.ndim != 1 or bits.size <= order or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"the checker needs more than {order} bits of 0 and 1")
    first, second = TAPS[order]
    predicted = bits[order - first:bits.size - first] ^ bits[order - second:bits.size - second]
    errors = int(np.count_nonzero(predicted != bits[order:]))
    return CheckerResult(errors=errors, compared=bits.size - order, locked_at=order)


@dataclass
class Alignment:
    offset: int
    errors: int
    compared: int
    error_positions: np.ndarray


def compare(received, sent, skip=0):
    """Align received bits to the bits sent and count errors.

    The first `skip` received bits (before the receiver settles) are dropped, and the rest,
    received[skip + j], is taken to be sent[j + offset]. Every offset that keeps all of them
    inside sent is tried, and the one with fewest errors is kept. Error positions are indices
    into received.
    """
    received = np.asarray(received, dtype=np.int8)[skip:]
    sent = np.asarray(sent, dtype=np.int8)
    if received.size < 16 or sent.size < received.size:
        raise ValueError("too few bits to align")
    for name, bits in (("received", received), ("sent", sent)):
        if not np.isin(bits, (0, 1)).all():
            raise ValueError(f"{name} bits hold values other than 0 and 1")
    best = None
    for offset in range(sent.size - received.size + 1):
        wrong = np.flatnonzero(received != sent[offset:offset + received.size])
        if best is None or wrong.size < best.errors:
            best = Alignment(offset, int(wrong.size), received.size, wrong + skip)
    return best
