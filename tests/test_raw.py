import subprocess

import numpy as np
import pytest

from measure import raw

DECK = """rc check
v1 a 0 pulse(0 1 0 1p 1p 1 2)
r1 a b 1k
c1 b 0 1p
.control
{option}
tran 10p 5n
write rc.raw v(b) i(v1)
.endc
.end
"""


@pytest.fixture(params=["binary", "ascii"])
def rc_raw(request, tmp_path):
    option = "set filetype=ascii" if request.param == "ascii" else ""
    (tmp_path / "rc.sp").write_text(DECK.format(option=option))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "rc.raw"


def test_rc_charge_known_answer(rc_raw):
    vectors = raw.read(rc_raw)
    time, node = vectors["time"], raw.vector(vectors, "b")
    assert np.interp(1e-9, time, node) == pytest.approx(1 - np.exp(-1), abs=0.01)
    current = raw.vector(vectors, "i(v1)")
    assert np.interp(1e-9, time, current) == pytest.approx(-np.exp(-1) * 1e-3, abs=2e-5)


def test_missing_vector_and_file_fail(rc_raw, tmp_path):
    with pytest.raises(raw.RawError):
        raw.vector(raw.read(rc_raw), "nothere")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_truncated_file_fails(rc_raw):
    data = rc_raw.read_bytes()
    rc_raw.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(raw.RawError):
        raw.read(rc_raw)


def test_header_without_points_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nPlotname: Transient\nNo. Variables: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)
