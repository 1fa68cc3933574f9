import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import divider, raw
from tests.rawfiles import SUPPLY, clock, write

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.25e-9
T0 = 1e-9
DELAY = 200e-12      # clk to the enables and the word clock
LATCH = 30e-12       # enables to the latches inside each deserialiser
SLIPS = [7.35e-9, 28.95e-9, 51.8e-9, 73.4e-9, 95.375e-9, 116.02e-9, 143.8e-9]
WIDTHS = [5e-9, 10e-9, 5e-9, 10e-9, 5e-9, 10e-9, 12.2e-9]
STOP = 156e-9
PATTERN = {"a": [1, 1, 0, 1, 0], "b": [1, 1, 1, 0, 0, 1, 0]}
QUICK = {"a": 750e-12, "b": 1400e-12}    # clk edge of a decision's cycle to its change, even cycles
LATE = {"a": 900e-12, "b": 1450e-12}     # odd cycles
COMPARE = {"a": 600e-12, "b": 1225e-12}  # clk edge of a decision's cycle to its comparator clock
INPUT = {"a": 200e-12, "b": 825e-12}     # clk edge to the change of the comparator input
SIZES = (0.2, 0.01)                      # input on even and odd cycles


def bench(slipped=None, swap=None, invert=(), current=1e-3, quick=None, late=None, delay=DELAY, outlier=None,
          flip=(), sizes=SIZES):
    """Vectors of the divider bench; slipped maps a slip to the clk cycles it holds the count."""
    slipped = slipped or {}
    outlier = outlier or {}
    quick = {**QUICK, **(quick or {})}
    late = {**LATE, **(late or {})}
    time = np.arange(0.0, STOP, 5e-12)
    cycles = np.arange(int(STOP / PERIOD) + 1)
    edges = T0 + cycles * PERIOD
    vectors = {"time": time, "v(vdd)": np.full_like(time, SUPPLY)}
    vectors["v(clk)"] = clock(time, edges, edges + PERIOD / 2)
    vectors["v(slip)"] = clock(time, SLIPS, [start + width for start, width in zip(SLIPS, WIDTHS)])

    # slot of each clk cycle: the count holds one cycle (or as many as given) three cycles after a slip
    holds = {}
    for index, start in enumerate(SLIPS):
        cycle = int(np.ceil((start - T0) / PERIOD)) + 2
        holds[cycle] = slipped.get(index, 1)
    slot, slots = 0, []
    for cycle in cycles:
        slots.append(slot)
        if holds.get(cycle, 0) > 0:
            holds[cycle + 1] = holds.pop(cycle) - 1
            continue
        slot = (slot + 1) % 4
    slots = np.array(slots)
    for index in range(4):
        active = slots == index
        start = edges[active & ~np.roll(active, 1)] + delay
        end = edges[~active & np.roll(active, 1)] + delay
        vectors[f"v(en{index})"] = clock(time, start, end)
        for path in ("a", "b"):
            vectors[f"v(xpath{path}.en{index}t)"] = clock(time, start + LATCH, end + LATCH)
    word = (slots == 0) | (slots == 1)
    vectors["v(wclk)"] = clock(time, edges[word & ~np.roll(word, 1)] + delay, edges[~word & np.roll(word, 1)] + delay)

    # din, its decisions alternately quick and late, and the retimed words: q_i holds din at the
    # closing edge of its latch, from the word clock edge on
    for path in ("a", "b"):
        pattern = PATTERN[path]
        levels = np.array([pattern[n % len(pattern)] for n in cycles])
        changes = edges + np.where(cycles % 2 == 0, quick[path], late[path])
        if path in outlier:
            cycle, extra = outlier[path]
            changes[cycle] += extra
        vectors[f"v(din{path})"] = clock(time, changes[(levels == 1) & (np.roll(levels, 1) == 0)],
                                        changes[(levels == 0) & (np.roll(levels, 1) == 1)])
        word_edges = edges[word & ~np.roll(word, 1)] + delay
        outputs = {index: [] for index in range(4)}
        for edge in word_edges:
            for index in range(4):
                closes = edges[(slots == index) & (np.roll(slots, -1) != index)] + PERIOD + delay + LATCH
                closes = closes[closes <= edge + PERIOD / 2]
                value = np.interp(closes[-1], time, vectors[f"v(din{path})"]) > SUPPLY / 2 if len(closes) else 0
                outputs[index].append((edge + 100e-12, int(value)))
        for index in range(4):
            source = swap.get(index, index) if swap and path == "a" else index
            rises = [t for (t, v), (_, previous) in zip(outputs[source], [(0, 0)] + outputs[source][:-1])
                     if v and not previous]
            falls = [t for (t, v), (_, previous) in zip(outputs[source], [(0, 0)] + outputs[source][:-1])
                     if previous and not v]
            signal = clock(time, rises, falls)
            if (path, index) in invert:
                signal = SUPPLY - signal
            vectors[f"v(q{path}{index})"] = signal

    # comparator clocks, and inputs whose sign is the decision and whose size sets its delay
    for path in ("a", "b"):
        rises = edges + COMPARE[path]
        vectors[f"v(cmp_{path})"] = clock(time, rises, rises + PERIOD / 2)
        pattern = PATTERN[path]
        signs = np.array([1.0 if pattern[n % len(pattern)] else -1.0 for n in cycles])
        signs[[cycle for flipped, cycle in flip if flipped == path]] *= -1
        difference = signs * np.where(cycles % 2 == 0, sizes[0], sizes[1])
        cycle = np.clip(np.floor((time - T0 - INPUT[path]) / PERIOD).astype(int), 0, len(cycles) - 1)
        vectors[f"v(inp_{path})"] = 1.6 + difference[cycle] / 2
        vectors[f"v(inn_{path})"] = 1.6 - difference[cycle] / 2
    vectors["i(vdivider)"] = np.full_like(time, current)
    vectors["i(vdeserialisers)"] = np.full_like(time, current / 2)
    return vectors


