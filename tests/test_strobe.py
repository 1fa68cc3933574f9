import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import strobe

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
VDD = 1.8
FIRST = 1.2e-9
PULSES = 40
SAME_SIGN = 3  # start-up pulses that carry the first word's zeros
DELAY = 500e-12
LOBE = 0.1
EDGE = 30e-12


def signs():
    sign = [-1.0] * SAME_SIGN
    while len(sign) < PULSES:
        sign.append(-sign[-1])
    return np.array(sign)


def ramp(time, centre, width):
    """0 before centre - width/2, 1 after centre + width/2, linear between."""
    return np.clip((time - centre) / width + 0.5, 0, 1)


def bump(time, centre, sigma=40e-12):
    return np.exp(-0.5 * ((time - centre) / sigma) ** 2)


def train(delays=None, extra=(), removed=(), lobes=None, rings=None):
    """Vectors of an ideal strobe run: pulse n starts at FIRST + n UI, and its edge comes delays[n] later."""
    time = np.arange(0, FIRST + (PULSES + 1) * UI, 1e-12)
    sign = signs()
    starts = FIRST + np.arange(PULSES) * UI
    delays = np.full(PULSES, DELAY) if delays is None else np.asarray(delays)
    lobes = np.full(PULSES, LOBE) if lobes is None else np.asarray(lobes)
    rings = np.zeros(PULSES) if rings is None else np.asarray(rings)

    current = np.zeros_like(time)
    difference = np.zeros_like(time)
    for start, s, lobe, ring in zip(starts, sign, lobes, rings):
        current += s * 3e-3 * (ramp(time, start, 40e-12) - ramp(time, start + UI / 2, 40e-12))
        difference += s * lobe * (bump(time, start) - bump(time, start + UI / 2))
        difference += s * ring * bump(time, start + UI / 2 + 150e-12)

    # the first pulse sets the output to its trailing lobe's sign, and every alternating one toggles it
    level = np.zeros_like(time)
    held = 0.0
    for n, start in enumerate(starts):
        if n == 0 or (n >= SAME_SIGN and n not in removed):
            target = 1.0 - held if n else float(sign[0] < 0)
            level += (target - held) * ramp(time, start + delays[n], EDGE)
            held = target
    for when, rising in extra:
        level += (1 if rising else -1) * ramp(time, when, EDGE)
    out = VDD * level

    supply = np.full_like(time, VDD)
    return {"time": time, "v(strobe)": out, "i(coil_current)": current, "preamp_difference": difference,
            "v(supply)": supply, "v(transmit_volts)": supply, "i(transmit_current)": np.full_like(time, -1e-3),
            "v(receive_volts)": supply, "i(receive_current)": np.full_like(time, -2e-3)}


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: strobe test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype(np.float64)
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "measure.strobe"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


# KNOWN ANSWER
def test_clean_train_known_answer(tmp_path):
    write_raw(tmp_path / "strobe.raw", train())
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["missed_edges"] == 0
    assert figures["duty_pct"] == pytest.approx(50, abs=0.2)
    assert figures["delay_ps"] == pytest.approx(DELAY * 1e12, abs=1)
    assert figures["delay_spread_ps"] < 1
    assert figures["lobe_mv"] == pytest.approx(LOBE * 1e3, rel=0.02)
    assert abs(figures["ring_mv"]) < 1
    assert figures["energy_pj_per_ui"] == pytest.approx(VDD * 3e-3 * UI * 1e12, rel=0.01)


def test_span_starts_after_the_first_word():
    vectors = train()
    starts, signs_measured, ui = strobe.measured_pulses(vectors["time"], vectors["i(coil_current)"])
    assert starts[0] == pytest.approx(FIRST + (SAME_SIGN - 1 + strobe.SETTLE_PULSES) * UI, abs=2e-12)
    assert ui == pytest.approx(UI, rel=1e-3)
    assert np.all(signs_measured[1:] == -signs_measured[:-1])


def test_uneven_pulse_spacing_keeps_the_mean_ui():
    vectors = train()
    time = vectors["time"]
    # every second pulse 50 ps late, as a skewed transmit clock would place it
    shifted = np.interp(time - 50e-12, time, vectors["i(coil_current)"])
    odd = np.zeros_like(time, dtype=bool)
    for n in range(1, PULSES, 2):
        odd |= (time > FIRST + n * UI - UI / 4) & (time < FIRST + n * UI + 0.75 * UI)
    current = np.where(odd, shifted, vectors["i(coil_current)"])
    starts, _, ui = strobe.measured_pulses(time, current)
    assert ui == pytest.approx(UI, rel=0.01)
    assert np.diff(starts)[0] != pytest.approx(np.diff(starts)[1], abs=20e-12)


# EDGE COUNT
def test_doubled_edge_is_counted(tmp_path):
    n = 20
    glitch = FIRST + n * UI + DELAY + 100e-12
    rising_after = signs()[n] < 0
    vectors = train(extra=[(glitch, not rising_after), (glitch + 60e-12, rising_after)])
    write_raw(tmp_path / "strobe.raw", vectors)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["missed_edges"] == 2


