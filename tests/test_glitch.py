import numpy as np
import pytest

from measure import glitch
from tests.rawfiles import write_binary

UI = glitch.UI
STEP = 1e-12
STOP = 14e-9
PEAK = 2e-3
DELAY = 150e-12
WIDTH = UI / 2
BITS = [1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 1, 1, 0]
FIRST = 2.2e-9


def ramp(time, start, edge=30e-12):
    return np.clip((time - start) / edge + 0.5, 0.0, 1.0)


def transmitter(time, bits=BITS, width=WIDTH, sign=1.0, late=0.0, coil_late=0.0):
    """Pulse, serialiser output and coil current of one placement, ideal but for finite edges. late moves
    whole pulses and coil_late the current alone, each by pulse or as one number."""
    pulse = np.zeros_like(time)
    data = np.zeros_like(time)
    coil = np.zeros_like(time)
    widths = np.broadcast_to(width, len(bits))
    lates = np.broadcast_to(late, len(bits))
    coil_lates = np.broadcast_to(coil_late, len(bits))
    for k, (bit, width) in enumerate(zip(bits, widths)):
        rise = FIRST + k * UI + lates[k]
        pulse += 1.8 * (ramp(time, rise) - ramp(time, rise + width))
        data += 1.8 * bit * (ramp(time, FIRST + k * UI - UI / 4) - ramp(time, FIRST + k * UI - UI / 4 + UI))
        start = rise + DELAY + coil_lates[k]
        coil += sign * (1 if bit else -1) * PEAK * (ramp(time, start) - ramp(time, start + width))
    return pulse, data, coil


def bump(time, centre, height, spread=15e-12):
    return height * np.exp(-0.5 * ((time - centre) / spread) ** 2)


def vectors(**changes):
    """A driver raw file as a dict: three placements, clocks and the supply of the nominal copy."""
    time = np.arange(0.0, STOP, STEP)
    result = {"time": time}
    for name in glitch.PLACEMENTS:
        pulse, data, coil = transmitter(time, **changes.get(name, {}))
        result.update({f"coil_{name}": coil, f"pulse_{name}": pulse, f"data_{name}": data})
    edges = FIRST - 300e-12 + 2 * UI * np.arange(-2, 12)
    for name in glitch.PLACEMENTS:
        result[f"clk_{name}"] = 1.8 * sum(ramp(time, edge) - ramp(time, edge + UI) for edge in edges)
    result["ph0_nominal"] = 1.8 * sum(ramp(time, FIRST - 400e-12 - UI / 4 + 8 * UI * k) -
                                      ramp(time, FIRST - 400e-12 - UI / 4 + 8 * UI * k + 4 * UI) for k in range(-1, 3))
    result["vdd_nominal"] = np.full_like(time, 1.8)
    result["supply_nominal"] = np.full_like(time, 1e-3)
    return result


def run(tmp_path, capsys, vectors):
    write_binary(tmp_path / "driver.raw", vectors)
    code = glitch.main([str(tmp_path)])
    output = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.out.splitlines()}
    return code, figures, output.err


def test_clean_pulses_known_answer(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, vectors())
    assert code == 0
    assert figures["peak_ma"] == pytest.approx(2.0, rel=0.01)
    assert figures["width_ps"] == pytest.approx(312.5, abs=2)
    assert figures["pulse_min_ps"] == pytest.approx(312.5, abs=1)
    assert figures["pulse_max_ps"] == pytest.approx(312.5, abs=1)
    assert figures["glitch_pct"] < 0.5 and figures["ring_pct"] < 0.5
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == 3 * len(BITS)
    assert figures["spacing_error_ps"] < 0.5 and figures["skew_ps"] < 0.5
    assert figures["clk_to_pulse_ps"] == pytest.approx(300, abs=3)
    assert figures["ph_to_q_ps"] == pytest.approx(400, abs=3)
    assert figures["energy_pj_per_bit"] == pytest.approx(1.8e-3 * UI * 1e12, rel=0.01)
    assert figures["q_to_pulse_ps"] == pytest.approx(UI / 4 * 1e12, abs=3)


