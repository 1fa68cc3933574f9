import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import interpolator, interpolator_steps, raw
from measure.edges import crossings
from tests.rawfiles import SUPPLY, clock, write_binary

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.25e-9
STEP = PERIOD / 64
DELAY = 600e-12
SCHEDULE = [(0, 0.0), (1, 14e-9), (7, 70e-9), (8, 76e-9), (15, 132e-9), (16, 138e-9), (31, 194e-9), (32, 200e-9)]
END = 256e-9


def bench(gaps=None, phase_error=None, schedule=SCHEDULE, end=END):
    """Vectors of the step bench; gaps maps a clock name to (start, stop) spans without edges."""
    gaps = gaps or {}
    phase_error = phase_error or {}
    time = np.arange(0.0, end, 10e-12)
    vectors = {"time": time, "v(vdd)": np.full_like(time, SUPPLY)}
    for bit in range(6):
        rises, falls = [], []
        for (previous, _), (code, moment) in zip(schedule, schedule[1:]):
            if (code >> bit) & 1 and not (previous >> bit) & 1:
                rises.append(moment)
            if not (code >> bit) & 1 and (previous >> bit) & 1:
                falls.append(moment)
        vectors[f"v(p{bit})"] = clock(time, rises, falls)
    periods = 1e-9 + PERIOD * np.arange(int(end / PERIOD))
    vectors["v(q0)"] = clock(time, periods, periods + PERIOD / 2)

    changes = [moment for _, moment in schedule[1:]] + [np.inf]
    for name, quarter in (("clk", 0.0), ("clk90", PERIOD / 4)):
        rises = []
        for index, (code, moment) in enumerate(schedule):
            shift = DELAY + quarter + code * STEP + phase_error.get(code, 0.0) * STEP
            edges = periods + shift
            rises.extend(edges[(edges >= moment + 1e-9) & (edges < changes[index] + 1e-9)])
        rises = np.array(rises)
        for start, stop in gaps.get(name, []):
            rises = rises[(rises < start) | (rises >= stop)]
        vectors[f"v({name})"] = clock(time, rises, rises + PERIOD / 2)
    return vectors


def test_running_clocks():
    figures = interpolator_steps.measure(bench())
    assert figures["steps_judged"] == 4
    assert figures["stopped_steps"] == 0
    assert figures["periods_lost"] == 0
    assert figures["first_edge_ns"] == pytest.approx(DELAY * 1e9, abs=0.02)
    assert figures["step_phase_error_lsb"] < 0.05


def test_clock_stopped_after_one_step():
    figures = interpolator_steps.measure(bench(gaps={"clk": [(14e-9, 70e-9)]}))
    assert figures["stopped_steps"] == 1
    assert figures["periods_lost"] == pytest.approx(44, abs=1)
    assert "step_phase_error_lsb" not in figures


def test_clk90_alone_stopped_at_the_last_step():
    figures = interpolator_steps.measure(bench(gaps={"clk90": [(240e-9, END)]}))
    assert figures["stopped_steps"] == 1


def test_clock_that_resumes_within_the_discard_runs():
    # four periods missing after the step to 8, back long before the logic counts
    figures = interpolator_steps.measure(bench(gaps={"clk": [(76.5e-9, 81.5e-9)]}))
    assert figures["stopped_steps"] == 0
    assert figures["periods_lost"] == 4


def test_periods_lost_takes_the_worst_in_either_order():
    early = interpolator_steps.measure(bench(gaps={"clk": [(14.5e-9, 17e-9)], "clk90": [(138.5e-9, 144e-9)]}))
    late = interpolator_steps.measure(bench(gaps={"clk": [(138.5e-9, 144e-9)], "clk90": [(14.5e-9, 17e-9)]}))
    assert early["periods_lost"] == late["periods_lost"] == 4


def test_clock_late_at_power_up():
    figures = interpolator_steps.measure(bench(gaps={"clk": [(0.0, 9.5e-9)], "clk90": [(0.0, 9.5e-9)]}))
    # the first edge left is that of period 7 after the phases start
    assert figures["first_edge_ns"] == pytest.approx(7 * PERIOD * 1e9 + DELAY * 1e9, abs=0.02)
    assert figures["stopped_steps"] == 0


def test_phase_error_of_a_held_code():
    figures = interpolator_steps.measure(bench(phase_error={16: 2.0}))
    assert figures["step_phase_error_lsb"] == pytest.approx(2.0, abs=0.05)
    figures = interpolator_steps.measure(bench(phase_error={16: -3.0, 32: 1.0}))
    assert figures["step_phase_error_lsb"] == pytest.approx(3.0, abs=0.05)


def test_irregular_clock_is_not_running():
    # two edges in three missing from 100 ns on, so the counts after the steps to 8, 16 and 32 see
    # a clock that toggles, but not every period
    vectors = bench()
    time = vectors["time"]
    rises = crossings(time, vectors["v(clk)"], SUPPLY / 2, True)
    kept = np.concatenate((rises[rises < 100e-9], rises[rises >= 100e-9][::3]))
    vectors["v(clk)"] = clock(time, kept, kept + PERIOD / 2)
    assert interpolator_steps.measure(vectors)["stopped_steps"] == 3


def test_wrong_code_order_fails():
    schedule = [(0, 0.0), (1, 14e-9), (7, 70e-9), (8, 76e-9), (15, 132e-9), (17, 138e-9), (31, 194e-9), (32, 200e-9)]
    with pytest.raises(interpolator.MeasureError, match="codes ran"):
        interpolator_steps.measure(bench(schedule=schedule))


def test_code_held_shorter_than_the_discard_fails():
    schedule = [(code, moment * 0.5) for code, moment in SCHEDULE]
    with pytest.raises(interpolator.MeasureError, match="shorter than the discard"):
        interpolator_steps.measure(bench(schedule=schedule, end=END * 0.5))


def test_missing_vector_fails():
    vectors = bench()
    del vectors["v(clk90)"]
    with pytest.raises(raw.RawError):
        interpolator_steps.measure(vectors)


def test_script_prints_figures_and_fails_without_a_raw_file(tmp_path):
    write_binary(tmp_path / "interpolator_steps.raw", bench())
    done = subprocess.run([sys.executable, "-m", "measure.interpolator_steps", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "stopped_steps = 0" in done.stdout
    (tmp_path / "interpolator_steps.raw").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.interpolator_steps", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