def test_missing_edge_is_counted(tmp_path):
    write_raw(tmp_path / "strobe.raw", train(removed={20}))
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["missed_edges"] == 1


def test_output_without_edges_prints_counts_and_fails(tmp_path):
    vectors = train()
    vectors["v(strobe)"] = np.zeros_like(vectors["time"])
    write_raw(tmp_path / "strobe.raw", vectors)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "no output edge" in done.stderr
    assert figures["missed_edges"] >= strobe.MIN_PULSES
    assert figures["duty_pct"] == 0


# DELAYS
def test_half_ui_jump_of_one_edge_shows_in_the_spread(tmp_path):
    delays = np.full(PULSES, DELAY)
    delays[25] += UI / 2
    write_raw(tmp_path / "strobe.raw", train(delays=delays))
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["missed_edges"] == 0
    assert figures["delay_spread_ps"] == pytest.approx(UI / 2 * 1e12, abs=2)


# DUTY
def test_duty_of_a_clock_that_is_not_fifty_percent():
    # every falling edge 125 ps early: high for 500 of 1250 ps
    sign = signs()
    delays = np.where(sign > 0, DELAY - 125e-12, DELAY)
    result = strobe.figures(train(delays=delays))
    assert result["duty_pct"] == pytest.approx(40, abs=0.2)
    assert result["delay_spread_ps"] == pytest.approx(125, abs=1)


@pytest.mark.parametrize("early, late", [(20, 30), (30, 20)])
def test_worst_duty_is_picked_in_both_orders(early, late):
    # one falling edge 62.5 ps early (45 %), another 37.5 ps late (53 %)
    sign = signs()
    falls = [n for n in range(SAME_SIGN + strobe.SETTLE_PULSES + 2, PULSES - 3) if sign[n] > 0]
    delays = np.full(PULSES, DELAY)
    delays[falls[early // 10]] -= 62.5e-12
    delays[falls[late // 10]] += 37.5e-12
    assert strobe.figures(train(delays=delays))["duty_pct"] == pytest.approx(45, abs=0.2)


# LOBES AND RINGING
@pytest.mark.parametrize("small, large", [(18, 30), (30, 18)])
def test_smallest_lobe_and_largest_ring_in_both_orders(small, large):
    lobes = np.full(PULSES, LOBE)
    lobes[small] = 0.06
    rings = np.zeros(PULSES)
    rings[small] = 0.004
    rings[large] = 0.012
    result = strobe.figures(train(lobes=lobes, rings=rings))
    assert result["lobe_mv"] == pytest.approx(60, rel=0.03)
    assert result["ring_mv"] == pytest.approx(12, rel=0.05)


def test_preamp_offset_is_taken_out_of_lobes_and_ringing():
    vectors = train()
    vectors["preamp_difference"] = vectors["preamp_difference"] + 0.02
    result = strobe.figures(vectors)
    assert result["lobe_mv"] == pytest.approx(LOBE * 1e3, rel=0.02)
    assert abs(result["ring_mv"]) < 1


def test_lobes_against_the_coil_current_fail():
    vectors = train()
    vectors["preamp_difference"] = -vectors["preamp_difference"]
    with pytest.raises(strobe.StrobeError, match="opposite sign"):
        strobe.figures(vectors)


# BROKEN INPUT
def test_missing_raw_file_fails(tmp_path):
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "no such raw file" in done.stderr
    assert figures == {}


def test_truncated_raw_file_fails(tmp_path):
    write_raw(tmp_path / "strobe.raw", train())
    data = (tmp_path / "strobe.raw").read_bytes()
    (tmp_path / "strobe.raw").write_bytes(data[: len(data) // 2])
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "strobe:" in done.stderr
    assert figures == {}


def test_raw_file_without_the_output_fails(tmp_path):
    vectors = train()
    del vectors["v(strobe)"]
    write_raw(tmp_path / "strobe.raw", vectors)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "no vector strobe" in done.stderr


def test_silent_or_garbled_transmitter_fails():
    vectors = train()
    silent = dict(vectors, **{"i(coil_current)": np.zeros_like(vectors["time"])})
    with pytest.raises(strobe.StrobeError, match="no pulse"):
        strobe.figures(silent)
    one_sign = dict(vectors, **{"i(coil_current)": np.abs(vectors["i(coil_current)"])})
    with pytest.raises(strobe.StrobeError, match="stop alternating"):
        strobe.figures(one_sign)
    time = vectors["time"]
    gap = (time > FIRST + 20 * UI - UI / 4) & (time < FIRST + 21 * UI - UI / 4)
    missing = dict(vectors, **{"i(coil_current)": np.where(gap, 0, vectors["i(coil_current)"])})
    with pytest.raises(strobe.StrobeError, match="missing or out of place"):
        strobe.figures(missing)


def test_short_run_fails():
    vectors = train()
    keep = vectors["time"] < FIRST + 20 * UI
    with pytest.raises(strobe.StrobeError, match="needed"):
        strobe.figures({name: values[keep] for name, values in vectors.items()})
