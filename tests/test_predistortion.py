import json

import numpy as np
import pytest

from benches import predistortion as sweep
from measure import plot_predistortion as plot

UI = 625e-12
DRIVER = """* coil_driver
.subckt coil_driver data pulse pulseb code0 code1 coilp coiln vdd vss
Xsink_zero coilp sink_zero vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
Xbias_p coilp vss vss sky130_fd_pr__res_high_po w=0.69 l=3.1 $ 2 kohm
Xbias_n coiln vss vss sky130_fd_pr__res_high_po w=0.69 l=3.1 $ 2 kohm
Xshunt coilp coiln vss sky130_fd_pr__res_high_po w=5.73 l=1.35 $ 150 ohm
.ends coil_driver
.subckt bias nbias vdd vss
Xbias_p nbias vss vss sky130_fd_pr__res_high_po w=0.69 l=9
.ends bias
"""


# NETLIST OF ONE POINT

def test_a_point_resizes_only_the_driver():
    text = sweep.resized(DRIVER, 4000, 100)
    driver, other = text.split(".ends coil_driver")
    assert driver.count("w=0.69 l=7.38") == 2
    assert "w=5.73 l=0.48" in driver
    assert "w=0.69 l=9" in other
    assert "L=0.15 W=16" in driver


def test_no_shunt_leaves_the_shunt_out():
    text = sweep.resized(DRIVER, 1000, None)
    assert not any(line.startswith("Xshunt") for line in text.splitlines())
    assert text.count("w=0.69 l=1.01") == 2


def test_a_netlist_without_the_shunt_fails():
    garbled = "\n".join(line for line in DRIVER.splitlines() if not line.startswith("Xshunt"))
    with pytest.raises(sweep.SweepError, match="xshunt"):
        sweep.resized(garbled, 2000, 150)


def test_a_netlist_without_the_driver_fails():
    with pytest.raises(sweep.SweepError):
        sweep.resized(DRIVER.replace("coil_driver", "coil_drive"), 2000, 150)


# RINGING SCREEN

def pulse_train(signs, peak=2e-3, step=1e-12):
    """Trapezoid current pulses of half a UI with 50 ps edges, one a UI from 1 ns on."""
    time = np.arange(0, 1e-9 + (len(signs) + 1) * UI, step)
    current = np.zeros_like(time)
    for slot, sign in enumerate(signs):
        start = 1e-9 + slot * UI
        rise = np.clip((time - start) / 50e-12, 0, 1)
        fall = np.clip((time - start - UI / 2) / 50e-12, 0, 1)
        current += sign * peak * (rise - fall)
    return time, current


def bump(time, centre, height, width=20e-12):
    return height * np.exp(-((time - centre) / width) ** 2)


def test_clean_pulses_do_not_ring():
    time, current = pulse_train([1, -1, 1, 1, -1, -1, 1, -1, 1])
    ring, peak = sweep.ringing(time, current)
    assert ring == pytest.approx(0, abs=0.01)
    assert peak == pytest.approx(2e-3)


def test_ringing_in_the_quiet_half_is_a_share_of_the_peak():
    time, current = pulse_train([1, -1, 1, 1, -1, -1, 1, -1, 1])
    # between a quarter UI after the fall of slot 5 and the guard before slot 6
    current = current + bump(time, 1e-9 + 5.85 * UI, 0.2e-3)
    ring, _ = sweep.ringing(time, current)
    assert ring == pytest.approx(10, rel=0.02)


def test_ringing_on_the_plateau_is_taken_against_its_level():
    time, current = pulse_train([1, -1, 1, 1, -1, -1, 1, -1, 1])
    current = current + bump(time, 1e-9 + 6.3 * UI, -0.1e-3)
    ring, _ = sweep.ringing(time, current)
    assert ring == pytest.approx(5, rel=0.02)


def test_ringing_inside_the_edge_guard_is_left_to_the_edge():
    time, current = pulse_train([1, -1, 1, 1, -1, -1, 1, -1, 1])
    # 50 ps after the half-height fall of slot 5, before a quarter UI
    current = current + bump(time, 1e-9 + 5.5 * UI + 75e-12, 0.2e-3, width=5e-12)
    ring, _ = sweep.ringing(time, current)
    assert ring < 1


def test_a_current_with_no_pulses_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(sweep.SweepError):
        sweep.ringing(time, np.zeros_like(time))
    with pytest.raises(sweep.SweepError):
        sweep.ringing(time, np.full_like(time, 1e-3))


def test_a_garbled_current_fails():
    time, current = pulse_train([1, -1, 1, 1, -1])
    current[100] = np.nan
    with pytest.raises(sweep.SweepError):
        sweep.ringing(time, current)
    with pytest.raises(sweep.SweepError):
        sweep.ringing(time[:-1], current)


# CHOICE

def point(bias, shunt, window, ring=3.0, **extra):
    entry = {"name": sweep.label(bias, shunt), "bias_ohm": bias, "shunt_ohm": shunt, "window_ui": window, "ring_pct": ring}
    entry.update(extra)
    return entry


def test_the_widest_window_is_chosen_in_either_order():
    points = [point(2000, 150, 0.30), point(1000, 100, 0.34), point(4000, None, 0.25)]
    assert sweep.choose(points)["name"] == "bias1k_shunt100"
    assert sweep.choose(points[::-1])["name"] == "bias1k_shunt100"


def test_a_point_that_rings_too_much_is_not_eligible():
    points = [point(4000, None, 0.40, ring=14.0), point(2000, 220, 0.31)]
    assert sweep.choose(points)["name"] == "bias2k_shunt220"
    assert sweep.choose(points[::-1])["name"] == "bias2k_shunt220"


def test_failed_points_are_not_eligible():
    failed = {"name": "bias1k_shunt100", "bias_ohm": 1000, "shunt_ohm": 100, "failed": "DeckError: ngspice failed"}
    unmeasured = point(4000, 100, 0.5, ring=None, ring_failed="SweepError: no coil current")
    del unmeasured["ring_pct"]
    points = [failed, unmeasured, point(2000, 100, 0.2)]
    assert sweep.choose(points)["name"] == "bias2k_shunt100"
    with pytest.raises(sweep.SweepError):
        sweep.choose([failed, unmeasured])


def test_a_tie_keeps_the_cells_sizes_in_either_order():
    points = [point(1000, 220, 0.3), point(4000, 220, 0.3), point(4000, 100, 0.3)]
    assert sweep.choose(points)["name"] == "bias4k_shunt220"
    assert sweep.choose(points[::-1])["name"] == "bias4k_shunt220"


# RESULTS AND PLOT

def write_results(folder, points):
    path = folder / "predistortion.json"
    path.write_text(json.dumps({"corner": "typical", "cell": [4000, 220], "points": points, "chosen": None}))
    return path


def test_the_plot_is_written_with_a_failed_point(tmp_path):
    failed = {"name": "bias4k_shuntnone", "bias_ohm": 4000, "shunt_ohm": None, "failed": "DeckError"}
    source = write_results(tmp_path, [point(2000, 150, 0.3, cursor_mv=20.0), point(2000, None, 0.2), failed])
    plot.main(source, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000


def test_garbled_results_fail(tmp_path):
    source = write_results(tmp_path, [{"name": "bias2k_shunt150", "bias_ohm": 2000, "shunt_ohm": 150}])
    with pytest.raises(plot.PlotError):
        plot.load(source)
    source.write_text("{")
    with pytest.raises(plot.PlotError):
        plot.load(source)
    with pytest.raises(plot.PlotError):
        plot.load(tmp_path / "missing.json")
