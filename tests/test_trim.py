import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import raw, trim
from tests.rawfiles import write_binary

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 1.25e-9
STEP = 5e-12
# Path B's first clock comes before the control section starts, so it settles one decision longer.
SETTLE = {"a": 1, "b": 2}
FIRST = {"a": 3.6e-9, "b": 2.95e-9}
SCHEDULE = trim.SEARCH + trim.RISING + trim.FALLING + 2 * trim.ENDS

# SYNTHETIC RUN
# A comparator whose threshold at the held differential falls by a fixed step per code from its
# value at code 16, and moves by half its memory against the last decision. The integrator adds
# its own offset to a held differential that is a fixed multiple of the gate differential. The
# search and the probe targets follow the control section of the deck.


def comparator(offset, memory, step):
    def threshold(code, last):
        return offset - step * (code - trim.MIDSCALE) + (memory / 2 if last == 0 else -memory / 2)
    return threshold


def targets(base, step):
    """Probe target of each decision, in volts of held differential, as the deck sets them but
    with the end ramps aimed with the true step."""
    values = [0.0] * trim.SEARCH
    values += [-8e-3 + 22e-3 * index / 7 for index in range(trim.RISING)]
    values += [12e-3 - 24e-3 * index / 7 for index in range(trim.FALLING)]
    spread = step * abs(base["a"] - base["b"]) / 2 + 35e-3
    low = step * (base["a"] + base["b"]) / 2 - spread
    values += [low + 2 * spread * index / 4 for index in range(trim.ENDS)]
    low = -step * (62 - base["a"] - base["b"]) / 2 - spread
    values += [low + 2 * spread * index / 4 for index in range(trim.ENDS)]
    return values


def code_of(step, found, base):
    """Code of a step of the schedule; the search is steps 0 to 4."""
    if step < 0:
        return trim.MIDSCALE
    if step < trim.SEARCH:
        return found + (trim.MIDSCALE >> step)
    if step < trim.SEARCH + trim.RISING + trim.FALLING:
        return base
    return 0 if step < SCHEDULE - trim.ENDS else 2 ** trim.BITS - 1


def run_path(threshold, rest, probe, settle, base=None, flip=None):
    """Code, held differential, probe and decision of every decision of one path, and its final code."""
    records, found, last = [], 0, 0
    for step in range(-settle, SCHEDULE):
        code = code_of(step, found, found if base is None else base)
        target = probe[step] if step >= 0 else 0.0
        decision = int(rest + target > threshold(code, last))
        if 0 <= step < trim.SEARCH and decision == 0:
            found = code
        # a flipped decision is one that the search did not act on
        records.append((code, rest + target, target, 1 - decision if flip == step else decision))
        last = decision
    return records, found


def make_run(folder, offsets=None, memory=None, rest=None, step=6e-3, gain=3.1, preamp=4.0, coupling=0.86,
             flip=None, stop=None):
    offsets = {"a": 2e-3, "b": -25e-3, **(offsets or {})}
    memory = {"a": 4e-3, "b": 4e-3, **(memory or {})}
    rest = {"a": 1e-3, "b": -2e-3, **(rest or {})}
    thresholds = {path: comparator(offsets[path], memory[path], step) for path in trim.PATHS}

    # the search runs at rest, so a first pass gives the final codes that the probe targets follow
    base = {path: run_path(thresholds[path], rest[path], [0.0] * SCHEDULE, SETTLE[path])[1] for path in trim.PATHS}
    probe = targets(base, step)

    stop = stop or max(FIRST[path] + (SETTLE[path] + SCHEDULE) * PERIOD for path in trim.PATHS)
    time = np.arange(0.0, stop, STEP)
    vectors = {"time": time, "vdd": np.full_like(time, VDD)}
    for path in trim.PATHS:
        records, _ = run_path(thresholds[path], rest[path], probe, SETTLE[path], base[path],
                              flip[1] if flip and flip[0] == path else None)
        clock, out, held, gate = (np.zeros_like(time) for _ in range(4))
        bits = [np.zeros_like(time) for _ in range(trim.BITS)]
        for index, (code, level, target, decision) in enumerate(records):
            rise = FIRST[path] + index * PERIOD
            span = (time >= rise - PERIOD / 2) & (time < rise + PERIOD / 2)
            clock += VDD * ((time >= rise) & (time < rise + PERIOD / 2))
            held = np.where(span, level, held)
            gate = np.where(span, target / gain, gate)
            out = np.where(time >= rise + 0.4e-9, VDD * decision, out)
            for number in range(trim.BITS):
                bits[number] = np.where(span, VDD * ((code >> number) & 1), bits[number])
        vectors.update({f"cmp_{path}": clock, f"dec_{path}": out, f"hold_{path}": held, f"gate_{path}": gate})
        vectors.update({f"v(t{path}{number})": bits[number] for number in range(trim.BITS)})
    write_binary(folder / "trim.raw", vectors)
    write_gain(folder, preamp, coupling)
    return folder, base