@pytest.fixture(scope="module")
def good():
    return divider.measure(bench())


def test_good_divider_and_deserialisers(good):
    assert good["slip_errors"] == 0
    assert good["slips"] == 7
    assert good["deserialiser_errors"] == 0
    assert good["deserialiser_bits"] == 216
    assert good["enable_errors"] == 0


def test_setup_and_hold_at_the_latches(good):
    # latches close 230 ps after a clk edge; path A changes 750 and 900 ps, path B 1400 and 1450 ps
    # after the edge that starts its cycle
    assert good["setup_a_ps"] == pytest.approx(580, abs=2)
    assert good["hold_a_ps"] == pytest.approx(520, abs=2)
    assert good["setup_b_ps"] == pytest.approx(30, abs=2)
    assert good["hold_b_ps"] == pytest.approx(1170, abs=2)
    assert good["setup_margin_ps"] == pytest.approx(30, abs=2)
    assert good["hold_margin_ps"] == pytest.approx(520, abs=2)


def test_smallest_setup_of_either_path():
    figures = divider.measure(bench(late={"a": 1460e-12}))
    assert figures["setup_a_ps"] == pytest.approx(20, abs=2)
    assert figures["setup_margin_ps"] == pytest.approx(20, abs=2)


def test_comparator_delays(good):
    # quick after a large input, late after a small one, from each path's comparator clock
    assert good["compare_quick_a_ps"] == pytest.approx(150, abs=2)
    assert good["compare_late_a_ps"] == pytest.approx(300, abs=2)
    assert good["compare_quick_b_ps"] == pytest.approx(175, abs=2)
    assert good["compare_late_b_ps"] == pytest.approx(225, abs=2)
    assert good["decision_errors"] == 0


# cycle 13 has a small input and cycle 12 a large one, and path A changes its decision at both
@pytest.mark.parametrize("outlier, quick, late", [((13, 60e-12), 150, 360), ((12, -40e-12), 110, 300),
                                                 ((12, 60e-12), 150, 300), ((13, -40e-12), 150, 300)])
def test_delay_range_takes_the_extremes(outlier, quick, late):
    figures = divider.measure(bench(outlier={"a": outlier}))
    assert figures["compare_quick_a_ps"] == pytest.approx(quick, abs=2)
    assert figures["compare_late_a_ps"] == pytest.approx(late, abs=2)


def test_wrong_decision_is_counted():
    figures = divider.measure(bench(flip={("b", 20)}))
    assert figures["decision_errors"] == 1


def test_inputs_of_one_size_are_refused():
    with pytest.raises(divider.MeasureError, match="large and a small"):
        divider.measure(bench(sizes=(0.1, 0.05)))


