#!/usr/bin/env python3
"""Lane bench: PRBS7 through the whole transistor slice, the strobe included."""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import energy, raw  # noqa: E402
from model import prbs  # noqa: E402
from measure.edges import crossings  # noqa: E402

UI = 625e-12
WORD = 8 * UI
T0 = 1e-9
CLOCK = 2 * UI
EDGE = 40e-12
SOURCE_OHM = 200
LEVEL_OHM = 1000

# Search: every eighth code, each held for five clock periods, of which the first is left out
SEARCH_STEP = 8
SEARCH_HOLD = 5 * CLOCK
SEARCH_SETTLE = CLOCK
# smallest signed swing at the comparator input that a code must give to pass
SEARCH_PASS = 0.005
# Lane run: words to settle, then words compared
SETTLE_WORDS = 3
COMPARED_WORDS = 18

VECTORS_SEARCH = [f"xreceiver.{name}_{path}" for name in ("intg", "cmp", "samp", "samn") for path in "ab"] + ["xtransmitter.pulse"]
VECTORS_LANE = ["wclk", "da0", "da1", "da2", "da3", "db0", "db1", "db2", "db3",
                "vdd_tx", "vdd_rx", "vdd_stx", "vdd_srx", "strobe"] + \
               [f"xslice.xreceiver.xdecisions.{name}_{path}" for name in ("samp", "samn", "intg", "cmp") for path in "ab"]
SUPPLIES = {"tx": 1.0, "rx": 1.0, "stx": 1 / 16, "srx": 1 / 16}


class LaneError(RuntimeError):
    pass


def pwl(times, values, ohm, name, node):
    """A bench driver: piecewise-linear source with EDGE transitions behind a source resistance."""
    points = [(0.0, values[0])]
    for when, value in zip(times, values[1:]):
        if value != points[-1][1]:
            points += [(when, points[-1][1]), (when + EDGE, value)]
    text = " ".join(f"{t:.5e} {v}" for t, v in points)
    return f"V{name} {name}_source 0 pwl({text})\nR{name} {name}_source {node} {ohm}\n"


def serialiser_data(bits, vdd):
    """Sources for d0..d7 that put bits[8w + i] in slot i of word w."""
    words = len(bits) // 8
    lines = []
    for i in range(8):
        changes = [T0 + WORD * w + (-2.4e-9 if i < 4 else 0.1e-9) for w in range(1, words)]
        levels = [vdd * int(bits[8 * w + i]) for w in range(words)]
        lines.append(pwl(changes, levels, SOURCE_OHM, f"d{i}", f"d{i}"))
    return "".join(lines)


def code_sources(schedule, vdd):
    """p0..p5 from a list of (start time, code)."""
    lines = []
    for bit in range(6):
        levels = [vdd * ((code >> bit) & 1) for _, code in schedule]
        lines.append(pwl([start for start, _ in schedule[1:]], levels, LEVEL_OHM, f"p{bit}", f"p{bit}"))
    return "".join(lines)