def test_glitch_at_a_transition_known_answer(tmp_path, capsys):
    data = vectors()
    # bits 3 and 4 differ: the quiet time between their current pulses
    quiet = FIRST + 3 * UI + WIDTH + DELAY + UI / 4 + 40e-12
    data["coil_nominal"] = data["coil_nominal"] + bump(data["time"], quiet, 0.3e-3)
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["glitch_pct"] == pytest.approx(15, abs=0.5)
    assert figures["glitch_nominal_pct"] == pytest.approx(15, abs=0.5)
    assert figures["glitch_early_pct"] < 0.5


def test_bump_without_a_transition_is_ringing_not_glitch(tmp_path, capsys):
    data = vectors()
    # bits 4 and 5 are both 0
    quiet = FIRST + 4 * UI + WIDTH + DELAY + UI / 4 + 40e-12
    data["coil_late"] = data["coil_late"] + bump(data["time"], quiet, 0.3e-3)
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["glitch_pct"] < 0.5
    assert figures["ring_pct"] == pytest.approx(15, abs=0.5)


def test_ringing_on_the_plateau_known_answer(tmp_path, capsys):
    data = vectors()
    # bit 6 is a 0, so its plateau is at -PEAK; the bump lies between a quarter UI after the rise
    # and an eighth of a UI before the fall
    data["coil_early"] = data["coil_early"] + bump(data["time"], FIRST + 6 * UI + DELAY + 200e-12, 0.1e-3, 10e-12)
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["ring_pct"] == pytest.approx(5, abs=0.3)
    assert figures["glitch_pct"] < 0.5


@pytest.mark.parametrize("larger", ["early", "late"])
def test_worst_placement_in_both_orders(tmp_path, capsys, larger):
    data = vectors()
    quiet = FIRST + 3 * UI + WIDTH + DELAY + UI / 4 + 40e-12
    for name, height in (("early", 0.3e-3), ("late", 0.5e-3)):
        if larger == "early":
            height = 0.8e-3 - height
        data[f"coil_{name}"] = data[f"coil_{name}"] + bump(data["time"], quiet, height)
    code, figures, _ = run(tmp_path, capsys, data)
    assert figures["glitch_pct"] == pytest.approx(25, abs=0.5)
    assert figures[f"glitch_{larger}_pct"] == pytest.approx(25, abs=0.5)


def test_swapped_sign_counts_every_bit(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, vectors(nominal={"sign": -1.0}))
    assert code == 0
    assert figures["bit_errors"] == len(BITS)


def test_narrow_pulse_width_known_answer(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, vectors(nominal={"width": 250e-12}))
    assert figures["width_ps"] == pytest.approx(250, abs=2)
    assert figures["pulse_min_ps"] == pytest.approx(250, abs=1)


@pytest.mark.parametrize("order", [(305e-12, 320e-12), (320e-12, 305e-12)])
def test_shortest_and_longest_pulse_in_both_orders(tmp_path, capsys, order):
    widths = [order[k % 2] for k in range(len(BITS))]
    code, figures, _ = run(tmp_path, capsys, vectors(nominal={"width": widths}))
    assert code == 0
    assert figures["pulse_min_ps"] == pytest.approx(305, abs=1)
    assert figures["pulse_max_ps"] == pytest.approx(320, abs=1)


ODD = np.arange(len(BITS)) % 2 == 1
ONES = np.array(BITS) == 1


def test_late_odd_pulses_known_answer(tmp_path, capsys):
    # odd pulses 30 ps late: spacing alternates 655 and 595 ps, and the current follows its pulse
    code, figures, _ = run(tmp_path, capsys, vectors(nominal={"late": np.where(ODD, 30e-12, 0.0)}))
    assert code == 0
    assert figures["spacing_error_ps"] == pytest.approx(30, abs=0.5)
    assert figures["skew_ps"] == pytest.approx(30, abs=0.5)
    assert figures["pulse_min_ps"] == pytest.approx(312.5, abs=1)


def test_early_odd_pulses_known_answer(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, vectors(late={"late": np.where(ODD, -12e-12, 0.0)}))
    assert code == 0
    assert figures["spacing_error_ps"] == pytest.approx(12, abs=0.5)


@pytest.mark.parametrize("larger", ["early", "late"])
def test_worst_spacing_in_both_orders(tmp_path, capsys, larger):
    lates = {"early": 8e-12, "late": 20e-12}
    if larger == "early":
        lates = {"early": 20e-12, "late": 8e-12}
    data = vectors(**{name: {"late": np.where(ODD, value, 0.0)} for name, value in lates.items()})
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["spacing_error_ps"] == pytest.approx(20, abs=0.5)


