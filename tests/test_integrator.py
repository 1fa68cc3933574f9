import numpy as np
import pytest

from measure import frontend, integrator, raw
from tests.rawfiles import write_binary

VDD = 1.8
UI = 625e-12
STEP = 2e-12
FIRST_OPEN = 1.0e-9
BITS = "11010010"

# SYNTHETIC RUN
# An ideal pair of integrators: path A opens every 1.25 ns from 1 ns, path B half a period later,
# each window 312.5 ps wide. The comparator clock rises as the window closes, pchgb falls a UI after
# the opening for half a UI, and the held differential and common mode return to their precharged
# values a given settling time after pchgb falls. The first window of each path carries no bit.


def square(time, start, stop):
    return ((time >= start) & (time < stop)).astype(float)


def make_run(folder, swings=None, settle=None, settle_int=None, flipped=(), residue=None, stop=8.5e-9):
    swings = swings or {}
    settle = {"a": 200e-12, "b": 300e-12, **(settle or {})}
    settle_int = {"a": 150e-12, "b": 150e-12, **(settle_int or {})}
    residue = residue or {}
    time = np.arange(0.0, stop, STEP)
    vectors = {"time": time, "vdd": np.full_like(time, VDD), "lobe": np.zeros_like(time)}
    for path, offset in (("a", 0.0), ("b", UI)):
        intg, cmp, pchgb = np.zeros_like(time), np.zeros_like(time), np.full_like(time, VDD)
        held, held_int = np.zeros_like(time), np.zeros_like(time)
        common, common_int = np.full_like(time, VDD), np.full_like(time, VDD)
        for window in range(6):
            open_ = FIRST_OPEN + offset + 2 * UI * window
            intg += VDD * square(time, open_, open_ + UI / 2)
            cmp += VDD * square(time, open_ + UI / 2, open_ + 3 * UI / 2)
            pchgb -= VDD * square(time, open_ + UI, open_ + 3 * UI / 2)
            slot = 2 * (window - 1) + (path == "b")
            if not 0 <= slot < len(BITS):
                continue
            sign = 1.0 if BITS[slot] == "1" else -1.0
            centre = open_ + UI / 4
            vectors["lobe"] += 0.035 * sign * (np.exp(-0.5 * ((time - centre) / 40e-12) ** 2)
                                               - np.exp(-0.5 * ((time - centre - UI / 2) / 40e-12) ** 2))
            value = sign * swings.get(slot, 0.05)
            if slot in flipped:
                value = -value
            ramp = np.clip((time - open_) / (UI / 2), 0, 1)
            for trace, cm, done in ((held, common, settle[path]), (held_int, common_int, settle_int[path])):
                live = square(time, open_, open_ + UI + done)
                trace += live * value * ramp
                cm -= live * 0.3 * ramp
            if slot in residue:
                held += residue[slot] * square(time, open_ + UI + settle[path], open_ + 2 * UI + 20e-12)
        vectors.update({f"intg_{path}": intg, f"cmp_{path}": cmp, f"pchgb_{path}": pchgb,
                        f"hold_p_{path}": common + held / 2, f"hold_n_{path}": common - held / 2,
                        f"int_p_{path}": common_int + held_int / 2, f"int_n_{path}": common_int - held_int / 2})
    write_binary(folder / "integrator.raw", vectors)
    return folder


# KNOWN ANSWERS
def test_swing_and_margin_of_an_ideal_run(tmp_path):
    figures = integrator.measure(make_run(tmp_path))
    assert figures["integrated_mv"] == pytest.approx(50.0, abs=0.5)
    # path B settles 300 ps after pchgb falls, 325 ps before its next window
    assert figures["precharge_margin_ps"] == pytest.approx(325.0, abs=5.0)
    assert figures["bits"] == len(BITS)


def test_smallest_swing_in_either_path(tmp_path):
    for slot in (2, 5):
        figures = integrator.measure(make_run(tmp_path, swings={slot: 0.03}))
        assert figures["integrated_mv"] == pytest.approx(30.0, abs=0.5)


def test_latest_precharge_in_either_path(tmp_path):
    late_a = integrator.measure(make_run(tmp_path, settle={"a": 450e-12, "b": 300e-12}))
    late_b = integrator.measure(make_run(tmp_path, settle={"a": 300e-12, "b": 450e-12}))
    assert late_a["precharge_margin_ps"] == pytest.approx(175.0, abs=5.0)
    assert late_b["precharge_margin_ps"] == pytest.approx(175.0, abs=5.0)


def test_integrating_nodes_count_as_well(tmp_path):
    figures = integrator.measure(make_run(tmp_path, settle={"a": 100e-12, "b": 100e-12},
                                          settle_int={"a": 100e-12, "b": 400e-12}))
    assert figures["precharge_margin_ps"] == pytest.approx(225.0, abs=5.0)


def test_wrong_sign_reads_negative(tmp_path):
    figures = integrator.measure(make_run(tmp_path, flipped=(3,)))
    assert figures["integrated_mv"] == pytest.approx(-50.0, abs=0.5)


def test_residue_past_the_window_leaves_no_margin(tmp_path):
    figures = integrator.measure(make_run(tmp_path, residue={4: 2e-3}))
    assert figures["precharge_margin_ps"] == pytest.approx(0.0, abs=1.0)


# BAD INPUT
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        integrator.measure(tmp_path)


def test_missing_vector_fails(tmp_path):
    make_run(tmp_path)
    vectors = raw.read(tmp_path / "integrator.raw")
    del vectors["lobe"]
    write_binary(tmp_path / "integrator.raw", vectors)
    with pytest.raises(raw.RawError):
        integrator.measure(tmp_path)


def test_run_without_input_fails(tmp_path):
    make_run(tmp_path)
    vectors = raw.read(tmp_path / "integrator.raw")
    vectors["lobe"] = np.zeros_like(vectors["time"])
    write_binary(tmp_path / "integrator.raw", vectors)
    with pytest.raises(integrator.IntegratorError):
        integrator.measure(tmp_path)


def test_run_without_windows_fails(tmp_path):
    make_run(tmp_path)
    vectors = raw.read(tmp_path / "integrator.raw")
    vectors["intg_b"] = np.zeros_like(vectors["time"])
    write_binary(tmp_path / "integrator.raw", vectors)
    with pytest.raises(frontend.FrontendError):
        integrator.measure(tmp_path)


def test_garbled_file_fails_the_script(tmp_path, capsys):
    (tmp_path / "integrator.raw").write_text("Title: nothing\nVariables:\n")
    assert integrator.main([str(tmp_path)]) == 1
    assert "integrator:" in capsys.readouterr().err
