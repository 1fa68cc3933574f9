"""Plot the lane's integrated differential at the comparator inputs, folded on the sampling clock."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import raw
from measure.edges import crossings

PERIOD = 1.25e-9
NODE = "v(xslice.xreceiver.xdecisions.{}_{})"


def main(source, output, skip=15e-9):
    vectors = raw.read(source)
    time = vectors["time"]
    vdd = float(np.median(raw.vector(vectors, "vdd_rx")))
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for side, path in zip(axes, "ab"):
        differential = vectors[NODE.format("samp", path)] - vectors[NODE.format("samn", path)]
        opens = crossings(time, vectors[NODE.format("intg", path)], vdd / 2)
        decisions = crossings(time, vectors[NODE.format("cmp", path)], vdd / 2)
        for start in opens[opens > skip][:-1]:
            span = (time >= start - 0.1e-9) & (time <= start + PERIOD)
            side.plot((time[span] - start) * 1e12, differential[span] * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
            after = decisions[decisions > start]
            if after.size:
                side.plot((after[0] - start) * 1e12, np.interp(after[0], time, differential) * 1e3, "k.", markersize=3)
        side.set_title(f"path {path.upper()}: from the window opening", fontsize=9)
        side.set_xlabel("time (ps)")
        side.grid(alpha=0.3)
    axes[0].set_ylabel("comparator input differential (mV)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