def deck(header, netlist, bits, schedule, stop, vectors, vdd, coupling, drive=1, whole=True, trim=16):
    """The whole slice with its strobe, or (whole=False, for the search) one bit up to its comparators."""
    lines = [f"lane at {os.environ.get('SIGNOFF_CORNER', 'hand')}",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in
              ("cells/levels/transmitter.spice", "cells/levels/receiver.spice", "cells/levels/strobe.spice",
               "cells/levels/slice.spice", "channel/coil_pair.spice", "benches/sources.spice")]
    supplies = SUPPLIES if whole else {"tx": 1.0, "rx": 1.0}
    lines += ["* SUPPLIES"] + [f"Vsupply_{name} vdd_{name} 0 {{vdd}}" for name in supplies]
    lines += ["* CLOCKS", "xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 bench_phases",
              "xtxclock txclk txclk90 0 bench_txclock", "xrxphases q0 q1 q2 q3 q4 q5 q6 q7 0 bench_rxphases"]
    lines += ["* DATA AND CODES", serialiser_data(bits, vdd), code_sources(schedule, vdd)]
    for name, level in [("enable", vdd), ("strobe_enable", vdd), ("code0", vdd * (drive & 1)), ("code1", vdd * (drive >> 1)), ("slip", 0)] + \
            [(f"t{path}{bit}", vdd * ((trim >> bit) & 1)) for path in "ab" for bit in range(5)]:
        lines.append(f"x{name} {name} 0 bench_level level={level}")
    codes = "q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4"
    if whole:
        lines += ["* LOADS OF THE RECEIVE LOGIC"] + [f"Cload_{net} {net} 0 5f" for net in
                                                     ("da0", "da1", "da2", "da3", "db0", "db1", "db2", "db3", "wclk", "strobe")]
        lines += ["* SLICE",
                  "xslice d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 txclk txclk90 enable strobe_enable code0 code1",
                  f"+ {codes} slip",
                  f"+ wclk da0 da1 da2 da3 db0 db1 db2 db3 strobe vdd_tx vdd_rx vdd_stx vdd_srx 0 slice k={coupling}"]
    else:
        lines += ["* ONE BIT TO ITS COMPARATORS",
                  "xtransmitter d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 txclk txclk90 enable code0 code1",
                  "+ coilp coiln vdd_tx 0 transmitter",
                  f"xpair coilp coiln rxp rxn 0 coil_pair k={coupling}",
                  f"xreceiver rxp rxn {codes} sclk dec_a dec_b vdd_rx 0 receiver_decisions",
                  "* the clock divider's input and the deserialisers' data inputs",
                  "Cload_sclk sclk 0 10f", "Cload_dec_a dec_a 0 5f", "Cload_dec_b dec_b 0 5f"]
    saved = " ".join(f"v({name})" for name in vectors) + " " + " ".join(f"i(vsupply_{name})" for name in supplies)
    # A print step of 20 ps lets the time step grow between edges. It halves the run against 5 ps,
    # and the swings of the search moved by 3 mV of 70.
    lines += [".control", "set num_threads=1", f"save {saved}", f"tran 20p {stop:.5e}",
              f"write lane.raw {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or any(word in text for word in ("Error", "error:", "Timestep too small", "aborted")):
        raise LaneError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    (folder / "lane.raw").rename(folder / f"{name}.raw")
    return raw.read(folder / f"{name}.raw"), seconds


def decisions(vectors, vdd, path):
    """(window open, window close, differential at the comparator input at its clock edge) of one path."""
    time = vectors["time"]
    node = "v(xreceiver.{}_" + path + ")"
    opens = crossings(time, vectors[node.format("intg")], vdd / 2, True)
    closes = crossings(time, vectors[node.format("intg")], vdd / 2, False)
    clocks = crossings(time, vectors[node.format("cmp")], vdd / 2, True)
    differential = vectors[node.format("samp")] - vectors[node.format("samn")]
    found = []
    for start in opens:
        later = closes[closes > start]
        clock = clocks[clocks > start]
        if later.size and clock.size:
            found.append((start, later[0], float(np.interp(clock[0], time, differential))))
    return found


def margins(vectors, bits, schedule, vdd):
    """Smallest swing at the comparator input, signed by the bit sent, for each code of the schedule."""
    time = vectors["time"]
    pulses = crossings(time, vectors["v(xtransmitter.pulse)"], vdd / 2, True)
    if pulses.size < 8:
        raise LaneError("the transmit pulse never ran in the search")
    found = {}
    for index, (start, code) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else time[-1]
        worst = None
        for path in "ab":
            for opened, closed, swing in decisions(vectors, vdd, path):
                if not (start + SEARCH_SETTLE < opened and closed < stop):
                    continue
                # The bit of a window is the pulse that starts nearest its centre, taken a quarter
                # window early to allow for the channel and the preamp.
                centre = (opened + closed) / 2 - (closed - opened) / 4
                pulse = pulses[np.argmin(np.abs(pulses - centre))]
                slot = int(np.floor((pulse - T0) / UI))
                if 0 <= slot < len(bits):
                    signed = swing * (1 if bits[slot] else -1)
                    worst = signed if worst is None else min(worst, signed)
        if worst is None:
            raise LaneError(f"no decision was read at code {code}")
        found[code] = worst
    return found


def centre_code(margin):
    """Centre of the widest run of passing codes, its edges placed by linear interpolation of the
    margin between the sampled codes. The codes wrap at 64."""
    codes = sorted(margin)
    step = 64 // len(codes)
    if codes != list(range(codes[0], 64, step)):
        raise ValueError("the search codes must be evenly spaced over the 64 codes")
    values = [margin[code] - SEARCH_PASS for code in codes]
    if max(values) <= 0:
        raise LaneError("no code passed the phase search: " + ", ".join(f"{c}: {1e3 * m:.1f} mV" for c, m in margin.items()))
    if min(values) > 0:
        raise LaneError("every code passed the phase search, so no window edge was found")
    count = len(codes)
    best = None
    for first in range(count):
        if values[first] <= 0 or values[first - 1] > 0:
            continue
        last = first
        while values[(last + 1) % count] > 0:
            last += 1
        # edges between the failing and the passing neighbours
        rising = codes[first] - step * values[first] / (values[first] - values[first - 1])
        falling = codes[last % count] + step * values[last % count] / (values[last % count] - values[(last + 1) % count])
        if falling < rising:
            falling += 64
        if best is None or falling - rising > best[1] - best[0]:
            best = (rising, falling)
    return int(round((best[0] + best[1]) / 2)) % 64, best[1] - best[0]


def received_bits(vectors, vdd, order):
    time = vectors["time"]
    edges = crossings(time, vectors["v(wclk)"], vdd / 2, True)
    if edges.size < SETTLE_WORDS + 4:
        raise LaneError(f"the word clock gave {edges.size} edges")
    samples = edges[:-1] + 0.75 * np.diff(edges)
    first, second = ("a", "b") if order == 0 else ("b", "a")
    words = []
    for when in samples:
        word = []
        for bit in range(4):
            for path in (first, second):
                word.append(int(np.interp(when, time, vectors[f"v(d{path}{bit})"]) > vdd / 2))
        words.append(word)
    return np.array(words, dtype=np.int8).reshape(-1), edges


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="phase code; skip the search")
    parser.add_argument("--coupling", type=float, default=0.3)
    parser.add_argument("--drive", type=int, choices=range(4), default=1, help="coil driver code: 2, 4, 6 or 12 mA p-p")
    parser.add_argument("--words", type=int, default=COMPARED_WORDS, help="words compared after the receiver settles")
    arguments = parser.parse_args()

    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"lane: ${missing.args[0]} is not set")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    # PHASE SEARCH
    if arguments.code is None:
        schedule = [(0.0 if code == 0 else T0 + SEARCH_HOLD * (code // SEARCH_STEP), code) for code in range(0, 64, SEARCH_STEP)]
        stop = schedule[-1][0] + SEARCH_HOLD
        bits = prbs.generate(7, int(np.ceil(stop / WORD)) * 8 + 8)
        text = deck(header, netlist, bits, schedule, stop, VECTORS_SEARCH, vdd, arguments.coupling, arguments.drive,
                    whole=False)
        vectors, _ = simulate(folder, "search", text)
        margin = margins(vectors, bits, schedule, vdd)
        for each, value in margin.items():
            print(f"search_margin_mv_code{each} = {1e3 * value:.2f}")
        code, width = centre_code(margin)
        print(f"search_window_codes = {width:.1f}")
    else:
        code = arguments.code
    print(f"phase_code = {code}")

    # LANE
    words = SETTLE_WORDS + arguments.words + 1
    stop = T0 + words * WORD
    bits = prbs.generate(7, (words + 2) * 8)
    vectors, seconds = simulate(folder, "lane", deck(header, netlist, bits, [(0.0, code)], stop, VECTORS_LANE, vdd, arguments.coupling,
                                                arguments.drive))
    simulated_bits = (stop - T0) / UI

    # The checker seeds on the seven bits after the settling words; the bits after those are
    # aligned to the bits sent and compared, in the path order that gives fewer errors.
    best = None
    for order in (0, 1):
        received, edges = received_bits(vectors, vdd, order)
        checked = prbs.check(received[8 * SETTLE_WORDS:])
        locked = 8 * SETTLE_WORDS + checked.locked_at
        result = prbs.compare(received, bits, skip=locked)
        if best is None or result.errors < best[0].errors:
            best = (result, checked, edges, order)
    result, checked, edges, order = best
    errors, compared = result.errors, result.compared

    window = (edges[SETTLE_WORDS], edges[-1])
    supplies = {name: (vectors["time"], vectors[f"v(vdd_{name})"], vectors[f"i(vsupply_{name})"], weight)
                for name, weight in SUPPLIES.items()}
    joules = energy.per_bit(supplies, *window, bits=(window[1] - window[0]) / UI)

    print(f"path_order = {order}")
    print(f"word_offset_bits = {result.offset}")
    print(f"checker_errors = {checked.errors}")
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"energy_pj_per_bit = {joules:.3f}")
    for name in SUPPLIES:
        part = energy.per_bit({name: supplies[name][:3] + (1.0,)}, *window, bits=(window[1] - window[0]) / UI)
        print(f"energy_{name}_pj_per_bit = {part:.3f}")
    print(f"cpu_seconds_per_bit = {seconds / simulated_bits:.3f}")
    print(f"lane_cpu_seconds = {time.process_time() - started + seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, raw.RawError, ValueError) as error:
        sys.exit(f"lane: {error}")
