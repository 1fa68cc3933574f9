"""Coil pair as a channel: its transfer function from ngspice, and the pulse response that follows from it."""

import subprocess
import tempfile
from pathlib import Path

import numpy as np

from measure import raw

ROOT = Path(__file__).resolve().parent.parent
COIL_PAIR = ROOT / "channel" / "coil_pair.spice"

# Source and loads of the check: the driver's leg resistance, its shunt across the transmit
# winding, and the damping shunt at the receive terminals
SOURCE_OHM = 850.0
SHUNT_OHM = 170.0
LOAD_OHM = 100.0

# FFT grid: 2.5 ps steps over 10 ns, so 100 MHz bins up to 200 GHz
STEP = 2.5e-12
POINTS = 4000

DECK = """coil pair check
.include {coil_pair}
vs s 0 dc 0 ac 1 pwl({pwl})
rs s txp {source}
rshunt txp 0 {shunt}
xpair txp 0 rxp rxn 0 coil_pair k={k}
rl rxp rxn {load}
.control
set num_threads=1
ac lin {bins} {df} {fmax}
let h = v(rxp) - v(rxn)
write {folder}/ac.raw h
tran 0.5p {stop} 0 0.5p
let y = v(rxp) - v(rxn)
write {folder}/tran.raw y
.endc
.end
"""


def trapezoid(t, start=100e-12, edge=20e-12, width=312.5e-12):
    """A unit pulse whose width is measured at half height."""
    rise = np.clip((t - start + edge / 2) / edge, 0.0, 1.0)
    fall = np.clip((t - start - width + edge / 2) / edge, 0.0, 1.0)
    return rise - fall


def simulate(k, folder=None):
    """Run ac and transient of the coil pair between SOURCE_OHM and LOAD_OHM; return (f, H, t, y)."""
    own = tempfile.TemporaryDirectory() if folder is None else None
    folder = Path(own.name if own else folder)
    folder.mkdir(parents=True, exist_ok=True)
    times = np.arange(0.0, 2e-9, 1e-12)
    shape = trapezoid(times)
    corners = np.flatnonzero(np.abs(np.diff(shape, 2)) > 1e-9) + 1
    keep = np.unique(np.concatenate(([0], corners, [len(times) - 1])))
    pwl = " ".join(f"{times[i]:.4e} {shape[i]:.6f}" for i in keep)
    df = 1.0 / (STEP * POINTS)
    deck = DECK.format(coil_pair=COIL_PAIR, pwl=pwl, source=SOURCE_OHM, shunt=SHUNT_OHM, load=LOAD_OHM, k=k,
                       bins=POINTS // 2, df=df, fmax=df * POINTS / 2, stop=STEP * POINTS, folder=folder)
    (folder / "channel.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise RuntimeError(f"ngspice failed on the coil pair check:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    ac = raw.read(folder / "ac.raw")
    tran = raw.read(folder / "tran.raw")
    result = (ac["frequency"].real, raw.vector(ac, "h"), tran["time"], raw.vector(tran, "y"))
    if own:
        own.cleanup()
    return result


def pulse_from_transfer(frequency, transfer, times):
    """Response to trapezoid() at the given times, from H(f) on the FFT grid (bin 0, the DC, is zero)."""
    df = 1.0 / (STEP * POINTS)
    expected = df * np.arange(1, POINTS // 2 + 1)
    if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-6):
        raise ValueError("the transfer function is not on the FFT grid")
    grid = STEP * np.arange(POINTS)
    spectrum = np.fft.rfft(trapezoid(grid))
    response = np.fft.irfft(spectrum * np.concatenate(([0.0], transfer)), POINTS)
    return np.interp(times, grid, response)


def loss_db(frequency, transfer):
    return 20 * np.log10(np.abs(transfer))