def test_missing_comparator_clock_is_refused():
    vectors = bench()
    del vectors["v(cmp_b)"]
    with pytest.raises(raw.RawError, match="cmp_b"):
        divider.measure(vectors)


@pytest.mark.parametrize("quick, late", [({"b": 1380e-12}, {"b": 1440e-12}), ({"b": 1440e-12}, {"b": 1380e-12})])
def test_worst_setup_in_either_order(quick, late):
    figures = divider.measure(bench(quick=quick, late=late))
    assert figures["setup_b_ps"] == pytest.approx(40, abs=2)
    assert figures["hold_b_ps"] == pytest.approx(1150, abs=2)
    assert figures["deserialiser_errors"] == 0


def test_late_decision_is_counted():
    # path B's late decisions change 40 ps after their latch closes, which then holds the decision
    # before: din at the closing edge agrees with the word, the decision does not
    figures = divider.measure(bench(late={"b": 1520e-12}))
    assert figures["setup_b_ps"] == pytest.approx(-40, abs=2)
    assert figures["deserialiser_errors"] > 20
    assert figures["setup_a_ps"] == pytest.approx(580, abs=2)


def test_quick_decision_is_counted():
    # latches closing 830 ps after the clk edge are passed by path A's quick decisions at 750 ps
    figures = divider.measure(bench(delay=800e-12))
    assert figures["hold_a_ps"] == pytest.approx(-80, abs=2)
    assert figures["deserialiser_errors"] > 20
    assert figures["setup_b_ps"] == pytest.approx(630, abs=2)


def test_energy_from_each_supply(good):
    assert good["divider_pj_per_bit"] == pytest.approx(1.125, rel=1e-3)
    assert good["deserialisers_pj_per_bit"] == pytest.approx(0.5625, rel=1e-3)


@pytest.mark.parametrize("slipped, errors", [({2: 0}, 1), ({2: 2}, 1), ({1: 0, 5: 2}, 2), ({6: 2}, 1)])
def test_missed_and_doubled_slips_are_counted(slipped, errors):
    figures = divider.measure(bench(slipped=slipped))
    assert figures["slip_errors"] == errors


def test_swapped_bits_are_counted():
    figures = divider.measure(bench(swap={1: 2, 2: 1}))
    assert figures["deserialiser_errors"] > 20


def test_inverted_output_is_counted():
    figures = divider.measure(bench(invert={("b", 3)}))
    assert figures["deserialiser_errors"] > 20


def test_negative_supply_current_is_refused():
    with pytest.raises(divider.MeasureError, match="supply current"):
        divider.measure(bench(current=-1e-3))


def test_missing_latch_enable_is_refused():
    vectors = bench()
    del vectors["v(xpathb.en2t)"]
    with pytest.raises(raw.RawError, match="xpathb.en2t"):
        divider.measure(vectors)


def test_steady_din_is_refused():
    vectors = bench()
    vectors["v(dina)"] = np.zeros_like(vectors["time"])
    with pytest.raises(divider.MeasureError, match="din"):
        divider.measure(vectors)


def test_stopped_word_clock_is_refused():
    vectors = bench()
    vectors["v(wclk)"] = np.zeros_like(vectors["time"])
    with pytest.raises(divider.MeasureError):
        divider.measure(vectors)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.divider"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_post_prints_figures_from_a_raw_file(tmp_path):
    write(tmp_path / "divider.raw", bench(slipped={3: 0}))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["slip_errors"] == "1"
    assert figures["deserialiser_errors"] == "0"
    assert raw.read(tmp_path / "divider.raw")["v(wclk)"].size > 0


def test_post_fails_without_a_raw_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such raw file" in done.stderr


def test_post_fails_on_a_garbled_raw_file(tmp_path):
    (tmp_path / "divider.raw").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 9\nVariables:\n\t0\ttime\ttime\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("slot", [1, 3])
def test_enable_stuck_high_is_counted(slot):
    vectors = bench()
    for name in (f"v(en{slot})", f"v(xpatha.en{slot}t)", f"v(xpathb.en{slot}t)"):
        vectors[name] = np.full_like(vectors["time"], SUPPLY)
    figures = divider.measure(vectors)
    assert figures["enable_errors"] > 60
    assert figures["deserialiser_errors"] > 0