def write_gain(folder, preamp, coupling, frequencies=(10e6, 1.6e9)):
    names = ["frequency", "amp", "rx", "gate_a", "gate_b"]
    lines = ["Title: synthetic", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    pins = 3e-9 + 1e-9j
    for index, frequency in enumerate(frequencies):
        amp = preamp * pins
        values = [complex(frequency), amp, pins, coupling * amp, coupling * amp]
        lines.append(f" {index}\t" + "\n\t".join(f"{value.real:.9e},{value.imag:.9e}" for value in values))
    (folder / "trim_gain.raw").write_text("\n".join(lines) + "\n")


def expected_residual(offset, memory, rest, step, code):
    centre = offset - step * (code - trim.MIDSCALE)
    return max(abs(centre + memory / 2 - rest), abs(centre - memory / 2 - rest))


# KNOWN ANSWERS


def test_known_answer(tmp_path):
    folder, base = make_run(tmp_path)
    figures = trim.measure(folder)
    # path A needs no trim and path B about four codes down
    assert (figures["code_a"], figures["code_b"]) == (base["a"], base["b"])
    assert base["a"] in (15, 16) and base["b"] in (11, 12)
    for path, offset, rest in (("a", 2e-3, 1e-3), ("b", -25e-3, -2e-3)):
        wanted = 1e3 * expected_residual(offset, 4e-3, rest, 6e-3, base[path])
        assert figures[f"residual_offset_mv_{path}"] == pytest.approx(wanted, abs=1.5)
        assert figures[f"comparator_memory_mv_{path}"] == pytest.approx(4, abs=3)
    assert figures["trim_step_mv"] == pytest.approx(6, rel=0.08)
    assert figures["trim_range_mv"] == pytest.approx(186, rel=0.08)
    # 3.1 in the integrator, 0.86 in its coupling and 4 in the preamp
    assert figures["trim_step_input_mv"] == pytest.approx(6 / (3.1 * 0.86 * 4), rel=0.08)
    assert figures["preamp_gain"] == pytest.approx(4, rel=1e-6)


@pytest.mark.parametrize("large", ["a", "b"])
def test_worst_path_is_taken_from_either(tmp_path, large):
    folder, _ = make_run(tmp_path, memory={large: 10e-3})
    figures = trim.measure(folder)
    other = "b" if large == "a" else "a"
    assert figures[f"residual_offset_mv_{large}"] > figures[f"residual_offset_mv_{other}"] + 3
    assert figures["residual_offset_mv"] == figures[f"residual_offset_mv_{large}"]


@pytest.mark.parametrize("offset", [60e-3, -60e-3])
def test_large_offsets_of_either_sign_reach_their_codes(tmp_path, offset):
    folder, base = make_run(tmp_path, offsets={"a": offset})
    figures = trim.measure(folder)
    # a higher code makes out = 1 more likely, so a positive offset needs a higher code
    assert figures["code_a"] == pytest.approx(16 + offset / 6e-3, abs=1)
    assert figures["residual_offset_mv_a"] < 8


def test_doubled_step_is_seen(tmp_path):
    folder, _ = make_run(tmp_path, step=12e-3)
    assert trim.measure(folder)["trim_step_mv"] == pytest.approx(12, rel=0.08)


# BROKEN INPUT


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        trim.measure(tmp_path)


def test_missing_gain_file_fails(tmp_path):
    folder, _ = make_run(tmp_path)
    (folder / "trim_gain.raw").unlink()
    with pytest.raises(raw.RawError, match="trim_gain.raw"):
        trim.measure(folder)


def test_gain_analysis_out_of_band_fails(tmp_path):
    folder, _ = make_run(tmp_path)
    write_gain(folder, 4.0, 0.86, frequencies=(1.6e9, 3.2e9))
    with pytest.raises(trim.TrimError, match="gain analysis runs"):
        trim.measure(folder)


def test_truncated_raw_file_fails(tmp_path):
    folder, _ = make_run(tmp_path)
    path = folder / "trim.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(raw.RawError):
        trim.measure(folder)


def test_missing_code_bit_fails(tmp_path):
    folder, _ = make_run(tmp_path)
    vectors = raw.read(folder / "trim.raw")
    del vectors["v(tb3)"]
    write_binary(folder / "trim.raw", vectors)
    with pytest.raises(raw.RawError, match="tb3"):
        trim.measure(folder)


def test_short_run_fails(tmp_path):
    folder, _ = make_run(tmp_path, stop=20e-9)
    with pytest.raises(trim.TrimError, match="decisions"):
        trim.measure(folder)


def test_search_off_its_rule_fails(tmp_path):
    # the second search decision of path B read the other way from what its code shows
    folder, _ = make_run(tmp_path, flip=("b", 1))
    with pytest.raises(trim.TrimError, match="path b: search step 3"):
        trim.measure(folder)


def test_ramp_that_never_turns_fails(tmp_path):
    # an offset far beyond the probe's reach at the final code
    folder, _ = make_run(tmp_path, rest={"a": 40e-3})
    vectors = raw.read(folder / "trim.raw")
    vectors["dec_a"] = np.where(vectors["time"] > FIRST["a"] + (SETTLE["a"] + trim.SEARCH) * PERIOD, VDD, vectors["dec_a"])
    write_binary(folder / "trim.raw", vectors)
    with pytest.raises(trim.TrimError, match="path a"):
        trim.measure(folder)


def force_high_ends(folder, paths):
    """Every decision at code 31 of the given paths reads 1, as when the ramp starts too high."""
    vectors = raw.read(folder / "trim.raw")
    for path in paths:
        late = vectors["time"] > FIRST[path] + (SETTLE[path] + SCHEDULE - trim.ENDS - 0.5) * PERIOD
        vectors[f"dec_{path}"] = np.where(late, VDD, vectors[f"dec_{path}"])
    write_binary(folder / "trim.raw", vectors)


@pytest.mark.parametrize("missed, kept", [("a", "b"), ("b", "a")])
def test_end_ramp_missed_on_one_path_leaves_the_other(tmp_path, missed, kept):
    folder, _ = make_run(tmp_path, step=5e-3)
    wanted = trim.measure(folder)
    force_high_ends(folder, [missed])
    figures = trim.measure(folder)
    assert figures["residual_offset_mv"] == pytest.approx(wanted["residual_offset_mv"])
    assert figures["trim_range_mv"] == pytest.approx(155, rel=0.08)
    assert figures["trim_step_mv"] == pytest.approx(5, rel=0.08)


def test_end_ramps_missed_on_both_paths_fail(tmp_path):
    folder, _ = make_run(tmp_path)
    force_high_ends(folder, ["a", "b"])
    with pytest.raises(trim.TrimError, match="code 31"):
        trim.measure(folder)


def test_main_prints_figures_and_fails_cleanly(tmp_path):
    make_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "measure.trim", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert "residual_offset_mv" in names and "trim_step_mv" in names and "trim_range_input_mv" in names
    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run([sys.executable, "-m", "measure.trim", str(empty)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "trim:" in done.stderr and done.stdout == ""