@pytest.mark.parametrize("bit", [1, 0])
def test_data_skew_known_answer(tmp_path, capsys, bit):
    # the current of one data value starts 15 ps late, with the pulses themselves on time
    late = np.where(ONES == bool(bit), 15e-12, 0.0)
    code, figures, _ = run(tmp_path, capsys, vectors(early={"coil_late": late}))
    assert code == 0
    assert figures["skew_ps"] == pytest.approx(15, abs=0.5)
    assert figures["spacing_error_ps"] < 0.5


@pytest.mark.parametrize("larger", ["early", "late"])
def test_worst_skew_in_both_orders(tmp_path, capsys, larger):
    skews = {"early": 6e-12, "late": 14e-12}
    if larger == "early":
        skews = {"early": 14e-12, "late": 6e-12}
    data = vectors(**{name: {"coil_late": np.where(ONES, value, 0.0)} for name, value in skews.items()})
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["skew_ps"] == pytest.approx(14, abs=0.5)


def test_skew_is_taken_from_each_copy_own_clock(tmp_path, capsys):
    # the clock of the late copy falls 20 ps late and its odd pulses follow: a spacing error, but
    # no skew against that clock
    data = vectors(late={"late": np.where(ODD, 20e-12, 0.0)})
    edges = FIRST - 300e-12 + 2 * UI * np.arange(-2, 12)
    data["clk_late"] = 1.8 * sum(ramp(data["time"], edge) - ramp(data["time"], edge + UI + 20e-12) for edge in edges)
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["skew_ps"] < 0.5
    assert figures["spacing_error_ps"] == pytest.approx(20, abs=0.5)


def test_missing_pulse_is_a_spacing_error(tmp_path, capsys):
    data = vectors()
    # take out the pulse of bit 6 at the generator output
    rise = FIRST + 6 * UI
    data["pulse_early"] = data["pulse_early"] - 1.8 * (ramp(data["time"], rise) - ramp(data["time"], rise + WIDTH))
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["spacing_error_ps"] == pytest.approx(UI * 1e12, abs=1)


def test_steady_current_between_pulses_is_a_glitch(tmp_path, capsys):
    data = vectors()
    # the plain BPM driver keeps half the current flowing on the data side between pulses
    level = np.interp(data["time"], data["time"] + DELAY, np.where(data["data_nominal"] > 0.9, 1.0, -1.0))
    data["coil_nominal"] = np.where(np.abs(data["coil_nominal"]) < 0.5 * PEAK, 0.5 * PEAK * level, data["coil_nominal"])
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["glitch_pct"] > 40


def test_current_that_never_returns_below_half_is_measured(tmp_path, capsys):
    data = vectors()
    level = np.interp(data["time"], data["time"] + DELAY, np.where(data["data_nominal"] > 0.9, 1.0, -1.0))
    data["coil_nominal"] = np.where(np.abs(data["coil_nominal"]) < 0.7 * PEAK, 0.7 * PEAK * level, data["coil_nominal"])
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["glitch_nominal_pct"] == pytest.approx(70, abs=2)


def test_missing_raw_file_fails(tmp_path, capsys):
    assert glitch.main([str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert "no such raw file" in output.err and output.out == ""


def test_garbled_raw_file_fails(tmp_path, capsys):
    write_binary(tmp_path / "driver.raw", vectors())
    data = (tmp_path / "driver.raw").read_bytes()
    (tmp_path / "driver.raw").write_bytes(data[: len(data) // 2])
    assert glitch.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_vector_fails(tmp_path, capsys):
    data = vectors()
    del data["coil_late"]
    code, figures, error = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "coil_late" in error


def test_missing_clock_fails(tmp_path, capsys):
    data = vectors()
    del data["clk_early"]
    code, figures, error = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "clk_early" in error


def test_stuck_clock_fails(tmp_path, capsys):
    data = vectors()
    data["clk_late"] = np.zeros_like(data["time"])
    code, figures, error = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "no swing" in error


def test_no_current_fails(tmp_path, capsys):
    data = vectors()
    data["coil_early"] = np.zeros_like(data["time"])
    code, figures, error = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "no coil current" in error
